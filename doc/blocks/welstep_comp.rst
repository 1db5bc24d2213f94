============
welstep_comp
============

1. Design
=========

welstep_comp is the continuous-time comparator of the test-mode search. It
compares SENSE (inn) with VTHR (inp), and its output is high when inp is
above inn, which keeps the trial bit.

The first stage is a PMOS pair with an NMOS current-mirror load, and its
output is n1. The second stage is a common-source NMOS with a PMOS
current-source load. Both stages run on VDDA, and the second-stage output (n2)
swings from VSS to VDDA. A thick-oxide inverter powered from VDDL shifts this
swing down, and a thin-oxide inverter on VDDL drives the logic inputs.

The pair sits in its own n-well, which is tied to the common source, so it has
no body effect. At 3.1 uA per side the pair works in weak inversion, with
VGS - VTH between 21 and 41 mV over the corners. Its source therefore stays
only 0.59 to 0.83 V above the inputs. At VDDA = 3.0 V, -40 C and inputs at
1.6 V, this leaves 0.57 V across the single tail device, whose saturation
voltage is 0.10 V at that corner and at most 0.14 V at 85 C.

Every bias comes from the 5 uA that welstep_ref sources into ibias while TEST
is high. An NMOS diode at the pin sets the NMOS bias. Two quarter-size copies
of it each draw 1.25 uA from a PMOS diode of their own. The gate voltage of
one (vbp) sets the tail current (6.25 uA), and that of the other (vbload)
sets the second-stage load (2.9 uA). The block has no feedback amplifier and
no self-biased node, so it needs no start-up circuit.

The second-stage load must not share the tail's bias line. n2 swings by the
whole of VDDA, and the load's gate-drain capacitance kicks its gate line by
tens of millivolts at each swing. On a shared line the kick also moved the
tail current, which disturbed the inputs through the 8 kOhm source of SENSE,
and the output toggled rail to rail about every 140 ns at 2 mV of overdrive.
On its own line the kick (16 mV at the fast corner) only slows the edge of n2
for a few tens of nanoseconds.

2. Ports
========

The ports are listed in the following table in the order of the subcircuit.

=========  ================  ==================================================
Port       Level             Function
=========  ================  ==================================================
inp        0.5 to 1.6 V      VTHR, non-inverting input
inn        0 to 2.3 V        SENSE, inverting input
out        VDDL              High when inp is above inn, low while disabled
ibias      0.85 to 1.0 V     Bias current, 5 uA sourced into the pin
en         VDDA              testh, enables the comparator when high
enb        VDDA              testhb, the complement of en
vdda       3.0 to 3.6 V      Both analog stages
vddl       1.08 to 1.32 V    Output stage
vss        0 V               Ground
=========  ================  ==================================================

3. Devices
==========

The devices and the reasons for their sizes are given in the following table.
W is the total width over ng fingers. The 4 um fingers of MP0, MP1, MP4 and
MP8 make the bias ratios exact.

=========  ====  =================  ===========================================
Device     Type  W / L (ng)         Purpose and sizing
=========  ====  =================  ===========================================
MN0        hv    4u / 4u (4)        Bias diode at the ibias pin
MN1        hv    1u / 4u (1)        Quarter copy of MN0, 1.25 uA into MP0
MP0        hv    12u / 1u (3)       PMOS bias diode
MP1        hv    60u / 1u (15)      Tail, wide for a low saturation voltage
MP2, MP3   hv    48u / 2u (6)       Input pair, 96 um2 each for 0.46 mV of
                                    threshold mismatch per device
MN2, MN3   hv    6u / 12u (1)       Mirror load, long so that its gm and its
                                    share of the offset stay low
MN4        hv    0.5u / 1u (1)      Second stage, small gate for a fast n1
MP4        hv    28u / 1u (7)       Second-stage load, 2.9 uA from MP8
MN10       hv    1u / 4u (1)        Quarter copy of MN0, 1.25 uA into MP8
MP8        hv    12u / 1u (3)       Second-stage bias diode, equal to MP0
MP5, MN5   hv    1u, 0.5u / 0.45u   Level-down inverter on VDDL, thick gate
                                    for the VDDA swing
MP6, MN6   lv    0.5u / 0.3u        Output inverter on VDDL, drives eight
                                    logic inputs. The 0.3 um channel cuts the
                                    leakage at ff, 85 C to 0.3 nA
