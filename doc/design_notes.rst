=====================
Welstep design notes
=====================

Each entry is a failure met while the first circuit was brought up, with its
cause and the fix that is now in the sources.

1. Full-scale current at the edge of its limit
==============================================

The function bench first gave 252.53 uA at tt, against a lower limit of
252.45 uA. The reference diode then held nine units, a fixed fraction of 0.65
unit (W = 0.975 um) and, at trim code 0, the three narrow trim branches of
0.35 unit in all. The diode acted as about ten units and one tenth, so every
unit carried 1% too little, which points to the fractional devices carrying
more than their W/L share of the current. This was inferred from the result
and not simulated device by device. The fixed fraction was narrowed to W = 0.825 um, sized
so that trim code 0 gives 255 uA at tt. The trim bench then read -0.18% to
+0.12% before trim on four samples at tt.

2. DNL bench too slow for CI
============================

The first DNL deck swept all 256 codes as operating points. At tt it took
5.7 CPU minutes for each mismatch sample, so the 24 runs of the dnl row would
have cost over two hours of CPU. The deck now measures code 0 and each of the
twelve groups alone, 13 points, and the post builds every code by
superposition. This holds because the output is held at 1.0 V and the dump at
VSS, so no group's current depends on another group's switch state. On the
same 8 samples at tt the two decks gave the same DNL and INL to four decimal
places.

3. Bench net named le
=====================

The settling deck wrote no waveform, and its post stopped with no table.
ngspice reads le in v(le) as the comparison operator, so wrdata failed on a
syntax error. The bench net that drives the le port is now named lenable.

4. Trim sweep written outside its run folder
============================================

The trim command ran ngspice from the project root, so wrdata put trim.txt
there and the post found no table in its run folder. It also listed only
welstep_ref as its cell, so the netlist that signoff supplied lacked the
array. The command now runs ngspice inside its run folder and lists every
analog block.

5. Flip-flops that pass data through on one edge
================================================

The first whole-circuit search runs stopped with 'timestep too small' at
the clock node or at IREF, near the start of the search. While that was
chased, a chain of three sg13g2_dfrbpq_1 behind an sg13g2_buf_4, clocked at
500 kHz, showed a second and silent fault. With ngspice's default charge
tolerance the second flip-flop changed on the same clock edge as the first,
with no error message. The
chain shifted one stage an edge with chgtol=1e-16, with trtol=1, or with
both. In the whole logic trtol=1 alone again stopped at a clock edge, and
trtol=1 with chgtol=1e-17 ran the logic correctly but took twice the CPU time
of chgtol=1e-16 and ran the trip bench past its 30-minute limit. The
whole-circuit decks now set chgtol=1e-16, and the sign-off options use the
KLU solver and a 1 TOhm shunt on every node.

6. Clock pin loaded beyond the Liberty limit
=============================================

The first synthesised netlist drove 19 flip-flop clock pins straight from
CLK, against a fanout limit of 8. With 10 ns edges through 1 kOhm, the START
synchroniser shot through in ngspice and the search never started. The
synthesis script now buffers each clock net with sg13g2_buf_4.

7. Time step collapse at a clock edge
=====================================

With chgtol=1e-16, one of the four trip runs at tt (VTHR = 1.5 V, second
mismatch sample) still stopped with 'timestep too small' at the clock node,
31.1 us into the run, and the same run stopped at the same time with itl4=100
added. With the clock and logic inputs given 10 ns edges in place of 2 ns it
ran through, and a tester's edges at 500 kHz are of that order. At the slow
corner all four trip runs then stopped a few nanoseconds after a falling
clock edge (2.0, 4.0 and 10.0 us), at the clock node or at IREF. Runs of the
first 4.5 us of one of them stopped the same way with Gear integration, with
reltol=1e-3, with the sparse solver in place of KLU, with 20 ns edges and with
chgtol=1e-17. They ran through with trtol=3 or trtol=1 added, and trtol=3 was
the fastest. The three-flop chain at the slow corner also shifted correctly
with it. The whole-circuit decks now set chgtol=1e-16 and trtol=3.

8. Trip runs at the slow corner still stop
==========================================

