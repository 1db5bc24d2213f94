// ===========================================================================
// welstep_ctrl_tb.sv   Self-checking testbench of welstep_ctrl
// ===========================================================================

`timescale 1ns / 1ps

module welstep_ctrl_tb;

  localparam time PERIOD     = 2000;
  localparam time COMP_DELAY = 300;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        test  = 1'b0;
  logic        start = 1'b0;
  logic        load  = 1'b0;
  logic [7:0]  code  = 8'd0;
  logic        range = 1'b0;
  logic        comp  = 1'b0;
  logic [11:0] d;
  logic        drange;
  logic        le;
  logic        sdo;
  logic        done;
  logic        atb_en;

  welstep_ctrl dut (.*);

  // --------------------------------------------------------------- clock ---
  logic running = 1'b1;

  always begin
    #(PERIOD / 2);
    if (running)
      clk = ~clk;
  end

  // ---------------------------------------------------- drivers and comp ---
  // The drivers are transparent while le is high. The comparator sees the
  // code they hold and is high while it lies below the threshold.
  logic [11:0] driver;
  logic [11:0] held;
  logic        driver_range;
  logic        held_range;
  int          threshold = 0;
  int          le_pulses = 0;

  always @* if (le) driver = d;

  always @* if (le) driver_range = drange;

  always @(negedge le) begin
    held       = d;
    held_range = drange;
    le_pulses++;
  end

  function automatic int value_of(logic [11:0] word);
    return word[4:0] + 32 * $countones(word[11:5]);
  endfunction

  function automatic logic [11:0] decoded(logic [7:0] value);
    logic [6:0] segments;
    for (int segment = 0; segment < 7; segment++)
      segments[segment] = value[7:5] > segment;
    return {segments, value[4:0]};
  endfunction

  always @(driver, threshold)
    comp <= #(COMP_DELAY) (value_of(driver) < threshold);

  // --------------------------------------------------------- sdo capture ---
  // The tester samples SDO at the falling edge; the eight samples before
  // DONE rises carry the result, MSB first.
  logic [7:0] sdo_history = 8'd0;
  logic [7:0] reported;

  always @(negedge clk)
    sdo_history <= {sdo_history[6:0], sdo};

  always @(posedge done)
    reported = sdo_history;

  // ------------------------------------------------------------ checking ---
  int passed   = 0;
  int failed   = 0;
  int unknowns = 0;
  logic watching = 1'b0;

  task automatic check(input logic condition, input string what);
    if (condition === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  // Icarus reports any concatenation as unknown, so the outputs are
  // copied into one vector before the test
  function automatic logic outputs_known();
    logic [16:0] outputs;
    outputs = {d, drange, le, sdo, done, atb_en};
    return !$isunknown(outputs);
  endfunction

  always @(clk, d, drange, le, sdo, done, atb_en)
    if (watching && !outputs_known())
      unknowns++;

  // ------------------------------------------------------ latch hazards ---
  // The d lines are lighter than le, so d and drange must never change in
  // the time step where le falls. The delta order within a step is not
  // fixed, so both orders are caught.
  time d_changed  = 0;
  time le_fell    = 0;
  int  races      = 0;

  always @(d, drange)
    if ($time > 0) begin
      d_changed = $time;
      if (le_fell == $time)
        races++;
    end

  always @(negedge le)
    if ($time > 0) begin
      le_fell = $time;
      if (d_changed == $time)
        races++;
    end

  // From reset, or TEST falling mid-search, d stays 0 and le high until
  // LOAD rises
  logic holding = 1'b0;
  int   breaks  = 0;

  always @(posedge load)
    holding = 1'b0;

  // Checked 1 ps after each change, so that the deltas of one step settle
  always @(d, drange, le)
    if (holding) begin
      #(0.001);
      if (holding && (d !== 12'd0 || drange !== 1'b0 || le !== 1'b1))
        breaks++;
    end

  task automatic check_hold(input string what);
    check(d === 12'd0 && drange === 1'b0 && le === 1'b1,
          $sformatf("%s: d at 0, drange low and le high", what));
    check(value_of(driver) == 0 && driver_range === 1'b0,
          $sformatf("%s: drivers at code 0 in the 1 uA range", what));
  endtask

  // ----------------------------------------------------------- sequences ---
  // The range on the bus goes in with the code
  task automatic pulse_load(input logic [7:0] value);
    code = value;
    #(500);
    load = 1'b1;
    #(500);
    check(d == decoded(value), $sformatf("d follows code %0d while loading", value));
    check(drange === range, $sformatf("drange follows range %0d while loading", range));
    check(le === 1'b1, $sformatf("le follows load for code %0d", value));
    load = 1'b0;
    #(500);
    check(held == decoded(value), $sformatf("drivers hold code %0d", value));
    check(value_of(driver) == value, $sformatf("held value %0d", value));
    check(held_range === range && driver_range === range,
          $sformatf("range %0d held with code %0d", range, value));
  endtask

  // Runs one search from a START edge and checks the code shifted out
  task automatic search(input int trip, input int hold_periods, input int expected);
    int waited;
    threshold = trip;
    le_pulses = 0;
    waited    = 0;
    #(PERIOD / 4);
    start = 1'b1;

    while (atb_en && waited < 6) begin
      @(posedge clk);
      #(PERIOD / 4);
      waited++;
      if (waited == hold_periods)
        start = 1'b0;
    end
    check(!atb_en && !done, $sformatf("search for threshold %0d accepted", trip));

    while (!done && waited < 30) begin
      @(posedge clk);
      #(PERIOD / 4);
      waited++;
      if (waited == hold_periods)
        start = 1'b0;
      check(done || !atb_en, "atb_en low during the search");
      check(done || drange === 1'b0, "drange low during the search");
    end
    check(done === 1'b1, $sformatf("done rises for threshold %0d", trip));
    check(reported == expected,
          $sformatf("threshold %0d gives %0d, expected %0d", trip, reported, expected));
    check(value_of(held) == reported,
          $sformatf("held code %0d equals the reported code %0d", value_of(held), reported));
    check(le_pulses == 9, $sformatf("nine le pulses, counted %0d", le_pulses));
    check(held_range === 1'b0, "the result is held in the 1 uA range");
    check(d == decoded(code), "d returns to CODE after DONE");
    check(drange === range, "drange returns to range after DONE");
    check(atb_en === 1'b1, "atb_en back after DONE");

    while (waited < hold_periods) begin
      @(posedge clk);
      #(PERIOD / 4);
      waited++;
    end
    start = 1'b0;
    #(3 * PERIOD);
  endtask

  // ----------------------------------------------------------------- run ---
  initial begin
    // Reset with every input known. RST_N starts high, so that its falling
    // edge reaches the flip-flop that only LOAD clocks.
    test  = 1'b1;
    start = 1'b1;
    load  = 1'b0;
    code  = 8'd200;
    range = 1'b1;
    #(PERIOD / 20);
    rst_n = 1'b0;
    #(3 * PERIOD);
    watching = 1'b1;
    holding  = 1'b1;
    check(outputs_known(), "outputs known in reset");
    check(!done && !sdo && atb_en, "reset state");
    check_hold("in reset");
    start = 1'b0;
    rst_n = 1'b1;
    #(3 * PERIOD);
    check(outputs_known(), "outputs known after reset");
    check_hold("after reset");
    test  = 1'b0;
    #(3 * PERIOD);
    check_hold("normal mode before the first load");
    check(holding === 1'b1, "no LOAD edge before the first load");

    // Normal mode, every code. Bit 1 of the code sets the range, so the
    // range flips both ways with a load and also stays put.
    for (int value = 0; value < 256; value++) begin
      range = value[1];
      pulse_load(value);
    end
    check(atb_en === 1'b0 && done === 1'b0, "atb_en and done low in normal mode");

    // A range change with the code unchanged
    range = 1'b1;
    pulse_load(8'd255);
    range = 1'b0;
    pulse_load(8'd255);
    range = 1'b1;
    code  = 8'd40;
    #(500);
    check(held_range === 1'b0 && driver_range === 1'b0, "no range change without LOAD");

    // Test mode loads before a search take the range as well
    test = 1'b1;
    #(PERIOD);
    pulse_load(8'd48);
    range = 1'b0;
    pulse_load(8'd208);
    range = 1'b1;
    pulse_load(8'd208);
    check(atb_en === 1'b1, "atb_en high in test mode");

    // Whole searches, largest code below the threshold
    search(58, 1, 57);
    search(129, 1, 128);
    search(32, 1, 31);
    search(207, 1, 206);
    search(1, 1, 0);
    range = 1'b0;
    search(0, 1, 0);
    range = 1'b1;
    search(256, 1, 255);
    check(done === 1'b1, "done stays high after the search");

    // START held over the whole search and beyond
    search(100, 30, 99);
    check(done === 1'b1 && le_pulses == 9, "START held high runs one search only");

    // LOAD raised during a search
    fork
      search(150, 1, 149);
      begin
        #(6 * PERIOD);
        code = 8'd3;
        load = 1'b1;
        #(3 * PERIOD);
        load = 1'b0;
      end
    join
    pulse_load(8'd77);

    // TEST dropped in the middle of a search
    threshold = 90;
    code      = 8'd12;
    le_pulses = 0;
    start     = 1'b1;
    wait (le_pulses == 4);
    @(posedge clk);
    #(PERIOD / 4);
    check(le === 1'b1, "le high before TEST falls");
    check(d !== 12'd0, "a trial code on d before TEST falls");
    test    = 1'b0;
    holding = 1'b1;
    #(1);
    check_hold("TEST fallen inside an le pulse");
    check(!done && !sdo && !atb_en, "search cleared when TEST falls");
    start = 1'b0;
    #(4 * PERIOD);
    check(le_pulses == 4, "no le pulse after TEST falls");
    check_hold("four periods after TEST fell");
    pulse_load(8'd201);
    pulse_load(8'd5);

    // Stopped clock, then TEST low
    test = 1'b1;
    #(PERIOD);
    threshold = 90;
    le_pulses = 0;
    start     = 1'b1;
    wait (le_pulses == 3);
    #(PERIOD / 4);
    running = 1'b0;
    #(10 * PERIOD);
    test    = 1'b0;
    holding = 1'b1;
    #(1);
    check_hold("stopped clock, TEST fallen");
    pulse_load(8'd66);
    start   = 1'b0;
    running = 1'b1;

    // Search again after the clear
    test = 1'b1;
    #(2 * PERIOD);
    search(90, 1, 89);

    // RST_N low during a search
    threshold = 140;
    code      = 8'd9;
    le_pulses = 0;
    start     = 1'b1;
    wait (le_pulses == 3);
    #(PERIOD / 3);
    rst_n   = 1'b0;
    holding = 1'b1;
    #(1);
    check(!done && !sdo && atb_en, "RST_N clears the search");
    check_hold("RST_N fallen mid-search");
    check(outputs_known(), "outputs known after RST_N mid-search");
    start = 1'b0;
    #(PERIOD);
    rst_n = 1'b1;
    #(2 * PERIOD);
    check_hold("after RST_N rose");

    // A search from the held state
    holding = 1'b0;
    search(140, 1, 139);

    // RST_N pulsed with code 255 on the bus and LOAD low
    pulse_load(8'd255);
    code    = 8'd255;
    rst_n   = 1'b0;
    holding = 1'b1;
    #(PERIOD);
    rst_n = 1'b1;
    #(3 * PERIOD);
    check_hold("RST_N pulsed with CODE at 255");
    pulse_load(8'd255);
    check(holding === 1'b0, "LOAD ends the hold");

    // TEST falling after DONE keeps the result
    test = 1'b1;
    #(2 * PERIOD);
    search(60, 1, 59);
    code = 8'd250;
    test = 1'b0;
    #(2 * PERIOD);
    check(le === 1'b0 && d == decoded(8'd250), "TEST falling after DONE leaves le low");
    check(value_of(driver) == 59, "drivers keep the result after TEST falls");

    watching = 1'b0;
    check(unknowns == 0, $sformatf("no unknown output after reset, %0d seen", unknowns));
    check(races == 0, $sformatf("d never changes where le falls, %0d seen", races));
    check(breaks == 0, $sformatf("d at 0 and le high while held, %0d breaks seen", breaks));

    $display("ctrl_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

  // --------------------------------------------------------------- limit ---
  initial begin
    #(5_000_000);
    $display("FAIL: time limit reached");
    $display("ctrl_tb: %0d passed, %0d failed", passed, failed + 1);
    $fatal(1);
  end

endmodule
