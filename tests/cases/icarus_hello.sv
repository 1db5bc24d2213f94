// ===========================================================================
// icarus_hello.sv   Smallest testbench for the Icarus runner
// ===========================================================================

module icarus_hello;
  initial $display("checks = 1");
endmodule
