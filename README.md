# Welstep

Welstep is an 8-bit current-output DAC for a microcontroller on IHP SG13G2.
It sources 1 uA per code, up to 255 uA, into the pin IOUT for capacitive-touch
and sensor biasing, or 125 nA per code, up to 31.875 uA, with the pin RANGE
high, and holds its DNL without trim in both ranges. A test mode finds the code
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
the 255 of a binary array. Every unit is its own cascoded sg13_hv PMOS source
with a 3 um by 7 um gate, sized at 125 nA and -40 C and wide enough for 2.4 V
at IOUT, and the array is drawn common-centroid in Magic inside a ring of
dummies and a substrate ring.

The block diagram is shown below.

```
 IREF --> [welstep_ref: diode, range stacks, cascode bias, trim] --VBP,VBC--> [welstep_array: 255 units + 68 dummies]
                 ^ rangeh                                                        | g0..g11
            [welstep_mode] <-- drange,le --+
 CODE,RANGE,LOAD --> [welstep_ctrl: decode, mux, SAR] --d[11:0],le--> [12 x welstep_driver]
      ^                      ^                                     | IOUT          | dump to VSS
      |                      | COMP (VDDL)                         v
      |                 [welstep_comp] <-- SENSE -- [welstep_testpath: T-switches, 8 kOhm rppd] <-- IOUT
      |                      ^ VTHR                                +--> ATB (open from START to DONE)
      +-- TEST, START, CLK, RST_N                     welstep_ctrl --> SDO, DONE
```

The bench sinks 10 uA from IREF. The reference diode turns it into the gate
bias VBP of the units, and a copy of it sets the cascode bias VBC. With RANGE
high, 67 more unit stacks and larger trim branches join the diode, which then
acts as 80 units, and the cascode bias generator widens its diode. RANGE is
taken with CODE and reaches the reference through its own latch and level
shifter (welstep_mode) on the same le edge, and TEST high forces the 1 uA
range. A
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
signoff/welstep_array.toml that `make check` ran on a clean clone of commit
093ba72, the run of 29.1 minutes in section 3. Every bench
that holds the array simulates the array's capacitance-only extraction, with
the other analog blocks as schematic netlists and their estimated wire loads.
signoff's own table labels these rows 'on the schematic', because the other
blocks are schematic, and its note lists every block taken from a netlist,
which leaves out the array. The whole-circuit benches run the synthesised
logic in Icarus through d_cosim, in a bench view of the top level
(welstep_cosim). The TEST-drop and top-level benches place welstep itself,
with welstep_ctrl on transistors. The supply bench adds the VDDL current of
welstep_ctrl alone on transistors. The dnl, trip and trim benches run
fixed-seed mismatch samples (8, 2 and 4, and 4 and 2 for the low range's
dnl and trim), and the worst sample is given.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| DNL, untrimmed, 8 samples | 0.6 LSB | 0.076 | 0.086 | 0.070 |
| INL, endpoint fit, 8 samples | 1.0 LSB | 0.100 | 0.113 | 0.091 |
| DNL stretch | 0.35 LSB | met | met | met |
| Code-255 current change, 0.2 to 2.0 V, VDDA = 3.0 V, worst of -40 and 85 C | 1 LSB | 0.005 | 0.005 | 0.006 |
| The same to 2.4 V (stretch) | 1 LSB | 0.091 | 0.114 | 0.075 |
| Settling after 0 to 255 into 5 kOhm and 20 pF | 2000 ns | 598 | 579 | 624 |
| Settling after 127 to 128 | 2000 ns | 111 | 99 | 118 |
| Full-scale current, whole circuit, VDDL = 1.2 V | 252.45 to 257.55 uA | 255.56 | | |
| Full-scale current, whole circuit, VDDL = 1.08 V, VDDA = 3.0 and 3.6 V | 247.35 to 262.65 uA | 255.55 to 255.58 | 254.68 | 256.21 |
| Supply current beyond the array, test mode | 100 uA | 32.9 | | |
| Trip code against prediction, VTHR = 0.5 and 1.5 V, 2 samples | 2 codes | 1 | 1 | 0 |
| Model against transistors, every code, IOUT = 1.0 V | 0.3 LSB | 0.028 | 0.025 | 0.030 |
| Full-scale error before trim, 4 samples | reported | +0.07 to +0.41% | | |
| Full-scale error after trim, 4 samples | reported | -0.22 to +0.26% | | |
| Area of the drawn array | reported | 20753 um2 | | |
| Failures of the logic testbench around the model | 0 | 0 | | |
| Unknown outputs after reset in Icarus | 0 | 0 | | |
| Worst setup slack, slow and fast Liberty, 5% derate | 0 ns | 598.2 | | |
| Worst hold slack, slow and fast Liberty, 5% derate | 0 ns | 0.124 | | |
| Violations left by the router | 0 | 0 | | |

