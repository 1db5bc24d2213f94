================
welstep_testpath
================

1. Design
=========

welstep_testpath connects the output node to the sense resistor in test mode
and passes the sensed voltage to the analog test bus. It contains two
T-switches and the sense resistor, and it draws no static current.

The output switch runs from iout to sense. It is two transmission gates in
series (MA1 to MA4), closed while en is high, and an NMOS shunt (MA5) holds
their middle node ma at VSS while they are open. en and enb are testh and
testhb from welstep_ref, at VDDA levels. The PMOS devices carry the upper part
of the sense range, and their well is tied to iout rather than to vdda. This
removes their back bias of VDDA less iout and lowers their threshold. While
the switch carries current, iout is the highest node of the path, and while
it is open ma and sense sit at VSS, so no junction in that well is forward
biased.

The sense resistor R1 is an rppd resistor without bends, 61.7 um long and
2 um wide (30.9 squares), from sense to VSS. It is 8.00 kOhm at res_typ and
25 C.

The bus switch runs from sense to atb and has the same form (MB1 to MB5). It
is closed while atb_en is high. atb_en comes from the logic at VDDL levels, so
the block contains its own welstep_shift. The bus switch carries no DC
current, and its wells are on vdda because atb is a pin.

2. Ports
========

The ports are listed in the following table in the order of the subcircuit.

=========  ================  ==================================================
Port       Level             Function
=========  ================  ==================================================
iout       0 to 2.4 V        Output node of the array
sense      0 to 2.3 V        Sensed voltage, to the comparator's inn
atb        analog            Analog test bus pin
en         VDDA              testh, closes the output switch when high
enb        VDDA              testhb, the complement of en
atb_en     VDDL              Closes the bus switch when high
safe       VDDA              High while VDDL is absent, opens the bus switch
vdda       3.0 to 3.6 V      Shifter, gates and bus switch wells
vddl       1.08 to 1.32 V    Shifter input inverter
vss        0 V               Ground
=========  ================  ==================================================

The gate area on en is 7.2 um2 and on enb 25.8 um2, all thick oxide, which
the buffers in welstep_ref must drive.

3. Devices
==========

The devices and the reasons for their sizes are given in the following table.
W is the total width over ng fingers, and all transistors are thick-oxide
(hv) devices.

==========  ====  ===============  ============================================
Device      Type  W / L (ng)       Purpose and sizing
==========  ====  ===============  ============================================
MA1, MA3    hv    8u / 0.45u (4)   NMOS halves of the output switch, carry the
                                   low end of the sense range
MA2, MA4    hv    32u / 0.4u (8)   PMOS halves, well on iout, 106 mV across
                                   the switch at 255 uA at the slow corner
MA5         hv    0.5u / 0.45u     Shunt of the middle node while open
R1          rppd  2u / 61.7u       Sense resistor, 8.00 kOhm at res_typ
XS1               welstep_shift    Shift of atb_en to VDDA
MB1, MB3    hv    2u / 0.45u       NMOS halves of the bus switch, sized for
                                   the settling of the bus
MB2, MB4    hv    4u / 0.4u        PMOS halves, well on vdda
MB5         hv    0.5u / 0.45u     Shunt of the middle node while open
==========  ====  ===============  ============================================

4. Operation
============

While en is high, the output current flows through the output switch into R1,
and the sensed voltage is the current times R1 alone. The drop across the
switch raises the voltage at iout but not at sense. It is 106 mV at 255 uA at
the slow corner, where sense reaches 2.22 V, so iout reaches 2.33 V there.

During the search atb_en is low, and sense is loaded only by the comparator,
the open bus switch and the 20 pF on iout. The sensed voltage then settles with
a time constant of 160 to 200 ns. With atb_en high the tester's 100 pF is
added, the time constant rises to 0.83 to 1.04 us, and after a step from code
48 to code 208 sense is still 20 to 28 codes short after 2 us. This is why the
logic opens the bus switch from the accepted START until DONE.

While en is low, sense is held at VSS by R1, ma is shunted to VSS, and iout
sees only the leakage of the open switch, at most 0.66 nA drawn from iout at
the fast corner with iout at 2.0 V.

5. Characteristics
==================

