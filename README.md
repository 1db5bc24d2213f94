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

The figures below come from the `signoff run signoff/welstep.toml` that
`make check` ran on a clean clone. They are simulations of the schematic
netlists with estimated wire loads. No layout is drawn yet, so no figure comes
from an extracted layout, and the model is not built. The dnl and trip benches
run fixed-seed mismatch samples (8 and 2), and the worst sample is given.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| DNL, untrimmed, 8 samples | 0.6 LSB | 0.117 | 0.131 | 0.107 |
| INL, endpoint fit, 8 samples | 1.0 LSB | 0.110 | 0.122 | 0.103 |
| DNL stretch | 0.35 LSB | met | met | met |
| Code-255 current change, 0.2 to 2.0 V, VDDA = 3.0 V, worst of -40 and 85 C | 1 LSB | 0.009 | 0.009 | 0.009 |
| The same to 2.4 V (stretch) | 1 LSB | 1.23, missed | 1.48, missed | 1.05, missed |
| Settling after 0 to 255 into 5 kOhm and 20 pF | 2000 ns | 644 | 643 | 649 |
| Settling after 127 to 128 | 2000 ns | 2.4 | 2.8 | 2.5 |
| Full-scale current, whole circuit, VDDL = 1.2 V | 252.45 to 257.55 uA | 254.94 | | |
| Full-scale current, whole circuit, VDDL = 1.08 V, VDDA = 3.0 and 3.6 V | 247.35 to 262.65 uA | 254.93 to 254.95 | 253.78 to 253.80 | 255.76 to 255.78 |
| Supply current beyond the array, test mode | 100 uA | 27.6 | | |
| Trip code against prediction, VTHR = 0.5 and 1.5 V, 2 samples | 2 codes | 0 and 1 | not measured | 2 and 1 |
| Full-scale error before trim, 4 samples | reported | -0.17 to +0.13% | | |
| Full-scale error after trim, 4 samples | reported | -0.17 to +0.02% | | |
| Model against transistors | 0.3 LSB | not built | | |

At the slow corner every trip run stopped with 'timestep too small' a few
nanoseconds after a clock edge, so the trip row is not measured there and
stands in signoff/pending. One fast run (VTHR = 1.5 V, first sample) passed
the 60-minute limit while twelve runs shared the cores, and the limit is now
90 minutes. At the fast corner and VTHR = 0.5 V both samples
returned code 70 against a prediction of 68, exactly at the limit. The trim
step is 0.57% to 0.58% of full scale at tt, so the trimmed error can be up to
0.29%.

In the supply run TEST was dropped in the middle of a search and code 100 was
loaded after it rose again. The output then read 100.16 codes. This figure is
printed but not gated, because signoff's goals take only row figures. The
TEST-drop case of the Icarus testbench stands in, and the gap is listed in
signoff/pending.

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

Each bench's CPU time at tt is ngspice's analysis time, one thread a run,
from the same clean-clone run. Up to twelve runs shared the eight cores, so
the whole-circuit times are longer than on an idle machine.

| Bench | Circuit | Runs in all | Analysis time a run at tt |
|---|---|---|---|
| dnl | analog core, 13 operating points | 24 | 26 to 40 s |
| compliance | analog core, DC sweep of IOUT | 6 | 5 to 7 s |
| settling | analog core, 24 us transient | 3 | 91 s |
| trim | analog core, 16 trim codes | 4 | 59 to 64 s |
| function | whole circuit with the logic, 13 us | 7 | 380 to 450 s |
| supply | whole circuit with the logic, 35 us | 1 | 1240 s |
| trip | whole circuit with the logic, 53 us | 12 | 1880 to 2570 s |

The trip bench dominates. The whole `make check` took 69 minutes of wall time
and 358 minutes of CPU on 8 cores, against the plan's 30 minutes, and would
not fit 120 minutes on 2 cores.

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