With chgtol=1e-16 and trtol=3 the whole clean-clone run still lost all four
trip runs at the slow corner, at 0.2, 4.0, 16.0 and 20.5 us, a few
nanoseconds after a clock or reset edge, at the clock node or at IREF. The
failure is deterministic: the same deck stops at the same time again, with
one thread or several. It is also fragile, since small changes to a deck move
the stopping point. Runs of one of these decks with 5 pF on IREF stopped
later (10.0 us). A run with 5 pF on IREF and trtol=1 was ended by its
25-minute limit without stopping, and how far it had got was not recorded.
The cause is not found, so the trip row stands in signoff/pending with the
figures of the other corners.

9. Trip runs at the slow corner go through with the logic co-simulated
======================================================================

The failures of notes 5, 7 and 8 came from the synthesised logic on
transistors. The whole-circuit benches now run the gate-level netlist in
Icarus through d_cosim, with kit buffers on transistors where it meets the
analog core, and they drop chgtol and trtol. The trip runs at the slow
corner then ran through with errors of 0 code at VTHR = 0.5 and 1.5 V, and a
run costs 244 to 407 CPU s in place of 1880 to 2570 s. Only the supply bench
keeps the logic on transistors, with chgtol=1e-16 and trtol=3, because it
counts the logic's own current.

10. Comparator chatter from a shared bias line
==============================================

At 2 mV of overdrive the comparator's output toggled about every 140 ns and
never settled, at tt, slow and fast. The second-stage output swings the whole
of VDDA, and through the gate-drain capacitance of its load MP4 it kicked vbp,
which the tail shares, by about 30 mV at each edge. The tail current moved,
and through the unequal source impedances of the inputs (8 kOhm on SENSE and
1 kOhm on VTHR) this became a differential kick of about 8 mV. The load now
has its own PMOS diode (MP8) fed by a second quarter copy of the bias diode
(MN10), and the output crosses once and stays at every corner.

11. Delay benches that timed the first crossing
===============================================

comp_delay and comp_overrange timed the first crossing of the comparator's
output, so they read 170 ns while the output went on toggling. They now take
the last crossing within 1 us of the step, and an output that ends on the
wrong side reads the whole window (1000 ns on the first comparator at tt).

12. Glitch on the synthesised le at DONE
========================================

With le written as a multiplexer on busy, Yosys mapped it to an a22oi with
busy on both sides. When busy fell at DONE while d changed, the gate-level
testbench showed a glitch on le, ten pulses and a wrong held code. On silicon
it would be a pulse about one gate delay wide. le is now written as the OR of
the search pulse and the idle level, and the testbench runs on the
synthesised gates as well as on the RTL.

13. Reset and code-walk benches rang with trapezoidal integration
=================================================================

After the 255 uA step of the reset bench, the current in the output source
alternated by 1.7 uA from point to point at 200 ns steps, which read as
1.7 LSB. The reset and code-walk benches use Gear integration. The code
walk's averaging windows of 0.25 us also held too few points at a 200 ns step
and are 0.5 us long.

14. Calibration read slower than the sense resistor alone
=========================================================

The bus switch is closed whenever no search runs, so during the calibration
reads the sense node also carries the tester's 100 pF on ATB, and its time
constant is 1.17 us at tt instead of 8 kOhm times 20 pF. Ten time constants
at the slow corner need about 13 us a read, so the trip run is 59.5 us. The
10 MOhm meter on ATB also loads the reads by 0.08%, which moves the
prediction by about 0.15 code at VTHR = 1.5 V.

15. Unknown flip-flop in the Icarus reset
=========================================

With RST_N low from time 0, the flip-flop clocked by LOAD saw no edge and its
output stayed unknown in Icarus. The testbench now starts RST_N high and
drops it at 100 ns, as a power-on reset would.

16. Cascode bias slips that the compliance row does not see
===========================================================

A planted cascode bias slip in welstep_ref was to be caught by the
compliance row. Six slips of the VBC generator were tried with
``signoff sim signoff/welstep.toml compliance`` on the schematic, and none
moved the code-255 current by 1 LSB between 0.2 and 2.0 V. The figures are
the worst of -40 and 85 C, against 0.009 LSB with the design as drawn.

==========================================  =======  =======  =======
Slip in the VBC generator                   tt       slow     fast
==========================================  =======  =======  =======
MD0 ten times as long (70 um)               0.344    0.323    0.366
MN1 ten times as wide (10 um)               0.347
MD0 ten times as wide (10 um)               0.434
MD0 a tenth as long (0.7 um)                0.461
MD0 width and length exchanged              (0.58)   0.533    0.610
MD0 at 4 um by 0.45 um                      (0.63)
==========================================  =======  =======  =======

