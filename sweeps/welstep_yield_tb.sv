// ===========================================================================
// welstep_yield_tb.sv   Model sweeps over many mismatch samples
// ===========================================================================

`timescale 1ns / 1ps

module welstep_yield_tb #(
  parameter int   SAMPLES    = 1000,
  parameter int   FIRST_SEED = 1000,
  parameter real  VDDA       = 3.3,
  parameter logic RANGE      = 1'b0
);

  real  i_iout;
  real  v_sense;
  real  v_atb;
  logic comp;
  logic rst_n = 1'b1;
  logic load  = 1'b0;
  logic [7:0]  code = 8'd0;
  logic [3:0]  trim = 4'd0;
  logic [11:0] d;
  logic drange;
  logic le;
  logic sdo;
  logic done;
  logic atb_en;
  int   file;

  welstep_ctrl ctrl (
    .clk(1'b0), .rst_n(rst_n), .test(1'b0), .start(1'b0), .load(load),
    .code(code), .range(RANGE), .comp(comp), .d(d), .drange(drange), .le(le),
    .sdo(sdo), .done(done), .atb_en(atb_en)
  );

  welstep_model model (
    .v_vdda(VDDA), .v_vddl(1.2), .i_iref(10.0e-6), .v_iout(1.0), .v_vthr(1.0),
    .trim(trim), .test(1'b0), .atb_en(atb_en), .d(d), .drange(drange), .le(le),
    .i_iout(i_iout), .v_sense(v_sense), .v_atb(v_atb), .comp(comp)
  );

  task automatic load_code(input logic [7:0] value);
    code = value;
    #10 load = 1'b1;
    #20 load = 1'b0;
    #10;
  endtask

  // One row a sample: every code at trim 0, then code 255 at every trim
  // code in offset binary (u = t + 8)
  initial begin
    file = $fopen("yield.txt", "w");
    $fwrite(file, "sample");
    for (int value = 0; value < 256; value++)
      $fwrite(file, " code_%0d", value);
    for (int offset = 0; offset < 16; offset++)
      $fwrite(file, " trim_%0d", offset);
    $fwrite(file, "\n");

    #10 rst_n = 1'b0;
    #100 rst_n = 1'b1;

    for (int sample = 0; sample < SAMPLES; sample++) begin
      model.draw(FIRST_SEED + sample);
      trim = 4'd0;
      $fwrite(file, "%0d", sample);
      for (int value = 0; value < 256; value++) begin
        load_code(value);
        $fwrite(file, " %.9e", i_iout);
      end
      for (int offset = 0; offset < 16; offset++) begin
        trim = offset ^ 8;
        #10 $fwrite(file, " %.9e", i_iout);
      end
      $fwrite(file, "\n");
    end
    $fclose(file);
    $finish;
  end

endmodule
