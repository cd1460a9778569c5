# what-if table: a DICE D flip-flop with active-low reset, the layout of the planned DICE flip-flop

[cells.swante_whatif_dice_dff]
about = "DICE D flip-flop with reset: master M1..M4 transparent while CLK = 0, slave S1..S4 while CLK = 1, writes of DB and DN = !(D & RESET_B), clears of M3 and S1 to VSS and of M2 and S4 to VDD, Q and Q_N inverters on S4 and S1"
family = "dice"
order = "central"
row = true
width_sites = 29
ports = "Q Q_N D CLK RESET_B VDD VSS"
pins = { D = "input", CLK = "input", RESET_B = "input", Q = "output", Q_N = "output" }
function = "IQ"

# node Xi of a ring: pMOS gated by the node before it, nMOS by the node after it
[cells.swante_whatif_dice_dff.devices]
MPM1 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "M1", g = "M4", s = "VDD", b = "VDD" }
MNM1 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "M1", g = "M2", s = "VSS", b = "VSS" }
MPM2 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "M2", g = "M1", s = "VDD", b = "VDD" }
MNM2 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "M2", g = "M3", s = "VSS", b = "VSS" }
MPM3 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "M3", g = "M2", s = "VDD", b = "VDD" }
MNM3 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "M3", g = "M4", s = "VSS", b = "VSS" }
MPM4 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "M4", g = "M3", s = "VDD", b = "VDD" }
MNM4 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "M4", g = "M1", s = "VSS", b = "VSS" }
MWM1 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "M1", g = "CLKN", s = "DB", b = "VSS" }
MWM2 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "M2", g = "CLKN", s = "DN", b = "VSS" }
MWM3 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "M3", g = "CLKN", s = "DB", b = "VSS" }
MWM4 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "M4", g = "CLKN", s = "DN", b = "VSS" }
MRM2 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "M2", g = "RESET_B", s = "VDD", b = "VDD" }
MRM3 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "M3", g = "RST", s = "VSS", b = "VSS" }
MPS1 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "S1", g = "S4", s = "VDD", b = "VDD" }
MNS1 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "S1", g = "S2", s = "VSS", b = "VSS" }
MPS2 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "S2", g = "S1", s = "VDD", b = "VDD" }
MNS2 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "S2", g = "S3", s = "VSS", b = "VSS" }
MPS3 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "S3", g = "S2", s = "VDD", b = "VDD" }
MNS3 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "S3", g = "S4", s = "VSS", b = "VSS" }
MPS4 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "S4", g = "S3", s = "VDD", b = "VDD" }
MNS4 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "S4", g = "S1", s = "VSS", b = "VSS" }
MWS1 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "S1", g = "CLK", s = "M1", b = "VSS" }
MWS2 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "S2", g = "CLK", s = "M2", b = "VSS" }
MWS3 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "S3", g = "CLK", s = "M3", b = "VSS" }
MWS4 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "S4", g = "CLK", s = "M4", b = "VSS" }
MRS1 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "S1", g = "RST", s = "VSS", b = "VSS" }
MRS4 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "S4", g = "RESET_B", s = "VDD", b = "VDD" }
MN_DN1 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "DN", g = "D", s = "NI", b = "VSS" }
MN_DN2 = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "NI", g = "RESET_B", s = "VSS", b = "VSS" }
MP_DN1 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "DN", g = "D", s = "VDD", b = "VDD" }
MP_DN2 = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "DN", g = "RESET_B", s = "VDD", b = "VDD" }
MN_DB = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "DB", g = "DN", s = "VSS", b = "VSS" }
MP_DB = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "DB", g = "DN", s = "VDD", b = "VDD" }
MN_CKN = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "CLKN", g = "CLK", s = "VSS", b = "VSS" }
MP_CKN = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "CLKN", g = "CLK", s = "VDD", b = "VDD" }
MN_RST = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "RST", g = "RESET_B", s = "VSS", b = "VSS" }
MP_RST = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "RST", g = "RESET_B", s = "VDD", b = "VDD" }
MN_Q = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "Q", g = "S4", s = "VSS", b = "VSS" }
MP_Q = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "Q", g = "S4", s = "VDD", b = "VDD" }
MN_QN = { kind = "nmos", w = 0.30, l = 0.13, nf = 1, d = "Q_N", g = "S1", s = "VSS", b = "VSS" }
MP_QN = { kind = "pmos", w = 0.30, l = 0.13, nf = 1, d = "Q_N", g = "S1", s = "VDD", b = "VDD" }

# The master on the left half and the slave on the right, each as the DICE latch: nodes 1 and 2
# in the lower row, 3 and 4 in the upper, with the pMOS drains of nodes 1 and 4 at the half's
# left end and of 2 and 3 at its right end. The clears sit on the nodes beside the boundary.
[cells.swante_whatif_dice_dff.plan]
trunks = ["M1", "M4", "M2", "M3", "DN", "DB", "CLKN", "RESET_B", "RST", "CLK", "S1", "S4", "S2", "S3"]

[cells.swante_whatif_dice_dff.plan.lower]
nmos = ["MNM1", "~", "MWM1", "MN_DB", "MWM2", "~", "MNM2", "~", "MN_RST", "|", "MN_DN2", "MN_DN1", "|", "MN_CKN", "~", "MRS1", "MNS1", "~", "MWS1", "MWS2", "~", "MNS2"]
pmos = ["MPM1", "~", "MP_DB", "~", "MRM2", "MPM2", "~", "MP_RST", "|", "MP_DN2", "MP_DN1", "|", "MP_CKN", "~", "MPS1", "~", "MPS2"]
shared = [["MN_DB", "MP_DB"], ["MN_RST", "MP_RST"], ["MN_DN2", "MP_DN2"], ["MN_DN1", "MP_DN1"], ["MN_CKN", "MP_CKN"]]
stacked = ["M1", "M2", "S1", "S2"]
pins = ["D", "CLK", "RESET_B"]

[cells.swante_whatif_dice_dff.plan.upper]
nmos = ["MNM4", "~", "MWM4", "~", "MWM3", "MNM3", "MRM3", "~", "MN_QN", "~", "MNS4", "~", "MWS4", "~", "MWS3", "MNS3", "MN_Q"]
pmos = ["MPM4", "~", "MPM3", "~", "MP_QN", "~", "MRS4", "MPS4", "~", "MPS3", "MP_Q"]
shared = [["MN_Q", "MP_Q"], ["MN_QN", "MP_QN"]]
stacked = ["M4", "M3", "S4", "S3"]
pins = ["Q", "Q_N"]
