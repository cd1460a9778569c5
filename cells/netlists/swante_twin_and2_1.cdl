* swante_twin_and2_1: twin-transistor domino AND2 with a weak keeper, Y = CLK & A & B.
* The twin-transistor technique as "A New Noise-Tolerant Dynamic Circuit Design with Enhanced PDP
* Performance under Low SNR Environment" describes it in section II: "an extra transistor for
* every transistor in the pull-down network to pull up the source potential", with "the drain
* nodes of the pull-up nMOS transistors ... connected to the inputs", so that "the charge injected
* by noise can be effectively discharged through this additional pull-up nMOS".
* Our reading: MT_B twins MN_B (drain B, source N1) and MT_A twins MN_A (drain A, source N2). The
* paper's figure is not in our text, so each twin's gate is on the dynamic node X; a twin then
* conducts only while X is high. The foot is clocked, not part of the logic, and has no twin.
* With A = 1 and B = 0 the path A, MT_A, N2, MN_A, N1, MT_B, B conducts while X is high, and in
* evaluation so does A, MT_A, N2, MN_FOOT, VSS. The inputs' drivers carry a static current in
* that state. Each data input of a twin cell therefore needs its own driver. One sg13g2_buf_1
* drives one twin input; with two twin cells on one sg13g2_buf_1 the cell fails to evaluate.
.SUBCKT swante_twin_and2_1 Y A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
MP_PRE X CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=2 m=1
MN_B X B N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN_A N1 A N2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN_FOOT N2 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MT_B B X N1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MT_A A X N2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
MP_KEEP X Y VDD VDD sg13_lv_pmos w=0.30u l=0.26u ng=1 m=1
MP_OUT Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN_OUT Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS swante_twin_and2_1
