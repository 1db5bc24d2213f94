# Welstep

Welstep is an 8-bit current-output DAC for a microcontroller on IHP SG13G2.
It sources 1 uA per code, up to 255 uA, into the pin IOUT for capacitive-touch
and sensor biasing, and holds its DNL without trim. A test mode finds the code
at which the output crosses a threshold that the tester applies, with an
on-chip comparator and a successive-approximation search, and shifts that code
out.

## 1. Design

The array is segmented. The three MSBs are thermometer-decoded into seven
segments of 32 units (T1 to T7) and the five LSBs drive binary groups of 1 to
16 units (B0 to B4). The worst transition, 31 to 32, swaps 63 units instead of
the 255 of a binary array. Every unit is its own cascoded sg13_hv PMOS source,
sized at -40 C. A plain ngspice run of 100 unit schematics with the kit's
mismatch models at ss and -40 C gave a current sigma of 0.7%.

The array is drawn in Magic from the kit's device generators, as 17 columns
by 15 rows of units inside a ring of 68 dummies (12012 um2). Every group is
made of point-symmetric pairs, so each group's centroid lies at the centre,
where the single B0 unit sits. The layout is shown in doc/welstep_array.png
and described in doc/blocks/welstep_array.rst.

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

The bench sinks 10 uA from IREF to VSS. The reference diode turns it into the
gate bias VBP of the units, and a copy of it sets the cascode bias VBC 1.6 V
below VDDA. TRIM[3:0] changes the size of the diode by 0.05 unit a step. Each
of the twelve drivers holds its bit in a latch that is transparent while le is
high, shifts it to VDDA, and steers its group to IOUT or to VSS with
make-before-break PMOS switches.

From reset, and after TEST falls in the middle of a search, the logic holds
le high with code 0 until LOAD next rises or a search starts. The latches
therefore come out of reset at code 0, and le never falls in the step where
d changes.

In test mode the output also flows through an 8 kOhm rppd sense resistor. At
each of eight periods of the 500 kHz clock the logic loads a trial code and
keeps the bit while SENSE stays below VTHR. A ninth load pulse sets the
result, which is then shifted out on SDO, MSB first, before DONE rises. The
switch from SENSE to ATB is open during the search, so the tester's wiring
does not slow the sensed voltage. The comparator's second stage has a bias
line of its own, apart from the tail's, so its output edges can't move the
tail current, and at 2 mV of overdrive its output crosses once and stays.

## 2. Pins

The pins of the top-level cell welstep are listed in the following table.

| Pin | Level | Function |
|---|---|---|
| VDDA | 3.0 to 3.6 V | Array, reference, drivers, test path and comparator supply |
| VDDL | 1.08 to 1.32 V | Logic supply, driver inputs and comparator output stage |
| VSS | 0 V | Ground and dump of unselected current |
| IREF | about VDDA - 1.2 V | Reference input, 10 uA sunk from the pin to VSS |
| IOUT | 0.2 to 2.0 V | Current output, 1 uA per code. Capacitive load only in test mode |
| CODE[7:0], LOAD | VDDL | Code, taken into the driver latches while LOAD is high |
| TRIM[3:0] | VDDL | Full-scale trim, two's complement |
| TEST | VDDL | Test mode, closes the test path and powers the comparator |
| START | VDDL | A rising edge, synchronised to CLK, starts the search |
| CLK, RST_N | VDDL | 500 kHz test clock and active-low reset |
| VTHR | 0.5 to 1.5 V | Threshold applied by the tester |
| ATB | analog | Analog test bus, carries the sensed voltage outside a search |
| SDO, DONE | VDDL | Trip code, MSB first, and search done |

## 3. Results

