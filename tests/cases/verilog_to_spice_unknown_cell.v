// ============================================================================
// verilog_to_spice_unknown_cell.v   Netlist with a cell the kit lacks
// ============================================================================

module odd(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sg13g2_nand7_1 _1_ (
    .A(a),
    .Y(y)
  );
endmodule
