// ===========================================================================
// welstep_reset_tb.sv   Unknown outputs after reset, logic and model
// ===========================================================================

`timescale 1ns / 1ps

module welstep_reset_tb;

  localparam time PERIOD  = 2000;   // ns, 500 kHz
  localparam time POWERED = 1;      // ns, inputs take their levels
  localparam int  CHIPS   = 6;
  localparam int  STEADY  = 6;

  // ---------------------------------------------------------- input sets ---
  // Each chip powers up with its own inputs while RST_N is low. A stopped
  // clock starts half a period after RST_N rises.
  localparam logic [CHIPS-1:0] CLOCK_RUNS = 6'b010011;
  localparam logic [CHIPS-1:0] CLOCK_HIGH = 6'b001000;
  localparam logic [CHIPS-1:0] TEST_HIGH  = 6'b010110;
  localparam logic [CHIPS-1:0] LOAD_HIGH  = 6'b101010;
  localparam logic [CHIPS-1:0] START_HIGH = 6'b110100;
  localparam logic [CHIPS-1:0] RANGE_HIGH = 6'b011001;

  // Inputs are unknown until POWERED, so that RST_N low from power-up is
  // an edge to the RTL's asynchronous clears
  logic [CHIPS-1:0] clk;
  logic [CHIPS-1:0] rst_n;
  logic [CHIPS-1:0] test;
  logic [CHIPS-1:0] start;
  logic [CHIPS-1:0] load;
  logic [CHIPS-1:0] range;
  logic [7:0]       code [CHIPS];
  logic [CHIPS-1:0] clock_on = '0;

  int    seed    = 20240;
  int    checks  = 0;
  int    unknown = 0;
  string moment;
  event  sample;

  // -------------------------------------------------------------- counting ---
  task automatic count(input logic [11:0] bits, input int width, input string chip,
                       input string when, input string name);
    for (int bit_index = 0; bit_index < width; bit_index++) begin
      checks++;
      if ($isunknown(bits[bit_index])) begin
        unknown++;
        $display("UNKNOWN at %0d ns, %s, %s: %s[%0d]", $time, chip, when, name, bit_index);
      end
    end
  endtask

  task automatic count_real(input real value, input string chip, input string when,
                            input string name);
    checks++;
    if (value != value) begin
      unknown++;
      $display("UNKNOWN at %0d ns, %s, %s: %s is NaN", $time, chip, when, name);
    end
  endtask

  // Every output bit, the model's driver latches and its two currents
  task automatic count_outputs(input logic [11:0] d, input logic drange, input logic le,
                               input logic sdo, input logic done, input logic atb_en,
                               input logic comp, input logic [11:0] latched,
                               input logic latched_range, input real i_iout,
                               input real v_sense, input string chip, input string when);
    count(d, 12, chip, when, "d");
    count(drange, 1, chip, when, "drange");
    count(le, 1, chip, when, "le");
    count(sdo, 1, chip, when, "sdo");
    count(done, 1, chip, when, "done");
    count(atb_en, 1, chip, when, "atb_en");
    count(comp, 1, chip, when, "comp");
    count(latched, 12, chip, when, "driver latch");
    count(latched_range, 1, chip, when, "range latch");
    count_real(i_iout, chip, when, "i_iout");
    count_real(v_sense, chip, when, "v_sense");
  endtask

  // ---------------------------------------------------------------- chips ---
  for (genvar chip = 0; chip < CHIPS; chip++) begin : chips
    logic [11:0] d;
    logic        drange;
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
      .load(load[chip]), .code(code[chip]), .range(range[chip]), .comp(comp), .d(d),
      .drange(drange), .le(le), .sdo(sdo), .done(done), .atb_en(atb_en)
    );

    welstep_model model (
      .v_vdda(3.3), .v_vddl(1.2), .i_iref(10.0e-6), .v_iout(1.0), .v_vthr(1.0),
      .trim(4'd0), .test(test[chip]), .atb_en(atb_en), .d(d), .drange(drange), .le(le),
      .i_iout(i_iout), .v_sense(v_sense), .v_atb(v_atb), .comp(comp)
    );

    always begin
      #(PERIOD / 2);
      if (clock_on[chip])
        clk[chip] = ~clk[chip];
    end

    // Each output bit, the model's driver latches and its two currents
    always @(sample) begin
      string name;
      name = $sformatf("chip %0d", chip);
      count_outputs(d, drange, le, sdo, done, atb_en, comp, model.latched,
                    model.latched_range, i_iout, v_sense, name, moment);
    end
  end

  // ------------------------------------------------------- steady chips ---
  // Every input holds its level from time 0 and the clock never runs, as a
  // chip testbench sets them in normal mode. Each way of setting a level at
  // time 0 gives the RTL's clears a different start, so each gets two chips,
  // TEST low and TEST high. The stopped clock and START take both levels.
  localparam int  INITIALISER   = 0;
  localparam int  INITIAL_BLOCK = 1;
  localparam int  CONTINUOUS    = 2;
  localparam time LOAD_WIDTH    = 500;   // ns

  string settings [3] = '{"initialiser", "initial block", "continuous assignment"};

  string steady_moment;
  event  steady_sample;
  event  release_reset;
  event  first_load;
  logic  steady_finished = 1'b0;

  for (genvar chip = 0; chip < STEADY; chip++) begin : steady
    localparam int   SETTING = chip / 2;
    localparam logic TESTING = chip % 2;
    localparam logic STOPPED = (SETTING % 2) ^ TESTING;

    if (SETTING == INITIALISER) begin : inputs
      logic       clk   = STOPPED;
      logic       rst_n = 1'b0;
      logic       test  = TESTING;
      logic       start = STOPPED;
      logic       load  = 1'b0;
      logic [7:0] code  = 8'd100;
      logic       range = 1'b1;

      always @(release_reset)
        rst_n = 1'b1;

      always @(first_load) begin
        load = 1'b1;
        #(LOAD_WIDTH) load = 1'b0;
      end
    end else if (SETTING == INITIAL_BLOCK) begin : inputs
      logic       clk;
      logic       rst_n;
      logic       test;
      logic       start;
      logic       load;
      logic [7:0] code;
      logic       range;

      initial begin
        clk   = STOPPED;
        rst_n = 1'b0;
        test  = TESTING;
        start = STOPPED;
        load  = 1'b0;
        code  = 8'd100;
        range = 1'b1;
      end

      always @(release_reset)
        rst_n = 1'b1;

      always @(first_load) begin
        load = 1'b1;
        #(LOAD_WIDTH) load = 1'b0;
      end
    end else if (SETTING == CONTINUOUS) begin : inputs
      // Two-state variables hold 0 from time 0 without any assignment
      bit         released;
      bit         loading;
      wire        clk   = STOPPED;
      wire        rst_n = released;
      wire        test  = TESTING;
      wire        start = STOPPED;
      wire        load  = loading;
      wire  [7:0] code  = 8'd100;
      wire        range = 1'b1;

      always @(release_reset)
        released = 1'b1;

      always @(first_load) begin
        loading = 1'b1;
        #(LOAD_WIDTH) loading = 1'b0;
      end
    end

    logic [11:0] d;
    logic        drange;
    logic        le;
    logic        sdo;
    logic        done;
    logic        atb_en;
    logic        comp;
    real         i_iout;
    real         v_sense;
    real         v_atb;

    welstep_ctrl ctrl (
      .clk(inputs.clk), .rst_n(inputs.rst_n), .test(inputs.test), .start(inputs.start),
      .load(inputs.load), .code(inputs.code), .range(inputs.range), .comp(comp), .d(d),
      .drange(drange), .le(le), .sdo(sdo), .done(done), .atb_en(atb_en)
    );

    welstep_model model (
      .v_vdda(3.3), .v_vddl(1.2), .i_iref(10.0e-6), .v_iout(1.0), .v_vthr(1.0),
      .trim(4'd0), .test(inputs.test), .atb_en(atb_en), .d(d), .drange(drange), .le(le),
      .i_iout(i_iout), .v_sense(v_sense), .v_atb(v_atb), .comp(comp)
    );

    always @(steady_sample) begin
      string name;
      name = $sformatf("%s, TEST %0d", settings[SETTING], TESTING);
      count_outputs(d, drange, le, sdo, done, atb_en, comp, model.latched,
                    model.latched_range, i_iout, v_sense, name, steady_moment);
    end
  end

  task automatic check_steady(input string name);
    steady_moment = name;
    -> steady_sample;
    #(1);
  endtask

  initial begin
    #(PERIOD);
    check_steady("RST_N low from time 0 for a period");
    -> release_reset;
    #(1);
    check_steady("RST_N just released");
    #(PERIOD);
    check_steady("a period after release");
    -> first_load;
    #(LOAD_WIDTH / 2);
    check_steady("LOAD high for the first load");
    #(LOAD_WIDTH);
    check_steady("after the first load");
    steady_finished = 1'b1;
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
      range[chip] = RANGE_HIGH[chip];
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

    wait (steady_finished);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
