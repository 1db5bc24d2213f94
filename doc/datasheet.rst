================================================
Welstep 8-bit current-output DAC, IHP SG13G2
================================================

1. Design
=========

Welstep sources 1 uA per code, up to 255 uA, into the pin IOUT, for the
capacitive-touch and sensor bias of a microcontroller, and 125 nA per code,
up to 31.875 uA, with RANGE high. Its DNL holds without trim in both ranges
because the array is segmented. The three MSBs are thermometer-decoded
into seven segments of 32 units (T1 to T7) and the five LSBs drive binary
groups of 1 to 16 units (B0 to B4), so the worst transition, 31 to 32, swaps
63 units instead of the 255 of a binary array. Every unit is its own
cascoded sg13_hv PMOS source with a 3 um by 7 um gate (21 um2), sized for
its mismatch at 125 nA and -40 C and wide enough for an output of 2.4 V at
VDDA = 3.0 V and 85 C.

The block diagram is shown below.

::

  IREF --> [welstep_ref] --VBP,VBC--> [welstep_array: 255 units + 68 dummies]
                ^ rangeh                  | g0..g11
           [welstep_mode] <-- drange,le --+
  CODE,RANGE,LOAD --> [welstep_ctrl] --d,le--> [12 x welstep_driver] --> IOUT, dump to VSS
       ^              ^                                             |
       |              | COMP                                        v
       |        [welstep_comp] <-- SENSE -- [welstep_testpath: T-switches, 8 kOhm] --> ATB
       |              ^ VTHR
       +-- TEST, START, CLK, RST_N          welstep_ctrl --> SDO, DONE

The bench sinks 10 uA from IREF. The reference diode, ten unit stacks with
their own cascodes, turns it into the gate bias VBP of the units, and a copy
sets the cascode bias VBC. TRIM[3:0] resizes the diode by about 0.6% of
full scale a step. Each of the twelve drivers holds its bit in a latch that
is transparent while le is high, shifts it to VDDA and steers its group to
IOUT or to VSS with make-before-break PMOS switches, so all groups move on
the same le edge.

In the low range 67 more unit stacks and copies of the trim branches seven
times as large join the diode, which then acts as 80 units, so every unit
carries IREF/80 (125 nA) and a trim step stays about 0.6% of full scale.
The cascode bias generator keeps its 2 uA and triples its diode's width in
that range, which holds each unit's source 0.07 to 0.135 V above saturation
in the two ranges. RANGE reaches the reference through welstep_mode, a
driver's latch and level shifter without the switch pair, on the same le
edge as the code. TEST high forces the 1 uA range in the reference, whatever
range is latched.

A VDDL-present detector on VDDA, which takes no bias from IREF, holds the
core in a safe state while VDDL is below about half its minimum. It forces
every level shifter to a defined state, so the test path is open, the trim
is at code 0 and every group goes to the dump, and it holds each output
switch off. Once VDDL is up, reset takes over (section 3.1).

The blocks are listed in the following table. Leaf cells are xschem
schematics, the levels above them are SPICE, and the logic is SystemVerilog
synthesised to sg13g2_stdcell.

================  ===========================  ===================================================
Block             Source                       Contents
================  ===========================  ===================================================
welstep_detect    xschem/welstep_detect.sch    VDDL-present detector on VDDA
welstep_mode      xschem/welstep_mode.sch      Latch and level shifter for RANGE
welstep_ref       xschem/welstep_ref.sch       Cascoded diode, low-range stacks, cascode bias, trim
welstep_unit      xschem/welstep_unit.sch      One source and one cascode
welstep_array     layout/welstep_array.tcl     255 units and 68 dummies, drawn common-centroid
welstep_driver    xschem/welstep_driver.sch    Latch, level shifter, make-before-break switch pair
welstep_testpath  xschem/welstep_testpath.sch  T-switches, 8 kOhm rppd sense resistor
welstep_comp      xschem/welstep_comp.sch      Two-stage PMOS-input comparator, output on VDDL
welstep_ctrl      rtl/welstep_ctrl.sv          Decoder, load timing, search, shift-out
welstep           spice/welstep.spice          Top level, welstep_ctrl on kit cells, wire loads
================  ===========================  ===================================================

The integrator places xschem/welstep.sym, which places subckt welstep, and
includes these netlists: spice/welstep.spice, spice/welstep_array.spice,
the leaf netlists that `make` writes from xschem
(build/xschem/welstep_unit.spice, welstep_detect.spice, welstep_mode.spice,
welstep_ref.spice, welstep_driver.spice, welstep_testpath.spice and
welstep_comp.spice), the synthesised welstep_ctrl that `make` writes
(build/ctrl/welstep_ctrl.spice), and the kit's standard-cell netlist
(libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice). Each leaf netlist
that uses welstep_shift carries the same copy of it, so ngspice warns that
the later copies are ignored.
For the chip's simulations, model/welstep.sv is the model view of the whole
IP with the same pins, and model/welstep_model.sv stands in for the analog
core beside welstep_ctrl (section 6).

2. Pins
=======

The pins of welstep are listed in the following table. IOUT, VTHR and ATB
are expected to reach pads of the chip, and the other signal pins to stay
on chip. The IP carries no ESD protection of its own, so the chip's pad
ring must provide it on every pin that reaches a pad.

