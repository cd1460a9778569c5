# what-if table: the DICE latch with two-finger write devices, not a library cell

[cells.swante_whatif_dice_wide_writes]
about = "the DICE latch with D unbuffered (D writing X1 and X3 directly) and each of its four write nMOS MW1 to MW4 drawn as two fingers of 0.30 um, at 15 sites"
family = "dice"
order = "central"
row = true
width_sites = 15
ports = "Q D GATE VDD VSS"
pins = { D = "input", GATE = "input", Q = "output" }
function = "IQ"
latch = { data_in = "D", enable = "GATE" }

# node Xi: pMOS gated by the node before it, nMOS by the node after it
[cells.swante_whatif_dice_wide_writes.devices]
MP1 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "X1", g = "X4", s = "VDD", b = "VDD" }
MN1 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "X1", g = "X2", s = "VSS", b = "VSS" }
MP2 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "X2", g = "X1", s = "VDD", b = "VDD" }
MN2 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "X2", g = "X3", s = "VSS", b = "VSS" }
MP3 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "X3", g = "X2", s = "VDD", b = "VDD" }
MN3 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "X3", g = "X4", s = "VSS", b = "VSS" }
MP4 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "X4", g = "X3", s = "VDD", b = "VDD" }
MN4 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "X4", g = "X1", s = "VSS", b = "VSS" }
MW1 = { kind = "nmos", w = 0.60, l = 0.13, nf = 2, d = "X1", g = "GATE", s = "D", b = "VSS" }
MW2 = { kind = "nmos", w = 0.60, l = 0.13, nf = 2, d = "X2", g = "GATE", s = "DN", b = "VSS" }
MW3 = { kind = "nmos", w = 0.60, l = 0.13, nf = 2, d = "X3", g = "GATE", s = "D", b = "VSS" }
MW4 = { kind = "nmos", w = 0.60, l = 0.13, nf = 2, d = "X4", g = "GATE", s = "DN", b = "VSS" }
MN_DN = { kind = "nmos", w = 0.60, l = 0.13, nf = 2, d = "DN", g = "D", s = "VSS", b = "VSS" }
MP_DN = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "DN", g = "D", s = "VDD", b = "VDD" }
MN_Q = { kind = "nmos", w = 0.60, l = 0.13, nf = 2, d = "Q", g = "X4", s = "VSS", b = "VSS" }
MP_Q = { kind = "pmos", w = 0.60, l = 0.13, nf = 2, d = "Q", g = "X4", s = "VDD", b = "VDD" }

[cells.swante_whatif_dice_wide_writes.plan]
trunks = ["X1", "X4", "X2", "DN", "X3", "D", "GATE"]

[cells.swante_whatif_dice_wide_writes.plan.lower]
nmos = ["MN1", "~", "MW1", "MN_DN", "MW2", "~", "MN2"]
pmos = ["MP1", "~", "MP_DN", "~", "MP2"]
shared = [["MN_DN", "MP_DN"]]
stacked = ["X1"]
pins = ["D", "GATE"]

[cells.swante_whatif_dice_wide_writes.plan.upper]
nmos = ["MN4", "~", "MW4", "~", "MW3", "MN3", "MN_Q"]
pmos = ["MP4", "~", "MP3", "MP_Q"]
shared = [["MN_Q", "MP_Q"]]
stacked = ["X4", "X3"]
pins = ["Q"]
