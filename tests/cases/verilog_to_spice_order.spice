* ============================================================================
* verilog_to_spice_order.spice   Expected conversion of verilog_to_spice_order.v
* ============================================================================

.subckt pair clk rst_n a1 a0 q1 q0 z vddl vss

xreg_q_1_  q1 reg_q_1__q_n clk a1 rst_n vddl vss  sg13g2_dfrbp_1
x_2_       state_0_ clk a0 rst_n vddl vss  sg13g2_dfrbpq_1
x_3_       _abc_12_n3 state_0_ low vddl vss  sg13g2_nand2_1
x_4_       low vddl vss  sg13g2_tielo
x_5_       q0 _abc_12_n3 vddl vss  sg13g2_inv_1
x_6_       z q0 vddl vss  sg13g2_buf_1

.ends pair