The figures below are from the block benches
benches/blocks/testpath_sense.spice and benches/blocks/testpath_leak.spice on
the netlisted schematic. They were taken with ngspice on one thread outside
signoff, with the kit's corner libraries, .temp and .param vdd and vddl added
to each deck. The corners are those of welstep_driver: tt, slow, fast, ss cold
3.6 V (ss, -40 C, VDDA 3.6 V, VDDL 1.08 V), ss hot (ss, 85 C, VDDA 3.0 V,
VDDL 1.08 V, res wcs) and ff hot 3.0 V (ff, 85 C, VDDA 3.0 V, VDDL 1.08 V,
res bcs).

The resistance of R1 at each resistor corner and temperature is given in the
following table. It was taken with testpath_sense as the slope between 48 and
208 uA, with mos_tt, VDDA = 3.3 V and VDDL = 1.2 V.

=======  ============  ===========  ===========
Library  -40 C (kOhm)  25 C (kOhm)  85 C (kOhm)
=======  ============  ===========  ===========
res_typ  7.93          8.00         8.09
res_bcs  7.14          7.21         7.29
res_wcs  8.72          8.80         8.90
=======  ============  ===========  ===========

The slow corner (res_wcs, -40 C) gives 8.72 kOhm and the fast corner (res_bcs,
85 C) 7.29 kOhm, as the trip budget assumes. Note that the extremes of the kit,
7.14 kOhm (res_bcs, -40 C) and 8.90 kOhm (res_wcs, 85 C), fall outside the
three corners. The trip prediction takes the resistance from the same run, so
this does not enter its error.

In testpath_sense the array is an ideal current source with 50 MOhm and 20 pF
in parallel, stepping from 48 to 208 uA at 3 us and to 255 uA at 6 us, and atb
carries 100 pF. The sense node carries 80 fF of wire and 0.5 pF for the gate of
the comparator input device. One copy has atb_en low and the other high. In
testpath_leak en is low and iout is held at 0.2, 1.0 and 2.0 V. The figures at
each corner are listed in the following table. One code is 1 uA times the sense
resistance.

=======================================  =====  =====  =====  =======  ======  ======
Figure                                   tt     slow   fast   ss cold  ss hot  ff hot
=======================================  =====  =====  =====  =======  ======  ======
Sense at 48 uA (V)                       0.384  0.419  0.350  0.419    0.427   0.350
Sense at 208 uA (V)                      1.665  1.814  1.516  1.814    1.851   1.516
Sense resistance (kOhm)                  8.00   8.72   7.29   8.72     8.90    7.29
Drop across the switch, 208 uA (mV)      69     92     64     58       116     79
Drop across the switch, 255 uA (mV)      91     106    76     86       130     97
Time constant, bus open (ns)             177    193    161    191      199     163
Residue after 2 us, bus open (codes)     0.002  0.007  0.000  0.004    0.007   0.000
Time constant, bus closed (ns)           936    1010   854    1038     978     830
Residue after 2 us, bus closed (codes)   23.2   26.1   19.9   26.1     28.1    20.5
atb after 2 us, bus closed (codes)       29.3   33.8   25.3   30.8     40.9    28.0
Leakage from iout, en low, 0.2 V (nA)    0.001  0.000  0.108  0.000    0.005   0.080
Leakage from iout, en low, 1.0 V (nA)    0.004  0.000  0.346  0.000    0.013   0.205
Leakage from iout, en low, 2.0 V (nA)    0.009  0.000  0.664  0.000    0.022   0.379
Sense with en low (mV)                   0.000  0.000  0.002  0.000    0.000   0.001
Idle current per block (nA)              0.011  0.001  0.566  0.001    0.008   0.486
=======================================  =====  =====  =====  =======  ======  ======

The time constant is the time to 63.2% of the step from 48 to 208 uA, and a
residue is the distance from the settled voltage at 208 uA, 2 us after the
step. The idle current is the larger of the VDDA and VDDL currents with both
switches open, averaged over a settled window of the transient.

6. Simulation time
==================

The CPU time of one ngspice run on one thread, model loading included, is
given in the following table.

================  ============
Bench             Per run (s)
================  ============
testpath_sense    4.4 to 5.1
testpath_leak     0.6 to 0.7
================  ============
