==============
welstep_driver
==============

1. Design
=========

welstep_driver steers the current of one group of the array, 1 to 32 units,
either to IOUT or to VSS. Twelve copies serve the groups B0 to B4 and T1 to
T7, so every size is set by the 32-unit segment. The driver holds d in a latch
on VDDL, shifts it to VDDA with welstep_shift, and drives a pair of thick-oxide
PMOS switches through a make-before-break gate drive. It draws no static
current.

The latch is a transmission-gate latch of thin-oxide devices. It is
transparent while le is high and holds while le is low. Its inverted output
(dlb) feeds the level shifter, so the shifter's outb (dh) equals the latched d
and its out (dhb) is the complement.

welstep_shift is a cross-coupled level shifter. Two thick-oxide NMOS inputs
are driven by in and by its complement from a thin-oxide inverter on VDDL, and
two long thick-oxide PMOS loads hold the state. Each side is buffered by a
VDDA inverter, so out follows in and outb is its complement, both rail to
rail. The weakest pairing is ss at -40 C with VDDA = 3.6 V and VDDL = 1.08 V,
where the inputs see 1.08 V against the strongest pull-up. There, as the
falling node passes mid-swing, the input device carries 3.57 times the current
of the load that it overrides. The same cell is placed in welstep_ref and
welstep_testpath.

The gate drive is a pair of cross-coupled NOR gates on VDDA, go = NOR(dh, gd)
and gd = NOR(dhb, go). Their pull-downs are strong and their series pull-ups
weak. A switch gate falls as soon as its input rises, and it can rise only
once the other gate is low, so the switch that turns on always conducts
before the other one turns off. The group node g is never left open, which
would let it charge towards VDDA at about 0.3 V/ns and kick the output.

The switch pair connects g to iout (MS1, gate go) when the latched d is high
and to VSS (MS2, gate gd) when it is low. Both gates swing between VSS and
VDDA, and both wells are on vdda. MS1 is sized for a drop of at most 0.05 V at
32 uA with iout at 2.0 V, VDDA = 3.0 V and ss at 85 C. MS2 needs no accuracy,
and it is kept small so that less current flows back from the pin during the
overlap.

2. Ports
========

The ports are listed in the following table in the order of the subcircuit.

=========  ================  ==================================================
Port       Level             Function
=========  ================  ==================================================
g          1.2 to 2.1 V      Group node, drains of 1 to 32 cascoded units
iout       0.2 to 2.4 V      Output pin node
d          VDDL              Data, 1 steers the group to iout
le         VDDL              Latch enable, transparent while high
safe       VDDA              High while VDDL is absent, sets the shifter
present    VDDA              Low while VDDL is absent, holds MS1 off
vdda       3.0 to 3.6 V      Shifter, gate drive and switch wells
vddl       1.08 to 1.32 V    Latch and shifter input inverter
vss        0 V               Ground and dump
=========  ================  ==================================================

welstep_shift has the ports in, out, outb, set, clear, vdda, vddl and vss, in
that order. in is at VDDL levels, and the others are at VDDA levels. set
forces out high and clear forces out low, whatever in does. The driver ties
set to safe and clear to VSS, so while VDDL is absent its group goes to the
dump.

3. Devices
==========

The devices of the driver and the reasons for their sizes are given in the
following table. W is the total width over ng fingers, and every device not
marked lv is a thick-oxide (hv) device.

==========  ====  ===================  =====================================
Device      Type  W / L (ng)           Purpose and sizing
==========  ====  ===================  =====================================
ML1, ML2    lv    0.45u, 0.3u / 0.13u  Complement of le, logic size
ML3, ML4    lv    0.3u, 0.45u / 0.13u  Input gate, open while le is high
ML5, ML6    lv    0.45u, 0.3u / 0.13u  Storage inverter, drives the shifter
ML7, ML8    lv    0.15u / 0.13u        Minimum keeper inverter
ML9, ML10   lv    0.3u, 0.45u / 0.13u  Keeper gate, closed while le is low
XS1               welstep_shift        Shift of the latched data to VDDA
MG1, MG2    hv    0.3u / 0.5u          Weak series pull-up of go, so MS1
                                       turns off late
