// ===========================================================================
// ctrl_spice_gates.v   Gate netlist with pins named out of kit order
// ===========================================================================

module welstep_ctrl(clk, rst_n, code, q);
  input clk;
  input rst_n;
  input [1:0] code;
  output [1:0] q;
  wire [1:0] n;
  sg13g2_dfrbpq_1 _1_ (.RESET_B(rst_n), .D(n[1]), .CLK(clk), .Q(q[1]));
  sg13g2_inv_1 _2_ (.A(code[1]), .Y(n[1]));
  sg13g2_nand2_1 _3_ (.B(code[0]), .A(code[1]), .Y(q[0]));
endmodule