The figures in parentheses are from one operating point at 0.2 and 2.0 V
and 85 C. The reference diode has its own cascodes on VBC, so VBP follows
any change of VBC and the units keep their current. With VBC near VSS the
cascode acts as a switch and the 6 um unit source alone holds the change to
about 0.3 LSB. With VBC near VDDA the sources fall into triode and the full
scale drops (to 172.9 uA at 4 um by 0.45 um), which the function row sees,
while the compliance figure stays below 0.7 LSB. The fault therefore
stays in signoff/pending.

17. Gaps in the thick-oxide marker of the array
===============================================

The first drawn array had 16 TGO.e errors where Magic bridged the gap in the
thick-oxide marker between rows with a 0.01 um step at the left edge. The
n-well tie strips now span the whole cell height, so the ties of a column
abut into one strip and the marker has no gaps. The full-height strips then
stuck out of the n-well at the top and bottom (76 NW.e1 and 19 LU.b errors),
so the n-well reaches 1.97 um beyond the outer rows.

18. Group nodes loaded by unused track
======================================

With a group track running the full height of every column, each group node
carried 290 to 530 fF of wiring. The tracks now stop at the last unit of
their group in each column, and the capacitance-only extraction gives 34 to
211 fF on g0 to g4 and 237 to 365 fF on the segments.

19. Segments at unequal distances from the centre
=================================================

The first placement dealt the point-symmetric pairs of equal rank to the
segments in a fixed order, so T1 always sat nearest the centre and T7
farthest (mean distances of 45.0 to 49.2 um). Segments that share a rank now
take turns in front, and their mean distances are 47.1 to 47.9 um.

20. Operating point of the resistive extraction
===============================================

On the resistance and capacitance extraction, KLU hit singular pivots at the
internal nodes of the PSP devices, and gmin stepping then took 100 to 540 s
or failed, depending on small edits of the layout. The cause is thought to be
the devices' internal noise node against the wide range of extracted
resistances, which was inferred and not shown. The array's configuration
sets a pivot ratio of 0.1, and its bench ramps the supply and the held drains
up from zero and reads the last point. The sparse solver also converged, at
234 s a run.

21. Clean-clone run over its 30 minutes
=======================================

The first clean-clone run with the co-simulated logic and the drawn array
took 35.6 minutes on 8 cores. The supply bench, the one run that keeps the
logic on transistors, took 1429 s for 26.5 us, and signoff started it only
after the twelve trip runs. The array's own row ran 8 samples at each corner
beside it, 36 CPU minutes. The supply bench now starts the search at once and
averages the first two periods, so it runs 18 us (1050 s), and the array row
runs 2 samples, since the drop along its straps is systematic and the dnl row
runs 8 samples on the same layout. The next clean-clone run took 28.0
minutes.

22. Model sweep with its latches unknown
========================================

The first model sweep held RST_N low from time zero. Icarus saw no falling
edge, so the logic's asynchronous clears never acted, le and d stayed
unknown, and the model read 0 A at every code. The model's testbenches now
start with RST_N high and pulse it low.

23. Driver switch taken as a resistor
=====================================

The model's first driver was a 14 kOhm resistor, the drop of a 32-unit
segment switch at 1.0 V divided by its current. The switch's gate sits at
VSS and its well on VDDA, so at a low output the group node rises until the
switch conducts, 0.25 V above IOUT for one unit and 0.46 V for 32, and the
drop falls to 1 to 27 mV at 2.0 V. A resistor put the compliance knee 0.4 V
too low at 2.0 V. The model bench now measures the drop of a one-unit and a
32-unit driver at 1.0 and 2.0 V, and the model interpolates between them.

24. Block Monte Carlo stalled on the trim sweep
===============================================

The yield sweep's block runs, 128 units on one reference, stopped with
'timestep too small' near trim code 10 and spent 2 minutes in source
stepping first. They ran with the block benches' options alone. With the
sign-off options (reltol=1e-4, rshunt=1e12 and KLU) every run converges in
about 20 s.

25. Array substrate left untied
===============================

The first drawn array had no substrate contact and no ground port, so the
extraction put the 44 fF between the group buses and the substrate on a node
tied to nothing. A thick-oxide p+ ring now surrounds the n-well, 0.7 um from
it, and is strapped in Metal1 to a new vss port, which welstep_core ties to
VSS. The extraction then puts 47 fF on vss, and the array row and the dnl
bench read as before.

26. Clean-clone run over 30 minutes again
=========================================