MG3, MG4    hv    1u / 0.45u           Strong pull-downs of go, so MS1
                                       turns on early
MG5 to MG8  hv    as MG1 to MG4        The same gate for gd and MS2
MS1         hv    12u / 0.4u (4)       Output switch, 32 mV at 32 uA, 2.0 V,
                                       ss, 85 C, VDDA 3.0 V
MS2         hv    2u / 0.4u (1)        Dump switch, keeps g at most 1.87 V
MF          hv    2u / 0.4u            Pull-up of go while VDDL is absent,
                                       twice MG3 so it wins while the
                                       shifter is unresolved
==========  ====  ===================  =====================================

The devices of welstep_shift are given in the following table.

========  ====  ===================  =================================
Device    Type  W / L                Purpose and sizing
========  ====  ===================  =================================
MI1, MI2  lv    0.45u, 0.3u / 0.13u  Complement of in, logic size
MN1, MN2  hv    2u / 0.45u           Inputs, fight ratio 3.57 at the
                                     weakest pairing
MP1, MP2  hv    0.3u / 3u            Long weak loads
MB1, MB3  hv    1u / 0.4u            Output buffers, small so that the
                                     core nodes stay light
MB2, MB4  hv    0.5u / 0.45u         Output buffers
MF1, MF2  hv    0.5u / 0.45u         set and clear overrides, more than
                                     ten times MP1
========  ====  ===================  =================================

4. Operation
============

In normal mode d is set up while le is low, and the switch pair changes
within 4.1 ns after le rises. While le is low the latch holds, and d can
change freely. In test mode d and le can rise on the same clock edge. The
latch is then transparent and the output follows d with the same delay.

The latch has no reset. After power-up its content is unknown until the
first le pulse, so the logic must raise le once after reset. While VDDL is
absent, welstep_detect raises safe, which sets the shifter so that the
group goes to the dump, and holds present low, which holds MS1 off through
MF from the first millivolts of VDDA, before the shifter has resolved.

While the latched d is low, MS2 carries the group current to VSS and g settles
where MS2 conducts it, 1.58 to 1.87 V over the corners. While d is high, g is
the output voltage plus the drop across MS1 when iout is above about 1.5 V,
and it is set by the conduction of MS1 below that. In both cases g stays at
least 0.97 V below VDDA, which the cascoded source needs.

During the overlap both switches conduct. When the group is switched to the
pin while iout is above the dump level of g, current flows back from the pin
through MS1 and MS2 to VSS until MS2 turns off, for 3 to 5 ns with a peak of
0.15 to 0.31 mA. The charge error of one edge is at most 369 fC, which is
18 mV on the 20 pF pin load and decays with the time constant of that load.
With the pin below the dump level of g, the error comes from the delay and
from the gate coupling of MS1.

5. Characteristics
==================

The figures below are from the block benches benches/blocks/driver_switch.spice
and benches/blocks/driver_shift.spice on the netlisted schematic. They were
taken with ngspice on one thread outside signoff, with the kit's corner
libraries, .temp and .param vdd and vddl added to each deck. The corners are
defined in the following table.

===============  ===  ========  ========  ===========  =====================
Corner           MOS  VDDA (V)  VDDL (V)  Temperature  Resistor, capacitor
===============  ===  ========  ========  ===========  =====================
tt               tt   3.3       1.2       25 C         typ
slow             ss   3.0       1.08      -40 C        wcs
fast             ff   3.6       1.32      85 C         bcs
ss cold 3.6 V    ss   3.6       1.08      -40 C        wcs
ss hot           ss   3.0       1.08      85 C         wcs
ff hot 3.0 V     ff   3.0       1.08      85 C         bcs
===============  ===  ========  ========  ===========  =====================

In driver_switch the group is two cascoded 16 uA halves, each as wide as 16
units, on a bench mirror. The mirror is fed from ideal 16 uA sinks with
50 MOhm in parallel, and its cascode bias is of the wide-swing kind, so the
group current follows the corner. Each g carries the 100 fF wire load of a
segment. Three drivers see iout held at 0.2, 1.0 and 2.0 V through 100 Ohm,
and d and le come from sources with 2 kOhm and 0.2 ns edges, with 40 fF of
wire each. The figures at each corner are listed in the following table.

