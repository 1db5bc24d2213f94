=============
welstep_array
=============

1. Design
=========

welstep_array holds the 255 cascoded unit sources of the DAC in twelve groups,
B0 to B4 (1, 2, 4, 8 and 16 units) and the segments T1 to T7 (32 units each).
It is drawn in Magic by layout/welstep_array.tcl from the kit's sg13_hv_pmos
generator, and `make layout` writes it to build/layout. Each unit is the
source device (3 um by 6 um) beside its cascode (2 um by 2 um), as in
xschem/welstep_unit.sch. The four sizes are set once at the top of the
layout script, and the pitches and the offsets of the wiring follow from
them.

The units are placed on a grid of 17 columns by 15 rows, at a pitch of
10.6 um by 4.1 um, inside a ring of 68 dummies. Every group is made of pairs
of units placed point-symmetric about the centre of the grid, where the
single B0 unit sits, so the centroid of every group is the centre of the
array and a linear gradient cancels in each group. The placement is worked
out by scripts/placement.tcl, which the layout script sources. The pairs are
ranked by their distance from the centre in units of the grid's width and
height, and dealt to the groups at evenly spaced ranks, so each group spans
the whole radius along both axes. Pairs are then traded between groups
while a trade evens out the groups' shares of x², y² and xy, because the
ranking alone leaves a saddle gradient uncancelled. The drawn array is
shown below (doc/welstep_array.png, written by `make layout-picture`).

.. image:: ../welstep_array.png

A dummy is the same pair of devices with both gates, the drain and the source
on VDDA. Each unit has a thick-oxide n-well tie beside its source, and the
ties of a column abut into one strip. This keeps every p+ diffusion within a
few micrometres of a tie and leaves no gap in the thick-oxide marker between
rows.

A p+ substrate ring surrounds the n-well, 0.7 um from it. The ring is 0.5 um
wide, contacted along every side and covered in Metal1, and ties the
substrate to the port vss. It is drawn in thick oxide like the well ties, so
one thick-oxide marker covers the array and the ring.

2. Wiring
=========

The wiring uses the layers in the following table.

=======  ============================================================
Layer    Use
=======  ============================================================
Metal1   Device contacts, source to cascode, ties, dummy connections,
         the substrate ring
Metal2   One VBP and one VBC strap along each row of units
Metal3   Drain stubs to the group tracks, the twelve group buses below
         the array with a VDDA line between each two, and the VBP and
         VBC spines left of the dummies
Metal4   In every column, the twelve group tracks with a VDDA shield
         between each two, and a VDDA strip that joins the supply pads
Metal5   A 2.5 um VDDA strap along every row, joined by a 5 um bar at
         each side
=======  ============================================================

Every group has a track in every column, and each track runs from its bus
to the top row of dummies, so every row of units has the same metal over
it. A shield track between each two neighbouring group tracks reaches the
Metal5 strap of every row and the VDDA lines between the buses. The supply
strip of the next column lies between T7 and the next B0. Every via from
Via2 to Via4 has two cuts, in the supply stack of each unit, at the bias
spines, on the drain stubs and at the buses, and the Via1 of the device
generator has four or more. The one exception is the single cuts from the
shield tracks to the bus shields, which carry no current and are many in
parallel on each line. The VDDA
straps carry the full 255 uA at every code, because the current is steered
and never switched off. No Metal5 shape is wider than 30 um, so no slits are
needed.

3. Ports
========

The ports are listed in the following table in the order of the subcircuit.
Every port is labelled on metal in the top cell.

==========  =======  ==================================================
Port        Layer    Function
==========  =======  ==================================================
g0 to g4    Metal3   Drains of B0 to B4, at the lower left of each bus
g5 to g11   Metal3   Drains of T1 to T7
vbp         Metal3   Gate bias of the unit sources
vbc         Metal3   Gate bias of the cascodes
vdda        Metal5   Supply, sources and n-well, at the left bar
vss         Metal1   Substrate ring, at its lower left corner
==========  =======  ==================================================

No device connects to vss, and the port carries only the capacitance of the
wiring to the substrate. It must be tied to the ground of the level above.

