# Welstep

Welstep is an 8-bit current-output DAC for a microcontroller on IHP SG13G2.
It sources 1 uA per code, up to 255 uA, into the pin IOUT for capacitive-touch
and sensor biasing, and holds its DNL without trim. A test mode finds the code
at which the output crosses a threshold that the tester applies, with an
on-chip comparator and a successive-approximation search, and shifts that code
out.

The datasheet, doc/datasheet.rst, describes the design, its pins and
operating conditions, every result at every corner, the test mode, the
real-number model, the logic, the layout and the long model sweeps.

## 1. Design

The array is segmented. The three MSBs are thermometer-decoded into seven
segments of 32 units (T1 to T7) and the five LSBs drive binary groups of 1 to
16 units (B0 to B4). The worst transition, 31 to 32, swaps 63 units instead of
the 255 of a binary array. Every unit is its own cascoded sg13_hv PMOS source,
sized at -40 C, and the array is drawn common-centroid in Magic inside a ring
of dummies and a substrate ring.

The block diagram is shown below.

```
 IREF --> [welstep_ref: diode, cascode bias, trim] --VBP,VBC--> [welstep_array: 255 units + 68 dummies]
                                                                   | g0..g11
 CODE,LOAD --> [welstep_ctrl: decode, mux, SAR] --d[11:0],le--> [12 x welstep_driver]
      ^                      ^                                     | IOUT          | dump to VSS
      |                      | COMP (VDDL)                         v
      |                 [welstep_comp] <-- SENSE -- [welstep_testpath: T-switches, 8 kOhm rppd] <-- IOUT
      |                      ^ VTHR                                +--> ATB (open from START to DONE)
      +-- TEST, START, CLK, RST_N                     welstep_ctrl --> SDO, DONE
```

The bench sinks 10 uA from IREF. The reference diode turns it into the gate
bias VBP of the units, and a copy of it sets the cascode bias VBC. A
VDDL-present detector on VDDA holds the test path open, the trim at code 0
and every group on the dump while VDDL is absent, so the supplies may come
up in any order, and taking IREF away powers the IP down. Each of
the twelve drivers holds its bit in a latch that is transparent while le is
high, shifts it to VDDA, and steers its group to IOUT or to VSS with
make-before-break PMOS switches. In test mode an 8 kOhm sense resistor shares
the output node, and eight periods of the 500 kHz clock find the largest code
whose sensed voltage lies below VTHR.

## 2. Results

The figures below come from the `signoff run` of signoff/welstep.toml and
signoff/welstep_array.toml that `make check` ran on a clean clone. Every bench
that holds the array simulates the array's capacitance-only extraction, with
the other analog blocks as schematic netlists and their estimated wire loads.
signoff's own table labels these rows 'on the schematic', because the other
blocks are schematic, and its note lists every block taken from a netlist,
which leaves out the array. The whole-circuit benches run the synthesised
logic in Icarus through d_cosim, except the TEST-drop bench, which runs it
on transistors. The supply bench adds the VDDL current of welstep_ctrl alone
on transistors. The dnl, trip and trim benches run fixed-seed mismatch samples
(8, 2 and 4), and the worst sample is given.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| DNL, untrimmed, 8 samples | 0.6 LSB | 0.126 | 0.137 | 0.117 |
| INL, endpoint fit, 8 samples | 1.0 LSB | 0.138 | 0.150 | 0.128 |
| DNL stretch | 0.35 LSB | met | met | met |
| Code-255 current change, 0.2 to 2.0 V, VDDA = 3.0 V, worst of -40 and 85 C | 1 LSB | 0.009 | 0.009 | 0.009 |
| The same to 2.4 V (stretch) | 1 LSB | 1.23, missed | 1.48, missed | 1.05, missed |
| Settling after 0 to 255 into 5 kOhm and 20 pF | 2000 ns | 572 | 572 | 579 |
| Settling after 127 to 128 | 2000 ns | 2.3 | 2.8 | 2.2 |
| Full-scale current, whole circuit, VDDL = 1.2 V | 252.45 to 257.55 uA | 254.94 | | |
| Full-scale current, whole circuit, VDDL = 1.08 V, VDDA = 3.0 and 3.6 V | 247.35 to 262.65 uA | 254.93 to 254.95 | 253.78 to 253.80 | 255.76 to 255.78 |
| Supply current beyond the array, test mode | 100 uA | 31.9 | | |
| Trip code against prediction, VTHR = 0.5 and 1.5 V, 2 samples | 2 codes | 1 | 0 | 0 |
| Model against transistors, every code, IOUT = 1.0 V | 0.3 LSB | 0.023 | 0.021 | 0.026 |
| Full-scale error before trim, 4 samples | reported | -0.27 to +0.20% | | |
| Full-scale error after trim, 4 samples | reported | -0.27 to +0.09% | | |
| Area of the drawn array | reported | 12328 um2 | | |
| Failures of the logic testbench around the model | 0 | 0 | | |
| Unknown outputs after reset in Icarus | 0 | 0 | | |
| Worst setup slack, slow and fast Liberty, 5% derate | 0 ns | 598.2 | | |
| Worst hold slack, slow and fast Liberty, 5% derate | 0 ns | 0.116 | | |
| Violations left by the router | 0 | 0 | | |