=====================================  =======  =====  =====  =====  =======  ======  ======
Figure                                 Limit    tt     slow   fast   ss cold  ss hot  ff hot
=====================================  =======  =====  =====  =====  =======  ======  ======
Output current, d high, 0.2 V (uA)              32.07  32.04  32.09  32.07    32.05   32.06
Output current, d high, 2.0 V (uA)              32.07  32.03  32.09  32.07    32.02   32.04
Drop across MS1, 2.0 V (mV)            50       27.4   26.2   28.2   32.8     31.6    23.3
g with iout at 0.2 V (V)                        1.44   1.47   1.41   1.60     1.42    1.29
g with iout at 1.0 V (V)                        1.46   1.48   1.43   1.61     1.44    1.30
g with iout at 2.0 V (V)                        2.03   2.03   2.03   2.04     2.03    2.03
g with the group dumped (V)                     1.73   1.73   1.71   1.87     1.73    1.58
VDDA less the highest g (V)            0.9      1.27   0.97   1.57   1.56     0.97    0.97
Leakage into iout, d low, 0.2 V (nA)            0.001  0.000  0.098  0.000    0.003   0.036
Leakage into iout, d low, 1.0 V (nA)            0.000  0.000  0.025  0.000    0.002   0.007
Leakage into iout, d low, 2.0 V (nA)            0.000  0.000  0.003  0.000    0.001   0.001
Output change while d toggles (nA)              0.10   1.27   0.18   0.11     1.47    1.61
Delay, le to half the step (ns)                 2.7    2.9    2.5    1.0      4.1     3.2
Rise of g above settled levels (mV)             0.8    0.8    1.2    0.9      0.7     1.1
Charge error per edge (fC)                      225    261    223    158      331     369
Idle current per driver (nA)                    0.06   0.00   4.25   0.00     0.05    3.53
=====================================  =======  =====  =====  =====  =======  ======  ======

The delay is the largest of four edges (normal load and unload, and the two
test-mode edges) with iout at 1.0 V. The rise of g is the largest over all
edges and output levels, where an open node would charge by hundreds of
millivolts. The charge error is taken against an ideal step at the le edge
over 200 ns, so it includes the delay. The idle current is the larger of the
VDDA and VDDL currents in either state, averaged over a settled window of the
transient.

In driver_shift the shifter is driven through 2 kOhm with 0.1 ns edges and
loaded on each output with one gate-drive input of the driver. The figures are
listed in the following table.

=====================================  ==============  =====  =====  =====  =======  ======  ======
Figure                                 Limit           tt     slow   fast   ss cold  ss hot  ff hot
=====================================  ==============  =====  =====  =====  =======  ======  ======
Fight ratio                            3 at ss cold    7.92   4.81   11.24  3.57     5.45    8.50
Delay, in to out or outb (ns)                          2.26   2.45   2.19   2.14     3.55    2.81
Loss of swing at either rail (mV)                      0.0    0.0    0.0    0.0      0.0     0.0
Idle current (nA)                      10 at tt        0.021  0.001  2.28   0.001    0.024   1.92
=====================================  ==============  =====  =====  =====  =======  ======  ======

The fight ratio is the current of the input device over that of the load it
overrides, read from the devices of the cell as the falling node passes half
VDDA, the smaller of the two sides. At ss cold 3.6 V with the library
mos_ss_mismatch and seeds 1 to 8 it is 3.43 to 3.71. A ratio of 1 would need
input devices about 3.6 times narrower, and even with 0.3 um inputs a copy of
the cell still switched, in 41 ns. The driver_switch figures at ff, -40 C, VDDA
3.6 V and VDDL 1.32 V are 23.3 mV of drop, 0.5 ns of delay, a 1.2 mV rise of
g and 178 fC of charge error.

6. Simulation time
==================

The CPU time of one ngspice run on one thread, model loading included, is
given in the following table.

================  ============
Bench             Per run (s)
================  ============
driver_switch     16 to 19
driver_shift      3.2 to 3.6
================  ============
