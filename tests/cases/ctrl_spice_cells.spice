* ============================================================================
* ctrl_spice_cells.spice   Two cells in the form of the kit's netlist
* ============================================================================

.subckt sg13g2_inv_1 Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

.subckt sg13g2_nand2_1 Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