With the model, logic and flow benches and three planted faults, one
clean-clone run took 26.9 minutes and the next, on the same design, 30.4.
The supply bench, the one run that keeps the logic on transistors, is the
long pole: signoff starts it after the trip runs, it took 924 and 1035 s in
the two runs, and the faults (the model bench again at three corners, one
after another) follow it for 147 to 201 s. The supply bench now averages one
search period, 5 to 7 us, drops TEST inside the second le pulse and ends at
16 us (927 s alone, where 18 us took about 1040 s). The model bench runs its
seven decks at once, one thread each, so a corner takes as long as its core
deck (53 s in place of about 85). The array's configuration runs on four
cores at the lowest priority. The next clean-clone run took 25.1 minutes,
with the supply bench at 899 s and the faults at 91 s.

27. Logic unknown with its inputs held from time 0
==================================================

A chip's testbench tied TEST low and held RST_N low from time 0 with CLK
stopped. The RTL's clears act only on an edge, so busy, done, armed and
loaded stayed unknown. The reset test's new cases gave 548 unknowns in 7812
checks on the RTL and none on the gates. The initialiser and
continuous-assignment cases failed at every moment with TEST low and high,
in d, le, SDO, DONE and the driver latches, and in atb_en with TEST high.
The initial-block cases passed only because Icarus happened to start the
always blocks first. The chip testbench failed 15 of 17 checks, and code
100 never reached 1.0 V. Gating the search state with TEST alone left 406
unknowns, because armed and loaded still lacked their clear before the
first load. The clears are now formed in always_comb, and every search
output is gated with TEST, which leaves no unknown on the RTL or the gates.

28. Zero-width fall of le when TEST gated the pulse
===================================================

With TEST added to the pulse term of le as a continuous assignment, the
logic testbench counted a fifth le pulse after TEST fell inside the fourth.
The ctrl testbench also saw d change in the step where le fell. Icarus
settles a continuous assignment gate by gate, and searching follows TEST a
delta later, so le fell for zero time while d moved to code 0. le is now
formed in one always_comb from TEST itself.

29. ATB of the model held at 0 after a search
=============================================

The chip testbench read code 0 on ATB after a search that reported 120.
The model updated v_atb only when its current inputs changed, and atb_en
was not among them. After DONE the settled IOUT left the model with no
event, so ATB stayed at 0 V. atb_en is now in the model's sensitivity list.

30. Output loaded by the sense resistor while VDDL is absent
============================================================

The power_up bench ramps VDDA to 3.3 V with VDDL at 0, IREF sinking 10 uA
and IOUT at 1.0 V. On the signed-off circuit at tt, IOUT sank 96.5 uA into
the sense resistor (SENSE at 0.77 V) from VDDA = 1.2 V on, and VDDA drew
601 uA, 346 uA beyond the array. With no input drive, both hv NMOS of every
level shifter are off, so each shifter's latch came up in whatever state it
fell into and its floating node left the buffers conducting: the TEST
shifter closed the T-switches, the trim switches closed, and the drivers'
latches took random states. The figures come from `signoff sim
signoff/welstep.toml power_up --corner tt` on the schematic, in a first
version of the bench that held IOUT at 1.0 V from VDDA = 1.0 V on. The
bench as committed, with IOUT on a divider of VDDA, stops on the signed-off
circuit with 'timestep too small' at node iref 4.6 us into the VDDL ramp,
where the floating shifters switch and VDDA drew up to 1.0 mA in the first
version.

31. Test path closed while VDDA passed 1.0 to 1.5 V
===================================================

With the VDDL-present detector in place, the power_up bench at tt still saw
IOUT sink 96.5 uA while VDDA rose from 1.0 to 1.56 V. The detector's
pull-up carries nanoamperes below 1.5 V of VDDA, so its sense node lagged
the ramp and the override stayed off while the TEST shifter came up with
its PMOS T-switches closed. A 100 fF MIM capacitor from the sense node to
VDDA now lifts it with the ramp, and the override holds from about 0.6 V of
VDDA on.

32. Both switches of a driver on below 0.65 V of VDDA
=====================================================

