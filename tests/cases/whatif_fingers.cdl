* swante_whatif_fingers: swante_dom_and2_1 with every stack device at two fingers, a what-if schematic
.SUBCKT swante_whatif_fingers Y A B CLK VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
MP_PRE X CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN_B X B N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=2 m=1
MN_A N1 A N2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=2 m=1
MN_FOOT N2 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2 m=1
MP_KEEP X Y VDD VDD sg13_lv_pmos w=0.30u l=0.26u ng=1 m=1
MP_OUT Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN_OUT Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS swante_whatif_fingers
