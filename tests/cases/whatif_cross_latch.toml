# what-if table: a cross-coupled latch split across the rows, not a library cell

[cells.swante_whatif_cross_latch]
about = "two inverters cross-coupled through two trunks, X1 in the lower row and X2 in the upper one, with nMOS writes of D into X1 and of DN into X2 while GATE = 1"
family = "dice"
order = "core"
row = true
width_sites = 6
ports = "X1 D DN GATE VDD VSS"
pins = { D = "input", DN = "input", GATE = "input", X1 = "output" }
function = "D"

# sg13_lv_nmos and sg13_lv_pmos, w and l in um, nf fingers
[cells.swante_whatif_cross_latch.devices]
MP1 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "X1", g = "X2", s = "VDD", b = "VDD" }
MN1 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "X1", g = "X2", s = "VSS", b = "VSS" }
MW1 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "X1", g = "GATE", s = "D", b = "VSS" }
MP2 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "X2", g = "X1", s = "VDD", b = "VDD" }
MN2 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "X2", g = "X1", s = "VSS", b = "VSS" }
MW2 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "X2", g = "GATE", s = "DN", b = "VSS" }

[cells.swante_whatif_cross_latch.plan]
trunks = ["X1", "GATE", "X2"]

[cells.swante_whatif_cross_latch.plan.lower]
nmos = ["MW1", "MN1"]
pmos = ["MP1"]
shared = [["MN1", "MP1"]]
pins = ["D", "GATE", "X1"]

[cells.swante_whatif_cross_latch.plan.upper]
nmos = ["MW2", "MN2"]
pmos = ["MP2"]
shared = [["MN2", "MP2"]]
pins = ["DN"]