The low range (RANGE high, 125 nA per code) and the power states are rows
of the project's own, from the same run. Each low-range LSB is 125 nA.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Low range, full scale, whole circuit, VDDL = 1.08 V, VDDA = 3.0 and 3.6 V | 30.92 to 32.83 uA | 32.09 | 32.05 | 32.11 |
| Low range, DNL, untrimmed, 4 samples | 0.6 LSB | 0.159 | 0.184 | 0.142 |
| Low range, INL, endpoint fit, 4 samples | 1.0 LSB | 0.235 | 0.271 | 0.209 |
| Low range, code-255 change, 0.2 to 2.0 V, VDDA = 3.0 V | 1 LSB | 0.002 | 0.001 | 0.004 |
| Low range, settling after 0 to 255 | 2000 ns | 590 | 603 | 579 |
| Low range, settling after 127 to 128 | 2000 ns | 277 | 268 | 287 |
| Range change at code 255, worse of the two ways | 5000 ns | 4483 | 4550 | 4508 |
| Low range, model against transistors | 0.3 LSB | 0.021 | 0.018 | 0.023 |
| IOUT from the VDDA ramp with VDDL at 0 to the first load, 1 us average | 0.5 LSB | 0.024 | 0.029 | 0.028 |
| VDDA current beyond the array while VDDL is at 0 | 20 uA | 14.6 | 13.7 | 15.3 |
| VDDA current after IREF and VDDL are taken away | 1 uA | 0.68 | 0.52 | 0.86 |
| VDDL current with VDDA held at 0 | 1 uA | 0.003 | | |
| Failures of the chip testbench around the top-level model view | 0 | 0 | | |

The model rows compare the real-number model, whose parameters come from
schematic block runs at each corner, with the extracted array and the
schematic drivers. The logic rows come from Icarus on the RTL and the gates,
and the flow rows from the routed welstep_ctrl. Every row moved from the
runs before the low range, because the unit is larger (3 um by 7 um, for
the low range) and the array was redrawn for it. Against the 37.0-minute
run of commit e5f6c52, whose sweeps were slower, the one row that moved at
the precision printed here is the model's error at slow, from 0.0257 to
0.0254 LSB. The settling after 127 to 128 grew from
2.3 to about 110 ns because the glitch grew with the redrawn array's group
nodes (datasheet, section 4.3), and the power-down current grew with the
gate charge on VBP. The project's other rows, the planted faults and the
long model sweeps are in the datasheet. The kit's stock OpenROAD flow
places 196 standard cells (2591 um2) of welstep_ctrl in a 5274 um2 core on
an 11833 um2 die.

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
| `make yield` | Runs the block Monte Carlo and the model's DNL, INL and trim sweep over 1000 mismatch samples in both ranges at tt, slow and fast, about 7 minutes a corner (`SWEEP_CORNERS=tt` for one) |
| `make plots` | Writes the datasheet's plots from `signoff sim` runs at tt, about 15 minutes on 2 cores. It needs gnuplot (Debian's gnuplot-nox) and stops at once when gnuplot is missing |
| `make noise` | Checks that the kit's rppd makes noise in .noise, then runs the analog core's output current noise at tt, outside sign-off, about 18 CPU seconds |
| `make timing` | Runs the hold of CODE and RANGE after LOAD falls on the whole circuit, welstep_ctrl on the kit's cells, at tt, slow and fast, outside sign-off, 13 to 17 CPU minutes a corner |
| `make layout-picture` | Writes doc/welstep_array.png from the drawn array |
| `make check` | Runs the tcltest cases and the logic testbenches, prints signoff/pending, and runs `signoff run` on signoff/welstep.toml and signoff/welstep_array.toml |

The tools are the machine's ngspice, xschem, Magic, KLayout, netgen, Yosys,
Icarus Verilog, OpenROAD with the stock flow under FLOW_HOME, gnuplot for the
plots (`apt-get install gnuplot-nox`, which a fresh machine lacks and CI does
not need), and Tcl, with the IHP SG13G2 kit under $PDK_ROOT. `.ci/run` installs
the Debian packages that it uses and calls `make check`.

Each bench's CPU time is ngspice's analysis time, one thread a run, from the
same clean-clone run, in which the two configurations ran side by side and
shared the eight cores. The machine was loaded throughout, and a run alone
takes about half its time below (the function bench at tt gave 31 s alone
against 51 to 79 s in the run). The times are listed in the following table.