4. Placement
============

tests/placement.test reads the placement from the layout script itself and
checks it against the limits in the following table. A gradient of 1% gives
each unit 1 + 0.01 f(u, v), where u and v are its distances from the centre
over those of the outermost unit along x and y. The bowl is u² + v².

===========================  ==================================
Check                        Limit
===========================  ==================================
Centroid of every group      1 nm from the centre
DNL and INL, linear          1e-4 LSB along x and along y
DNL and INL, bowl            0.02 LSB along x, along y and round
===========================  ==================================

The centroid limit admits rounding only, since the smallest trade of two
units between segments moves both centroids by 0.13 um. The test also
applies a patch to a copy of the layout script that trades a T1 unit with a
T2 unit, and expects both centroids to be 2.41 um off. Its figures for the
drawn array, for the ranking alone and for the earlier placement, which
ranked the units by their distance in micrometres, are given in the
following table in LSB.

================  ===============  ===============  ===============  ===============
Placement         Bowl along x     Bowl along y     Round bowl       Saddle xy
                  DNL / INL        DNL / INL        DNL / INL        DNL / INL
================  ===============  ===============  ===============  ===============
Drawn             0.0097 / 0.0093  0.0056 / 0.0050  0.0147 / 0.0139  0.0054 / 0.0043
Ranking alone     0.0299 / 0.0370  0.0283 / 0.0329  0.0180 / 0.0130  0.0925 / 0.0668
Earlier           0.0153 / 0.0125  0.0644 / 0.0716  0.0489 / 0.0626  0.0589 / 0.0618
================  ===============  ===============  ===============  ===============

Every group's centroid lies within 2e-15 um of the centre, and a linear
gradient along either axis gives no DNL to four places.

5. Characteristics
==================

The figures below are from `signoff run signoff/welstep_array.toml`. The
array row simulates the extraction with wire resistance and capacitance. Its
bench, benches/array_dc.spice, biases the array from a cascoded diode of ten
unit stacks and the 1 uA range's cascode bias built as in welstep_ref, fed
by a bench sink of 10 uA. It holds the twelve group drains at 1.0 V, and
the DNL of every code is built from the twelve group currents. Each corner
runs 2 fixed-seed mismatch samples, and the worst sample is given. The row
is there for the drop along the straps, which is systematic, and the dnl
row of the whole circuit runs 8 samples on the same layout.

==========================  ========  ================  ================  ================
Figure                      Limit     tt                slow              fast
==========================  ========  ================  ================  ================
DNL (LSB)                   0.6       0.051             0.056             0.048
Full-scale current (uA)               254.63 to 255.16  254.58 to 255.16  254.70 to 255.18
==========================  ========  ================  ================  ================

The layout is clean in the kit's KLayout rules, and LVS matches 646 devices
and 16 ports. The array measures 215.4 um by 88.6 um, 19070 um2 over its
bounding box, which includes the thick-oxide marker around the substrate
ring. The extraction holds 10128 fF of wiring capacitance, and its
resistive form 87956 resistors. At the slow corner the operating point of
the resistive extraction needs source stepping after gmin stepping fails,
so each run there takes about 240 s of CPU time against 40 to 46 s at tt
and fast. The wiring capacitance of each group node in the
capacitance-only extraction, which the whole-circuit benches simulate, is
given in the following table.

=============  =====  =====  =====  =====  =====  ===========
Node           g0     g1     g2     g3     g4     g5 to g11
=============  =====  =====  =====  =====  =====  ===========
C total (fF)   550    637    650    667    690    639 to 761
C to VDDA      532    619    631    644    661    611 to 730
=============  =====  =====  =====  =====  =====  ===========

Neighbouring group nodes couple 0.6 to 2.1 fF, and neighbouring segments
1.2 to 2.1 fF, against 132 to 151 fF between the unshielded segment tracks
of the earlier layout. The full-height tracks and their shields put about
twice the earlier capacitance on the segment nodes (237 to 365 fF), which
the glitch and settling rows see. VBP carries 1444 fF and VBC 939 fF of
wiring.
