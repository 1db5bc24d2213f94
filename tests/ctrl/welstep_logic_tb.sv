// ===========================================================================
// welstep_logic_tb.sv   Logic with the analog model, self-checking
// ===========================================================================

`timescale 1ns / 1ps

module welstep_logic_tb;

  localparam time PERIOD            = 2000;      // ns, 500 kHz
  localparam real STEP              = 10.0;      // ns, pin integration step
  localparam real SETTLED_CHANGE    = 0.1e-6;    // V a step, smaller changes dropped
  localparam real PIN_CAPACITANCE   = 20.0e-12;  // F
  localparam real LOAD_RESISTANCE   = 5.0e3;     // Ohm, normal-mode load
  localparam real HOLD_VOLTAGE      = 1.0;       // V, normal-mode hold
  localparam time SETTLE            = 3000;      // ns, 18 time constants in test mode
  localparam real CURRENT_TOLERANCE = 0.01;      // LSB
  localparam real SENSE_TOLERANCE   = 0.1e-3;    // V
  localparam int  SEARCH_LIMIT      = 30;        // periods from START to DONE
  localparam int  PERIOD_LIMIT      = 20000;     // periods of the whole run

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        test  = 1'b0;
  logic        start = 1'b0;
  logic        load  = 1'b0;
  logic [7:0]  code  = 8'd0;
  logic        range = 1'b0;
  logic        comp;
  logic [11:0] d;
  logic        drange;
  logic        le;
  logic        sdo;
  logic        done;
  logic        atb_en;

  real v_iout = 0.0;
  real v_vthr = 1.0;
  real i_iout;
  real v_sense;
  real v_atb;

  welstep_ctrl ctrl (.*);

  welstep_model model (
    .v_vdda(3.3), .v_vddl(1.2), .i_iref(10.0e-6), .v_iout(v_iout), .v_vthr(v_vthr),
    .trim(4'd0), .test(test), .atb_en(atb_en), .d(d), .drange(drange), .le(le),
    .i_iout(i_iout), .v_sense(v_sense), .v_atb(v_atb), .comp(comp)
  );

  // ---------------------------------------------------------- checking ---
  int    checks    = 0;
  int    failures  = 0;
  string case_name = "reset";

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0d ns in %s: %s", $time, case_name, what);
    end
  endtask

  task automatic finish_run();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // ----------------------------------------------------- clock and limit ---
  // The run is bounded by clock periods, so a hung sequence still ends
  // with its summary
  int periods = 0;

  always begin
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    periods++;
    if (periods == PERIOD_LIMIT) begin
      check(1'b0, $sformatf("run not finished after %0d clock periods", PERIOD_LIMIT));
      finish_run();
    end
  end

  // ----------------------------------------------------------- pin load ---
  // Test mode has only the pin capacitance, so the sense resistor in the
  // model is the only DC path. A settled node is left alone, because every
  // change of v_iout costs a model evaluation. The dropped change leaves
  // under 2 uV of error.
  typedef enum {CAPACITIVE, HELD, RESISTIVE} pin_load_t;
  pin_load_t pin_load = HELD;
  real       change;

  always #(STEP) begin
    case (pin_load)
      HELD:       change = HOLD_VOLTAGE - v_iout;
      CAPACITIVE: change = i_iout * STEP * 1.0e-9 / PIN_CAPACITANCE;
      RESISTIVE:  change = (i_iout - v_iout / LOAD_RESISTANCE) * STEP * 1.0e-9 / PIN_CAPACITANCE;
    endcase
    if (magnitude(change) > SETTLED_CHANGE)
      v_iout += change;
  end

  // ------------------------------------------------------------ decoding ---
  function automatic int value_of(input logic [11:0] word);
    return word[4:0] + 32 * $countones(word[11:5]);
  endfunction

  function automatic logic [11:0] decoded(input logic [7:0] value);
    logic [6:0] segments;
    for (int segment = 0; segment < 7; segment++)
      segments[segment] = value[7:5] > segment;
    return {segments, value[4:0]};
  endfunction

  function automatic logic holds(input int value);
    logic [11:0] latched;
    latched = model.latched;
    return !$isunknown(latched) && value_of(latched) == value;
  endfunction

  function automatic logic holds_range(input logic level);
    return model.latched_range === level;
  endfunction

  // ------------------------------------------------------ search outputs ---
  // SDO is sampled at the falling edge, and the eight samples before DONE
  // rises carry the result, MSB first
  logic [7:0] sdo_history = 8'd0;
  logic [7:0] reported    = 8'd0;
  int         done_rises  = 0;
  int         le_falls    = 0;

  always @(negedge clk)
    sdo_history <= {sdo_history[6:0], sdo};

  always @(posedge done) begin
    reported = sdo_history;
    done_rises++;
  end

  always @(negedge le)
    le_falls++;

  // ------------------------------------------------------ range and code ---
  // Times at which the drivers' code and range last reached the output
  realtime code_moved  = -1.0;
  realtime range_moved = -1.0;

  always @(model.steered)
    code_moved = $realtime;

  always @(model.steered_range)
    range_moved = $realtime;

  // ------------------------------------------------------- code figures ---
  real current_at     [256];
  real low_current_at [256];
  real sensed         [256];
  real lsb;
  real low_lsb;
  int  resistive_codes [9] = '{0, 1, 31, 32, 127, 128, 200, 254, 255};

  function automatic real threshold_between(input int value);
    return (sensed[value] + sensed[value + 1]) / 2.0;
  endfunction

  function automatic logic swept(input int value);
    case (value)
      1, 2, 3, 4, 8, 15, 16, 31, 32, 63, 64, 95, 96, 127, 128,
      159, 160, 191, 192, 223, 224, 254: return 1'b1;
      default:                           return value % 7 == 0;
    endcase
  endfunction

  function automatic int predicted(input real middle);
    int found = 0;
    for (int value = 0; value < 256; value++)
      if (sensed[value] < middle)
        found = value;
    return found;
  endfunction

  // ----------------------------------------------------------- sequences ---
  // RANGE goes in with the code, so each load sets both
  task automatic load_code(input logic [7:0] value);
    code = value;
    #(250);
    load = 1'b1;
    #(250);
    check(le === 1'b1, $sformatf("le follows LOAD for code %0d", value));
    check(d === decoded(value), $sformatf("d decodes code %0d", value));
    check(drange === range, $sformatf("drange follows RANGE %0d", range));
    load = 1'b0;
    #(250);
    check(le === 1'b0, $sformatf("le falls with LOAD for code %0d", value));
    check(holds(value), $sformatf("drivers hold code %0d", value));
    check(holds_range(range), $sformatf("range %0d held with code %0d", range, value));
  endtask

  // The range that the testbench expects in force, not the model's own
  task automatic check_current(input int value, input logic low_range = 1'b0);
    real step;
    step = low_range ? low_lsb : lsb;
    check(magnitude(i_iout - value * step) < CURRENT_TOLERANCE * step,
          $sformatf("code %0d in the %s range gives %.5f uA", value,
                    low_range ? "125 nA" : "1 uA", i_iout * 1.0e6));
  endtask

  task automatic check_hold(input string what);
    check(le === 1'b1 && d === 12'd0 && drange === 1'b0,
          $sformatf("%s: le high with code 0 and drange low", what));
    check(holds(0) && holds_range(1'b0), $sformatf("%s: drivers at code 0, 1 uA range", what));
  endtask

  // Returns at the le edge that ends the pulse, or after SEARCH_LIMIT periods
  task automatic wait_falls(input int count);
    fork : waiting
      wait (le_falls >= count);
      #(SEARCH_LIMIT * PERIOD);
    join_any
    disable waiting;
    check(le_falls >= count, $sformatf("%0d le pulses after START", count));
  endtask

  task automatic start_search();
    le_falls = 0;
    @(posedge clk);
    #(PERIOD / 4);
    start = 1'b1;
  endtask

  // Runs one search from a START edge held for start_periods. The intended
  // code is where the threshold was placed, or -1 where it is not known.
  task automatic search(input real threshold, input int start_periods, input int intended);
    int expected;
    int rises;
    int waited;

    v_vthr = threshold;
    #(1);
    expected = predicted(model.middle);
    if (intended >= 0)
      check(expected == intended,
            $sformatf("VTHR %.5f V predicts code %0d, placed for %0d", threshold, expected, intended));

    rises  = done_rises;
    waited = 0;
    start_search();
    while (done_rises == rises && waited < SEARCH_LIMIT) begin
      @(posedge clk);
      #(PERIOD / 4);
      waited++;
      if (waited == start_periods)
        start = 1'b0;
      if (waited == 8)
        check(done === 1'b0 && atb_en === 1'b0, "search running 8 periods after START");
      if (waited >= 3 && done_rises == rises)
        check(drange === 1'b0, $sformatf("drange low %0d periods into the search", waited));
    end

    check(done_rises == rises + 1, $sformatf("DONE rises within %0d periods", SEARCH_LIMIT));
    check(done === 1'b1 && sdo === 1'b0 && atb_en === 1'b1, "DONE and atb_en high, SDO low");
    check(reported == expected,
          $sformatf("VTHR %.5f V gives code %0d, predicted %0d", threshold, reported, expected));
    check(le_falls == 9, $sformatf("nine le pulses, counted %0d", le_falls));
    check(holds(reported), $sformatf("held code equals the code %0d on SDO", reported));
    check(holds_range(1'b0), "the result is held in the 1 uA range");

    while (waited < start_periods) begin
      @(posedge clk);
      #(PERIOD / 4);
      waited++;
    end
    start = 1'b0;
    #(SETTLE);
    check(done_rises == rises + 1 && le_falls == 9 && done === 1'b1,
          "one search for one START edge");
    check(magnitude(v_sense - sensed[reported]) < SENSE_TOLERANCE,
          $sformatf("SENSE settles at %.5f V for code %0d", v_sense, reported));
  endtask

  // ----------------------------------------------------------------- run ---
  int   change_codes  [10] = '{200,  200,  37,   255,  255,  1,    128,  127,  0,    31};
  logic change_ranges [10] = '{1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0};

  initial begin
    lsb     = model.UNIT_CURRENT;
    low_lsb = model.LOW_RANGE_UNIT_CURRENT;

    // Reset in normal mode, output held at 1.0 V, the 125 nA range on the bus
    code  = 8'd255;
    range = 1'b1;
    #(50);
    rst_n = 1'b0;
    #(3 * PERIOD);
    check_hold("in reset");
    check_current(0);
    rst_n = 1'b1;
    #(2 * PERIOD);
    check_hold("after reset");
    check(done === 1'b0 && sdo === 1'b0 && atb_en === 1'b0, "done, sdo and atb_en low");

    // Normal mode, every code in each range
    case_name = "normal loads at 1.0 V";
    range     = 1'b0;
    for (int value = 0; value < 256; value++) begin
      load_code(value);
      current_at[value] = i_iout;
      check_current(value);
    end

    case_name = "low-range loads at 1.0 V";
    range     = 1'b1;
    for (int value = 0; value < 256; value++) begin
      load_code(value);
      low_current_at[value] = i_iout;
      check_current(value, 1'b1);
    end

    // Range and code change on the same le edge, and the range alone
    case_name = "range changes with each load";
    foreach (change_codes[index]) begin
      range = change_ranges[index];
      load_code(change_codes[index]);
      check_current(change_codes[index], change_ranges[index]);
      if (index > 0 && change_codes[index] != change_codes[index - 1]
          && change_ranges[index] != change_ranges[index - 1])
        check(code_moved == range_moved,
              $sformatf("code and range reach the output together, %.3f and %.3f ns",
                        code_moved, range_moved));
    end

    case_name = "normal loads into 5 kOhm and 20 pF";
    range     = 1'b0;
    pin_load  = RESISTIVE;
    foreach (resistive_codes[index]) begin
      load_code(resistive_codes[index]);
      #(SETTLE);
      check(magnitude(v_iout - resistive_codes[index] * lsb * LOAD_RESISTANCE)
            < CURRENT_TOLERANCE * lsb * LOAD_RESISTANCE,
            $sformatf("code %0d gives %.5f V", resistive_codes[index], v_iout));
    end

    // Sensed voltage of every code, test mode, before any search. RANGE
    // flips with each load, and TEST keeps the 1 uA range in force.
    case_name = "test-mode loads";
    pin_load = CAPACITIVE;
    test     = 1'b1;
    #(PERIOD);
    check(atb_en === 1'b1 && done === 1'b0, "atb_en high in test mode");
    for (int value = 0; value < 256; value++) begin
      range = value[0];
      load_code(value);
      #(SETTLE);
      sensed[value] = v_sense;
      check(magnitude(sensed[value] - current_at[value] * model.SENSE_RESISTANCE)
            < CURRENT_TOLERANCE * 10.0 * lsb * model.SENSE_RESISTANCE,
            $sformatf("code %0d with RANGE %0d senses %.5f V in the 1 uA range",
                      value, range, sensed[value]));
    end

    // Every search from here runs with the 125 nA range on the bus
    range = 1'b1;

    // Thresholds half-way between neighbouring codes. A stride of 7 meets
    // every LSB pattern, and the edges of every bit and segment are added.
    case_name = "threshold sweep";
    for (int value = 0; value < 255; value++)
      if (swept(value))
        search(threshold_between(value), 3, value);

    case_name = "VTHR above code 255";
    search(sensed[255] + (sensed[255] - sensed[254]) / 2.0, 3, 255);

    case_name = "VTHR below code 0";
    search(sensed[0] - (sensed[1] - sensed[0]) / 2.0, 3, 0);

    case_name = "VTHR at 1.0 V";
    search(1.0, 3, -1);

    // START held over the whole search and beyond
    case_name = "START held high";
    search(threshold_between(100), 40, 100);

    // START raised again while the search runs
    case_name = "START pulsed in a search";
    fork
      search(threshold_between(33), 1, 33);
      begin
        #(9 * PERIOD);
        start = 1'b1;
        #(2 * PERIOD);
        start = 1'b0;
      end
    join

    // LOAD raised during a search, and LOAD already high at START
    case_name = "LOAD raised in a search";
    code = 8'd3;
    fork
      search(threshold_between(150), 3, 150);
      begin
        #(7 * PERIOD);
        load = 1'b1;
        #(3 * PERIOD);
        load = 1'b0;
      end
    join
    load_code(77);
    #(SETTLE);
    check(magnitude(v_sense - sensed[77]) < SENSE_TOLERANCE, "code 77 loaded after the search");

    case_name = "LOAD high at START";
    code = 8'd200;
    load = 1'b1;
    #(PERIOD);
    fork
      search(threshold_between(60), 3, 60);
      begin
        #(6 * PERIOD);
        load = 1'b0;
      end
    join

    // A range loaded in test mode acts once TEST falls, and only then
    case_name = "range loaded in test mode";
    load_code(200);
    #(SETTLE);
    check(magnitude(v_sense - sensed[200]) < SENSE_TOLERANCE,
          $sformatf("1 uA range in force while TEST is high, %.5f V", v_sense));
    test     = 1'b0;
    pin_load = HELD;
    #(SETTLE);
    check_current(200, 1'b1);
    check(magnitude(i_iout - low_current_at[200]) < CURRENT_TOLERANCE * low_lsb,
          "the 125 nA range acts once TEST falls");
    pin_load = CAPACITIVE;
    test     = 1'b1;
    #(SETTLE);
    check(magnitude(v_sense - sensed[200]) < SENSE_TOLERANCE,
          $sformatf("1 uA range in force again once TEST rises, %.5f V", v_sense));

    // TEST dropped inside the fifth le pulse
    case_name = "TEST dropped in a search";
    code   = 8'd12;
    v_vthr = threshold_between(90);
    start_search();
    wait_falls(4);
    @(posedge clk);
    #(PERIOD / 4);
    check(le === 1'b1 && d !== 12'd0, "a trial code on d with le high before TEST falls");
    test     = 1'b0;
    pin_load = HELD;
    #(1);
    check_hold("TEST fallen inside an le pulse");
    check(done === 1'b0 && sdo === 1'b0 && atb_en === 1'b0, "search cleared when TEST falls");
    start = 1'b0;
    #(4 * PERIOD);
    check(le_falls == 4, $sformatf("no le pulse after TEST falls, counted %0d", le_falls));
    check_hold("four periods after TEST fell");
    check(magnitude(i_iout - current_at[0]) < CURRENT_TOLERANCE * lsb,
          $sformatf("current falls to code 0's, %.4f uA", i_iout * 1.0e6));
    range = 1'b0;
    load_code(150);
    check(magnitude(i_iout - current_at[150]) < CURRENT_TOLERANCE * lsb,
          $sformatf("code 150 loaded after TEST fell gives %.4f uA", i_iout * 1.0e6));
    pin_load = CAPACITIVE;
    test     = 1'b1;
    range    = 1'b1;
    #(SETTLE);
    search(threshold_between(90), 3, 90);

    // RST_N pulsed after the third le pulse, then a search from the hold
    case_name = "RST_N pulsed in a search";
    code   = 8'd9;
    v_vthr = threshold_between(140);
    start_search();
    wait_falls(3);
    #(PERIOD / 3);
    rst_n = 1'b0;
    #(1);
    check(done === 1'b0 && sdo === 1'b0 && atb_en === 1'b1, "search cleared by RST_N");
    check_hold("RST_N fallen inside a search");
    start = 1'b0;
    #(PERIOD);
    rst_n = 1'b1;
    #(2 * PERIOD);
    check_hold("after RST_N rose");
    #(SETTLE);
    check(le_falls == 3, $sformatf("no le pulse after RST_N fell, counted %0d", le_falls));
    check(magnitude(v_sense - sensed[0]) < SENSE_TOLERANCE,
          $sformatf("SENSE falls to code 0's, %.5f V", v_sense));
    search(threshold_between(140), 3, 140);

    finish_run();
  end

endmodule