The figures below come from the `signoff run` of signoff/welstep.toml and
signoff/welstep_array.toml that `make check` ran on a clean clone
(1679 s of wall time on 8 cores). Every bench that holds the array simulates the array's
capacitance-only extraction, with the other analog blocks as schematic
netlists and their estimated wire loads. The whole-circuit benches run the
synthesised logic in Icarus through d_cosim, except the supply bench, which
runs it on transistors. signoff's own table labels these rows 'on the
schematic', because the other blocks are schematic, and its note lists every
block taken from a netlist, which leaves out the array. The model is not built.
The dnl, trip and trim benches run fixed-seed mismatch samples (8, 2 and 4),
and the worst sample is given.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| DNL, untrimmed, 8 samples | 0.6 LSB | 0.102 | 0.113 | 0.093 |
| INL, endpoint fit, 8 samples | 1.0 LSB | 0.101 | 0.109 | 0.096 |
| DNL stretch | 0.35 LSB | met | met | met |
| Code-255 current change, 0.2 to 2.0 V, VDDA = 3.0 V, worst of -40 and 85 C | 1 LSB | 0.009 | 0.009 | 0.009 |
| The same to 2.4 V (stretch) | 1 LSB | 1.23, missed | 1.48, missed | 1.05, missed |
| Settling after 0 to 255 into 5 kOhm and 20 pF | 2000 ns | 572 | 572 | 578 |
| Settling after 127 to 128 | 2000 ns | 2.3 | 2.7 | 2.2 |
| Full-scale current, whole circuit, VDDL = 1.2 V | 252.45 to 257.55 uA | 254.94 | | |
| Full-scale current, whole circuit, VDDL = 1.08 V, VDDA = 3.0 and 3.6 V | 247.35 to 262.65 uA | 254.93 to 254.95 | 253.78 to 253.80 | 255.76 to 255.78 |
| Supply current beyond the array, test mode | 100 uA | 30.2 | | |
| Trip code against prediction, VTHR = 0.5 and 1.5 V, 2 samples | 2 codes | 0 | 1 | 0 |
| Full-scale error before trim, 4 samples | reported | -0.22 to +0.17% | | |
| Full-scale error after trim, 4 samples | reported | -0.22 to +0.06% | | |
| Area of the drawn array | reported | 12012 um2 | | |
| Model against transistors | 0.3 LSB | not built | | |

The trip error is 1 code in one run (slow, VTHR = 1.5 V, first sample) and 0
in the other eleven. The trim step is 0.57% to 0.58% of full scale, so an
error under 0.29% is left as it is, and one sample keeps -0.22%.

The project's own rows are listed in the following table. The array row
runs on the array alone, on its extraction with wire resistance, biased from
kit devices in its bench. The comparator rows bias welstep_comp from
welstep_ref, both as schematic netlists.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| DNL of the drawn array alone, 2 samples | 0.6 LSB | 0.074 | 0.079 | 0.070 |
| Output current from 1 us after RST_N falls to the next load, CODE = 255 | 0.5 LSB | 1.3e-5 | 9.0e-6 | 6.1e-5 |
| Code walk, each driver input on its own | 0.5 LSB | 0.013 | | |
| Code held after TEST falls inside an le pulse | 0.5 codes | 0.002 | | |
| Error of code 100 loaded after that | 0.5 codes | 0.013 | | |
| Comparator decision at 2 mV, output rising | 1000 ns | 85 | 88 | 83 |
| Comparator decision at 2 mV, output falling | 1000 ns | 322 | 303 | 338 |
| Comparator hysteresis | 1.5 mV | 0.144 | 0.148 | 0.145 |

The settling bench also reports the 31-to-32 step and the glitch impulse of
the two major steps, the area between the output and an ideal step into the
load's 100 ns time constant. The figures are listed in the following table.

| Figure | tt | slow | fast |
|---|---|---|---|
| Settling after 31 to 32 (ns) | 1.9 | 2.2 | 1.8 |
| Glitch impulse, 127 to 128 (pV s) | 607 | 569 | 635 |
| Glitch impulse, 31 to 32 (pV s) | 710 | 667 | 749 |

The glitch is the charge that the make-before-break switches put on IOUT
within a few nanoseconds, and it sets the short settling times of the small
steps. A `signoff sim` run of the same bench at tt, with the estimated wire
loads in place of the drawn array, gave 419 pV s for 127 to 128.

The blocks' own figures, from the block benches in benches/blocks, are in
doc/blocks, and their runs at the crossings of the specification's ranges are
in doc/crossings.rst. They were run with plain ngspice and the models,
supplies and temperatures that `make blocks` supplies.

