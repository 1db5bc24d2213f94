=================
Welstep crossings
=================

1. Conditions
=============

The sign-off corners pair slow transistors with cold, low supplies and
high-resistance passives, and fast transistors with hot, high supplies and
low-resistance passives. The specification's ranges also allow the pairings
below, so each block's shortest bench was run once at each of them, outside
CI. The crossings are corners of scripts/run_block.tcl and are defined in the
following table.

=======  ===  ========  ========  ===========  =========  ===============================
Name     MOS  VDDA (V)  VDDL (V)  Temperature  Resistor   Reason
=======  ===  ========  ========  ===========  =========  ===============================
slow     ss   3.0       1.08      -40 C        wcs        Slow and cold at low supply
ffhot    ff   3.0       1.08      85 C         bcs        Fast and hot at low supply
cross    ss   3.6       1.08      -40 C        wcs        Level shifters (R7)
sshot    ss   3.0       1.08      85 C         wcs        Compliance at IOUT = 2.0 V (R10)
ttrwcs   tt   3.3       1.2       25 C         wcs        Sense resistor high, tt devices
ttrbcs   tt   3.3       1.2       25 C         bcs        Sense resistor low, tt devices
ffrwcs   ff   3.0       1.08      -40 C        wcs        Sense resistor high, fast devices
ffwcs    ff   3.6       1.32      85 C         wcs        Range change through VBP's filter
ssrbcs   ss   3.0       1.08      -40 C        bcs        Sense resistor low, slow devices
sfhot    sf   3.0       1.08      85 C         typ        Comparator pair headroom (S6)
sfcold   sf   3.6       1.08      -40 C        typ        Skewed devices, cold
fshot    fs   3.0       1.08      85 C         typ        Skewed devices, hot
fscold   fs   3.6       1.08      -40 C        typ        Skewed devices, cold
=======  ===  ========  ========  ===========  =========  ===============================

The kit's skewed MOS corners are mos_sf (slow NMOS, fast PMOS) and mos_fs
(fast NMOS, slow PMOS). They are taken with typical resistors and
capacitors, because they are run on the comparator alone, which contains no
kit resistor.

Every run was made on the netlisted schematics, with no mismatch, by
``tclsh scripts/run_block.tcl DECK CORNER``. The analog core's compliance deck
is the sign-off deck benches/compliance.spice, to which the runner adds the
leaf netlists. The logic is judged in Icarus and has no analog crossing.

2. Results
==========

The reference and the array are run through the compliance deck at code 255,
with the output swept from 0.2 to 2.4 V. Its figures are listed in the
following table.

======================================  =======  ======  ======  ======  ======
Figure                                  Limit    slow    ffhot   cross   sshot
======================================  =======  ======  ======  ======  ======
Full-scale current at 1.0 V (uA)                 253.76  255.74  253.77  255.73
Change from 0.2 to 2.0 V (LSB)          1.0      0.005   0.009   0.002   0.009
Change from 0.2 to 2.4 V (LSB)          stretch  0.10    1.05    0.005   1.48
======================================  =======  ======  ======  ======  ======

The driver's level shifter is run by benches/blocks/driver_shift.spice. The
fight ratio is the hv NMOS pull-down current over the PMOS pull-up current
that it must overcome, and the shifters are sized for 3 or more. Its figures are listed
in the following table.

======================================  =======  ======  ======  ======
Figure                                  Limit    slow    ffhot   cross
======================================  =======  ======  ======  ======
Fight ratio                             3        4.81    8.50    3.57
Delay (ns)                                       2.45    2.81    2.14
Idle current (nA)                                0.001   1.92    0.001
======================================  =======  ======  ======  ======

The test path is run by benches/blocks/testpath_sense.spice, which forces the
array's current at codes 48, 208 and 255 into the sense resistor. Its figures
are listed in the following table.

=====================================  ======  ======  ======  ======  ======  ======  ======
Figure                                 slow    ffhot   cross   ttrwcs  ttrbcs  ffrwcs  ssrbcs
=====================================  ======  ======  ======  ======  ======  ======  ======
Sense resistance (kOhm)                8.722   7.288   8.722   8.801   7.207   8.722   7.143
SENSE at code 48 (V)                   0.419   0.350   0.419   0.422   0.346   0.419   0.343
SENSE at code 208 (V)                  1.814   1.516   1.814   1.831   1.499   1.814   1.486
Switch drop at code 255 (mV)           106.4   97.3    86.1    95.1    86.8    72.3    114.3
Residue after 2 us, bus open (LSB)     0.007   0.0004  0.004   0.005   0.0004  0.004   0.0004
=====================================  ======  ======  ======  ======  ======  ======  ======