At the fast corner, with IOUT held equal to VDDA early in the ramp, IOUT
sank up to 30 uA for 0.2 us at VDDA = 0.55 to 0.65 V, and with IOUT on a
divider of VDDA it sourced 0.8 uA there. Before a shifter's latch resolves,
both of its internal nodes are low, so both of its buffered outputs follow
VDDA. The driver's gate logic then pulled both switch gates low, and the
output and dump switches conducted together, before the detector's override
could act. A PMOS from VDDA to the output switch's gate, gated by the
detector's present output, which sits at VSS from the first millivolts of
VDDA, now holds the output switch off until VDDL is present. It is twice as
wide as the gate's pull-down, so it wins while the shifter is unresolved.
With IOUT held equal to VDDA up to 1.0 V, the same bench then kept the 1 us
average of IOUT within 0.11 LSB at slow and 0.17 LSB at fast, run once. The
committed bench holds IOUT on a divider of VDDA, 1.0 V at the corner's
supply, because above VDDA the switches' drain junctions conduct whatever
their gates do (section 3 of the datasheet gives the limit).

33. Power-up row read the switch gates' displacement current
============================================================

Once the output switches were held off, the largest IOUT current before the
first load was 0.65 to 0.71 uA at the three corners, for about 50 ns near
0.78 V of VDDA. It is the displacement current of the T-switch gates, whose
level shifter resolves there and couples about 35 fC into IOUT through the
large PMOS T-switch. No current flows on, and 35 fC moves a 20 pF load by
1.8 mV. The power_up row now reads the largest IOUT current averaged over
1 us windows (0.025 to 0.029 LSB), and the bench prints the peak beside it.
The same bench had stopped on the signed-off circuit with 'timestep too
small' at 200 ns of largest step, so it now runs at 100 ns.

34. le read as an operator in a deck
====================================

In the supply bench's deck of the logic alone, `wrdata v(le)` failed with
a syntax error, because ngspice reads le as the less-or-equal operator in
an expression. The node is named lenable in that deck.

35. TEST-drop bench spent its time on input edges
=================================================

With the logic on transistors every input edge costs 150 to 800 time
points, while waiting costs almost nothing. The first cut of the TEST-drop
bench loaded code 255 before the search for its scale and kept 20 pF on
IOUT, and it took 489 s at tt. The code-255 load alone cost about 980 of
its 5656 points. The bench now takes its scale from the search's first
trial (code 128) and leaves IOUT and ATB open, as test mode allows, and it
takes 4363 points and 376 s.

36. Unit of both ranges over its sigma at 125 nA
================================================

The unit was first resized to a 3 um by 6 um source (18 um2), twice the
width of the signed-off unit. Block runs of three seeds of 128 units on
the reference at 125 nA, ss and -40 C gave 1.07 to 1.31%, but the 16 seeds
of `make yield` at the slow corner gave 1.525%, over the 1.5% that the low
range's DNL needs. A wider source does not help, because its gm/I at
125 nA rises about as fast as its area (13.8 per volt at 3 um, 17.1 at 4 um
by 4.5 um, ss and -40 C). The source is now 3 um by 7 um (21 um2, 12.9 per
volt), which keeps the array's row pitch and costs 38 mV of VSG at 1 uA and
85 C. `make yield` then gave 1.326% at the slow corner, 1.152% at tt and
1.024% at fast.

37. Low-range source far above saturation
=========================================

The cascode bias generator's diode first kept its current density in the
125 nA range, with eight devices in series in place of one. The source
then sat 0.33 V above saturation at tt in that range, against 0.057 V in
the 1 uA range, because the wide unit cascode enters weak inversion at
125 nA and its VSG falls, while a diode at the same density keeps its own.
Wells of their own for the stacked devices gave 0.25 V. Two devices in
series gave 0.07 V. When the unit source was lengthened (note 36), the
1 uA range's margin fell to 0.040 V, and the diode devices went from 7 to
8 um long, which gave 0.076 V at tt and 0.080 V at ss, 85 C and 3.0 V.

38. Range change slew-limited on VBC
====================================

With the generator's current scaled by RANGE (0.25 uA in the low range),
the change into the low range took 6.89 us at the fast corner against
5 us (4.81 us at tt), because VBC had to rise by 0.43 V on 0.25 uA. The
generator now keeps 2 uA in both ranges, from 14 more unit copies switched
in with the low range, and its diode widens in place of lengthening. Three
attempts followed, each run at fast on the change back to the 1 uA range,
the slower way:

- four times the width, 2 uA: 6.49 us. VBC had 0.43 V to travel, and IOUT
  followed VBP, whose tail VBC's settling dragged out;
- four times the width, 4 uA (MD0 and the copies doubled): 7.20 us. VBC
  moved faster, but VBP's tail grew to a time constant of 1.1 us;
