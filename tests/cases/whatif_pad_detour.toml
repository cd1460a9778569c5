# what-if table: a NAND2 with an inverted input, both gates in the lower row, not a library cell

[cells.swante_whatif_pad_detour]
about = "NAND2 of N and B with N = !A_N, the inverter last in the lower row, so that N's pad reaches N's contacts past A_N's pad; the upper row is empty"
family = "domino"
order = "central"
row = true
width_sites = 6
ports = "Y A_N B VDD VSS"
pins = { A_N = "input", B = "input", Y = "output" }
function = "A_N | !B"

# sg13_lv_nmos and sg13_lv_pmos, w and l in um, nf fingers
[cells.swante_whatif_pad_detour.devices]
MP_B = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "Y", g = "B", s = "VDD", b = "VDD" }
MP_N = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "Y", g = "N", s = "VDD", b = "VDD" }
MN_N = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "Y", g = "N", s = "N1", b = "VSS" }
MN_B = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "N1", g = "B", s = "VSS", b = "VSS" }
MP_INV = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "N", g = "A_N", s = "VDD", b = "VDD" }
MN_INV = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "N", g = "A_N", s = "VSS", b = "VSS" }

# no trunk: every net but the rails stays in the lower row
[cells.swante_whatif_pad_detour.plan]
trunks = []

# Y's pMOS contact stands left of the N gate and its nMOS contact right of it, and N's pad on
# its gate crowds Y's Metal1 at every track. The pad takes the arm over the nMOS contact,
# above Y's track, unless Y takes a Metal2 stub.
[cells.swante_whatif_pad_detour.plan.lower]
nmos = ["MN_B", "MN_N", "|", "MN_INV"]
pmos = ["MP_B", "MP_N", "|", "MP_INV"]
shared = [["MN_B", "MP_B"], ["MN_N", "MP_N"], ["MN_INV", "MP_INV"]]
pins = ["A_N", "B", "Y"]

[cells.swante_whatif_pad_detour.plan.upper]
nmos = []
pmos = []
