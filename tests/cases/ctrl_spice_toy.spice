* SPICE netlist in the form that yosys write_spice gives

.SUBCKT toy clk code.1 code.0 q.1 q.0
X0 n.0 code.0 _NC0 _NC1 sg13g2_inv_1
X1 q.0 n.0 code.1 _NC2 _NC3 sg13g2_nand2_1
X2 q.1 clk n.0 _NC4 _NC5 sg13g2_nand2_1
.ENDS toy

************************
* end of SPICE netlist *
************************