- three times the width, 2 uA: 4.50 us, and 2.22 us into the low range.

The third is in the sources. It reads 4.48 to 4.55 us back to the 1 uA
range and 1.79 to 2.22 us into the low range at tt, slow and fast, and it
places the low range's source 0.115 to 0.135 V above saturation, over the
0.05 to 0.1 V aimed at, which leaves the cascode 0.15 V or more at 2.4 V.
VBP's tail is set by the 20 kOhm filter and the larger unit gates, about
18 pF, so the change has no more than 10% of margin.

39. Low-range DNL runs slowed by gmin stepping at the slow corner
=================================================================

At the slow corner every point of the DNL deck starts gmin stepping, with
a singular matrix reported at the gate node of the detector's MI2. The
signed-off circuit did the same at 9 points a run (42 s), so the cause
predates the low range, which makes it 14 to 20 points and 80 to 182 s a
run. Every run stays under 4 minutes, and the cause is not yet found. The
yield sweep's mismatch runs met the same at every trim code, so they now
run at trim code 0 alone.

40. Cascode bias slips replanted with the 2.4 V headroom
========================================================

With the source placed 0.08 V above saturation, slips of the cascode bias
generator were planted again against the compliance row. MD0 ten times
shorter moved the code-255 current by 0.37 to 0.46 LSB between 0.2 and
2.0 V at every corner, and MD0 with W and L swapped by 0.39 to 0.48 LSB.
At tt, on an earlier cut of the generator, MD0 ten times wider gave 0.42,
MN1 a tenth as wide 0.34, MN1 ten times as wide 0.32 and its bypass on the
wrong polarity of RANGE 0.28 LSB. None reaches the 1 LSB limit, for the
reason of note 16. MN1's gate on VSS takes VBC's current away, the output
falls to about 1 uA and moves 1.48 to 1.85 LSB of its own, so compliance
catches that one, and it is planted as cascode_bias_off. The subtler slips
stay listed in signoff/pending.

41. Range latch came up in the low range
========================================

With VDDL present at the operating point, the RANGE latch of the first
whole-circuit decks settled in the low range, so the first load became a
range change of about 5 us. The code walk read 0.142 LSB and the reset
row's early read moved. After a real power-up the detector holds the range
shifter in the 1 uA range until VDDL is up, and reset holds le high with
drange low, so the decks now start the latch there with an initial
condition on its node, and the walk reads 0.00025 LSB. The power_up bench,
which ramps the supplies, still starts from nothing.

42. Range change deck stalled
=============================

The range change deck stopped with 'timestep too small' at IREF just
after the flip, with a 20 ns maximum step, with trap at tt and with gear
at slow. With 5 ns it took 240 to 267 s a run. It holds 10 ns, which gives
the same figure in 104 to 170 s. The first low-range settling deck found
six load edges, because the next le period began at its stop time, and now
stops at 7.45 us. The code walk took 277 s at tt on the larger unit and
runs in two decks of 109 and 172 s.

43. Trim not monotonic at the TRIM3 step
========================================

Scaled with the unit, the trim branches lost their binary weights, because
the narrow 0.3 and 0.6 um branches carry more than their share. At 25 C
the TRIM3 branch carried 0.418 unit and the other three 0.420, so code -1
gave more current than code 0 (255.82 against 255.60 uA in one sample),
and the bisection ended at -0.311%. MST2 and MST3 were widened to 0.69 and
1.47 um, with their cascodes, and the fixed fraction narrowed to keep code
0 at ten units. The TRIM3 branch now exceeds the other three by 0.030,
0.056 and 0.073 unit at -40, 25 and 85 C.

44. Redrawn array's first DRC and LVS runs
==========================================

The first cuts of the redrawn array failed DRC at V4.c1 (136 errors, the
shield tracks ended exactly at the top row's via), M1.b (68 errors, a tie
bar left a 0.06 um notch at the cascode gate contact in the dummies) and
M3.b (64 errors, a track pad 0.04 um from a drain pad). The tracks now run
0.5 um past the last via, the bar covers the whole contact, and pads closer
than 0.6 um are merged. A loop variable once overwrote the array's right
edge, which moved the ring, shorted VDDA to VSS and failed LVS.

45. Full-height tracks coupled without shields
==============================================

