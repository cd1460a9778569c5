* swante_whatif_dice_dff, a DICE D flip-flop with active-low reset, a what-if schematic
* Master M1..M4 is transparent while CLK = 0, slave S1..S4 while CLK = 1. RESET_B = 0 forces
* DN high and DB low, pulls M3 and S1 low and M2 and S4 high, so every storage node clears and
* Q = 0.
* Node Xi of a ring: pMOS gated by the node before it, nMOS by the node after it.
* Flipping drain pairs of each ring X (M or S), sixteen in all:
*   X1n-X3n, X1p-X3p, X2n-X4n, X2p-X4p (same value)
*   X1p-X2n, X2p-X3n, X3p-X4n, X4p-X1n (p-drain of Xi with n-drain of Xi+1)
.SUBCKT swante_whatif_dice_dff Q Q_N D CLK RESET_B VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
* master ring
MPM1 M1 M4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MNM1 M1 M2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPM2 M2 M1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MNM2 M2 M3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPM3 M3 M2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MNM3 M3 M4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPM4 M4 M3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MNM4 M4 M1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* master writes and clears
MWM1 M1 CLKN DB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MWM2 M2 CLKN DN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MWM3 M3 CLKN DB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MWM4 M4 CLKN DN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MRM2 M2 RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MRM3 M3 RST VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* slave ring
MPS1 S1 S4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MNS1 S1 S2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPS2 S2 S1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MNS2 S2 S3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPS3 S3 S2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MNS3 S3 S4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MPS4 S4 S3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MNS4 S4 S1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* slave writes from the master and clears
MWS1 S1 CLK M1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MWS2 S2 CLK M2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MWS3 S3 CLK M3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MWS4 S4 CLK M4 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MRS1 S1 RST VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MRS4 S4 RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* DN = !(D & RESET_B), DB = !DN
MN_DN1 DN D NI VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN_DN2 NI RESET_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_DN1 DN D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP_DN2 DN RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN_DB DB DN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_DB DB DN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* clock and reset inverters
MN_CKN CLKN CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_CKN CLKN CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN_RST RST RESET_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_RST RST RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* outputs
MN_Q Q S4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_Q Q S4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN_QN Q_N S1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_QN Q_N S1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ENDS swante_whatif_dice_dff