The comparator is run by benches/blocks/comp_delay.spice at the transistor
crossings, and by benches/blocks/comp_dc.spice and
benches/blocks/comp_overrange.spice at the two resistor crossings whose
transistors differ from a sign-off corner. The delay is timed to the last
crossing of the output, at 5 mV of overdrive. The figures are listed in the
following table.

======================================  =======  ======  ======  ======  ======  ======  ======
Figure                                  Limit    slow    ffhot   cross   sshot   ffrwcs  ssrbcs
======================================  =======  ======  ======  ======  ======  ======  ======
Delay, out rising, worst CM (ns)        400      54.4    60.4    53.4    66.8
Delay, out falling, worst CM (ns)       400      172.2   203.4   171.7   217.9
Systematic offset, worst CM (mV)        1                                        0.087   0.091
Pair VDS above saturation (mV)          above 0                                  263     261
Tail VDS above saturation (mV)          above 0                                  578     472
out with SENSE 2.3 V (mV)               low                                      0.0     0.0
Return from SENSE 0 V (ns)                                                       161     172
======================================  =======  ======  ======  ======  ======  ======  ======

The comparator's four benches (comp_dc, comp_delay, comp_overrange and
comp_supply) were also run at the four skewed crossings. The block is biased
by its bench stand-in of 5 uA, SENSE is fed through 8 kOhm and VTHR through
1 kOhm, and out drives one sg13g2_inv_1. The offset and headroom figures are
the worst over common modes of 0.5, 1.0, 1.5 and 1.6 V, and the pair's
headroom is smallest at 0.5 V at every crossing. The figures are listed in
the following table.

=====================================  ==============  =======  ======  ======  ======  ======
Figure                                 Bench           Limit    sfhot   sfcold  fshot   fscold
=====================================  ==============  =======  ======  ======  ======  ======
Systematic offset (mV)                 comp_dc         1        0.269   0.106   0.015   0.082
Output swing at 1 mV either side (%)   comp_dc                  100     100     100     100
Pair VGS - VTH (mV)                    comp_dc         100      20      39      21      41
Tail saturation voltage (mV)           comp_dc         150      140     98      141     99
Pair VDS above saturation (mV)         comp_dc         above 0  9.7     208     112     312
Tail VDS above saturation (mV)         comp_dc         above 0  648     1150    596     1097
ibias pin voltage (V)                  comp_dc                  0.93    0.97    0.88    0.92
Delay, out rising, CM 0.5 V (ns)       comp_delay      400      25      20      26      22
Delay, out rising, CM 1.6 V (ns)       comp_delay      400      59      47      68      54
Delay, out falling, CM 0.5 V (ns)      comp_delay      400      203     165     209     165
Delay, out falling, CM 1.6 V (ns)      comp_delay      400      211     166     209     166
Supply current enabled (uA)            comp_supply              17.1    17.4    17.1    17.4
VDDL current enabled (nA)              comp_supply              0.39    0.01    2.1     0.05
Supply current disabled (nA)           comp_supply     10       0.48    0.09    0.34    0.12
out while disabled (mV)                comp_supply     low      0.0     0.0     0.0     0.0
Wake-up after en rises (ns)            comp_supply              251     247     260     265
out with SENSE 2.3 V, VTHR 0.5 V (mV)  comp_overrange  low      0.0     0.0     0.0     0.0
out with SENSE 0 V, VTHR 0.5 V (mV)    comp_overrange  high     1080    1080    1080    1080
Recovery from SENSE 2.3 V (ns)         comp_overrange           17      10      10      10
Recovery from SENSE 0 V (ns)           comp_overrange           204     167     214     164
=====================================  ==============  =======  ======  ======  ======  ======

Each of these 16 runs took 1.1 to 3.9 CPU seconds.

The VDDL-present detector is run by benches/blocks/detect.spice, which
ramps VDDL to 1.32 V in 100 us and back with its outputs loaded as in the
core. Its figures are listed in the following table.

====================================  ======  ======  ======  ======  ======  ======  ======
Figure                                Limit   tt      slow    fast    cross   ffhot   sshot
====================================  ======  ======  ======  ======  ======  ======  ======
VDDL where the override releases (V)  < 1.08  0.709   0.777   0.631   0.799   0.603   0.692
VDDL where it asserts again (V)               0.599   0.686   0.506   0.704   0.481   0.560
Hysteresis (mV)                               110     91      126     95      122     132
VDDA current with VDDL up (nA)        < 1000  254     236     273     358     184     157
VDDA current with VDDL at 0 (nA)              0.004   0.004   0.034   0.004   0.027   0.005
====================================  ======  ======  ======  ======  ======  ======  ======

