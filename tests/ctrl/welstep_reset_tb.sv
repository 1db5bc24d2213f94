// ===========================================================================
// welstep_reset_tb.sv   Unknown outputs after reset, logic and model
// ===========================================================================

`timescale 1ns / 1ps

module welstep_reset_tb;

  localparam time PERIOD  = 2000;   // ns, 500 kHz
  localparam time POWERED = 1;      // ns, inputs take their levels
  localparam int  CHIPS   = 6;

  // ---------------------------------------------------------- input sets ---
  // Each chip powers up with its own inputs while RST_N is low. A stopped
  // clock starts half a period after RST_N rises.
  localparam logic [CHIPS-1:0] CLOCK_RUNS = 6'b010011;
  localparam logic [CHIPS-1:0] CLOCK_HIGH = 6'b001000;
  localparam logic [CHIPS-1:0] TEST_HIGH  = 6'b010110;
  localparam logic [CHIPS-1:0] LOAD_HIGH  = 6'b101010;
  localparam logic [CHIPS-1:0] START_HIGH = 6'b110100;

  // Inputs are unknown until POWERED, so that RST_N low from power-up is
  // an edge to the RTL's asynchronous clears
  logic [CHIPS-1:0] clk;
  logic [CHIPS-1:0] rst_n;
  logic [CHIPS-1:0] test;
  logic [CHIPS-1:0] start;
  logic [CHIPS-1:0] load;
  logic [7:0]       code [CHIPS];
  logic [CHIPS-1:0] clock_on = '0;

  int    seed    = 20240;
  int    checks  = 0;
  int    unknown = 0;
  string moment;
  event  sample;

  // ---------------------------------------------------------------- chips ---
  for (genvar chip = 0; chip < CHIPS; chip++) begin : chips
    logic [11:0] d;
    logic        le;
    logic        sdo;
    logic        done;
    logic        atb_en;
    logic        comp;
    real         i_iout;
    real         v_sense;
    real         v_atb;

    welstep_ctrl ctrl (
      .clk(clk[chip]), .rst_n(rst_n[chip]), .test(test[chip]), .start(start[chip]),
      .load(load[chip]), .code(code[chip]), .comp(comp), .d(d), .le(le), .sdo(sdo),
      .done(done), .atb_en(atb_en)
    );

    welstep_model model (
      .v_vdda(3.3), .v_vddl(1.2), .i_iref(10.0e-6), .v_iout(1.0), .v_vthr(1.0),
      .trim(4'd0), .test(test[chip]), .atb_en(atb_en), .d(d), .le(le),
      .i_iout(i_iout), .v_sense(v_sense), .v_atb(v_atb), .comp(comp)
    );

    always begin
      #(PERIOD / 2);
      if (clock_on[chip])
        clk[chip] = ~clk[chip];
    end

    // Each output bit, the model's driver latches and its two currents
    task automatic count(input logic [11:0] bits, input int width, input string name);
      for (int bit_index = 0; bit_index < width; bit_index++) begin
        checks++;
        if ($isunknown(bits[bit_index])) begin
          unknown++;
          $display("UNKNOWN at %0d ns, chip %0d, %s: %s[%0d]", $time, chip, moment, name, bit_index);
        end
      end
    endtask

    task automatic count_real(input real value, input string name);
      checks++;
      if (value != value) begin
        unknown++;
        $display("UNKNOWN at %0d ns, chip %0d, %s: %s is NaN", $time, chip, moment, name);
      end
    endtask

    always @(sample) begin
      count(d, 12, "d");
      count(le, 1, "le");
      count(sdo, 1, "sdo");
      count(done, 1, "done");
      count(atb_en, 1, "atb_en");
      count(comp, 1, "comp");
      count(model.latched, 12, "driver latch");
      count_real(i_iout, "i_iout");
      count_real(v_sense, "v_sense");
    end
  end

  // ------------------------------------------------------------ sequence ---
  task automatic check_at(input string name);
    moment = name;
    -> sample;
    #(1);
  endtask

  initial begin
    #(POWERED);
    for (int chip = 0; chip < CHIPS; chip++) begin
      clk[chip]   = CLOCK_HIGH[chip];
      rst_n[chip] = 1'b0;
      test[chip]  = TEST_HIGH[chip];
      start[chip] = START_HIGH[chip];
      load[chip]  = LOAD_HIGH[chip];
    end
    code[0] = 8'd0;
    code[1] = 8'd255;
    code[2] = $random(seed);
    code[3] = 8'd255;
    code[4] = 8'd0;
    code[5] = $random(seed);
    clock_on = CLOCK_RUNS;

    #(PERIOD + PERIOD / 4);
    check_at("RST_N low for a period");
    #(PERIOD);
    check_at("RST_N low for two periods");

    rst_n = '1;
    #(1);
    check_at("RST_N just released");
    #(PERIOD / 4);
    check_at("a quarter period after release");
    #(PERIOD / 4);
    clock_on = '1;

    // Every quarter period over the first clock edges, and on into any
    // search that START set off
    for (int quarter = 0; quarter < 24; quarter++) begin
      #(PERIOD / 4);
      check_at($sformatf("%0d quarter periods after the clocks all run", quarter + 1));
    end

    // A second reset with the clocks running and LOAD released
    load  = '0;
    rst_n = '0;
    #(PERIOD);
    check_at("second reset, low for a period");
    rst_n = '1;
    for (int quarter = 0; quarter < 8; quarter++) begin
      #(PERIOD / 4);
      check_at($sformatf("%0d quarter periods after the second release", quarter + 1));
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
