* swante_whatif_cross_latch, a what-if schematic
.SUBCKT swante_whatif_cross_latch X1 D DN GATE VDD VSS
*.PININFO D:I DN:I GATE:I X1:O VDD:B VSS:B
MP1 X1 X2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN1 X1 X2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MW1 X1 GATE D VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP2 X2 X1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN2 X2 X1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MW2 X2 GATE DN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ENDS swante_whatif_cross_latch
