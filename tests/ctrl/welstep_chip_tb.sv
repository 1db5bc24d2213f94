// ===========================================================================
// welstep_chip_tb.sv   Chip-level testbench of the top-level model view
// ===========================================================================

`timescale 1ns / 1ps

module welstep_chip_tb;

  localparam real LSB               = 1.0e-6;    // A per code
  localparam real CAPACITANCE       = 10.0e-12;  // F on IOUT
  localparam real SWITCH_RESISTANCE = 1.0e3;     // Ohm, tester's discharge switch
  localparam real FINE_STEP         = 0.1;       // ns, pin integration steps
  localparam real SWITCH_STEP       = 1.0;
  localparam real SENSE_STEP        = 10.0;
  localparam int  RAMP_STEPS        = 2000;      // steps to the last level at least
  localparam real SETTLED_CHANGE    = 0.1e-6;    // V a step, smaller changes dropped
  localparam real RAMP_TOLERANCE    = 0.005;     // relative, current and time
  localparam real RAMP_MARGIN       = 1.0;       // ns, driver delay allowance
  localparam real IDLE_VOLTAGE      = 1.0e-3;    // V, IOUT before the first load
  localparam real CODE_TOLERANCE    = 0.25;      // codes, held code read on ATB
  localparam real SENSE_LOW         = 7.28e-3;   // V a code, fast corner
  localparam real SENSE_HIGH        = 8.72e-3;   // V a code, slow corner
  localparam time PERIOD            = 2000;      // ns, 500 kHz
  localparam time SETTLE            = 2000;      // ns, 24 time constants of the sense path
  localparam int  SEARCH_LIMIT      = 30;        // periods from START to DONE
  localparam int  TRIP_CODE         = 120;

  // ------------------------------------------------------------ chip pins ---
  // Every input holds its level from time 0, with RST_N low and the clock
  // stopped, because normal mode needs no clock
  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       test  = 1'b0;
  logic       start = 1'b0;
  logic       load  = 1'b0;
  logic [7:0] code  = 8'd100;
  logic       range = 1'b1;
  logic [3:0] trim  = 4'd0;
  logic       sdo;
  logic       done;

  real v_vdda = 3.3;
  real v_vddl = 1.2;
  real i_iref = 10.0e-6;
  real v_vthr = 1.0;
  real v_iout = 0.0;
  real i_iout;
  real v_atb;

  welstep dut (.*);

  // ------------------------------------------------------------- checking ---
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

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // ---------------------------------------------------------------- clock ---
  logic clock_on = 1'b0;

  always begin
    #(PERIOD / 2);
    if (clock_on)
      clk = ~clk;
  end

  // ------------------------------------------------------------- pin load ---
  // The capacitor integrates the model's Norton current. The tester's
  // switch empties it between ramps, and each crossing of a watched level
  // is interpolated within its step. Each sequence sets its own step, and
  // the step must stay under 20 ns while the switch is closed, because the
  // integration is explicit and the switch's time constant is 10 ns.
  logic discharging = 1'b0;
  logic reached     = 1'b0;
  real  step        = SWITCH_STEP;
  real  levels  [3] = '{0.2, 0.8, 1.0};
  real  crossed [3] = '{-1.0, -1.0, -1.0};
  real  previous;
  real  last;
  real  change;

  always begin
    last = $realtime;
    #(step);
    previous = v_iout;
    change   = (i_iout - (discharging ? v_iout / SWITCH_RESISTANCE : 0.0))
               * ($realtime - last) * 1.0e-9 / CAPACITANCE;
    if (magnitude(change) > SETTLED_CHANGE)
      v_iout += change;

    foreach (levels[index])
      if (previous < levels[index] && v_iout >= levels[index])
        crossed[index] = $realtime - ($realtime - last) * (v_iout - levels[index])
                                     / (v_iout - previous);
    reached = crossed[2] >= 0.0;
  end

  // ------------------------------------------------------------ sequences ---
  task automatic load_code(input logic [7:0] value);
    code = value;
    #(250);
    load = 1'b1;
    #(250);
    load = 1'b0;
    #(250);
  endtask

  // Loads one code and range onto the empty capacitor and times its ramp.
  // The slope between 0.2 and 0.8 V gives the current, and the time from
  // LOAD to 1.0 V checks the start as well. Without a load the ramp runs
  // from the switch's opening with the code already held, and the held
  // current leaves the capacitor at a few mV, so only the slope is checked.
  task automatic ramp(input int value, input logic low_range = 1'b0,
                      input logic take_load = 1'b1);
    real ideal;
    real loaded_at;
    real current;
    real unit;

    foreach (crossed[index])
      crossed[index] = -1.0;
    #(SWITCH_STEP);
    // The 125 nA range is held to the model's own unit, because its full
    // scale may lie a few percent off the nominal 31.875 uA
    unit  = low_range ? dut.core.LOW_RANGE_UNIT_CURRENT : LSB;
    ideal = CAPACITANCE * levels[2] / (value * unit) * 1.0e9;
    if (take_load) begin
      code  = value;
      range = low_range;
    end
    #(250);

    // The ramp's step takes over before LOAD rises, so that no long step
    // spans the edge
    step        = ideal / RAMP_STEPS > FINE_STEP ? ideal / RAMP_STEPS : FINE_STEP;
    discharging = 1'b0;
    #(2 * SWITCH_STEP);
    loaded_at   = $realtime;
    load        = take_load;

    fork : ramping
      wait (reached);
      #(2.0 * ideal + 1000.0);
    join_any
    disable ramping;
    step        = SWITCH_STEP;
    discharging = 1'b1;

    check(reached, $sformatf("code %0d reaches %.1f V within %.0f ns", value, levels[2],
                             2.0 * ideal + 1000.0));
    if (reached) begin
      current = CAPACITANCE * (levels[1] - levels[0]) / ((crossed[1] - crossed[0]) * 1.0e-9);
      $display("code %0d, RANGE %0d: %.1f V after %.1f ns (%.1f ideal), %.4f uA", value,
               low_range, levels[2], crossed[2] - loaded_at, ideal, current * 1.0e6);
      check(magnitude(current / (value * unit) - 1.0) < RAMP_TOLERANCE,
            $sformatf("code %0d, RANGE %0d ramps at %.4f uA", value, low_range,
                      current * 1.0e6));
      if (take_load)
        check(magnitude(crossed[2] - loaded_at - ideal) < RAMP_TOLERANCE * ideal + RAMP_MARGIN,
              $sformatf("code %0d, RANGE %0d reaches %.1f V after %.1f ns, %.1f ideal", value,
                        low_range, levels[2], crossed[2] - loaded_at, ideal));
    end

    if ($realtime < loaded_at + 250.0)
      #(loaded_at + 250.0 - $realtime);
    load = 1'b0;
    load_code(0);
  endtask

  // ----------------------------------------------------------- search pins ---
  // SDO is sampled at the falling edge, and the eight samples before DONE
  // rises carry the result, MSB first
  logic [7:0] sdo_history = 8'd0;
  logic [7:0] reported    = 8'd0;
  int         done_rises  = 0;

  always @(negedge clk)
    sdo_history <= {sdo_history[6:0], sdo};

  always @(posedge done) begin
    reported = sdo_history;
    done_rises++;
  end

  // ------------------------------------------------------------------ run ---
  int  ramp_codes [6] = '{1, 31, 32, 128, 254, 255};
  int  low_codes  [4] = '{1, 32, 128, 255};
  real sensed_low;
  real sensed_high;
  real per_code;
  real held;
  int  waited;

  initial begin
    // Reset held from time 0, then released with the clock still stopped.
    // RANGE is high from time 0, but reset gives the 1 uA range.
    #(PERIOD);
    check(magnitude(i_iout) < 0.01 * LSB, $sformatf("no current in reset, %.4f uA", i_iout * 1.0e6));
    check(done === 1'b0 && sdo === 1'b0, "DONE and SDO low in reset");
    check(dut.core.latched_range === 1'b0, "1 uA range held in reset");
    rst_n = 1'b1;
    #(PERIOD);
    case_name = "before the first load";
    check(magnitude(v_iout) < IDLE_VOLTAGE, $sformatf("IOUT at %.4f V before the first load", v_iout));
    check(done === 1'b0 && sdo === 1'b0 && v_atb == 0.0, "DONE, SDO and ATB low");
    check(dut.core.latched_range === 1'b0, "1 uA range held until the first load");

    // The first load is code 100 in the 125 nA range with CODE and RANGE
    // unchanged since time 0
    case_name = "first load";
    ramp(100, 1'b1);

    // The range changes with the load that starts each ramp, wherever it
    // differs from the one before
    case_name = "normal-mode ramps";
    foreach (ramp_codes[index])
      ramp(ramp_codes[index]);
    check(done === 1'b0 && sdo === 1'b0, "DONE and SDO low after the loads");

    case_name = "low-range ramps";
    foreach (low_codes[index])
      ramp(low_codes[index], 1'b1);
    ramp(255);
    ramp(128, 1'b1);

    // Test mode: IOUT keeps only its capacitor, and the tester reads ATB at
    // two codes to place VTHR half-way between two codes of their line
    case_name   = "test mode";
    discharging = 1'b0;
    step        = SENSE_STEP;
    test        = 1'b1;
    clock_on    = 1'b1;
    range       = 1'b1;
    load_code(48);
    #(SETTLE);
    sensed_low = v_atb;
    load_code(208);
    #(SETTLE);
    sensed_high = v_atb;
    per_code = (sensed_high - sensed_low) / 160.0;
    check(per_code > SENSE_LOW && per_code < SENSE_HIGH,
          $sformatf("ATB moves %.3f mV a code", per_code * 1.0e3));
    v_vthr = sensed_low + (TRIP_CODE + 0.5 - 48) * per_code;

    @(posedge clk);
    #(PERIOD / 4);
    start  = 1'b1;
    waited = 0;
    while (done_rises == 0 && waited < SEARCH_LIMIT) begin
      @(posedge clk);
      #(PERIOD / 4);
      waited++;
      if (waited == 3)
        start = 1'b0;
    end
    start = 1'b0;

    check(done_rises == 1, $sformatf("DONE rises within %0d periods", SEARCH_LIMIT));
    check(reported == TRIP_CODE, $sformatf("VTHR %.5f V gives code %0d on SDO, placed for %0d",
                                           v_vthr, reported, TRIP_CODE));
    #(SETTLE);
    held = 48.0 + (v_atb - sensed_low) / per_code;
    check(magnitude(held - reported) < CODE_TOLERANCE,
          $sformatf("ATB reads code %.2f held after the search, %0d on SDO", held, reported));
    check(done === 1'b1 && sdo === 1'b0, "DONE high and SDO low after the search");

    // A range loaded in test mode acts once TEST falls
    case_name = "range loaded in test mode";
    load_code(200);
    #(SETTLE);
    held = 48.0 + (v_atb - sensed_low) / per_code;
    check(magnitude(held - 200.0) < CODE_TOLERANCE,
          $sformatf("ATB reads code %.2f in the 1 uA range with RANGE high", held));
    step        = SWITCH_STEP;
    discharging = 1'b1;
    test        = 1'b0;
    #(100 * SWITCH_STEP);
    ramp(200, 1'b1, 1'b0);

    $display("chip_checks = %0d", checks);
    $display("chip_failures = %0d", failures);
    $finish;
  end

endmodule
