* swante_whatif_dice_wide_writes: the DICE latch with D unbuffered and two-finger write devices, a what-if schematic
.SUBCKT swante_whatif_dice_wide_writes Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MP1 X1 X4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN1 X1 X2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP2 X2 X1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN2 X2 X3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP3 X3 X2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN3 X3 X4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP4 X4 X3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN4 X4 X1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MW1 X1 GATE D VSS sg13_lv_nmos w=0.60u l=0.13u ng=2 m=1
MW2 X2 GATE DN VSS sg13_lv_nmos w=0.60u l=0.13u ng=2 m=1
MW3 X3 GATE D VSS sg13_lv_nmos w=0.60u l=0.13u ng=2 m=1
MW4 X4 GATE DN VSS sg13_lv_nmos w=0.60u l=0.13u ng=2 m=1
MN_DN DN D VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=2 m=1
MP_DN DN D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN_Q Q X4 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=2 m=1
MP_Q Q X4 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=2 m=1
.ENDS swante_whatif_dice_wide_writes