=========  ==================  ===  ====================================================
Pin        Level               Pad  Function
=========  ==================  ===  ====================================================
VDDA       3.0 to 3.6 V        yes  Array, reference, drivers, test path, comparator
VDDL       1.08 to 1.32 V      yes  Logic, driver inputs, comparator output stage
VSS        0 V                 yes  Ground and dump of unselected current
IREF       about VDDA - 1.2 V  no   Reference input, 10 uA sunk to VSS
IOUT       0.2 to 2.0 V        yes  Current output, 1 uA or 125 nA per code
CODE[7:0]  VDDL                no   Code, taken while LOAD is high (section 3.3)
RANGE      VDDL                no   125 nA per code while high, taken with CODE
LOAD       VDDL                no   Load strobe
TRIM[3:0]  VDDL                no   Full-scale trim, two's complement
TEST       VDDL                no   Test mode, closes the test path, powers COMP
START      VDDL                no   Search start on its rising edge, synchronised to CLK
CLK        VDDL                no   500 kHz test clock
RST_N      VDDL                no   Active-low reset
VTHR       0.5 to 1.5 V        yes  Threshold applied by the tester
ATB        analog              yes  Analog test bus, the sensed voltage outside a search
SDO        VDDL                no   Trip code, MSB first
DONE       VDDL                no   Search done
=========  ==================  ===  ====================================================

The supplies reach the chip's own rails, which may come from pads or from
on-chip regulators.

3. Operating conditions
=======================

The conditions under which every row below holds are listed in the
following table. The sign-off corners are tt (3.3 V, 1.2 V, 25 C), slow (ss
devices, worst-case resistors and capacitors, 3.0 V, 1.08 V, -40 C) and fast
(ff devices, best-case resistors and capacitors, 3.6 V, 1.32 V, 85 C).

======================  =================  ==================================
Parameter               Range              Note
======================  =================  ==================================
VDDA                    3.0 to 3.6 V
VDDL                    1.08 to 1.32 V
Temperature             -40 to 85 C
IREF                    10 uA              Sunk from the pin by the bench
IOUT voltage            0.2 to 2.0 V       Normal mode
IOUT load in test mode  20 pF, no DC path  The sense resistor shares the node
CLK                     500 kHz            Test mode only
VTHR                    0.5 to 1.5 V
======================  =================  ==================================

3.1 Power sequence and power-down
---------------------------------