The power states are rows of the project's own, from the same run.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| IOUT from the VDDA ramp with VDDL at 0 to the first load, 1 us average | 0.5 LSB | 0.025 | 0.029 | 0.027 |
| VDDA current beyond the array while VDDL is at 0 | 20 uA | 14.0 | 12.8 | 14.9 |
| VDDA current after IREF and VDDL are taken away | 1 uA | 0.23 | 0.17 | 0.29 |
| VDDL current with VDDA held at 0 | 1 uA | 0.003 | | |
| Failures of the chip testbench around the top-level model view | 0 | 0 | | |

The model row compares the real-number model, whose parameters come from
schematic block runs at each corner, with the extracted array and the
schematic drivers. The logic rows come from Icarus on the RTL and the gates,
and the flow rows from the routed welstep_ctrl. The rows that hold mismatch
samples (dnl, inl, trip, trim) moved from the previous run although the
array did not change: the detector added devices, so each seeded sample
draws a different set of unit mismatches. The project's other rows, the
planted faults and the long model sweeps are in the datasheet. The kit's
stock OpenROAD flow places 184 standard cells (2489 um2) of welstep_ctrl in
a 4899 um2 core on a 107.54 um square die.

## 3. Build and check

On a fresh clone with the IHP SG13G2 kit under /opt/pdk, which the Makefile
takes as PDK_ROOT when the environment sets none, the first commands are:

```
make            # netlists, logic, co-simulation and the drawn array
make sim        # the whole circuit at tt
make check      # everything that CI runs
```

Set PDK_ROOT to the folder that holds ihp-sg13g2 where the kit lies
elsewhere.

The project needs the machine's `signoff` command, which judges every row of
the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that all that failed stands in signoff/pending, which lists every
unmet row and every part not built yet.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaf cells, synthesises welstep_ctrl to sg13g2_stdcell, builds its co-simulation and its SPICE netlist, and draws the array in Magic |
| `make sim` | Runs the whole circuit at tt (the function bench) and prints its figures |
| `make blocks CORNER=tt` | Runs the block benches of benches/blocks at one corner (a corner or crossing of scripts/run_block.tcl), outside sign-off |
| `make logic` | Runs the logic testbench around the model on the RTL, and the reset test and the chip testbench on the RTL and the gates |
| `make flow` | Runs the kit's stock OpenROAD flow on welstep_ctrl in build/flow and prints its slack, violations, area and cell count |
| `make yield` | Runs the block Monte Carlo and the model's DNL, INL and trim sweep over 1000 mismatch samples at tt, slow and fast, about 14 CPU minutes |
| `make plots` | Writes the datasheet's plots from `signoff sim` runs at tt, about 15 minutes on 2 cores. It needs gnuplot (Debian's gnuplot-nox) and stops at once when gnuplot is missing |
| `make noise` | Checks that the kit's rppd makes noise in .noise, then runs the analog core's output current noise at tt, outside sign-off, about 18 CPU seconds |
| `make layout-picture` | Writes doc/welstep_array.png from the drawn array |
| `make check` | Runs the tcltest cases and the logic testbenches, prints signoff/pending, and runs `signoff run` on signoff/welstep.toml and signoff/welstep_array.toml |

The tools are the machine's ngspice, xschem, Magic, KLayout, netgen, Yosys,
Icarus Verilog, OpenROAD with the stock flow under FLOW_HOME, gnuplot for the
plots (`apt-get install gnuplot-nox`, which a fresh machine lacks and CI does
not need), and Tcl, with the IHP SG13G2 kit under $PDK_ROOT. `.ci/run` installs
the Debian packages that it uses and calls `make check`.

Each bench's CPU time is ngspice's analysis time, one thread a run, from the
same clean-clone run, in which the two configurations ran side by side and
shared the eight cores. The times are listed in the following table.