The range change back to the 1 uA range was run at ffwcs, the fast corner
with worst-case resistors and capacitors, where VBP's 20 kOhm filter is at
its slowest. On the schematic, ``tclsh scripts/run_block.tcl
benches/range_change.spice ffwcs 0 new_range=0`` ran the sign-off deck and
its post, and the same command at fast gave the comparison. With the
extracted array, signoff's own deck of ``signoff sim signoff/welstep.toml
range_change --corner fast --at new_range=0`` was run again with the
resistor, capacitor and HBT sections at wcs. The figures are listed in the
following table, in ns, against the 5000 ns row.

====================================  ======  ======
Figure                                fast    ffwcs
====================================  ======  ======
Change back, extracted array          4508    5288
Change back, schematic                5218    6098
====================================  ======  ======

The power-up deck benches/power_up.spice was run once with VDDL rising over
1 ms in place of 10 us, at the slow corner (ss, -40 C, VDDA 3.0 V, VDDL
1.08 V), by ``signoff sim signoff/welstep.toml power_up --corner slow --at
ramp=1m`` on the schematic. The override released at VDDL = 0.767 V, where
VDDA drew 302 uA for a moment (34 uA beyond the 268 uA with VDDL absent),
and IOUT moved by 0.003 uA at most during the ramp. Averaged over 1 us, IOUT
stayed within 0.029 LSB from the VDDA ramp to the first load, the same as
with the 10 us ramp. The run took 295 CPU seconds.

The unit of both ranges and the reference's low range were run by
benches/blocks/unit_margin.spice, the analog core at code 255 with the
latches transparent, on the schematic, at each corner and at the three
crossings of the compliance and the level shifters. It reads the source's
VSD less its saturation voltage on a unit of T1, and the same for its
cascode, in both ranges. The figures are listed in the following table, in
mV.

==========================================  ====  ====  ====  =====  =====  =====
Figure                                      tt    slow  fast  cross  ffhot  sshot
==========================================  ====  ====  ====  =====  =====  =====
Source, 1 uA range, IOUT = 2.0 V            76    69    83    71     80     80
Source, 1 uA range, IOUT = 2.4 V            75    68    82    71     73     70
Source, 125 nA range, IOUT = 2.0 V          125   115   134   117    132    135
Source, 125 nA range, IOUT = 2.4 V          124   115   133   116    132    134
Cascode, 1 uA range, IOUT = 2.4 V           310   80    544   674    -49    -68
Cascode, 125 nA range, IOUT = 2.4 V         503   258   752   856    154    147
==========================================  ====  ====  ====  =====  =====  =====

At 85 C and VDDA = 3.0 V (ffhot and sshot) the segment's cascode leaves
saturation at 2.4 V in the 1 uA range, while the source keeps 70 mV or more
above it, so the current holds (the stretch compliance row reads 0.114 LSB
at the slow corner's 85 C run).

3. Findings
===========

No block stopped working. One row was missed at a crossing: the range change
back to the 1 uA range takes 5288 ns at ffwcs with the extracted array
against its 5000 ns row, and it stands in signoff/pending as
range_change_crossing. The VDDL-present detector releases 0.28 V or more below the lowest VDDL, at the cross corner, and draws 0.36 uA at most. The weakest
figures are the fight ratio of 3.57 at the cross corner, against a sizing
margin of 3, and the comparator's falling delay of 218 ns at sshot, which
still leaves most of the 2 us period. The compliance stretch to 2.4 V is
met with the unit of both ranges, though the segment's cascode leaves
saturation at 2.4 V in the hot crossings.

The comparator's thinnest margin is at sfhot with a common mode of 0.5 V,
where the input pair keeps only 9.7 mV above saturation. Slow NMOS raise the
mirror load's gate voltage, which sets the pair's drain, while fast PMOS
lower the pair's own gate-source voltage. Near triode the pair's output
resistance falls, and the offset at that common mode rises to 0.27 mV from
under 0.01 mV at the others. The output still swings fully for 1 mV either
side, and the falling decision at that common mode shows a single clean edge
of out. A lower threshold or a further loss of headroom at this pairing would
put the pair into triode. No sign-off corner pairs skewed devices, so the
case is listed here.

With the sense resistor at bcs and devices at tt or ss, SENSE at code 208 is
1.486 to 1.499 V, so a threshold of 1.5 V maps to codes 209 and 210. The
trip deck's prediction then extrapolates one or two codes beyond its upper
calibration code. No sign-off corner pairs these, and the error of such an
extrapolation is the array's INL over two codes, well inside the trip
budget, so the case is listed here and not kept as a row.