MP7, MP9   hv    1u / 0.45u         Pull vbp and vbload to VDDA when disabled
MN7        hv    1u / 0.45u         Pulls ibias to VSS when disabled
MN8, MN9   hv    0.5u / 0.45u       Hold n1 and n2 low when disabled
=========  ====  =================  ===========================================

The pair alone gives an offset sigma of 0.65 mV from the kit's threshold
mismatch of 4.5 mV um. The NMOS load adds the rest, scaled down by the ratio
of its gm to that of the pair. MN4 is sized so that its trip point matches the
mirror voltage, which keeps the systematic offset below 0.1 mV.

4. Operation
============

While en is high and ibias is present, out follows the sign of inp - inn. A
decision after a large input of the other sign takes longest when out falls,
because the first-stage output must then climb from VSS with only the
small-signal imbalance current. At 2 mV of overdrive out crosses once and
stays, within 340 ns at tt, slow and fast, which leaves most of the 2 us
clock period. The comparator has no designed hysteresis. After en rises, out
settles within 290 ns and can toggle before it does, so COMP is not valid
during the first 0.5 us of test mode.

While en is low, MP7 pulls the PMOS bias to VDDA, and MN7, MN8 and MN9 pull
ibias, n1 and n2 to VSS. Every current path is then cut, and MN6 drives out
low.

SENSE can reach 2.3 V while VTHR is at 0.5 V. The inn device is then off and
the whole tail flows through MP2, which holds out low. SENSE at 0 V holds out
high in the same way, and the comparator leaves either state at its normal
speed.

5. Characteristics
==================

The block figures below are from the block benches benches/blocks/comp_*.spice
on the netlisted schematic, each run as
``tclsh scripts/run_block.tcl benches/blocks/DECK.spice CORNER`` (the same runs
as ``make blocks CORNER=...``). The corners are defined in the following table.

==============  ===  ==========  ==========  ==============  ====================
Corner          MOS  VDDA (V)    VDDL (V)    Temperature     Resistor, capacitor
==============  ===  ==========  ==========  ==============  ====================
tt              tt   3.3         1.2         25 C            typ
slow            ss   3.0         1.08        -40 C           wcs
fast            ff   3.6         1.32        85 C            bcs
cross           ss   3.6         1.08        -40 C           wcs
sshot           ss   3.0         1.08        85 C            wcs
ffhot           ff   3.0         1.08        85 C            bcs
==============  ===  ==========  ==========  ==============  ====================

The nominal figures at each corner are listed in the following table. Delays
run from the input crossing to the last crossing of out at half VDDL within
1 us of the step, for a 5 mV overdrive after 100 mV of the other sign. An
output on the wrong side at the end of the window would read 1000 ns.

=====================================  ==============  =======  =====  =====  =====  =====  =====  =====
Figure                                 Bench           Limit    tt     slow   fast   cross  sshot  ffhot
=====================================  ==============  =======  =====  =====  =====  =====  =====  =====
Systematic offset (mV)                 comp_dc         1        0.062  0.091  0.061  0.093  0.051  0.035
Output swing at 1 mV either side (%)   comp_dc                  100    100    100    100    100    100
Pair VGS - VTH (mV)                    comp_dc         100      30     40     21     41     22     20
Tail saturation voltage (mV)           comp_dc         150      120    98     140    99     141    140
Pair VDS above saturation (mV)         comp_dc         above 0  158    261    67     259    57     66
Tail VDS above saturation (mV)         comp_dc         above 0  869    472    1271   1070   571    673
ibias pin voltage (V)                  comp_dc                  0.92   1.00   0.85   1.00   0.96   0.85
Delay, out rising, CM 0.5 V (ns)       comp_delay      400      23     22     24     21     26     24
Delay, out rising, CM 1.6 V (ns)       comp_delay      400      57     54     60     53     67     60
Delay, out falling, CM 0.5 V (ns)      comp_delay      400      186    171    202    171    217    202
Delay, out falling, CM 1.6 V (ns)      comp_delay      400      187    172    202    172    218    203
Supply current enabled (uA)            comp_supply     20 (tt)  17.2   17.1   17.4   17.3   17.1   17.2
VDDL current enabled (nA)              comp_supply              0.09   0.01   5.5    0.01   0.15   4.8
Supply current disabled (nA)           comp_supply     10       0.18   0.08   1.8    0.08   0.20   1.0
out while disabled (mV)                comp_supply     low      0.0    0.0    0.0    0.0    0.0    0.0
Wake-up after en rises (ns)            comp_supply              261    284    236    277    271    241
out with SENSE 2.3 V, VTHR 0.5 V (mV)  comp_overrange  low      0.0    0.0    0.0    0.0    0.0    0.0
out with SENSE 0 V, VTHR 0.5 V (mV)    comp_overrange  high     1200   1080   1320   1080   1080   1080
Recovery from SENSE 2.3 V (ns)         comp_overrange           9.8    10.3   11.1   10.1   12.5   10.8
Recovery from SENSE 0 V (ns)           comp_overrange           189    172    206    172    220    206
=====================================  ==============  =======  =====  =====  =====  =====  =====  =====

