// ===========================================================================
// model_sweep.sv   Model current at every code, output at 1.0 V
// ===========================================================================

`timescale 1ns / 1ps

module welstep_model_sweep #(
  parameter real  VDDA  = 3.3,
  parameter real  VDDL  = 1.2,
  parameter logic RANGE = 1'b0
);

  real  i_iout;
  real  v_sense;
  real  v_atb;
  logic comp;
  logic clk    = 1'b0;
  logic rst_n  = 1'b1;
  logic load   = 1'b0;
  logic [7:0]  code = 8'd0;
  logic [11:0] d;
  logic drange;
  logic le;
  logic sdo;
  logic done;
  logic atb_en;
  int   file;

  welstep_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .test(1'b0), .start(1'b0), .load(load),
    .code(code), .range(RANGE), .comp(comp), .d(d), .drange(drange), .le(le),
    .sdo(sdo), .done(done), .atb_en(atb_en)
  );

  welstep_model model (
    .v_vdda(VDDA), .v_vddl(VDDL), .i_iref(10.0e-6), .v_iout(1.0), .v_vthr(1.0),
    .trim(4'd0), .test(1'b0), .atb_en(atb_en), .d(d), .drange(drange), .le(le),
    .i_iout(i_iout), .v_sense(v_sense), .v_atb(v_atb), .comp(comp)
  );

  // Every code is loaded through the logic and read once the drivers follow
  initial begin
    file = $fopen("model_codes.txt", "w");
    $fwrite(file, "code current\n");
    #10 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    for (int value = 0; value < 256; value++) begin
      code = value;
      #100 load = 1'b1;
      #200 load = 1'b0;
      #200 $fwrite(file, "%0d %.9e\n", value, i_iout);
    end
    $fclose(file);
    $finish;
  end

endmodule
