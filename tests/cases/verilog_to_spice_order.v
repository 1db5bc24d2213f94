// ============================================================================
// verilog_to_spice_order.v   Small flattened netlist in the form yosys writes
// ============================================================================

/* Pins are given out of the kit's order on purpose */
(* top = 1 *)
module pair(clk, rst_n, a, q, z);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  (* src = "pair.sv:4.3-4.20" *)
  input [1:0] a;
  wire [1:0] a;
  output [1:0] q;
  wire [1:0] q;
  output z;
  wire z;
  wire \$abc$12$n3 ;
  wire \state[0] ;
  wire low;
  wire _1_;
  sg13g2_dfrbp_1 \reg_q[1]  (
    .RESET_B(rst_n),
    .D(a[1]),
    .CLK(clk),
    .Q(q[1]),
    .Q_N()
  );
  sg13g2_dfrbpq_1 _2_ (
    .Q(\state[0] ),
    .D(a[0]),
    .RESET_B(rst_n),
    .CLK(clk)
  );
  sg13g2_nand2_1 _3_ (
    .B(low),
    .A(\state[0] ),
    .Y(\$abc$12$n3 )
  );
  sg13g2_tielo _4_ (
    .L_LO(low)
  );
  sg13g2_inv_1 _5_ (
    .Y(_1_),
    .A(\$abc$12$n3 )
  );
  sg13g2_buf_1 _6_ (.X(z), .A(_1_));  // one line
  assign q[0] = _1_;
endmodule
