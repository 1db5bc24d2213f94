// ============================================================================
// verilog_to_spice_continued.v   Netlist for the two-cell test library
// ============================================================================

module gate(a, b, y);
  input a, b;
  output y;
  wire a, b, y;
  cell_nand u1 (.A(a), .B(b), .Y(y));
  cell_load u2 (.A(y));
endmodule
