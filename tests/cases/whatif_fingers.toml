# what-if table: swante_dom_and2_1's devices with the stack at two fingers, not a library cell

[cells.swante_whatif_fingers]
about = "footed domino AND2: precharge pMOS (CLK), nMOS stack B over A over foot (CLK), dynamic node X, static output inverter, weak keeper pMOS (gate Y)"
family = "domino"
order = "central"
row = true
width_sites = 9
ports = "Y A B CLK VDD VSS"
pins = { A = "input", B = "input", CLK = "input", Y = "output" }
function = "CLK & A & B"
keeper = { w = 0.30, l = 0.26 }

# sg13_lv_nmos and sg13_lv_pmos, w and l in um, nf fingers
[cells.swante_whatif_fingers.devices]
MP_PRE = { kind = "pmos", w = 0.84, l = 0.13, nf = 1, d = "X", g = "CLK", s = "VDD", b = "VDD" }
MN_B = { kind = "nmos", w = 0.74, l = 0.13, nf = 2, d = "X", g = "B", s = "N1", b = "VSS" }
MN_A = { kind = "nmos", w = 0.74, l = 0.13, nf = 2, d = "N1", g = "A", s = "N2", b = "VSS" }
MN_FOOT = { kind = "nmos", w = 0.74, l = 0.13, nf = 2, d = "N2", g = "CLK", s = "VSS", b = "VSS" }
MP_KEEP = { kind = "pmos", w = 0.30, l = 0.26, nf = 1, d = "X", g = "Y", s = "VDD", b = "VDD" }
MP_OUT = { kind = "pmos", w = 1.12, l = 0.13, nf = 1, d = "Y", g = "X", s = "VDD", b = "VDD" }
MN_OUT = { kind = "nmos", w = 0.74, l = 0.13, nf = 1, d = "Y", g = "X", s = "VSS", b = "VSS" }

# the plan of swante_dom_and2_1
[cells.swante_whatif_fingers.plan]
trunks = ["X"]

[cells.swante_whatif_fingers.plan.lower]
nmos = ["MN_B", "MN_A", "MN_FOOT"]
pmos = ["MP_PRE"]
shared = [["MN_FOOT", "MP_PRE"]]
pins = ["A", "B", "CLK"]

[cells.swante_whatif_fingers.plan.upper]
nmos = ["MN_OUT"]
pmos = ["MP_KEEP", "MP_OUT"]
shared = [["MN_OUT", "MP_OUT"]]
outer = ["X"]
pins = ["Y"]
