* swante_int_and2_1: isolated noise-tolerant (INT) domino AND2 with a weak keeper, Y = CLK & A & B.
* The INT technique of "A New Noise-Tolerant Dynamic Circuit Design with Enhanced PDP Performance
* under Low SNR Environment", section IV, re-sized for SG13G2. The paper's buffer has one input;
* here B, the upper input of the stack B over A over the foot, takes that input's place, with
* VS the source of MN_B. The paper's figures are not in our text, so each connection below is our
* reading of the sentence quoted with it.
* MNT1 (drain B, gate VG, source VS): "MNT1 (NT-transistor) provides a path to transmit noise to
*   raise the source voltage"; "the noise charge can be drained away immediately through MNT1 to
*   node VS and the source voltage of MN1 will be raised".
* MNT2 (drain and gate CLKB, source VG): "node VG ... is precharged to high to make MNT1 conduct
*   because MNT2 is turned on by CLKb"; "MNT2 will be turned off as CLKb switches to low". Its
*   drain is on CLKB, which is at VDD whenever MNT2 conducts, so VG precharges to VDD less the
*   threshold of MNT2.
* MNT3 (drain VG, gate Y, source VSS): "MNT3 can provide a discharge path"; "the charge in the
*   node VG can be discharged to turn off MNT1" once OUT is high.
* MNT4 (drain and gate VG, source X): "MNT4 is utilized to prevent the occurrence of voltage
*   overshooting". It conducts once VG rises a threshold above X, which is at VDD while VG is
*   isolated, and it helps MNT3 empty VG when X falls.
* MN_CKB and MP_CKB: the internal CLKb inverter, CLKB = !CLK.
.SUBCKT swante_int_and2_1 Y A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
MP_PRE X CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=2 m=1
MN_B X B VS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN_A VS A N2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN_FOOT N2 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNT1 B VG VS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MNT2 CLKB CLKB VG VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MNT3 VG Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MNT4 VG VG X VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN_CKB CLKB CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_CKB CLKB CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MP_KEEP X Y VDD VDD sg13_lv_pmos w=0.30u l=0.26u ng=1 m=1
MP_OUT Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2 m=1
MN_OUT Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS swante_int_and2_1