| Bench | Circuit | Runs | tt (s) | slow (s) | fast (s) |
|---|---|---|---|---|---|
| dnl | analog core, 13 operating points, both ranges | 36 | 16 to 91 | 41 to 169 | 39 to 82 |
| compliance | analog core, DC sweep of IOUT, both ranges | 15 | 10 to 23 | 12 to 19 | 13 to 22 |
| settling | analog core, 24 us transient | 3 | 165 | 167 | 163 |
| low_settling | analog core, 125 nA range, 7.45 us transient | 3 | 83 | 78 | 78 |
| range_change | analog core, one flip of RANGE, 13 us | 6 | 52 to 75 | 77 to 104 | 86 to 92 |
| trim | analog core, 16 trim codes in gray order, both ranges (wall time of the command) | 6 | 77 to 119 | | |
| function | whole circuit, co-simulated logic, 13 us, both ranges | 13 | 51 to 79 | 46 to 78 | 63 to 91 |
| supply | whole circuit, co-simulated logic, beside welstep_ctrl alone on transistors (wall time) | 1 | 94 | | |
| test_drop | whole circuit, logic on transistors, 7.95 us | 1 | 515 | | |
| trip | whole circuit, co-simulated logic, 59.5 us | 12 | 242 to 302 | 252 to 326 | 276 to 313 |
| reset | whole circuit, co-simulated logic, 12 us | 3 | 76 | 65 | 72 |
| codes, codes_segments | whole circuit, co-simulated logic, the code walk in halves | 2 | 162 and 191 | | |
| power_up | whole circuit, co-simulated logic, supply ramps, 90 us | 3 | 88 | 89 | 77 |
| vddl_only | whole circuit, co-simulated logic, VDDA at 0, 20 us | 1 | 18 | | |
| top_level | welstep as delivered, welstep_ctrl on transistors, 80 ns with RST_N low (run of commit d575c92) | 3 | 83 | 90 | 90 |
| comp_decision | reference and comparator, transients | 3 | 39 | 45 | 40 |
| comp_hysteresis | reference and comparator, slow ramps | 3 | 50 | 59 | 59 |
| model | seven decks at once, then Icarus, both ranges (wall time of the command) | 6 | 89 to 96 | 90 to 92 | 79 to 88 |
| logic | Icarus, RTL and gates (wall time) | 1 | 22 | | |
| flow | stock OpenROAD flow, one thread (wall time) | 1 | 99 | | |
| array_dc | drawn array alone, resistive extraction, one operating point, lowest priority | 6 | 109 to 179 | 104 to 119 | 55 to 57 |

The array's configuration runs on four cores at the lowest priority, beside
the whole circuit's, and its drc, pex and lvs took 803, 1085 and 44 s of
wall time there, and its two array_dc rows 1496 s, because the whole
circuit's runs starve them. The whole circuit's rows took 1446 s, and its
six planted faults 288 s after them; the array's fault took 12 s. The
longest simulation is the TEST-drop bench at 515 s, and the longest trip run
took 326 s. The whole `.ci/run` took 29.1 minutes of wall time on 8 cores
(1743 s), and both signoff/welstep.toml and signoff/welstep_array.toml
ended SIGNOFF PASS, within the 30 minutes that CI aims at. The run before
took 37.0 minutes; since then the DNL sweep flips one driver a point, the
trim sweep visits its codes in gray order, the array's DC deck solves one
operating point at full supply, and the project's rows start with their
longest runs (design notes, note 50). A second clean-clone run, of commit
8567a34, which changed only the settling posts' code and the docs, took
27.3 minutes (1635 s), and a third, of commit b541feb, which changed only
comments, a schematic note and the docs, 25.2 minutes (1509 s); both
ended SIGNOFF PASS for both configurations, with the same figures.

The clean-clone run of commit d575c92, which added the top_level row and
its planted fault and moved the co-simulated logic into the bench view
welstep_cosim, took 47.0 minutes (2819 s). The whole circuit's rows took
2251 s and its seven faults 553 s, and both configurations ended SIGNOFF
PASS. Every other row gave the figures printed in section 2, and
top_level_ctrl read 0 at tt, slow and fast. The machine was slower that
day: the DNL deck of tt, sample 1, alone on one thread took 62 to 69 s of
analysis time in three runs, against 32 s in design note 50, and the trip
runs took 395 to 485 s and the TEST-drop run 719 s. The run is over the
30 minutes that CI aims at, and signoff/pending lists it. The same
configurations on 2 cores run one after the other (Makefile, target
signoff); that run was not made.

## 4. Files

| Folder | Contents |
|---|---|
| xschem | Leaf cells (welstep_unit, welstep_detect, welstep_ref, welstep_shift, welstep_mode, welstep_driver, welstep_testpath, welstep_comp) and the symbol of the top level, welstep.sym, which the integrator places with the netlists that the datasheet lists in section 1 |
| spice | welstep_array (written by scripts/array_netlist.tcl), the analog core, and the top level welstep, with welstep_ctrl on kit cells and estimated wire loads |
| layout | welstep_array.tcl, the Magic script that draws the array |
| rtl | welstep_ctrl (decoder, load timing, search and shift-out) and welstep_logic, its wrapper for d_cosim |
| model | welstep_model, the real-number model of the analog core, and welstep, the model view with the IP's pins |
| flow | The stock flow's settings, constraints and hooks for welstep_ctrl |
| benches | Sign-off decks, their Tcl posts, the trim, model and logic commands, welstep_cosim (the bench view of the top level with the logic co-simulated in Icarus), and block benches in benches/blocks |
| sweeps | The yield sweep of the model and its testbench |
| scripts | Measurement procedures, model fits, synthesis, the functional cell models, the SPICE netlist of the synthesised logic from Yosys, the flow script and its report readers, and the plot and layout-picture generators |
| tests | tcltest cases with their inputs in tests/cases, the logic testbenches in tests/ctrl, and the planted faults in tests/faults |
| doc | Datasheet and its plots, design review, design notes, crossings and block notes |
| signoff | The two sign-off configurations, the copy of the locked limits, and the pending list |