## 4. Build and check

The project needs the machine's `signoff` command, which judges every row of
the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that all that failed stands in signoff/pending, which lists every
unmet row and every part not built yet.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaf cells, synthesises welstep_ctrl to sg13g2_stdcell, builds its co-simulation and its SPICE netlist, and draws the array in Magic |
| `make sim` | Runs the whole circuit at tt (the function bench) and prints its figures |
| `make blocks CORNER=tt` | Runs the block benches of benches/blocks at one corner (a corner or crossing of scripts/run_block.tcl), outside sign-off |
| `make layout-picture` | Writes doc/welstep_array.png from the drawn array |
| `make check` | Runs the tcltest cases and the logic testbenches, prints signoff/pending, and runs `signoff run` on signoff/welstep.toml and signoff/welstep_array.toml |

The tools are the machine's ngspice, xschem, Magic, KLayout, netgen, Yosys,
Icarus Verilog and Tcl, and the IHP SG13G2 kit under $PDK_ROOT. `.ci/run`
installs the Debian packages that it uses and calls `make check`.

Each bench's CPU time is ngspice's analysis time, one thread a run, from the
same clean-clone run, in which the two configurations ran side by side and
shared the eight cores. The times are listed in the following table.

| Bench | Circuit | Runs | tt (s) | slow (s) | fast (s) |
|---|---|---|---|---|---|
| dnl | analog core, 13 operating points | 24 | 71 to 102 | 48 to 94 | 37 to 52 |
| compliance | analog core, DC sweep of IOUT | 6 | 12 to 13 | 12 | 11 to 14 |
| settling | analog core, 24 us transient | 3 | 196 | 179 | 200 |
| trim | analog core, 16 trim codes | 4 | 70 to 98 | | |
| function | whole circuit, co-simulated logic, 13 us | 7 | 56 to 70 | 49 to 52 | 55 to 56 |
| supply | whole circuit, logic on transistors, 18 us | 1 | 1050 | | |
| trip | whole circuit, co-simulated logic, 59.5 us | 12 | 277 to 360 | 290 to 390 | 324 to 365 |
| reset | whole circuit, co-simulated logic, 12 us | 3 | 72 | 78 | 75 |
| codes | whole circuit, co-simulated logic, 14 us | 1 | 319 | | |
| comp_decision | reference and comparator, transients | 3 | 27 | 35 | 27 |
| comp_hysteresis | reference and comparator, slow ramps | 3 | 37 | 40 | 44 |
| array_dc | drawn array alone, resistive extraction | 6 | 69 to 70 | 81 | 63 to 68 |

The 73 runs took 155 CPU minutes of analysis in all, and the trip bench
takes 67 of them. The whole `make check` took 28.0 minutes of wall time on
8 cores (1679 s). The supply bench, at 1050 s, is the longest single run,
and in this run signoff started it only after the trip runs, in the order
of the rows of the locked limits. On 2 cores the same work would take about
85 minutes, an estimate from these times that was not run.

## 5. Files

| Folder | Contents |
|---|---|
| xschem | Leaf cells: welstep_unit, welstep_ref, welstep_shift, welstep_driver, welstep_testpath, welstep_comp |
| spice | welstep_array (written by scripts/array_netlist.tcl), the analog core, the co-simulated logic with its boundary cells, and the top level welstep with its estimated wire loads |
| layout | welstep_array.tcl, the Magic script that draws the array |
| rtl | welstep_ctrl (decoder, load timing, search and shift-out) and welstep_logic, its wrapper for d_cosim |
| benches | Sign-off decks, their Tcl posts, the trim command, and block benches in benches/blocks |
| scripts | Measurement procedures, synthesis, the functional cell models, the Verilog-to-SPICE conversion and the layout picture |
| tests | tcltest cases, their inputs in tests/cases, the logic testbench, and the planted fault in tests/faults |
| doc | Design review, design notes, crossings, block notes and the layout picture |
| signoff | The two sign-off configurations, the copy of the locked limits, and the pending list |
