// ===========================================================================
// welstep.sv   Top-level model view with the IP's pins
// ===========================================================================

`timescale 1ns / 1ps

// Pins in the order of the subckt welstep. Every voltage is taken against
// VSS, which has no port. IOUT is a Norton pin: the chip's load sets v_iout
// and i_iout is the current that leaves the pin.
module welstep (
  input  real        v_iout,
  output real        i_iout,
  input  real        i_iref,
  input  real        v_vthr,
  output real        v_atb,
  input  logic [7:0] code,
  input  logic       range,
  input  logic       load,
  input  logic [3:0] trim,
  input  logic       test,
  input  logic       start,
  input  logic       clk,
  input  logic       rst_n,
  output logic       sdo,
  output logic       done,
  input  real        v_vdda,
  input  real        v_vddl
);

  logic [11:0] d;
  logic        drange;
  logic        le;
  logic        comp;
  logic        atb_en;
  real         v_sense;

  welstep_ctrl control (
    .clk    (clk),
    .rst_n  (rst_n),
    .test   (test),
    .start  (start),
    .load   (load),
    .code   (code),
    .range  (range),
    .comp   (comp),
    .d      (d),
    .drange (drange),
    .le     (le),
    .sdo    (sdo),
    .done   (done),
    .atb_en (atb_en)
  );

  welstep_model core (
    .v_vdda  (v_vdda),
    .v_vddl  (v_vddl),
    .i_iref  (i_iref),
    .v_iout  (v_iout),
    .v_vthr  (v_vthr),
    .trim    (trim),
    .test    (test),
    .atb_en  (atb_en),
    .d       (d),
    .drange  (drange),
    .le      (le),
    .i_iout  (i_iout),
    .v_sense (v_sense),
    .v_atb   (v_atb),
    .comp    (comp)
  );

endmodule
