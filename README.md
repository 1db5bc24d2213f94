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
sized at -40 C for a current sigma of about 0.7%.

The block diagram is shown below.

```
 IREF --> [welstep_ref: diode, cascode bias, trim] --VBP,VBC--> [welstep_array: 255 units + 69 dummies]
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

In test mode the output also flows through an 8 kOhm rppd sense resistor. At
each of eight periods of the 500 kHz clock the logic loads a trial code and
keeps the bit while SENSE stays below VTHR. A ninth load pulse sets the
result, which is then shifted out on SDO, MSB first, before DONE rises. The
switch from SENSE to ATB is open during the search, so the tester's wiring
does not slow the sensed voltage.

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

The figures below come from `signoff sim signoff/welstep.toml BENCH --corner
CORNER`, one bench at one corner, on the schematic netlists with estimated
wire loads. The dnl and trip benches run fixed-seed mismatch samples (8 and 2),
and the worst sample is given. No layout is drawn yet, so no figure comes from
an extracted layout, and the model is not built.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| DNL, untrimmed, 8 samples | 0.6 LSB | 0.118 | 0.131 | 0.107 |
| INL, endpoint fit, 8 samples | 1.0 LSB | 0.110 | 0.122 | 0.103 |
| DNL stretch | 0.35 LSB | met, as above | met | met |
| Code-255 current change, 0.2 to 2.0 V, VDDA = 3.0 V, worst of -40 and 85 C | 1 LSB | 0.009 | 0.009 | 0.009 |
| The same to 2.4 V (stretch) | 1 LSB | 1.19 (missed) | 1.48 (missed) | 1.05 (missed) |
| Settling after 0 to 255 into 5 kOhm and 20 pF | 2000 ns | 644 | 643 | 649 |
| Settling after 127 to 128 | 2000 ns | 2.5 | 2.8 | 2.5 |
| Full-scale current, whole circuit, VDDL = 1.2 V | 252.45 to 257.55 uA | 254.94 | | |
| Full-scale current, whole circuit, VDDL = 1.08 V, VDDA = 3.0 and 3.6 V | 247.35 to 262.65 uA | 254.93 to 254.95 | | |
| Supply current beyond the array, test mode | 100 uA | 27.5 | | |
| Trip code against prediction, 2 samples | 2 codes | 0 at VTHR = 0.5 V, 1 at 1.5 V | | |
| Full-scale error before trim, 4 samples | reported | -0.18 to +0.12% | | |
| Full-scale error after trim, 4 samples | reported | -0.18 to +0.01% | | |
| Model against transistors | 0.3 LSB | not built | | |

The trim step is 0.57% of full scale at tt, so the trimmed error can be up to
0.29%. In the supply run TEST was dropped in the middle of a search and code
100 was loaded after it rose again. The output then read 100.16 codes, against
the goal of 99.5 to 100.5 in signoff/welstep.toml. Slow and fast corners of
the whole-circuit benches run in `make check`. A trip run at tt (VTHR = 1.5 V,
second sample) with 2 ns logic edges stopped on a collapsed time step. The
decks now use 10 ns edges, and that run is recorded by the next `make check`.

The blocks' own figures at five corners, from the block benches in
benches/blocks, are in doc/blocks. They were run with plain ngspice and the
same models, supplies and temperatures that `make blocks` supplies.

## 4. Build and check

The project needs the machine's `signoff` command, which judges every row of
the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that all that failed stands in signoff/pending, which lists every
unmet row and every part not built yet.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaf cells and synthesises welstep_ctrl to sg13g2_stdcell and to SPICE |
| `make sim` | Runs the whole circuit at tt (the function bench) and prints its figures |
| `make blocks CORNER=tt` | Runs the block benches of benches/blocks at one corner (tt, slow, fast, cross, sshot or ffhot), outside sign-off |
| `make check` | Runs the tcltest cases and the logic testbench, prints signoff/pending and runs `signoff run signoff/welstep.toml` |

The tools are the machine's ngspice, xschem, Yosys, Icarus Verilog and Tcl, and
the IHP SG13G2 kit under $PDK_ROOT. `.ci/run` installs the Debian packages that
it uses and calls `make check`.

Each bench's CPU time at tt was measured with one thread per ngspice run.
The times of the whole-circuit benches are from runs with 2 ns logic edges.

| Bench | Circuit | Runs at tt | CPU time a run |
|---|---|---|---|
| dnl | analog core, 13 operating points | 8 | 53 s |
| compliance | analog core, DC sweep of IOUT | 2 | 89 s |
| settling | analog core, 24 us transient | 1 | 137 s |
| trim | analog core, 16 trim codes | 4 | 94 s |
| function | whole circuit with the logic, 13 us | 3 | 190 s (before the tolerance change) |
| supply | whole circuit with the logic, 35 us | 1 | about 12 min |
| trip | whole circuit with the logic, 53 us | 4 | about 20 min |

A whole `signoff run` holds 12 trip runs, 7 function runs, 24 dnl runs, 12
trim runs, 6 compliance runs, 3 settling runs and one supply run, so the trip
bench dominates. It needs about 40 minutes on 8 cores, more than the plan's
30 minutes, and would not fit 120 minutes on 2 cores.

## 5. Files

| Folder | Contents |
|---|---|
| xschem | Leaf cells: welstep_unit, welstep_ref, welstep_shift, welstep_driver, welstep_testpath, welstep_comp |
| spice | welstep_array (written by scripts/array_netlist.tcl) and the top level welstep with its estimated wire loads |
| rtl | welstep_ctrl, the decoder, load timing, search and shift-out |
| benches | Sign-off decks, their Tcl posts, the trim command, and block benches in benches/blocks |
| scripts | Measurement procedures, synthesis and the Verilog-to-SPICE conversion |
| tests | tcltest cases, their inputs in tests/cases, and the logic testbench |
| doc | Design review, design notes and block notes |
| signoff | The sign-off configuration, the copy of the locked limits, and the pending list |