Once every track ran the full height, the binary tracks coupled 261 to
272 fF to each other, each column's T7 track coupled 49 fF to the next
column's B0, and neighbouring buses 25 of the 30 fF left. Shields now run
between every two tracks at a 0.43 um pitch, the column's supply pads join
into a VDDA strip between T7 and the next B0, and VDDA lines run between
the buses. Neighbouring group nodes then couple 0.6 to 2.1 fF, and each
group node carries 530 to 730 fF to VDDA.

46. Normalised ranking alone left a saddle gradient
===================================================

Ranking the pairs by distance normalised to the array's width and height
cancelled the bowl along the short side, but under a 1% gradient the bowl
along the long side rose from 0.015 to 0.030 LSB and a saddle (xy) gave
0.093 LSB. The placement now swaps pairs between groups, in a fixed order,
until every group's share of x squared, y squared and xy is even, which
gives 0.010, 0.006, 0.015 and 0.005 LSB for the bowls along x and y, the
round bowl and the saddle.

47. Clean-clone run over 30 minutes with the low range
======================================================

The first clean-clone run with the low range took 38.9 minutes and failed
one planted fault: the detector fault's power_up run stopped with
'Timestep too small' at 24.7 us at tt, so the row gave no value. With the
low range off, the common drain of its 67 stacks, the 14 generator copies'
drain and the widened diode's drain were held by nothing but junctions.
Each is now held at VDDA by two small PMOS while the low range is out, and
the faulted run then reads 96.5 LSB at tt. The second run passed in 37.0
minutes. Its whole-circuit configuration holds 125 runs against 79 before,
each slower with the larger unit, and the machine under full load gives a
run about half its speed alone (31 s against 53 to 71 s for the function
bench at tt). KLU's pivot ratio, a larger gmin factor and a lower or higher
DC iteration limit were each tried on one trim sweep, which took 59 to 80 s
against 68 s, so none was kept.

48. Low-range DNL ran at tt alone
=================================

The first clean-clone run gave low_dnl and low_inl at tt alone, because a
row with mismatch samples and no list of corners runs at the typical corner
only. Both rows now name tt, slow and fast, which adds eight DNL runs, one
of which took 242 s at slow.

49. Logic testbenches in the low range
======================================

The chip testbench first held the low range's ramps to the nominal 125 nA
within 0.5%, and failed, because the low range at tt gives 125.81 nA a unit
(+0.65%). It now holds them to the model's own unit current, which still
catches a factor of 8 and a missing test-mode force. The logic testbench
first checked drange one period early, because the search starts on the
third clock edge after START through the synchroniser. Icarus rejected an
unpacked struct in the testbench, which now uses arrays.

50. Sweeps that flip fewer switches
===================================

