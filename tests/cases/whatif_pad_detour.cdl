* swante_whatif_pad_detour, a what-if schematic
.SUBCKT swante_whatif_pad_detour Y A_N B VDD VSS
*.PININFO A_N:I B:I Y:O VDD:B VSS:B
MP_B Y B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP_N Y N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN_N Y N N1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN_B N1 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP_INV N A_N VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN_INV N A_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ENDS swante_whatif_pad_detour
