from pathlib import Path

from pdkmaster.technology import geometry as geo, property_ as prp
from pdkmaster.design import library as lbry, cell as pcell
from pdkmaster.io.klayout import export2db

from c4m.pdk import ihpsg13g2 as kit

from .. import cells as _cells, template as T
from . import common


tech = kit.tech
prims = tech.primitives
activ = prims["Activ"]
poly = prims["GatPoly"]
cont = prims["Cont"]
metal1 = prims["Metal1"]
metal1pin = prims["Metal1.pin"]
via1 = prims["Via1"]
metal2 = prims["Metal2"]
nwell = prims["NWell"]
psd = prims["pSD"]
nmos = prims["sg13g2_lv_nmos"]
pmos = prims["sg13g2_lv_pmos"]


PSD_TAP_ENC = prp.Enclosure((T.PSD_EXT_X, T.snap(T.PSD_TAP_HALF - T.TAP_H / 2)))
NW_TAP_ENC = prp.Enclosure(T.NWELL_EXT_X)


def cell_table() -> dict:
    return _cells.cells()


def gds_layers() -> dict:
    layers = dict(kit.gds_layers)
    layers["prBoundary"] = T.LAYERS["prBoundary"]  # the kit's 189/4
    return layers


def rect(x1, y1, x2, y2) -> geo.Rect:
    return geo.Rect(left=T.snap(x1), bottom=T.snap(y1), right=T.snap(x2), top=T.snap(y2))


class SwanteCell(pcell.Cell):
    def __init__(self, *, name: str, lib: lbry.Library, width_sites: int):
        super().__init__(name=name, tech=tech, cktfab=kit.cktfab, layoutfab=kit.layoutfab)
        self.width = T.snap(width_sites * T.SITE_W)
        self.ckt = self.new_circuit()
        self.nets = {}
        lib.cells += self

    def net(self, name: str, external: bool = False):
        if name not in self.nets:
            self.nets[name] = self.ckt.new_net(name=name, external=external)
        return self.nets[name]

    def start_layout(self):
        self.layouter = self.new_circuitlayouter(boundary=rect(0, 0, self.width, T.SITE_H))
        return self.layouter

    def draw_template(self):
        lay = self.layouter
        shapes = common.template_shapes(self.width)
        vss, vdd = self.nets["VSS"], self.nets["VDD"]

        # boundary, well and implant bands
        for (x1, y1, x2, y2) in shapes["prBoundary"]:
            lay.add_portless(prim=prims["prBoundary"], shape=rect(x1, y1, x2, y2))
        for (x1, y1, x2, y2) in shapes["NWell"]:
            lay.add_wire(net=vdd, wire=nwell, shape=rect(x1, y1, x2, y2))
        for (x1, y1, x2, y2) in shapes["pSD"]:
            lay.add_portless(prim=psd, shape=rect(x1, y1, x2, y2))

        # rails and taps
        for net_name, yc in T.rails():
            net = vss if net_name == "VSS" else vdd
            # rail with pin
            lay.add_wire(net=net, wire=metal1, pin=metal1pin,
                         shape=rect(0, yc - T.RAIL_W / 2, self.width, yc + T.RAIL_W / 2))
            # tap Activ and contacts
            # pSD goes 0.07 past the sides and 0.03 past the tap, NWell 0.24 past the sides.
            tap = rect(0, yc - T.TAP_H / 2, self.width, yc + T.TAP_H / 2)
            lay.add_wire(net=net, wire=activ, shape=tap,
                         **({"implant": (psd,), "implant_enclosure": (PSD_TAP_ENC,)}
                            if net_name == "VSS" else
                            {"well": nwell, "well_net": vdd, "well_enclosure": NW_TAP_ENC}))
            for x in T.tap_cont_x(self.width):
                lay.add_wire(net=net, wire=cont, bottom=activ,
                             x=T.snap(x + T.CONT_W / 2), y=yc,
                             **({"bottom_implant": (psd,),
                                 "bottom_implant_enclosure": (PSD_TAP_ENC,)}
                                if net_name == "VSS" else
                                {"bottom_well": nwell, "well_net": vdd,
                                 "bottom_well_enclosure": NW_TAP_ENC}))

    # DEVICES AND WIRES
    def mos(self, name: str, x: float, y: float, sd_width: float, **kw):
        return self.layouter.place(self.ckt.instances[name], x=T.snap(x), y=T.snap(y),
                                   sd_width=T.snap(sd_width), **kw)

    def sd_contact(self, net: str, x: float, y1: float, y2: float, kind: str, metal=None,
                   span=None):
        """A Cont column at x over Activ from y1 to y2, in x over `span` when given; Conts
        only where `metal` spans."""
        half_width = T.CONT_W / 2 + 0.07
        x1, x2 = span if span is not None else (x - half_width, x + half_width)
        kw = {"bottom_implant": (psd,)} if kind == "pmos" else {}
        if kind == "pmos":
            kw.update(bottom_well=nwell, well_net=self.nets["VDD"])
        top = metal if metal is not None else (y1 + 0.02, y2 - 0.02)
        return self.layouter.add_wire(
            net=self.nets[net], wire=cont, bottom=activ,
            bottom_shape=rect(x1, y1, x2, y2),
            top_shape=rect(x - T.CONT_W / 2, top[0], x + T.CONT_W / 2, top[1]),
            **kw)

    def poly_contact(self, net: str, x: float, y: float):
        """Metal1 0.05 past the Cont at its sides, none above and below."""
        return self.layouter.add_wire(net=self.nets[net], wire=cont, bottom=poly,
                                      x=T.snap(x), y=T.snap(y),
                                      bottom_enclosure=prp.Enclosure(0.07),
                                      top_enclosure=prp.Enclosure((0.05, 0.0)))

    def wire(self, net: str, layer, x1, y1, x2, y2, pin: bool = False):
        kw = {"pin": metal1pin} if pin else {}
        return self.layouter.add_wire(net=self.nets[net], wire=layer,
                                      shape=rect(x1, y1, x2, y2), **kw)

    def via1(self, net: str, x: float, y: float, flat: bool = False):
        """Metal1 0.05 past the Via1 at its top and bottom, or at its sides when `flat`."""
        kw = {"bottom_enclosure": prp.Enclosure((0.05, 0.01))} if flat else {}
        return self.layouter.add_wire(net=self.nets[net], wire=via1, x=T.snap(x), y=T.snap(y),
                                      **kw)


def write_gds(lib: lbry.Library, out_dir: Path):
    """One GDS per cell, with pin labels on Metal1 text (8/25)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    layout = export2db(lib, gds_layers=gds_layers(), textgds_layers=kit.textgds_layers,
                       add_pin_label=True, merge=True)
    written = []
    for cell in layout.each_cell():
        path = out_dir / f"{cell.name}.gds"
        cell.write(str(path))
        written.append(path)
    return layout, written