In the clean-clone run of note 47 most points of the DNL sweep, and every
point of the trim sweep, started dynamic gmin stepping. A point that needs
it costs about 900 Newton iterations, against 20 to 55 for a point that
converges from the one before, and each iteration evaluates about 1200
PSP devices, 10 ms on one thread alone. The figures below are from runs
of single decks on one thread, at most four at a time on the 8-core
machine, at tt, sample 1 (the array's deck at each corner).

- Each point of the DNL sweep turned one group off and the next one on, so
  two drivers' level shifters flipped at once. The sweep now turns the
  groups on one after another (point k + 1 has groups 0 to k on), so each
  point flips one driver, and a group's current is the step from the point
  before. 58 s and 5867 iterations became 32 s and 3794, and the twelve
  group currents agree within 0.006 nA.
- The trim sweep counted in binary, with up to four bits flipping at
  once. It now visits the codes in gray order, one bit a point: 125 s with
  16 gmin steppings became 81 s with 9, and the sixteen currents agree
  within 0.02 pA.
- The array's own DC deck ramped its supply from zero in 21 points, which
  took 229 s alone at slow (656 to 681 s in the clean-clone run). With the
  configuration's pivot ratio of 0.1 a direct operating point at full
  supply converges in 20 to 30 s at every corner. Its currents equal the
  ramp's at tt and fast, and lie 1e-4 lower at slow, all by one factor,
  which no DNL sees.

Tried on the same DNL deck and not kept: a quasi-static transient through
the 13 points (still running after 106 s of CPU), four smaller input steps
to each flip (108 s), a DC iteration limit of 100, 300 or 1000 (57 s, 81 s,
and still running after 100 s), 5 or 10 fixed gmin steps, source stepping alone and ngspice's
transient operating point alone (the last three failed). On the trip bench
a clock from a smooth source without breakpoints saved 8% (229 s to
211 s), because the time steps gather in the 25 ns after each clock edge,
where the logic's boundary cells and the drivers switch; it was not kept.

With these three changes and the project's rows ordered so that their
longest runs start first, the clean-clone run of commit 093ba72 took 29.1
minutes on 8 cores (1743 s), both configurations SIGNOFF PASS: the whole
circuit's rows took 1446 s against 1923 s, its DNL runs 16 to 169 s
against 49 to 242 s, and the array's DC runs 55 to 179 s against 58 to
681 s. Its figures equal those of note 47's run to the third digit, except
the model error at slow, 0.0254 LSB against 0.0257.

51. The delivered top level held the co-simulated logic
=======================================================

Subckt welstep, which xschem/welstep.sym places, held welstep_logic, a
d_cosim instance of the model welstep_gates between an adc_bridge and a
dac_bridge, with a few kit cells at its edges. No delivered file defines
welstep_gates, so a deck that includes spice/welstep.spice as an integrator
does stopped at tt before any analysis ("unable to find definition of
model welstep_gates"). The synthesised welstep_ctrl on kit cells sat only in
welstep_transistor_logic, with the same pins. The co-simulation top level
that the benches use had been made the deliverable, and every bench that
placed it defined welstep_gates in its own deck, so none saw the fault.

The row top_level_ctrl was added first. Its deck includes
spice/welstep.spice with only the leaf netlists, the welstep_ctrl netlist
and the kit's cells beside it, places welstep in the symbol's pin order
with RST_N low, and counts welstep_ctrl's registers off their reset level,
read by name through the instance x1.xctrl. On the old top level it stopped
at tt with the message above.

Subckt welstep now holds welstep_ctrl on kit cells, and the co-simulation
top level is the bench view welstep_cosim in benches/welstep_cosim.spice,
which the whole-circuit benches include after spice/welstep.spice. The
TEST-drop bench places welstep in place of welstep_transistor_logic, the
same netlist under its new name. With the fix the row reads 0 at tt in
`signoff sim` (42 s), and a deck outside signoff that includes exactly the
files that datasheet section 1 lists solved its operating point with 0
registers off reset.

A planted fault that put welstep_logic back in subckt welstep was not
counted as caught in the clean-clone run of commit b3706c3: the deck
stopped with "unknown subckt", and signoff's faults check takes a run that
gives no value as an error, not as a failed row. An operating point alone
does not decide the state of a flip-flop whose clear is released, so it
was not relied on to show a reset that fails to reach the logic. The
deck now runs 80 ns with RST_N low, START and every code bit high, a CLK
edge at 20 ns and a LOAD pulse from 40 to 60 ns, and the planted fault
top_level_reset_tied ties welstep_ctrl's reset input to VDDL inside
subckt welstep. On a patched copy the row read 2 registers set at tt, with
257 uA on IOUT, and 0 without it (50 s of analysis at tt, against 11 s
for the operating point alone). In the clean-clone run of commit d575c92
the row read 0 at tt, slow and fast, and the fault 2 at each.

52. CODE changed as LOAD falls was caught half-way
==================================================

The datasheet gave no hold time of CODE and RANGE after LOAD falls. On the
whole circuit with welstep_ctrl on the kit's cells, a change of every CODE
bit from 170 to 85 and of RANGE to low, centred on LOAD's falling edge,
left code 117 latched at tt and slow and code 85 at fast, each with the
1 uA range, because the change reached some latches before le closed them. A
change 0.8 ns or more after LOAD fell left code 170 and the 125 nA range
at every corner (benches/timing/load_hold.spice, `make timing`). The fix
is the hold time of 2 ns in datasheet section 3.3; the logic is unchanged.
The deck's operating point at the slow corner was still gmin stepping after
14 minutes until it took signoff's shunt and solver options.

53. Range change back slower than its row at a crossing
=======================================================

The change back to the 1 uA range at code 255 takes 4508 ns at the fast
corner with the extracted array, and 5288 ns at the crossing of ff
devices, 85 C, 3.6 V and 1.32 V with worst-case resistors and capacitors,
against its 5000 ns row. VBP settles through its 20 kOhm filter into about
18 pF of unit gates (note 38), and the worst-case passives lengthen that
time constant. On the schematic the same change takes 5218 ns at fast and
6098 ns at the crossing. No fix has been tried yet, and the case stands in
signoff/pending as range_change_crossing.
