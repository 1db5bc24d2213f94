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
swing down, and a thin-oxide inverter on VDDL drives the logic input.

The pair sits in its own n-well, which is tied to the common source, so it has
no body effect. At 3.1 uA per side the pair works in weak inversion, with
VGS - VTH between 21 and 41 mV over the corners. Its source therefore stays
only 0.59 to 0.83 V above the inputs. At VDDA = 3.0 V, -40 C and inputs at
1.6 V, this leaves 0.57 V across the single tail device, whose saturation
voltage is 0.10 V at that corner and at most 0.14 V at 85 C.

Every bias comes from the 5 uA that welstep_ref sources into ibias while TEST
is high. An NMOS diode at the pin sets the NMOS bias. A quarter-size copy of
it draws 1.25 uA from a PMOS diode, whose gate voltage (vbp) sets the tail
current (6.25 uA) and the second-stage load (2.9 uA). The block has no
feedback amplifier and no self-biased node, so it needs no start-up circuit.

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
W is the total width over ng fingers. The 4 um fingers of MP0, MP1 and MP4
make the bias ratios exact.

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
MP4        hv    28u / 1u (7)       Second-stage load
MP5, MN5   hv    1u, 0.5u / 0.45u   Level-down inverter on VDDL, thick gate
                                    for the VDDA swing
MP6, MN6   lv    0.5u / 0.3u        Output inverter on VDDL, 0.3 um channel
                                    cuts the leakage at ff, 85 C to 0.3 nA
MP7        hv    1u / 0.45u         Pulls the PMOS bias to VDDA when disabled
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
small-signal imbalance current. After en rises, out settles within 310 ns and
can toggle before it does, so COMP is not valid during the first 0.5 us of
test mode.

While en is low, MP7 pulls the PMOS bias to VDDA, and MN7, MN8 and MN9 pull
ibias, n1 and n2 to VSS. Every current path is then cut, and MN6 drives out
low.

SENSE can reach 2.3 V while VTHR is at 0.5 V. The inn device is then off and
the whole tail flows through MP2, which holds out low. SENSE at 0 V holds out
high in the same way, and the comparator leaves either state at its normal
speed.

5. Characteristics
==================

The figures below are from the block benches benches/blocks/comp_*.spice on
the netlisted schematic. The corners are defined in the following table.

==============  ===  ==========  ==========  ==============  ====================
Corner          MOS  VDDA (V)    VDDL (V)    Temperature     Resistor, capacitor
==============  ===  ==========  ==========  ==============  ====================
tt              tt   3.3         1.2         25 C            typ
slow            ss   3.0         1.08        -40 C           wcs
fast            ff   3.6         1.32        85 C            bcs
ss cold 3.6 V   ss   3.6         1.08        -40 C           wcs
ss hot          ss   3.0         1.08        85 C            wcs
==============  ===  ==========  ==========  ==============  ====================

The nominal figures at each corner are listed in the following table. Delays
run from the input crossing to out at half VDDL, for a 5 mV overdrive after
100 mV of the other sign.

=====================================  ==============  =======  =====  =====  =====  =======  ======
Figure                                 Bench           Limit    tt     slow   fast   ss cold  ss hot
=====================================  ==============  =======  =====  =====  =====  =======  ======
Systematic offset (mV)                 comp_dc         1        0.062  0.091  0.061  0.093    0.051
Output swing at 1 mV either side (%)   comp_dc                  100    100    100    100      100
Pair VGS - VTH (mV)                    comp_dc         100      30     40     21     41       22
Tail saturation voltage (mV)           comp_dc         150      120    98     140    99       141
Pair VDS above saturation (mV)         comp_dc         above 0  158    261    67     259      57
Tail VDS above saturation (mV)         comp_dc         above 0  869    472    1271   1070     571
ibias pin voltage (V)                  comp_dc                  0.92   1.00   0.85   1.00     0.96
Delay, out rising, CM 0.5 V (ns)       comp_delay      400      22     21     23     21       25
Delay, out rising, CM 1.6 V (ns)       comp_delay      400      56     53     58     52       64
Delay, out falling, CM 0.5 V (ns)      comp_delay      400      170    158    180    156      194
Delay, out falling, CM 1.6 V (ns)      comp_delay      400      171    160    182    158      198
Supply current enabled (uA)            comp_supply     20 (tt)  15.9   15.8   16.1   16.0     15.8
VDDL current enabled (nA)              comp_supply              0.09   0.01   5.5    0.01     0.15
Supply current disabled (nA)           comp_supply     10       0.18   0.08   1.8    0.08     0.20
out while disabled (mV)                comp_supply     low      0.0    0.0    0.0    0.0      0.0
Wake-up after en rises (ns)            comp_supply              282    309    253    301      292
out with SENSE 2.3 V, VTHR 0.5 V (mV)  comp_overrange  low      0.0    0.0    0.0    0.0      0.0
out with SENSE 0 V, VTHR 0.5 V (mV)    comp_overrange  high     1200   1080   1320   1080     1080
Recovery from SENSE 2.3 V (ns)         comp_overrange           9.0    9.3    10.3   9.2      11.6
Recovery from SENSE 0 V (ns)           comp_overrange           173    159    183    157      198
=====================================  ==============  =======  =====  =====  =====  =======  ======

The enabled supply current includes ibias and is taken with out low, where the
second stage conducts. With out high it is about 3 uA lower. The systematic offset is
the largest over the four common-mode voltages (0.5, 1.0, 1.5 and 1.6 V), and
the headroom figures are the smallest, taken with the input held at the trip
point. The pair's headroom is smallest at CM 0.5 V and the tail's at
CM 1.6 V.

The offset with mismatch is given in the following table. It was taken with
comp_dc at tt using the library mos_tt_mismatch, and it is the same within
0.05 mV at CM 0.5, 1.0, 1.5 and 1.6 V.

=================  ==========  ==========  =========  ============
Samples            Limit (mV)  Sigma (mV)  Mean (mV)  Largest (mV)
=================  ==========  ==========  =========  ============
Seeds 1 to 8       1.5         1.03        0.20       2.62
Seeds 1 to 40                  0.87        0.00       2.62
=================  ==========  ==========  =========  ============

With seeds 1 to 8 the longest comp_delay figure is 186 ns. That bench keeps the
5 mV overdrive about the nominal trip point, so the effective overdrive of
each sample is 5 mV less its own offset.

6. Simulation time
==================

The CPU time of one ngspice run on one thread is given in the following table
for the five corners and the 16 mismatch runs.

================  ============  ====================
Bench             Per run (s)   Five corners (s)
================  ============  ====================
comp_dc           1.6 to 3.1    9.1
comp_delay        2.6 to 4.3    15.4
comp_supply       1.3 to 2.0    8.2
comp_overrange    2.4 to 3.0    13.5
================  ============  ====================
