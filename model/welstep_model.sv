// ===========================================================================
// welstep_model.sv   Real-number model of the Welstep analog core
// ===========================================================================
//
// Stands in for welstep_core beside welstep_ctrl. The pin IOUT is a Norton
// source: the load sets v_iout and the model returns i_iout, the current
// that leaves the pin. The defaults are the tt figures of the model bench
// (benches/model.tcl), which sets every parameter again at its own corner.
// The LOW_RANGE_ parameters stand in for their namesakes while the 125 nA
// range is latched and TEST is low.

`timescale 1ns / 1ps

module welstep_model #(
  // ---------------------------------------------------------- reference ---
  parameter real REFERENCE_CURRENT          = 10.0e-6,     // A, bench sink at IREF
  parameter real UNIT_CURRENT               = 1.0021e-6,   // A, one unit at 1.0 V, trim 0
  parameter real TRIM_GAIN                  = -6.335e-3,   // relative diode change per step

  // ------------------------------------------------------ unit and array ---
  parameter real UNIT_CONDUCTANCE           = -1.543e-5,   // relative current per volt
  parameter real HEADROOM                   = 0.400,       // V, VDDA less the knee

  // ------------------------------------------------------------ drivers ---
  parameter real DROP_UNIT_LOW              = 0.2506,      // V, 1-unit switch at 1.0 V
  parameter real DROP_UNIT_HIGH             = 0.0009,      // V, 1-unit switch at 2.0 V
  parameter real DROP_GROUP_LOW             = 0.4564,      // V, 32-unit switch at 1.0 V
  parameter real DROP_GROUP_HIGH            = 0.0275,      // V, 32-unit switch at 2.0 V
  parameter real SWITCH_LOSS                = -1.0e-6,     // share of an on group lost
  parameter real OFF_CURRENT_UNIT           = -0.94e-12,   // A, off driver of 1 unit
  parameter real OFF_CURRENT_GROUP          = -0.94e-12,   // A, off driver of 32 units
  parameter real DRIVER_DELAY               = 0.72,        // ns, le rising to IOUT

  // ---------------------------------------------------------- test path ---
  parameter real SENSE_RESISTANCE           = 7999.1,      // Ohm, rppd SENSE to VSS
  parameter real TSWITCH_RESISTANCE         = 361.2,       // Ohm, IOUT to SENSE
  parameter real TESTPATH_LEAKAGE           = 13.3e-12,    // A at 1.0 V, scaled with IOUT

  // --------------------------------------------------------- comparator ---
  parameter real OFFSET_LOW                 = -0.07e-3,    // V, trip less VTHR at 0.5 V
  parameter real OFFSET_HIGH                = -0.03e-3,    // V, trip less VTHR at 1.5 V
  parameter real HYSTERESIS                 = 0.0,         // V, static, from sweeps both ways
  parameter real COMP_RISE_DELAY            = 85.2,        // ns, at 2 mV of overdrive
  parameter real COMP_FALL_DELAY            = 321.9,       // ns, at 2 mV of overdrive

  // ------------------------------------------------------ 125 nA range ---
  parameter real LOW_RANGE_UNIT_CURRENT     = 0.12582e-6,  // A, one unit at 1.0 V, trim 0
  parameter real LOW_RANGE_TRIM_GAIN        = -5.148e-3,   // relative diode change per step
  parameter real LOW_RANGE_UNIT_CONDUCTANCE = -1.480e-5,   // relative current per volt
  parameter real LOW_RANGE_HEADROOM         = 0.167,       // V, VDDA less the knee
  parameter real LOW_RANGE_DROP_UNIT_LOW    = 0.1901,      // V, 1-unit switch at 1.0 V
  parameter real LOW_RANGE_DROP_UNIT_HIGH   = 0.0001,      // V, 1-unit switch at 2.0 V
  parameter real LOW_RANGE_DROP_GROUP_LOW   = 0.3060,      // V, 32-unit switch at 1.0 V
  parameter real LOW_RANGE_DROP_GROUP_HIGH  = 0.0035,      // V, 32-unit switch at 2.0 V
  parameter real LOW_RANGE_SWITCH_LOSS      = -10.9e-6,    // share of an on group lost

  // ----------------------------------------------------------- mismatch ---
  // One draw a unit serves both ranges, scaled by each range's sigma
  parameter real UNIT_SIGMA                 = 0.0,         // relative, each unit
  parameter real REFERENCE_SIGMA            = 0.0,         // relative, every unit alike
  parameter real LOW_RANGE_UNIT_SIGMA       = 0.0,
  parameter real LOW_RANGE_REFERENCE_SIGMA  = 0.0,
  parameter int  SEED                       = 1
) (
  input  real         v_vdda,
  input  real         v_vddl,
  input  real         i_iref,
  input  real         v_iout,
  input  real         v_vthr,
  input  logic [3:0]  trim,
  input  logic        test,
  input  logic        atb_en,
  input  logic [11:0] d,
  input  logic        drange,
  input  logic        le,
  output real         i_iout,
  output real         v_sense,
  output real         v_atb,
  output logic        comp
);

  localparam int GROUPS = 12;

  // B0 to B4, then T1 to T7
  function automatic int units(input int group);
    return group < 5 ? (1 << group) : 32;
  endfunction

  // ------------------------------------------------------------ mismatch ---
  // Each unit has its own draw, and the reference's draw scales them all.
  // draw() takes a new sample, so one run can sweep many. Index 0 is the
  // 1 uA range and index 1 the 125 nA range.
  localparam int UNITS = 255;

  real unit_draw [UNITS];
  real group_share [2][GROUPS];
  real reference_share [2];
  int  draws = 0;

  task automatic draw(input int seed);
    int  state;
    int  first;
    real reference_draw;
    real sigma;
    state = seed;
    for (int index = 0; index < UNITS; index++)
      unit_draw[index] = $dist_normal(state, 0, 1000000) / 1.0e6;
    reference_draw = $dist_normal(state, 0, 1000000) / 1.0e6;
    reference_share[0] = 1.0 + REFERENCE_SIGMA * reference_draw;
    reference_share[1] = 1.0 + LOW_RANGE_REFERENCE_SIGMA * reference_draw;

    for (int range_index = 0; range_index < 2; range_index++) begin
      sigma = range_index ? LOW_RANGE_UNIT_SIGMA : UNIT_SIGMA;
      first = 0;
      for (int group = 0; group < GROUPS; group++) begin
        group_share[range_index][group] = 0.0;
        for (int index = first; index < first + units(group); index++)
          group_share[range_index][group] += 1.0 + sigma * unit_draw[index];
        group_share[range_index][group] /= units(group);
        first += units(group);
      end
    end
    draws++;
  endtask

  initial draw(SEED);

  // ------------------------------------------------------- driver latches ---
  logic [11:0] latched;
  logic [11:0] steered;
  logic        latched_range;
  logic        steered_range;
  logic        low_range;

  always_latch
    if (le) begin
      latched       = d;
      latched_range = drange;
    end

  always @(latched)
    steered <= #(DRIVER_DELAY) latched;

  always @(latched_range)
    steered_range <= #(DRIVER_DELAY) latched_range;

  // TEST holds the reference in the 1 uA range whatever range is latched.
  // A range change acts here after the driver delay alone, although VBP
  // takes microseconds to settle on transistors.
  always @* low_range = steered_range === 1'b1 && test !== 1'b1;

  // ------------------------------------------------------- group current ---
  // The switch's gate sits at VSS with its well on VDDA, so at a low output
  // the group node rises until the switch conducts. The drop is taken as
  // linear in the output voltage and in the log of the group size.
  function automatic real switch_drop(input int group, input real vout,
                                      input logic low_range);
    real unit_low;
    real unit_high;
    real group_low;
    real group_high;
    real unit_drop;
    real group_drop;
    real drop;
    unit_low   = low_range ? LOW_RANGE_DROP_UNIT_LOW   : DROP_UNIT_LOW;
    unit_high  = low_range ? LOW_RANGE_DROP_UNIT_HIGH  : DROP_UNIT_HIGH;
    group_low  = low_range ? LOW_RANGE_DROP_GROUP_LOW  : DROP_GROUP_LOW;
    group_high = low_range ? LOW_RANGE_DROP_GROUP_HIGH : DROP_GROUP_HIGH;
    unit_drop  = unit_low  + (unit_high  - unit_low)  * (vout - 1.0);
    group_drop = group_low + (group_high - group_low) * (vout - 1.0);
    drop = unit_drop + (group_drop - unit_drop) * $ln(units(group)) / $ln(32.0);
    return drop > 0.0 ? drop : 0.0;
  endfunction

  // Below the headroom under VDDA the stack leaves saturation on a
  // square-law knee
  function automatic real group_current(input int group, input real unit, input real vdda,
                                        input real vout, input logic low_range);
    real node;
    real share;
    real saturation;
    real conductance;
    real loss;
    conductance = low_range ? LOW_RANGE_UNIT_CONDUCTANCE : UNIT_CONDUCTANCE;
    loss        = low_range ? LOW_RANGE_SWITCH_LOSS      : SWITCH_LOSS;
    node = vout + switch_drop(group, vout, low_range);
    share = (vdda - node) / (low_range ? LOW_RANGE_HEADROOM : HEADROOM);
    saturation = share >= 1.0 ? 1.0 : share <= 0.0 ? 0.0 : share * (2.0 - share);
    return units(group) * unit * (1.0 + conductance * (node - 1.0)) * saturation
           * (1.0 - loss);
  endfunction

  function automatic real off_current(input int group);
    return OFF_CURRENT_UNIT + (OFF_CURRENT_GROUP - OFF_CURRENT_UNIT) * (units(group) - 1) / 31.0;
  endfunction

  // ----------------------------------------------------------- pin current ---
  // The trim code grows or shrinks the reference diode, so it divides
  real unit;
  real array_current;
  real path_current;

  always @(draws or steered or low_range or trim or test or atb_en or i_iref or v_vdda or v_iout) begin
    unit = (low_range ? LOW_RANGE_UNIT_CURRENT : UNIT_CURRENT) * reference_share[low_range]
           * (i_iref / REFERENCE_CURRENT)
           / (1.0 + (low_range ? LOW_RANGE_TRIM_GAIN : TRIM_GAIN) * $signed(trim));

    array_current = 0.0;
    for (int group = 0; group < GROUPS; group++)
      array_current += steered[group]
                       ? group_current(group, unit, v_vdda, v_iout, low_range)
                         * group_share[low_range][group]
                       : off_current(group);

    path_current = test ? v_iout / (SENSE_RESISTANCE + TSWITCH_RESISTANCE)
                        : TESTPATH_LEAKAGE * v_iout;

    i_iout  = array_current - path_current;
    v_sense = test ? v_iout * SENSE_RESISTANCE / (SENSE_RESISTANCE + TSWITCH_RESISTANCE) : 0.0;
    v_atb   = test && atb_en ? v_sense : 0.0;
  end

  // ----------------------------------------------------------- comparator ---
  // COMP is high while SENSE is below VTHR. The offset follows the common
  // mode between the two points that the bench measures, and the trip
  // points lie half the hysteresis either side of it.
  real  middle;
  logic decision = 1'b0;
  int   edges = 0;

  always @*
    middle = v_vthr + OFFSET_LOW + (OFFSET_HIGH - OFFSET_LOW) * (v_vthr - 0.5);

  always @(test or v_sense or middle)
    if (!test)
      decision = 1'b0;
    else if (!decision && v_sense < middle - HYSTERESIS / 2.0)
      decision = 1'b1;
    else if (decision && v_sense > middle + HYSTERESIS / 2.0)
      decision = 1'b0;

  // A decision that reverses before its delay ends never reaches COMP
  initial comp = 1'b0;

  always @(decision) begin
    edges++;
    fork
      settle(edges, decision);
    join_none
  end

  task automatic settle(input int edge_number, input logic level);
    #(level ? COMP_RISE_DELAY : COMP_FALL_DELAY);
    if (edge_number == edges)
      comp = level;
  endtask

endmodule