VDDA and VDDL may come up and go down in any order. While VDDL is below
0.48 to 0.80 V (the detector's thresholds over the corners and crossings),
welstep_detect holds the test path open, the trim at
code 0, the 1 uA range, every group on the dump and every output switch off, so IOUT
carries no current and VDDA draws the array's 255 uA into VSS and 13 to
15 uA beyond it. RST_N must be held low while VDDL comes up. Reset then
holds le high with code 0 and the 1 uA range, as in normal operation, so
IOUT stays at zero until the first load. VDDL may go down at any time while VDDA stays up, and
the same safe state follows.

The detector's hysteresis depends on how fast VDDL moves, because its own
delay adds to it on a fast ramp. On a VDDL ramp of 1.32 V in 100 us it
releases the override 91 to 126 mV above the level where it asserts it
again, and a slower ramp gives less: 57 to 87 mV on a ramp of 20 ms and 57
to 85 mV on one of 200 ms. These are runs of the schematic at tt, slow and
fast by ``tclsh scripts/run_block.tcl benches/blocks/detect.spice CORNER 0
ramp=RAMP``, outside sign-off.

Taking IREF's sink away is the IP's power-down. Every unit source then turns
off, and 30 us after IREF and VDDL are gone VDDA draws 0.52 to 0.86 uA
(section 4.5). With
VDDA at 0 and VDDL up, VDDL draws nanoamperes.

IOUT must stay within the limits of section 3.2 while VDDA ramps. Above
VDDA by a diode drop, IOUT forward-biases the drain junctions of the output
switches, whose wells are on VDDA, and back-powers the VDDA rail. With VDDA
held at 0 and IOUT at 1.0 V, IOUT drives 4.7 mA into VDDA at tt and 6.9 mA
at fast. An IOUT held at VDDA itself up to 1.0 V during the ramp is within
the limits: the power_up bench with that load, run once at slow and fast
outside sign-off, kept the 1 us average of IOUT within 0.11 and 0.17 LSB,
most of it the charging current of the pin's own capacitance.

3.2 Absolute maximum ratings
----------------------------

The limits below must never be exceeded. The supplies are rated at the top
of the specification's range, because the kit's thin-oxide devices are
1.2 V devices and its thick-oxide devices are 3.3 V devices, and no stress
data beyond that range was used. The ratings are listed in the following
table.

=========================  ===============  ===============  ==============================
Pin                        Against          Minimum          Maximum
=========================  ===============  ===============  ==============================
VDDA                       VSS              -0.3 V           3.6 V
VDDL                       VSS              -0.3 V           1.32 V
VDDL                       VDDA             any              any, no sequence required
IOUT, VTHR, ATB, IREF      VSS and VDDA     VSS - 0.3 V      VDDA + 0.3 V
CODE, LOAD, TRIM, TEST     VSS and VDDL     VSS - 0.3 V      VDDL + 0.3 V
START, CLK, RST_N          VSS and VDDL     VSS - 0.3 V      VDDL + 0.3 V
SDO, DONE (outputs)        VSS and VDDL     VSS - 0.3 V      VDDL + 0.3 V
Temperature, operating                      -40 C            85 C
=========================  ===============  ===============  ==============================

The IP has no ESD protection, so these limits hold during handling only
through the chip's pad ring.

3.3 Load timing
---------------

The driver latches are transparent while LOAD is high and close as it
falls. CODE reaches them through welstep_ctrl's decoder and RANGE through
its range gate, while LOAD reaches them through the gate that forms le, so
a change of CODE or RANGE as LOAD falls can be caught half-way. CODE and
RANGE must be stable from LOAD's rise until LOAD has fallen, and for the
hold time in the following table after it.

===========================================  =======  ===================================
Parameter                                    Minimum  Note
===========================================  =======  ===================================
CODE and RANGE held after LOAD falls         2 ns     Midpoints of the edges
===========================================  =======  ===================================

The 2 ns is 2.5 times the longest hold that the run below needed. The run is
benches/timing/load_hold.spice (`make timing`), on the whole circuit as
delivered, with welstep_ctrl on the kit's cells and the logic's estimated
wire loads, on the schematic, at tt, slow and fast, outside sign-off. It
loads code 170 with RANGE high eight times, each with CODE set 25 ns and
LOAD high 20 ns before LOAD falls, and changes every CODE bit, to code 85,
and RANGE, to low, a set delay after LOAD falls, between the midpoints of
1 ns edges. It then reads the latched code and range on the latches' own
nodes. The codes that the latches held are listed in the following table,
with the range where it was not the 125 nA range loaded.

========================  =========  =========  =========
Change after LOAD falls   tt         slow       fast
========================  =========  =========  =========
0 ns                      117, 1 uA  117, 1 uA  85, 1 uA
0.2 ns                    181, 1 uA  181, 1 uA  181, 1 uA
0.4 ns                    191        181, 1 uA  170
0.6 ns                    170        191        170
0.8 to 2 ns               170        170        170
========================  =========  =========  =========

Each run took 13 to 17 CPU minutes.

4. Electrical characteristics
=============================

The figures in this section come from `signoff run` of
signoff/welstep.toml and signoff/welstep_array.toml in one clean-clone run
of `.ci/run` (`make check`) on commit 093ba72, which took 29.1 minutes on
8 cores and ended SIGNOFF PASS for both configurations. Every bench that holds the array
simulates the array's capacitance-only extraction, with the other analog
blocks as schematic netlists and their estimated wire loads, so a figure
marked "extracted" below is the drawn array with schematic periphery. The
whole-circuit benches place welstep_cosim (benches/welstep_cosim.spice), a
bench view of welstep that runs the synthesised logic in Icarus through
d_cosim, with kit cells on transistors where it meets the analog core. The
TEST-drop and top-level benches place welstep itself, with welstep_ctrl on
transistors, and the supply figure adds the VDDL current of welstep_ctrl
alone on transistors. The dnl, trip and trim benches
run 8, 2 and 4 fixed-seed mismatch samples in the 1 uA range (4, none and 2
in the 125 nA range), and the worst sample is given.

The rows of the specification are listed in the following table.

===========================================  =============  ===============  ======  ======  ================
Row                                          Limit          tt               slow    fast    Source
===========================================  =============  ===============  ======  ======  ================
DNL, untrimmed, 8 samples                    0.6 LSB        0.076            0.086   0.070   extracted
INL, endpoint fit, 8 samples                 1.0 LSB        0.100            0.113   0.091   extracted
DNL stretch                                  0.35 LSB       met              met     met     extracted
Code-255 change, 0.2 to 2.0 V, VDDA 3.0 V    1 LSB          0.005            0.005   0.006   extracted
Same to 2.4 V (stretch)                      1 LSB          0.091            0.114   0.075   extracted
Settling, 0 to 255, 5 kOhm and 20 pF         2000 ns        598              579     624     extracted
Settling, 127 to 128                         2000 ns        111              99      118     extracted
Full scale, whole circuit, VDDL 1.2 V        252.45-257.55  255.56                           extracted
Full scale, VDDL 1.08 V, VDDA 3.0 and 3.6 V  247.35-262.65  255.55-255.58    254.68  256.21  extracted
Supply beyond the array, test mode           100 uA         32.9                             extracted
Trip code against prediction, 2 samples      2 codes        1                1       0       extracted
Model against transistors, every code        0.3 LSB        0.028            0.025   0.030   model, extracted
Full-scale error before trim, 4 samples      reported       +0.07 to +0.41%                  extracted
Full-scale error after trim, 4 samples       reported       -0.22 to +0.26%                  extracted
Area of the drawn array                      reported       20753 um2                        layout
Logic testbench failures                     0              0                                RTL
Unknown outputs after reset                  0              0                                RTL, gates
Worst setup slack, slow and fast Liberty     0 ns           598.2                            routed
Worst hold slack, slow and fast Liberty      0 ns           0.124                            routed
Violations left by the router                0              0                                routed
===========================================  =============  ===============  ======  ======  ================

The project's own rows are listed in the following table. The array row runs
on the array alone, on its extraction with wire resistance, biased from kit
devices in its bench. The comparator rows bias welstep_comp from welstep_ref,
both schematic. The TEST-drop rows take their code scale from the search's
first trial (code 128) in the same run, the power rows are described in
section 4.5 and the low range's in section 4.7. The last row places welstep
as section 1 tells the integrator to, and holds RST_N low through a CLK
edge and a LOAD pulse with START and CODE high. It comes from the
clean-clone run of commit d575c92, which gave the other rows the same
figures.

=============================================  =========  ======  ======  ======  ============
Row                                            Limit      tt      slow    fast    Source
=============================================  =========  ======  ======  ======  ============
DNL of the drawn array alone, 2 samples        0.6 LSB    0.068   0.076   0.062   extracted RC
Output from 1 us after RST_N falls, CODE 255   0.5 LSB    1.3e-5  9.0e-6  6.1e-5  extracted
Code walk, each binary input on its own        0.5 LSB    0.023                   extracted
Code walk, segments added one at a time        0.5 LSB    0.075                   extracted
Code held after TEST falls inside an le pulse  0.5 codes  0.009                   extracted
Code 100 loaded after that                     0.5 codes  0.016                   extracted
Comparator decision at 2 mV, output rising     1000 ns    85      88      83      schematic
Comparator decision at 2 mV, output falling    1000 ns    322     303     338     schematic
Comparator hysteresis                          1.5 mV     0.144   0.148   0.144   schematic
IOUT to the first load, 1 us average           0.5 LSB    0.024   0.029   0.028   extracted
VDDA beyond the array, VDDL at 0 (uA)          20 uA      14.6    13.7    15.3    extracted
VDDA after IREF and VDDL are taken away (uA)   1 uA       0.68    0.52    0.86    extracted
VDDL with VDDA held at 0 (uA)                  1 uA       0.003                   extracted
Chip testbench failures                        0          0                       model view
welstep_ctrl registers off reset, welstep       0          0       0       0       extracted
=============================================  =========  ======  ======  ======  ============

4.1 Transfer and linearity
--------------------------

The transfer curve is the current of every code at IOUT = 1.0 V, built from
code 0 and the step that each group adds as the groups turn on one after
another, which is exact with the output held. The plot
shows the first mismatch sample at tt (`make doc/welstep_transfer.png`, from
`signoff sim signoff/welstep.toml dnl --corner tt --samples 2`). Its worst
DNL is 0.071 LSB at code 192 and its worst INL 0.058 LSB at code 154. The
steps at the segment boundaries are the segments' own errors, and the finer
pattern is the binary groups'.

.. image:: welstep_transfer.png

4.2 Output compliance
---------------------

The code-255 current at VDDA = 3.0 V moves by 0.004 LSB at -40 C and 0.005
LSB at 85 C between 0.2 and 2.0 V at tt, and by 0.091 LSB at 85 C up to
2.4 V, so the 2.4 V stretch row is met at every corner (0.114 LSB at slow).
The source is placed 0.07 to 0.08 V above saturation at 85 C, and above
about 2.2 V at 85 C the cascode of a segment leaves saturation while the
source stays in it (section 4.7). The plot shows the tt run (`make
doc/welstep_compliance.png`, no mismatch).

.. image:: welstep_compliance.png

4.3 Settling and glitch
-----------------------

The settling bench steps the code 255, 127, 128, 31, 32 every 4 us into
5 kOhm and 20 pF. A full-scale step takes 6.2 time constants of the load to
come within 0.5 LSB. The make-before-break switches put their glitch charge
on IOUT within a few nanoseconds, and on the redrawn array, whose group
nodes carry 530 to 730 fF to VDDA, that charge is large enough that the
small steps take about one time constant of the load to come back within
0.5 LSB. The glitch impulse, the area between the output and an ideal step
into the load's 100 ns time constant, is listed in the following table,
beside the signed-off array's 577 to 752 pV s.

=================================  =====  =====  =====  ==========
Figure                             tt     slow   fast   Signed off
=================================  =====  =====  =====  ==========
Settling after 31 to 32 (ns)       116    106    123    1.7 to 2.3
Glitch impulse, 127 to 128 (pV s)  915    814    1000   577 to 640
Glitch impulse, 31 to 32 (pV s)    1253   1171   1324   670 to 752
=================================  =====  =====  =====  ==========

The glitch grew by 60 to 80% with the unit of both ranges and the shielded
full-height tracks. Cutting it under 100 pV s is the work of the glitch
repair (architecture, section 13.1).

The plot shows the tt run (`make doc/welstep_settling.png`, no mismatch),
with the 127-to-128 step enlarged.

.. image:: welstep_settling.png

4.4 Supply current
------------------

The supply current beyond the 255 uA steered through the array is 32.9 uA at
tt in test mode with the clock running, averaged over the first search
period. It is the VDDA and VDDL current of the whole circuit, with the logic
co-simulated in Icarus, plus the 0.58 uA that welstep_ctrl alone on
transistors draws with the same clock and search. The kit cells at the
logic's boundary and the wire loads are counted in both runs, which puts the
figure about 0.14 uA high. The 10 uA that the reference diode carries to
IREF and the detector's 0.25 uA are part of it.

4.5 Power states
----------------

The power_up bench ramps VDDA from 0 in 10 us with VDDL at 0, IREF's sink
on and IOUT held at 1.0 V in proportion to VDDA, as a sensor bias divider
on VDDA would hold it. VDDL then ramps in 10 us with RST_N low, RST_N
rises, and code 255, on the bus throughout, is loaded. IREF's sink and
VDDL are then taken away. The bench runs the whole circuit with the
co-simulated logic on the schematic. Its figures are listed in the
following table, from `signoff sim signoff/welstep.toml power_up` at each
corner.

=====================================================  ======  ======  ======
Figure                                                 tt      slow    fast
=====================================================  ======  ======  ======
Largest IOUT current over 1 us, before the first load  0.024   0.029   0.028
Peak IOUT current, before the first load (uA)          0.71    0.64    0.68
VDDA current beyond 255 uA, VDDL absent (uA)           14.6    13.7    15.3
VDDA current after power-down (uA)                     0.68    0.52    0.86
Full scale after the first load (uA)                   255.56  254.68  256.21
=====================================================  ======  ======  ======

The peak is the displacement current of the T-switch gates, about 35 fC in
50 ns near 0.78 V of VDDA, where their level shifter resolves. On a 20 pF
load it is 1.8 mV. The power-down current is read 30 to 40 us after IREF and
VDDL fall, while the gate charge of the reference, the units and the low
range's stacks on VBP still leaks away, and it stays under its 1 uA limit.
One
1 ms VDDL ramp at the slow corner gave the same figures (doc/crossings.rst).

4.6 Output noise
----------------

The output current noise was computed by .noise at tt on the schematic
analog core, with code 255 held through transparent latches, the test path
off and IOUT held at 1.0 V, by benches/noise/core_noise.spice (`make
noise`). The bench current at IREF is noiseless in the deck, so a bench's
own noise adds at the current gain listed below. The figures are listed in
the following table.

===========================================  ============
Figure                                       Value
===========================================  ============
Current noise density at 1 kHz               66.4 pA/rtHz
Current noise density at 100 kHz             26.3 pA/rtHz
Integrated noise, 10 Hz to 1 MHz             16.0 nA rms
Current gain from IREF to IOUT               25.6
===========================================  ============

Most of the noise comes from welstep_ref, which the array copies with a gain
of 25.6, and at 1 kHz the flicker noise of the reference diode dominates.
The kit's rppd makes thermal noise in .noise: benches/noise/rppd_noise.spice
gives 11.411 nV/rtHz for 7907 Ohm, against 11.410 from 4kTR.

4.7 Low range
-------------

With RANGE high the reference diode acts as 80 units, so every unit carries
IREF/80, 125 nA, and full scale is 31.875 uA. The low range's rows, from the
same clean-clone run, are listed in the following table. Each LSB is the low
range's own.

===========================================  ===========  ===============  ======  ======  ================
Row                                          Limit        tt               slow    fast    Source
===========================================  ===========  ===============  ======  ======  ================
Full scale, whole circuit, VDDL 1.08 V (uA)  30.92-32.83  32.09            32.05   32.11   extracted
Full scale, analog core, DC (uA)             30.92-32.83  32.09            32.05   32.11   extracted
DNL, untrimmed, 4 samples                    0.6 LSB      0.159            0.184   0.142   extracted
INL, endpoint fit, 4 samples                 1.0 LSB      0.235            0.271   0.209   extracted
Code-255 change, 0.2 to 2.0 V, VDDA 3.0 V    1 LSB        0.0018           0.0014  0.0040  extracted
Settling, 0 to 255, 5 kOhm and 20 pF (ns)    2000         590              603     579     extracted
Settling, 127 to 128 (ns)                    2000         277              268     287     extracted
Range change into the low range (ns)         5000         1995             1790    2222    extracted
Range change back to the 1 uA range (ns)     5000         4483             4550    4508    extracted
Model against transistors, every code        0.3 LSB      0.021            0.018   0.023   model, extracted
Full-scale error before trim, 2 samples      reported     +0.64 to +0.74%                  extracted
Full-scale error after trim, 2 samples       reported     -0.25 to +0.26%                  extracted
===========================================  ===========  ===============  ======  ======  ================

The low-range settling deck also steps from code 0 to 1, which settles in 32
to 34 ns (0.63 mV on the 5 kOhm load), and gives a glitch impulse of 548 pV s
at tt (502 to 594 over the corners) for 127 to 128, which in this range is
about eight times larger against an LSB. A range change moves VBP for every
unit, and the change back to the 1 uA range, which takes VBP 0.32 V down
through the 20 kOhm filter and about 18 pF of gates, sets the 4.5 us. At the
sign-off corners it keeps 9% of margin to its limit. It misses its 5 us row
at ff devices, 85 C, VDDA 3.6 V and VDDL 1.32 V with worst-case resistors
and capacitors, a crossing that differs from the fast corner only in the
kit's resistor and capacitor corners: 5.29 us with the extracted array and
6.10 us on the schematic (doc/crossings.rst). The row is judged on the
extracted array; on the schematic the change back takes 5.22 to 5.26 us at
the fast corner itself. The case stands in signoff/pending. The cascode
bias generator keeps 2 uA in both ranges, so VBC follows within the change
(design notes, note 38).

The source's margin above saturation, VSD less its saturation voltage, was
read on a unit of T1 at code 255 by benches/blocks/unit_margin.spice, on the
schematic, with `tclsh scripts/run_block.tcl benches/blocks/unit_margin.spice
CORNER`. The figures are listed in the following table, in mV.

===========================================  ======  ======  ======  ======
Figure                                       tt      slow    fast    sshot
===========================================  ======  ======  ======  ======
Source margin, 1 uA range, IOUT = 2.0 V      76      69      83      80
Source margin, 1 uA range, IOUT = 2.4 V      75      68      82      70
Source margin, 125 nA range, IOUT = 2.0 V    125     115     134     135
Source margin, 125 nA range, IOUT = 2.4 V    124     115     133     134
Cascode margin, 1 uA range, IOUT = 2.4 V     310     80      544     -68
===========================================  ======  ======  ======  ======

The sshot crossing is ss devices at 85 C and VDDA = 3.0 V, the compliance
row's worst case. There the segment's cascode leaves saturation at 2.4 V in
the 1 uA range while its source keeps its margin, which is why the current
still holds to 0.114 LSB. In the low range the source sits further above
saturation than the 0.05 to 0.1 V aimed at, because the generator's diode
was kept narrower for the range change (design notes, note 38).

5. Test mode
============

With TEST high the test path connects IOUT to the 8 kOhm sense resistor and
the comparator is powered. CODE and LOAD still work until a search starts,
and the sensed voltage can be read on ATB. IOUT must then carry no DC load.
A rising edge on START, synchronised to CLK, begins the search, and START is
ignored while a search runs. In each of eight periods the logic sets the
trial bit, raises le for half a period, and samples COMP on the next rising
edge. A bit is kept while SENSE stays below VTHR. A ninth le pulse loads the
result, so the held code equals the reported one, and the code is then
shifted out on SDO, MSB first, before DONE rises. LOAD is ignored from the
first trial bit, three rising CLK edges after START, until DONE. TEST low clears the search at once, and le is then held high with
code 0 until LOAD next rises, as after reset. TEST high forces the 1 uA
range, because the sense resistor needs full-scale currents to reach VTHR.
A LOAD in test mode still takes RANGE, which acts once TEST falls, and a
search loads the 1 uA range with its result.

The timing of a search is listed in the following table, in periods of CLK.

===================  ================================================
Event                Time
===================  ================================================
First trial bit      Third rising CLK edge after START rises
Decision of one bit  One period, COMP sampled on the next rising edge
Result loaded        Ninth le pulse, in the first shift-out period
Shift-out            Eight periods, SDO changes on rising edges
START to DONE        18 to 19 periods, 36 to 38 us at 500 kHz
===================  ================================================

The trip row predicts the code from the sensed voltages at codes 48 and 208
of the same run, with the search's own quantizer, and holds the result
within 2 codes at every corner with the comparator's offset untrimmed. The
plot shows one search at tt with VTHR = 1.0 V and no mismatch
(`make doc/welstep_trip.png`): the bench loads codes 48 and 208, the search
returns 124 (01111100) on SDO, and the prediction is also 124.

.. image:: welstep_trip.png

6. Real-number model
====================

model/welstep_model.sv models the analog core with the pins of welstep_core
and sits beside welstep_ctrl. IOUT is a Norton source: the chip's load sets
v_iout and the model returns i_iout, the current that leaves the pin. Every
group current is its unit count times the unit current, which follows IREF
and the trim code, with the unit's output conductance, the measured drop of
its switch and a square-law knee at HEADROOM below VDDA. drange is latched
with le like the code, and the low range takes its own parameters
(LOW_RANGE_UNIT_CURRENT and the others of the same prefix), while TEST high
forces the 1 uA range. In test mode the model draws the sense current itself and drives COMP from the sensed voltage
against VTHR plus the comparator's offset, after its measured delay. The
parameters UNIT_SIGMA and REFERENCE_SIGMA draw a mismatch sample, and the
task draw() takes a new one.

The model bench (benches/model.tcl) sets every parameter at each corner from
block simulations made in the same run: the unit's schematic on welstep_ref,
a one-unit and a 32-unit driver at 1.0 and 2.0 V, the test path, and the
comparator's decision bench. It then loads every code through welstep_ctrl
in Icarus and compares the model's current at 1.0 V with the transistors',
built from the extracted array and the drivers at code 0 and the step of
each group. Nothing is fitted to the array's own currents. With the parameter
range = 1 (row model_low) the block runs and the transistor points run in
the low range, and the figure is in its LSB. A range change takes effect in
the model after the driver delay, without the 4.5 us that VBP takes on
transistors (section 4.7). The parameters of the model runs of the
clean-clone run at each corner are listed in the following table.

==========================  ==========  ==========  ==========  ==============================
Parameter                   tt          slow        fast        Unit
==========================  ==========  ==========  ==========  ==============================
UNIT_CURRENT                1.00210     0.99863     1.00463     uA, at 1.0 V, trim 0
TRIM_GAIN                   -6.335e-03  -6.417e-03  -6.272e-03  relative change of the diode
UNIT_CONDUCTANCE            -1.54e-05   -1.64e-05   -1.97e-05   relative, per volt
HEADROOM                    0.400       0.356       0.444       V below VDDA
DROP_UNIT_LOW               0.251       0.292       0.201       V, one unit, IOUT at 1.0 V
DROP_GROUP_LOW              0.456       0.479       0.426       V, 32 units, IOUT at 1.0 V
DROP_GROUP_HIGH             0.0275      0.0263      0.0284      V, 32 units, IOUT at 2.0 V
DRIVER_DELAY                0.72        1.07        0.58        ns, le to IOUT
SENSE_RESISTANCE            7999        8716        7284        Ohm
TSWITCH_RESISTANCE          361         365         359         Ohm
OFFSET_LOW                  -0.07       -0.09       -0.07       mV, VTHR = 0.5 V
OFFSET_HIGH                 -0.03       -0.05       -0.01       mV, VTHR = 1.5 V
COMP_RISE_DELAY             85          88          83          ns, 2 mV overdrive
COMP_FALL_DELAY             322         303         338         ns, 2 mV overdrive
Model error                 0.0275      0.0254      0.0296      LSB, worst code
LOW_RANGE_UNIT_CURRENT      0.12582     0.12569     0.12591     uA, at 1.0 V, trim 0
LOW_RANGE_TRIM_GAIN         -5.148e-03  -5.136e-03  -5.158e-03  relative change of the diode
LOW_RANGE_UNIT_CONDUCTANCE  -1.48e-05   -1.11e-05   -5.39e-05   relative, per volt
LOW_RANGE_HEADROOM          0.167       0.144       0.189       V below VDDA
LOW_RANGE_DROP_UNIT_LOW     0.190       0.242       0.131       V, one unit, IOUT at 1.0 V
LOW_RANGE_DROP_GROUP_LOW    0.306       0.341       0.263       V, 32 units, IOUT at 1.0 V
Driver delay, 125 nA range  8.36        34.54       18.85       ns, le to IOUT
Model error, 125 nA range   0.0208      0.0184      0.0234      LSB of 125 nA, worst code
==========================  ==========  ==========  ==========  ==============================

The model's hysteresis is 0, because the decision bench's DC sweeps both ways
find none at 20 uV steps. The 0.15 mV of the hysteresis row comes from a
0.1 mV/us ramp and is a dynamic effect, which the model's delays stand for.
An off driver leaks 1 pA at tt and 23 pA at fast, and the off test path
13 pA at tt and 0.36 nA at fast.

model/welstep.sv (module welstep) is the model view of the whole IP. It
holds welstep_ctrl and welstep_model under the pins of the subckt welstep,
in the same order, so that a chip's simulation can place the IP as one
module. Every voltage is taken against VSS, which has no port. The ports
are listed in the following table.

=========================  ===========  ==========  ==========================================
Port                       Type         Pin         Function
=========================  ===========  ==========  ==========================================
v_iout                     input real   IOUT        Voltage set by the chip's load (V)
i_iout                     output real  IOUT        Current that leaves the pin (A)
i_iref                     input real   IREF        Current sunk from the pin (A), 10 uA
v_vthr                     input real   VTHR        Threshold (V)
v_atb                      output real  ATB         Sensed voltage while TEST is high and no search runs (V)
code, load, trim, test     input logic  as named    As the pins
start, clk, rst_n          input logic  as named    As the pins
sdo, done                  output       SDO, DONE   As the pins
v_vdda, v_vddl             input real   VDDA, VDDL  Supplies (V)
=========================  ===========  ==========  ==========================================

The model does not follow the supplies down: the power states of section
3.1 are shown on transistors only. The port range, between code and load,
takes RANGE.

7. Logic
========

welstep_ctrl is simulated in Icarus, on its RTL and on its synthesised gate
netlist, with the real-number model of section 6 in place of the analog
core, and the gate netlist also runs in the whole-circuit benches through
d_cosim. RANGE passes to drange like the code, except that a search and
the hold after reset or a TEST drop give the 1 uA range. The flip-flops' clears are formed in always_comb blocks, which run
once at time 0 after every other process has started, so a RST_N held low
from time 0 clears the RTL as the cells' clears do in the gates. Every
output takes search state through an AND with TEST, so normal mode never
waits on the search's clear. The cell models have no delay, so these
testbenches check function and not timing. The testbenches are listed in the
following table.

==============================  ===================  ======  ====================================================================================================
Testbench                       Runs on              Checks  Cases
==============================  ===================  ======  ====================================================================================================
tests/ctrl/welstep_logic_tb.sv  RTL and model        7278    57 searches against the model's code, 256 loads in each range, START held, TEST dropped, LOAD and reset mid-search, a range loaded in test mode acting once TEST falls
tests/ctrl/welstep_reset_tb.sv  RTL and gates        16632   Every output, driver latch and the range latch after reset, with inputs unknown for 1 ns and with inputs held from time 0 three ways, TEST low and high, CLK stopped, up to the first load
tests/ctrl/welstep_chip_tb.sv   model view, RTL      108     Inputs held from time 0 with CLK stopped, loads in both ranges that charge 10 pF on IOUT against I t / C within 0.5% and 1 ns, one search read on SDO and ATB
                                and gates
tests/ctrl/welstep_ctrl_tb.sv   RTL and gates        2133    Decoder, load timing, range with each load both ways, drange low through a search, search, shift-out, d and drange never changing where le falls
==============================  ===================  ======  ====================================================================================================

In the chip testbench, code 100 charges 10 pF to 1.0 V in 100.5 ns (100.0 ns
ideal, 0.5 ns of it the driver delay), from the model at its tt parameters.

The kit's stock OpenROAD flow places and routes welstep_ctrl from one
script (scripts/flow.tcl, `make flow`), with the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners repaired together and a 5% derate. The
clock is 2000 ns, with 400 ns input and output budgets. The flow places 196
standard cells (2591 um2) in a 5274 um2 core on an 11833 um2 die. The worst
setup slack is 598.2 ns, at the slow corner, and the worst hold slack
0.124 ns, at the fast corner.
The router leaves no violation.

Two paths are not timed by the flow. The register that LOAD clocks has no
clock in the constraints, so its path to le and d is left untimed, and
OpenSTA finds no clock-gating check at the gate that forms le from CLK and
pulse_en. Their function is exercised by the testbenches and the
co-simulated benches, whose cell models have no delay, so their timing is
not checked. The TEST-drop bench, with the logic on transistors, runs them
with real delays once, at tt, and the load timing run of section 3.3 runs
the LOAD path with real delays at tt, slow and fast.

8. Layout
=========

The array is drawn in Magic from the kit's device generators, as 17 columns
by 15 rows of units at a pitch of 11.6 by 4.1 um inside a ring of 68
dummies, and a thick-oxide p+ ring ties the substrate to the array's vss
port (20753 um2 in all). Every group is made of point-symmetric pairs about
the centre, where the single B0 unit sits, so each group's centroid is the
centre of the array. The pairs are ranked by their distance from the centre
normalised to the array's width and height, and then traded between groups
until every group's share of x squared, y squared and xy is even, so that a
bowl along either side or a saddle leaves little behind. Each group has a
track the full height of every column, with a VDDA shield between
neighbouring tracks and VDDA lines between the buses, and every via of the
supply, VBP and VBC paths has two cuts. DRC is clean and LVS matches in the
array's own sign-off, and the planted strap to the wrong group is caught by
LVS. doc/blocks/welstep_array.rst describes the wiring.

The placement test (tests/placement.test) reads the placement from the
layout script itself, holds every group's centroid at the centre within
1 nm, and computes the systematic DNL and INL of the drawn placement under
1% gradients. A copy with a T1 and a T2 unit traded fails it. Its figures
from the clean-clone run are listed in the following table, beside the
signed-off placement's.

====================================  ===============  ===============
1% gradient                           Drawn            Signed off
====================================  ===============  ===============
Linear along x or y, DNL and INL      0.0000 LSB       0.0000 LSB
Bowl along x, DNL / INL               0.0097 / 0.0093  0.0153 / 0.0125
Bowl along y (short side), DNL / INL  0.0056 / 0.0050  0.0644 / 0.0716
Round bowl, normalised, DNL / INL     0.0147 / 0.0139  0.0489 / 0.0626
Saddle xy, DNL / INL                  0.0054 / 0.0043  0.0589 / 0.0618
====================================  ===============  ===============

The signed-off column was computed once, with the placement procedures on
the signed-off layout script, by a script that is not kept. The shields keep neighbouring group nodes
0.6 to 2.1 fF apart in the capacitance extraction (132 to 151 fF before),
but each group node now carries 530 to 730 fF to VDDA, which raises the
glitch (section 4.3).

Magic's extraction merges the n-well into one node, which ties every unit's
source to the others through its well tie. The array's DC row therefore
cannot see the drop along its VDDA straps. At this size the drop is under
0.0002 LSB.

.. image:: welstep_array.png

9. Long sweeps
==============

Records too long for CI use the model. `make yield` runs, at each corner and
in each range, 17 block simulations of 128 unit schematics on one
welstep_ref (seed 0 without mismatch, seeds 1 to 16 with the kit's mismatch
models), takes from them the unit sigma and the reference's share of the
full-scale spread, and then sweeps every code and every trim code of the
model over 1000 mismatch samples (model seeds 1000 to 1999). The seeds with
mismatch run at trim code 0 alone, because every trim code of a block run
starts gmin stepping (design notes, note 39). The trim search is the
bisection of the trim bench. The results of `make yield`, run on the final
netlists in about 6 minutes for the three corners side by side, are listed
in the following table.

=======================================  ===============  ===============  ===============
Figure, 1 uA range                       tt               slow             fast
=======================================  ===============  ===============  ===============
Unit sigma(I)/I, block runs              0.486%           0.543%           0.443%
Reference share of the full-scale sigma  0.125%           0.137%           0.116%
Worst DNL of 1000 samples (LSB)          0.150            0.167            0.137
Median DNL (LSB)                         0.060            0.067            0.055
Worst INL (LSB)                          0.149            0.167            0.136
Samples over 0.6 LSB DNL or 1.0 LSB INL  0                0                0
Samples over the 0.35 LSB stretch        0                0                0
Full-scale error before trim             -0.22 to +0.60%  -0.61 to +0.29%  +0.07 to +0.83%
Full-scale error after trim              -0.31 to +0.32%  -0.32 to +0.32%  -0.31 to +0.31%
=======================================  ===============  ===============  ===============

=======================================  ===============  ===============  ===============
Figure, 125 nA range                     tt               slow             fast
=======================================  ===============  ===============  ===============
Unit sigma(I)/I, block runs              1.135%           1.308%           1.009%
Reference share of the full-scale sigma  0.169%           0.195%           0.150%
Worst DNL of 1000 samples (LSB)          0.350            0.403            0.311
Median DNL (LSB)                         0.140            0.161            0.124
Worst INL (LSB)                          0.349            0.402            0.310
Samples over 0.6 LSB DNL or 1.0 LSB INL  0                0                0
Samples over 0.35 LSB DNL                0                4                0
Full-scale error before trim             +0.05 to +1.25%  -0.15 to +1.24%  +0.19 to +1.26%
Full-scale error after trim              -0.25 to +0.25%  -0.26 to +0.25%  -0.26 to +0.26%
=======================================  ===============  ===============  ===============

Every sample met both limits at every corner in both ranges. The low
range's unit sigma at the slow corner, 1.308%, is the figure that the unit
was sized for (1.5% at 125 nA and -40 C). The 0.35 LSB stretch is the 1 uA
range's, and four low-range samples at slow exceed it. After trim the
error is within half a trim step, as the bisection allows. The 1 uA range's
trim step is now about 0.63% of full scale, against 0.55% with the
signed-off unit, so its error after trim reaches 0.32%. The low range sits
0.6% high before trim on average, because its 67 stacks and the trim copies
make the diode a little under 80 units.

10. Planted faults
==================

Each planted fault is a patch in tests/faults that signoff applies to a copy
of the project, and the row named must then fail. The faults are listed in
the following table.

====================  =======================================================  ======================
Patch                 Slip                                                     Caught by
====================  =======================================================  ======================
unit_source_length    Unit source 6 um long in the schematic in place of 7     model, every corner
range_polarity        Switch of the 67 low-range stacks on the wrong polarity  low_fullscale_core
cascode_bias_off      Cascode bias generator's sink gated by VSS               compliance
comp_shared_bias      Comparator's second-stage load on the tail's bias line   comp_decision_fall
detect_gate_supply    Detector's sense NMOS gated by VDDA in place of VDDL     power_up, every corner
sar_keep_inverted     SAR keeps a bit while COMP is low                        logic_bench
top_level_reset_tied  Reset input of welstep_ctrl tied to VDDL in welstep       top_level_ctrl
wrong_group_strap     One T1 unit's drain strapped to the T2 track             lvs of the array
====================  =======================================================  ======================

By hand, the comparator fault gave a falling decision of 2991 to 3000 ns
(the whole window, with the output chattering) at tt, slow and fast, and the
SAR fault gave 66 failures of the logic testbench. The detector fault gave
96.5 LSB on the power_up row at tt by hand, with 265 uA beyond the array
while VDDL was absent. It reruns the 90 us power_up transient, about 90 s a
corner, rather than a short DC deck, because with VDDL at 0 the level
shifters' latches have no drive, and an operating point would leave them
where the solver happens to put them. The range fault gave 255.71 uA on
low_fullscale_core at tt by hand, against 32.08 uA without it, and the
cascode bias fault moved the collapsed output by 1.48 to 1.85 LSB of its
own between 0.2 and 2.0 V at every corner. The subtler slips of the cascode
bias generator are not caught (section 11). The top-level fault left 2
registers set and 257 uA on IOUT at tt by hand, against none and 0.01 nA
without it.

11. Not shown
=============

Welstep has no feedback amplifier, so no stability row applies. Every bias
of the signal path comes from IREF. The VDDL-present detector draws its own
current through a pull-up with its gate at VSS, which needs no start-up
loop, and the power_up row shows that it takes hold during the VDDA ramp.
The noise of section 4.6 is a .noise estimate at one operating point,
because ngspice has no periodic noise analysis and its devices are silent in
transient.

The following items are open and stand in signoff/pending.

- No slip in the sizing of the cascode bias generator is caught by the
  compliance row. On the unit of both ranges they moved the code-255 current
  by 0.28 to 0.48 LSB between 0.2 and 2.0 V, against the 1 LSB limit,
  because the reference diode has its own cascodes on VBC and follows it.
  Only the generator's sink gated by VSS, which collapses the output, is
  caught (cascode_bias_off).
- The sink mode and its rows are not built yet.
