* ============================================================================
* verilog_to_spice_cells.spice   Two cells written with continuation lines
* ============================================================================

.SUBCKT cell_nand Y A
+ B VDD VSS
MN1 Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS

.subckt cell_load A VDD VSS params: cload=1f
C1 A VSS {cload}
.ends