The enabled supply current includes ibias and is taken with out low, where the
second stage conducts. With out high it is about 3 uA lower. The systematic
offset is the largest over the four common-mode voltages (0.5, 1.0, 1.5 and
1.6 V), and the headroom figures are the smallest, taken with the input held
at the trip point. The pair's headroom is smallest at CM 0.5 V and the tail's
at CM 1.6 V. The recovery figures are timed to the last crossing of out, as
the delays are.

The decision and hysteresis rows of the sign-off configuration bias the block
from welstep_ref, feed SENSE through 8 kOhm and VTHR through 1 kOhm, and load
out with the seven logic inputs that COMP drove before the reset hold was
added to the logic. The netlist now has eight there (six a21oi_1, a nand3_1
and a nand3b_1), so the bench load is about one input light, and the
whole-circuit benches load COMP with eight. The decision bench finds
the trip point with a DC sweep either way, then steps SENSE from 100 mV on one
side of it to 2 mV on the other, at VTHR = 0.5 and 1.5 V. Its figure is the
time from the step after which out stays on the correct side, and an output
on the wrong side at the end of the 3 us window reads 3000 ns. The hysteresis
bench ramps SENSE 5 mV either side of VTHR and back at 0.1 mV/us, and its
figure is the rising less the falling trip point, each at the last crossing
of out on its ramp. The figures in the following table are the worst of the
two thresholds, from ``signoff sim signoff/welstep.toml BENCH --corner
CORNER`` on the schematic.

=======================================  ===============  =======  =====  =====  =====
Figure                                   Bench            Limit    tt     slow   fast
=======================================  ===============  =======  =====  =====  =====
Decision, out rising at 2 mV (ns)        comp_decision    1000     85     88     83
Decision, out falling at 2 mV (ns)       comp_decision    1000     322    303    338
Crossings of out after each step         comp_decision             1      1      1
Offset of the trip point (mV)            comp_decision             0.07   0.09   0.07
Hysteresis (mV)                          comp_hysteresis  1.5      0.144  0.148  0.145
=======================================  ===============  =======  =====  =====  =====

The hysteresis figure is the lag of the output behind the ramp, not a static
property. Run at half the ramp rate at tt and VTHR = 1.5 V, it fell from 0.144
to 0.076 mV, so the static hysteresis is near zero. With two mismatch samples
at tt (``--samples 2``), the decision figures were 82 to 86 ns rising and 316
to 328 ns falling.

The offset with mismatch is given in the following table. It was taken with
comp_dc at tt using the library mos_tt_mismatch
(``tclsh scripts/run_block.tcl benches/blocks/comp_dc.spice tt SEED``), and it
is the same within 0.05 mV at CM 0.5, 1.0, 1.5 and 1.6 V.

=================  ==========  ==========  =========  ============
Samples            Limit (mV)  Sigma (mV)  Mean (mV)  Largest (mV)
=================  ==========  ==========  =========  ============
Seeds 1 to 8       1.5         1.03        0.20       2.61
Seeds 1 to 40                  0.87        -0.01      2.61
=================  ==========  ==========  =========  ============

With seeds 1 to 8 the longest comp_delay figure is 204 ns. That bench keeps the
5 mV overdrive about the nominal trip point, so the effective overdrive of
each sample is 5 mV less its own offset.

6. Simulation time
==================

The CPU time of one ngspice run on one thread is given in the following table.
The block benches were timed at the six corners, whole runs with the model
loading, and the sign-off benches by ngspice's analysis time at tt, slow and
fast.

================  ============  ========================================
Bench             Per run (s)   Circuit
================  ============  ========================================
comp_dc           2.8 to 4.6    block, stand-in bias
comp_delay        3.8 to 5.5    block, stand-in bias
comp_supply       1.7 to 2.2    block, stand-in bias
comp_overrange    2.2 to 4.1    block, stand-in bias
comp_decision     21 to 28      block with welstep_ref and logic load
comp_hysteresis   27 to 34      block with welstep_ref and logic load
================  ============  ========================================
