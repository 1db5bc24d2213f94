// ============================================================================
// verilog_to_spice_garbled.v   Behavioural line left in a gate netlist
// ============================================================================

module odd(clk, a, y);
  input clk;
  wire clk;
  input a;
  wire a;
  output y;
  reg y;
  always @(posedge clk) y <= a;
endmodule
