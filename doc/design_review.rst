=====================
Welstep design review
=====================

Before design work, readers who had only the specification and the plan
worked concrete cases through it, and the plan was fixed. A second
reading of the plan added S1. Each row gives the failing case, its severity,
the fix or the reason for none, and the test or run that covers it. Status
says whether that test or run exists and what it showed on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Trip prediction at the fast corner rounded to the nearest code, while
       the search rounds down, so the error reached 2.3 codes at VTHR = 0.5 V
     - serious
     - The prediction uses the search's own quantizer, the largest whole code
       whose interpolated voltage lies below VTHR
     - trip row at every corner; tcltest cases trip-1 to trip-8 in
       tests/measure.test, on both sides of a code boundary
     - cases pass; trip row within 1 code at tt and 2 codes at fast
   * - R2
     - Calibration codes 64 and 192 leave the thresholds at codes 57 to 206
       extrapolated
     - moderate
     - Calibration codes 48 and 208
     - trip row at VTHR 0.5 and 1.5 V
     - in benches/trip.spice
   * - R3
     - A 5 kOhm load left on IOUT in test mode keeps SENSE below 1.5 V at the
       slow corner
     - serious
     - IOUT carries no DC load in test mode. The trip and supply benches load
       it with 20 pF only
     - benches/trip.spice and benches/supply.spice
     - done
   * - R4
     - START held high restarts the search, TEST falling mid-search leaves
       later loads ignored, LOAD at START corrupts the trials
     - serious
     - START acts on its synchronised rising edge and is ignored while a
       search runs, TEST low clears the search asynchronously, LOAD is ignored
       from START to DONE
     - Icarus run tests/ctrl/welstep_ctrl_tb.sv; the supply bench drops TEST
       mid-search on the whole circuit and then loads code 100
     - Icarus run passes; the supply run reads code 100.16 after the
       reload
   * - R5
     - No load pulse after the last decision, so the output holds 125 while
       SDO reports 124
     - moderate
     - A ninth le pulse loads the result
     - Icarus run checks that the held code equals the code on SDO
     - passes
   * - R6
     - IREF direction stated both ways, and a bench pushing current in turns
       the reference off
     - moderate
     - The bench sinks 10 uA from IREF to VSS
     - every bench with the reference
     - done
   * - R7
     - Level shifter at ss, -40 C, VDDA = 3.6 V, VDDL = 1.08 V
     - serious
     - Shifters sized for a current ratio of 3 or more at that pairing
     - function row at VDDL = 1.08 V with VDDA at 3.0 and 3.6 V; crossing run
       of benches/blocks/driver_shift.spice
     - ratio 3.57 at the crossing, 3.43 to 3.71 over 8 mismatch samples
   * - R8
     - Comparator input at 1.5 V with VDDA = 3.0 V and -40 C has too little
       room for a cascoded tail
     - moderate
     - Pair in its own well tied to its source, overdrive 0.1 V or less,
       single tail device with 0.15 V or less
     - trip row at VTHR 1.5 V at the slow corner; benches/blocks/comp_dc.spice
       at common mode 1.6 V
     - block bench met at five corners; the trip row at the slow corner is
       not measured, because ngspice stops there, and stands in the pending
       list
   * - R9
     - A 2 um2 unit gives 0.64 to 0.73 LSB of 4-sigma DNL at -40 C
     - serious
     - Units sized at -40 C. The unit source is 1.5 um by 6 um (9 um2)
     - dnl row with 8 samples at every corner
     - met at tt, slow and fast
   * - R10
     - Compliance at ss, 85 C, VDDA = 3.0 V, IOUT = 2.0 V has 0.13 V of
       margin
     - moderate
     - Switches sized for 0.05 V there, a longer cascode (2 um)
     - compliance row at -40 and 85 C
     - met at tt, slow and fast
   * - R11
     - 22 whole-circuit transients would fill the 30 minutes of CI
     - moderate
     - Trip at 2 samples, the DNL deck reduced to 13 points by
       superposition, each bench's CPU time recorded
     - CPU times in the README
     - recorded
   * - R12
     - A unit simulated on an ideal VBP 1 mV off is 1.3 LSB off at code 255
     - moderate
     - The model's unit current will come from a bench with the real
       reference block
     - model row at every corner
     - open, the model is not built
   * - S1
     - The tester's ATB wiring (100 pF) stays on SENSE during the search. At
       the slow corner 15% of each step remains after 2 us, and a search at
       VTHR = 0.65 V returns 63 for code 74
     - serious
     - welstep_ctrl opens the SENSE-to-ATB switch from START to DONE through
       the test path's own level shifter (atb_en)
     - trip bench with 100 pF on ATB; benches/blocks/testpath_sense.spice
       shows 20 to 28 codes of residue after 2 us with the switch closed and
       0.007 codes with it open
     - fixed
