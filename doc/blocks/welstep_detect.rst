==============
welstep_detect
==============

1. Design
=========

welstep_detect tells the VDDA domain whether VDDL is present, so that the
core holds a safe state while the logic supply is absent or still coming
up. It runs on VDDA alone and takes no bias from IREF, so it works in the
power-down too, with IREF's sink taken away.

A thick-oxide NMOS (MN) with its gate on VDDL pulls the node probe low
against a weak pull-up of three long PMOS in series whose gates sit at VSS.
With VDDL present the pull-up carries 0.16 to 0.36 uA, the block's only
static current. Two VDDA inverters then give present, high while VDDL is
up, and safe, its complement. While VDDL is absent, MH, a fourth long PMOS
gated by present, adds to the pull-up, so VDDL must rise further to
release the override than it must fall to assert it again. On the block
bench's VDDL ramp of 1.32 V in 100 us that difference is 91 to 126 mV at
the sign-off corners, of which part is the block's own delay. A slower ramp
gives less: 57 to 87 mV on a ramp of 20 ms and 57 to 85 mV on one of 200 ms
(section 4).

The pull-up carries nanoamperes while VDDA is below about 1.5 V, too little
to lift probe with a 10 us ramp. A 100 fF MIM capacitor from probe to VDDA
lifts it with the ramp, so the override holds from about 0.6 V of VDDA on.
present starts at VSS with VDDA and stays there until VDDL is up, so the
PMOS in each driver that it gates holds the output switch off from the
first millivolts of VDDA.

2. Ports
========

The ports are listed in the following table in the order of the subcircuit.

=========  ================  ==================================================
Port       Level             Function
=========  ================  ==================================================
safe       VDDA              High while VDDL is absent, to the shifters' set
                             or clear inputs
present    VDDA              Low while VDDL is absent, to the drivers' output
                             switch gates
vdda       3.0 to 3.6 V      Supply of the whole block
vddl       1.08 to 1.32 V    Sensed only, draws no current
vss        0 V               Ground
=========  ================  ==================================================

safe drives the set input of the twelve drivers' shifters (every group to
the dump), and the clear input of the shifters of TEST and TRIM in
welstep_ref and of atb_en in welstep_testpath (test path open, trim at code
0, comparator off).

3. Devices
==========

The devices and the reasons for their sizes are given in the following
table. Every device is a thick-oxide (hv) device.

==========  ====  ===================  =====================================
Device      Type  W / L                Purpose and sizing
==========  ====  ===================  =====================================
MU1 to MU3  pmos  0.3u / 40u           Weak pull-up, 0.16 to 0.36 uA over
                                       the corners and crossings
MH          pmos  0.3u / 40u           Hysteresis, on while VDDL is absent
MN          nmos  1u / 1u              VDDL sense, trips at 0.48 to 0.80 V
MI1, MI2    both  0.3u / 2u            First inverter, long so that a slow
                                       VDDL ramp draws little
MO1, MO2    both  1u / 0.5u, 0.5u /    Drives the 18 shifter overrides
                  0.45u
CU          cmim  8u x 8u              Lifts probe with a fast VDDA ramp
==========  ====  ===================  =====================================

4. Figures
==========

benches/blocks/detect.spice ramps VDDL to 1.32 V in 100 us and back, with
safe and present loaded as in the core. Its figures at the sign-off corners
and at the crossings are in doc/crossings.rst: the override releases at
VDDL = 0.60 to 0.80 V and asserts again at 0.48 to 0.70 V, and the block
draws 157 to 358 nA with VDDL up and under 0.04 nA with VDDL at 0.

The ramp is the deck's parameter ramp. Slower ramps were run on the
schematic at the sign-off corners by ``tclsh scripts/run_block.tcl
benches/blocks/detect.spice CORNER 0 ramp=RAMP``. Their figures are listed
in the following table, in V and mV.

=============================  ======  ======  ======
Figure                         tt      slow    fast
=============================  ======  ======  ======
Release, 100 us ramp (V)       0.709   0.777   0.631
Assert, 100 us ramp (V)        0.599   0.686   0.506
Hysteresis, 100 us ramp (mV)   110     91      126
Release, 20 ms ramp (V)        0.695   0.764   0.616
Assert, 20 ms ramp (V)         0.622   0.707   0.530
Hysteresis, 20 ms ramp (mV)    73      57      87
Hysteresis, 2 ms ramp (mV)     77      62      91
Hysteresis, 200 ms ramp (mV)   72      57      85
=============================  ======  ======  ======

Both thresholds stay inside 0.48 to 0.80 V on every ramp. From 20 to 200 ms
the hysteresis moves by 2 mV at most, so those ramps show the block's
hysteresis with little of its delay in it. The
whole circuit's behaviour is held by the rows power_up, power_up_supply and
power_down at every corner (datasheet section 4.5).
