// ===========================================================================
// welstep_logic.sv   Scalar-port wrapper for co-simulation
// ===========================================================================

`timescale 1ns / 1ps

// Ports in the order of the d_cosim lists in spice/welstep.spice, inputs
// first, so that no bus order can slip between SPICE and Verilog
module welstep_logic (
  input  logic clk,
  input  logic rst_n,
  input  logic test,
  input  logic start,
  input  logic load,
  input  logic code7,
  input  logic code6,
  input  logic code5,
  input  logic code4,
  input  logic code3,
  input  logic code2,
  input  logic code1,
  input  logic code0,
  input  logic range,
  input  logic comp,
  output logic d11,
  output logic d10,
  output logic d9,
  output logic d8,
  output logic d7,
  output logic d6,
  output logic d5,
  output logic d4,
  output logic d3,
  output logic d2,
  output logic d1,
  output logic d0,
  output logic drange,
  output logic le,
  output logic sdo,
  output logic done,
  output logic atb_en
);

  welstep_ctrl logic_core (
    .clk    (clk),
    .rst_n  (rst_n),
    .test   (test),
    .start  (start),
    .load   (load),
    .code   ({code7, code6, code5, code4, code3, code2, code1, code0}),
    .range  (range),
    .comp   (comp),
    .d      ({d11, d10, d9, d8, d7, d6, d5, d4, d3, d2, d1, d0}),
    .drange (drange),
    .le     (le),
    .sdo    (sdo),
    .done   (done),
    .atb_en (atb_en)
  );

endmodule
