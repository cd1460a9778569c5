* swante_dice_dlhq_1: DICE latch, transparent while GATE = 1, Q = D.
* The four storage nodes X1..X4 form a ring. Each node is pulled up by a pMOS gated by the node
* before it and pulled down by an nMOS gated by the node after it, so X1 = X3 and X2 = X4 = !X1
* in both stored states. A strike on one node turns on a device that its two neighbours hold
* against, and the node recovers.
* X1 with X3 and X2 with X4 hold one level each, so a strike on both nodes of such a pair leaves
* the ring in the other state. Adjacent nodes struck together flip it too, in one stored state
* each: X1 with X2 and X3 with X4 while it holds 0, X2 with X3 and X4 with X1 while it holds 1.
* The layout keeps only X1 with X3 and X2 with X4 apart. It places X1 and X2 in the lower row
* and X3 and X4 in the upper row, and the pMOS drains of X1 and X3, and of X2 and X4, at
* opposite ends.
* Writes: nMOS pass devices drive DB = D into X1 and X3 and DN = !D into X2 and X4 while
* GATE = 1. A node written low leads, because a pass nMOS carries a 0 at full strength against
* the node's 0.30 um pMOS, and the nodes written high then follow through the ring.
* D is buffered: DN = !D from one inverter and DB = D from two (D -> DI -> DB), so the D pin
* sees only gates and no write current flows through the cell that drives D. DI feeds only the
* DB inverter, because a write source is held back by the ring while it writes.
* Q is inverted from X4 (X4 = !D), so the output load never sits on a storage node.
.SUBCKT swante_dice_dlhq_1 Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MP1 X1 X4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN1 X1 X2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP2 X2 X1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN2 X2 X3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP3 X3 X2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN3 X3 X4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP4 X4 X3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN4 X4 X1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MW1 X1 GATE DB VSS sg13_lv_nmos w=0.60u l=0.13u ng=2 m=1
MW2 X2 GATE DN VSS sg13_lv_nmos w=0.60u l=0.13u ng=2 m=1
MW3 X3 GATE DB VSS sg13_lv_nmos w=0.60u l=0.13u ng=2 m=1
MW4 X4 GATE DN VSS sg13_lv_nmos w=0.60u l=0.13u ng=2 m=1
MN_DN DN D VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=2 m=1
MP_DN DN D VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=2 m=1
MN_DI DI D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_DI DI D VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=2 m=1
MN_DB DB DI VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=2 m=1
MP_DB DB DI VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=2 m=1
MN_Q Q X4 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=2 m=1
MP_Q Q X4 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=2 m=1
.ENDS swante_dice_dlhq_1