| Bench | Circuit | Runs | tt (s) | slow (s) | fast (s) |
|---|---|---|---|---|---|
| dnl | analog core, 13 operating points | 24 | 20 to 32 | 23 to 37 | 21 to 33 |
| compliance | analog core, DC sweep of IOUT | 6 | 6 | 6 | 6 to 7 |
| settling | analog core, 24 us transient | 3 | 103 | 106 | 110 |
| trim | analog core, 16 trim codes (wall time of the command) | 4 | 47 to 55 | | |
| function | whole circuit, co-simulated logic, 13 us | 7 | 47 to 50 | 46 to 53 | 50 to 61 |
| supply | whole circuit, co-simulated logic, 7 us, beside welstep_ctrl alone on transistors, 7 us | 1 | 28 and 98 (101 wall) | | |
| test_drop | whole circuit, logic on transistors, 7.95 us | 1 | 420 | | |
| trip | whole circuit, co-simulated logic, 59.5 us | 12 | 172 to 219 | 166 to 211 | 191 to 232 |
| reset | whole circuit, co-simulated logic, 12 us | 3 | 47 | 47 | 50 |
| codes | whole circuit, co-simulated logic, 14 us | 1 | 222 | | |
| power_up | whole circuit, co-simulated logic, supply ramps, 90 us | 3 | 80 | 78 | 76 |
| vddl_only | whole circuit, co-simulated logic, VDDA at 0, 20 us | 1 | 20 | | |
| comp_decision | reference and comparator, transients | 3 | 20 | 24 | 22 |
| comp_hysteresis | reference and comparator, slow ramps | 3 | 28 | 25 | 24 |
| model | seven decks at once, then Icarus (wall time of the command) | 3 | 39 | 41 | 33 |
| logic | Icarus, RTL and gates (wall time) | 1 | 11 | | |
| flow | stock OpenROAD flow, one thread (wall time) | 1 | 89 | | |
| array_dc | drawn array alone, resistive extraction, lowest priority | 6 | 29 to 31 | 40 to 41 | 21 to 23 |

The array's configuration runs on four cores at the lowest priority, beside
the whole circuit's, and its drc, pex and lvs took 612, 604 and 94 s of
wall time there. Within them, KLayout's maximal rule set (one thread)
reported 598 s and the resistive extraction 518 s, the longest single steps
of the run, because the simulations starve them of the cores. The four
planted faults of signoff/welstep.toml took 148 s after its rows, and the
array's took 8 s. The longest simulation is the TEST-drop bench at 420 s. The whole `.ci/run` took 19.1 minutes of wall time
on 8 cores (1147 s, 107 CPU minutes), and both signoff/welstep.toml and
signoff/welstep_array.toml ended SIGNOFF PASS. On 2 cores the same work
would take about 60 minutes, an estimate from these times that was not run.

After a change to the reset testbench alone, a second clean-clone run gave
the same figures for every row, and both configurations ended SIGNOFF PASS,
in 14.6 minutes (874 s, 88 CPU minutes). The TEST-drop bench took 252 s and
the maximal DRC rule set 501 s there, so the times above vary by a third
with the machine's load.

## 4. Files

| Folder | Contents |
|---|---|
| xschem | Leaf cells (welstep_unit, welstep_detect, welstep_ref, welstep_shift, welstep_driver, welstep_testpath, welstep_comp) and the symbol of the top level, welstep.sym, which the integrator places with spice/welstep.spice |
| spice | welstep_array (written by scripts/array_netlist.tcl), the analog core, the co-simulated logic with its boundary cells, and the top level welstep with its estimated wire loads |
| layout | welstep_array.tcl, the Magic script that draws the array |
| rtl | welstep_ctrl (decoder, load timing, search and shift-out) and welstep_logic, its wrapper for d_cosim |
| model | welstep_model, the real-number model of the analog core, and welstep, the model view with the IP's pins |
| flow | The stock flow's settings, constraints and hooks for welstep_ctrl |
| benches | Sign-off decks, their Tcl posts, the trim, model and logic commands, and block benches in benches/blocks |
| sweeps | The yield sweep of the model and its testbench |
| scripts | Measurement procedures, model fits, synthesis, the functional cell models, the SPICE netlist of the synthesised logic from Yosys, the flow script and its report readers, and the plot and layout-picture generators |
| tests | tcltest cases with their inputs in tests/cases, the logic testbenches in tests/ctrl, and the planted faults in tests/faults |
| doc | Datasheet and its plots, design review, design notes, crossings and block notes |
| signoff | The two sign-off configurations, the copy of the locked limits, and the pending list |
