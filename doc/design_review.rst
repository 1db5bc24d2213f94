=====================
Welstep design review
=====================

Before design work, readers who had only the specification and the plan
worked concrete cases through it, and the plan was fixed. A second
reading of the plan added P1. The first whole circuit was then read as
netlists, benches and waveforms, which added V1 to V7, and the plan revised
from them was read once more, which added W1 to W5. The signed-off
design, with its drawn array, was read as netlists, benches, layout script
and extraction, which added S1 to S9, and the plan for the modes that follow
was read against it, which added M1 to M5. The delivered top level,
placed as an integrator places it, added I1, and the datasheet read
against it added I2. Each row gives the
failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Status says whether that test or run exists and what it
showed. Figures from the clean-clone run and the array row simulate the
array's extraction, and the others are from the schematic.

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
     - cases pass; the trip row is within 1 code at tt, slow and fast, 2
       mismatch samples each, in the clean-clone run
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
       it with 20 pF only, and the TEST-drop bench leaves it open
     - benches/trip.spice, benches/supply.spice and benches/test_drop.spice
     - done
   * - R4
     - START held high restarts the search, TEST falling mid-search leaves
       later loads ignored, LOAD at START corrupts the trials
     - serious
     - START acts on its synchronised rising edge and is ignored while a
       search runs, TEST low clears the search asynchronously, LOAD is ignored
       from START to DONE
     - Icarus runs tests/ctrl/welstep_ctrl_tb.sv and, around the model,
       tests/ctrl/welstep_logic_tb.sv (row logic_bench); the TEST-drop bench
       drops TEST inside an le pulse of a search on the whole circuit and
       then loads code 100 (rows test_drop_hold and test_drop_reload)
     - both Icarus runs pass, logic_bench with 0 failures in 2976 checks;
       the inverted keep decision planted in the SAR gives 66; see W1
   * - R5
     - No load pulse after the last decision, so the output holds 125 while
       SDO reports 124
     - moderate
     - A ninth le pulse loads the result
     - both Icarus testbenches check that the held code equals the code
       on SDO, the second with the model's current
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
     - block bench met at five corners; the trip row at VTHR = 1.5 V at the
       slow corner gives errors of 1 and 0 code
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
     - the clean-clone run of the first circuit took 69 minutes; with the
       logic co-simulated (V7) it took 28.0 minutes on 8 cores, and 25.1
       with the model, logic and flow benches added
   * - R12
     - A unit simulated on an ideal VBP 1 mV off is 1.3 LSB off at code 255
     - moderate
     - The model's unit current comes from the unit's schematic on the
       real reference block, in the model bench at each corner
     - model row at every corner
     - met, 0.025 to 0.030 LSB at the worst code (255) at tt, slow and
       fast in the 1 uA range, and 0.018 to 0.023 LSB in the 125 nA range
       (clean-clone run of commit 093ba72)
   * - P1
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
   * - V1
     - ff, 85 C, 3.6 V, VTHR = 0.5 V, no mismatch. The comparator's output
       toggled rail to rail near its trip point, so the search kept bits it
       should have dropped
     - serious
     - The second-stage load of welstep_comp takes its gate from its own
       PMOS diode (MP8, fed by MN10) instead of the tail's bias line, which
       the output edges kicked by about 30 mV. No hysteresis was added
     - rows comp_decision_rise and comp_decision_fall at every corner;
       trip row at every corner
     - before the mend, comp_decision at VTHR = 0.5 V never settled at tt,
       slow or fast (36 to 42 output transitions in 3 us), and the trip
       run at fast, VTHR = 0.5 V, no mismatch, returned 70 for 68 under
       the co-simulated logic. After it, the decision takes 83 to 88 ns
       rising and 303 to 338 ns falling at 2 mV, and the same trip run
       returns 68 for 68
   * - V2
     - tt, VTHR = 1.5 V. The calibration codes were read on ATB after 5.5
       of its time constants, so the prediction was one code high
     - moderate
     - The trip deck reads the calibration codes at the internal sense
       node. The bus switch is closed outside a search, so that node also
       carries the tester's 100 pF and its time constant is 1.17 us at tt,
       not 8 kOhm times 20 pF. The reads wait 10.2 and 10.3 of them, and
       the run is 59.5 us
     - trip row at every corner
     - errors of 0 and 1 code over tt, slow and fast with 2 samples in the
       clean-clone run; the meter still loads the reads by 0.08%, about
       0.15 code at 1.5 V
   * - V3
     - The comparator's delay bench timed the first output crossing, which
       hid V1
     - moderate
     - benches/blocks/comp_delay.spice and comp_overrange.spice time the
       last crossing within 1 us of the step, and an output on the wrong
       side reads the whole window
     - the block benches at six corners, doc/blocks/welstep_comp.rst
     - on the first comparator at tt comp_delay now reads 1000 ns where it
       read 170 ns; on the mended one it reads 171 to 218 ns
   * - V4
     - Power-up. No le followed reset, so the driver latches held an
       unknown code until the first load
     - serious
     - See W1
     - row reset_current at every corner, from 1 us after RST_N falls to
       the next load
     - 254.94 LSB on the first logic, 6.1e-5 LSB or less now at tt, slow
       and fast
   * - V5
     - A slip in the order of the d lines that leaves code 255 alone
       passed the function row
     - moderate
     - Codes that move each driver input on its own (1 to 16, 32 to 224 in
       steps of 32, and 255), loaded through CODE and LOAD
     - row code_walk at tt, 0.5 LSB, since a swap of any two d lines
       moves a code by 1 LSB or more
     - 0.001 LSB at tt
   * - V6
     - The 127-to-128 settling of 2.4 ns is set by the charge that the
       make-before-break switching puts on IOUT, not by the load
     - reported
     - The settling bench adds a 31-to-32 step and prints the glitch
       impulse of both steps against an ideal step into the load's 100 ns
     - settling bench at every corner
     - 419 pV s (127 to 128) and 430 pV s (31 to 32) at tt
   * - V7
     - The trip run took 2885 CPU s at tt and stopped at the slow corner,
       and CI took 69 minutes
     - serious
     - The gate-level logic runs in Icarus through d_cosim, with kit cells
       on transistors at the boundary. Only the TEST-drop bench keeps the
       logic on transistors, and the supply bench adds the logic's own
       current from welstep_ctrl alone on transistors
     - CI wall time and each bench's CPU time in the README
     - trip runs of 244 to 407 CPU s at tt, slow and fast; 28.0
       minutes for the clean-clone run
   * - W1
     - CODE = 255 on the bus, LOAD low, RST_N rises. If one edge dropped le
       and released d together, the d lines would reach the latches first.
       TEST falling inside an le pulse does the same with a mix of codes
     - serious
     - welstep_ctrl holds le high with code 0 from reset, and from TEST
       falling mid-search, until LOAD next rises or a search starts
     - row reset_current at every corner; rows test_drop_hold and
       test_drop_reload at tt, where the TEST-drop bench drops TEST inside
       the first le pulse of a search on transistor logic; an assertion in the Icarus
       testbench that d never changes in the step where le falls, run on
       the RTL and on the synthesised gates
     - the testbench reports 18 failures on the first logic and none now;
       held code 0.013 and reload 99.885 at tt in the clean-clone run; with armed
       cleared by a search in a copy, the held code read 140
   * - W2
     - Once the array is drawn, a fault planted in its netlist patches a
       file that no bench simulates
     - serious
     - The model's fault goes in the unit's schematic, and welstep_unit
       keeps a cell entry of its own
     - model row with its fault at every corner
     - the unit source 5 um long in place of 6 um is planted as a fault
       of the model row
   * - W3
     - DC rows on a capacitance-only extraction print the schematic's
       figure, while the drop along the straps reads as zero
     - serious
     - The array's own row is a DC figure on a resistance and capacitance
       extraction
     - array row in signoff/welstep_array.toml
     - met on the resistive extraction with 2 samples at each corner:
       0.074, 0.079 and 0.070 LSB at tt, slow and fast
   * - W4
     - A comparator that never leaves its starting side shows no
       transitions, so a transition count passes it, and no row measured
       the hysteresis
     - serious
     - The decision figure is the time after which the output stays on
       the correct side, and an output on the wrong side at the end of the
       window reads the whole window. Hysteresis comes from a slow
       up-and-down ramp
     - rows comp_decision_rise, comp_decision_fall and comp_hysteresis at
       every corner
     - 0.144 to 0.148 mV of hysteresis, which is ramp lag, and the
       decision figures of V1
   * - W5
     - The CI budget left out the model, the longer calibration wait, the
       new rows and the fault reruns
     - serious
     - Each bench's CPU time at each corner is recorded in the README and
       the plan's table is corrected from it
     - CI wall time on a clean clone
     - 19.1 minutes on 8 cores in the latest clean-clone run, both
       configurations SIGNOFF PASS
   * - S1
     - VDDA ramped to 3.3 V at tt with VDDL at 0, IREF sinking 10 uA and
       IOUT at 1.0 V. The TEST shifter closed the T-switches, so IOUT sank
       96.5 uA into the sense resistor, the trim switches closed, the
       driver latches came up at random, and VDDA drew 601 uA, mostly
       crowbar current in shifter buffers with floating inputs
     - serious
     - welstep_detect, a VDDL-present detector on VDDA with no bias from
       IREF, overrides every level shifter (test path open, trim at code 0,
       every group to the dump) and holds each output switch off while
       VDDL is below 0.48 to 0.80 V
     - rows power_up, power_up_supply and power_down at every corner;
       fault detect_gate_supply; one 1 ms VDDL ramp at the slow corner in
       the crossings
     - fixed; IOUT within 0.029 LSB (1 us average), 12.8 to 14.9 uA beyond
       the array while VDDL is absent, 0.17 to 0.29 uA after power-down, on
       the schematic
   * - S2
     - Two units of different segments swapped in the layout script. LVS
       passes, the group counts hold and no row moves, because no bench
       applies a gradient
     - moderate
     - A test that reads the drawn placement and holds every group's
       centroid and the systematic DNL under a 1% linear and a 1% bowl
       gradient, with a swapped copy that it fails
     - the placement test (tests/placement.test), which reads the layout
       script's own placement
     - fixed; every centroid is at the centre within 1 nm, and a copy with
       the T1 unit at (1, 2) traded with the T2 unit at (8, -3) puts both
       centroids 2.617 um off, which the test reports as a failure
   * - S3
     - A 1% bowl gradient along the array's short side gives 0.064 LSB of
       DNL, against 0.012 for a round bowl, because units are ranked by
       physical radius on a 10.6 by 2.7 um pitch
     - moderate
     - Rank units by distance normalised to the array's width and height
     - the placement test's gradient figures
     - fixed, with pairs also balanced in x squared, y squared and xy
       (design notes, note 46); under a 1% gradient the bowls along x and
       y, the round bowl and the saddle give 0.010, 0.006, 0.015 and 0.005
       LSB of DNL, and the linear gradients 0.0000
   * - S4
     - Neighbouring segment tracks couple 132 to 151 fF, four to five times
       each segment node's capacitance to VDDA, and the tracks stop at
       their group's last unit
     - moderate
     - Tracks the full height with a VDDA or VSS shield between segment
       tracks
     - the extraction's coupling; glitch impulse of the settling bench on
       the redrawn array
     - fixed; neighbouring group nodes couple 0.6 to 2.1 fF, and each group
       node carries 530 to 730 fF to VDDA, so the glitch impulse grew to
       915 and 1253 pV s at tt for 127 to 128 and 31 to 32, against 613 and
       716 (datasheet, section 4.3), which the
       glitch work of architecture section 13.1 takes up
   * - S5
     - Every unit's supply and each VBP and VBC finger join their straps
       through single vias, so one open via leaves 17 gates floating
     - moderate
     - Two cuts for every via in the supply, VBP and VBC paths
     - DRC and LVS of the redrawn array
     - fixed; every Via2 to Via4 cluster of the supply, VBP and VBC paths
       has two cuts, counted in the GDS, and DRC and LVS are clean
   * - S6
     - sf, 85 C, VDDA = 3.0 V, common mode 0.5 V: the comparator's pair
       keeps only 9.7 mV above saturation, and no corner or crossing paired
       skewed devices
     - moderate
     - None needed. The pair still decides, with 0.27 mV of offset and a
       clean single edge
     - comparator block benches at the sfhot, sfcold, fshot and fscold
       crossings, recorded in doc/crossings.rst
     - run once, no block failed; offsets 0.015 to 0.27 mV, falling
       decision 166 to 211 ns; at fshot the pair keeps 112 mV above
       saturation, less than the 210 to 314 mV that the finding gave for
       the other pairings
   * - S7
     - The extraction merges the n-well into one node, which ties the
       units' sources together through their well ties, so the array's DC
       row sees 8 uV of spread where the straps alone give 59 uV
     - minor
     - None at this size (under 0.0002 LSB); the datasheet says that the
       row cannot see the straps' drop
     - datasheet, section 8
     - stated
   * - S8
     - A chip's testbench held TEST low and RST_N low from time 0 with CLK
       stopped, then loaded code 100 through the model. The clears act only
       on an edge, so d stayed unknown and the model sourced no current
     - serious for the chip's simulations
     - The clears are formed in always_comb, which runs at time 0, and every
       output takes search state through an AND with TEST. model/welstep.sv
       is the model view with the IP's pins
     - reset test with every input held from time 0 three ways, on the RTL
       and the gates; chip testbench tests/ctrl/welstep_chip_tb.sv, row
       logic_chip
     - fixed; before the fix 548 unknowns of 7812 on the RTL and 15
       failures of 17 chip checks, after it 0 and 0 of 62; code 100
       charges 10 pF to 1.0 V in 100.5 ns (100.0 ideal)
   * - S9
     - VDDL up, VDDA held at 0, IOUT held at 1.0 V. VDDL draws nanoamperes,
       but IOUT drives 4.2 mA at tt into the unpowered VDDA rail through
       the drain junctions of the PMOS switches
     - minor, the physics of a PMOS output
     - The datasheet gives every pin's limits and says that IOUT above VDDA
       by a diode drop back-powers VDDA
     - datasheet, section 3; row vddl_only at tt
     - VDDL draws 0.003 uA at tt (0.17 uA at fast, run once outside
       sign-off), and IOUT drives 4.7 mA into VDDA at tt (6.9 mA at fast)
   * - M1
     - Low range at -40 C on a unit whose overdrive is lowered for the
       2.4 V headroom: sigma(I)/I rises, and a block Monte Carlo of the
       signed-off unit at 125 nA gave 1.59 to 1.62%
     - serious
     - The unit is sized once, at 125 nA and -40 C, for 1.5% or less
     - low_dnl at every corner, make yield in the low range, a block
       Monte Carlo of the unit at 125 nA
     - fixed with a 3 um by 7 um source (21 um2, design notes, note 36);
       the block runs of make yield give 1.308% at the slow corner, and
       low_dnl reads 0.142 to 0.184 LSB over 4 samples at tt, slow and fast; make
       yield in the low range finds no sample over 0.6 LSB
   * - M2
     - Low range: the cascode bias generator's diode keeps its width, so the
       source ends 0.03 to 0.17 V into triode
     - serious
     - The generator's diode width switches with RANGE
     - low_compliance at 85 C; the source's margin in both ranges in the
       datasheet
     - fixed; the generator keeps 2 uA and triples its diode's width in the
       low range (design notes, notes 37 and 38); the source sits 0.07 to
       0.08 V above saturation in the 1 uA range and 0.115 to 0.135 V in the
       low range, and low_compliance reads 0.001 to 0.004 LSB
   * - M3
     - RANGE flips at code 255 and VBP must move 0.23 to 0.3 V with 14 pF on
       it, which takes about 2.2 us, not 1 us
     - serious
     - Range changes have their own limit of 5 us into a load to VSS
     - range_change and sink_change each way at every corner
     - range_change reads 1.79 to 2.22 us into the low range and 4.47 to
       4.54 us back at tt, slow and fast (design notes, note 38);
       sink_change is not built yet
   * - M4
     - IREF at 0 (the power-down) with VDDL asleep: a detector biased from
       IREF forces nothing, and S1 returns
     - serious
     - The detector takes no bias from IREF: an hv NMOS gated by VDDL
       against a long PMOS pull-up, 0.16 to 0.36 uA
     - power_down row with IREF and VDDL at 0 at every corner; a 1 ms VDDL
       ramp at the slow corner
     - fixed; see S1
   * - M5
     - The modes add 100 to 135 CPU minutes, which takes CI to 42 to 47
       minutes on 8 cores
     - serious
     - The cuts come first: the supply bench co-simulates its logic and
       takes the logic's own current from a short transistor run, the
       TEST-drop rows move to a short bench of their own
     - clean-clone wall time on 8 cores and each bench's CPU time in the
       README
     - the supply bench's longest run fell from 915 s to 98 s, the
       TEST-drop bench takes 420 s and is the longest simulation, the
       array's maximal DRC step took 598 s at the lowest priority, and the
       clean-clone run took 19.1 minutes on 8 cores (107 CPU minutes), both
       configurations SIGNOFF PASS; README section 3 lists every bench. With
       the low range's rows the clean-clone run first took 37.0 minutes;
       with the DNL sweep flipping one driver a point, the trim sweep in
       gray order and the array's DC deck at one operating point it took
       29.1 minutes, both configurations SIGNOFF PASS (design notes, note
       50). The sink mode's runs are still to come
   * - I1
     - The top level that welstep.sym places held the co-simulated logic
       and did not load
     - moderate
     - Subckt welstep holds welstep_ctrl on kit cells, and benches place
       welstep_cosim
     - top_level_ctrl at every corner
     - fixed (design notes, note 51)
   * - I2
     - No CODE hold after LOAD; range change back missed at ffwcs
     - moderate
     - Hold of 2 ns stated; miss listed
     - make timing; range_change at ffwcs
     - held from 0.8 ns; 5288 ns pending
