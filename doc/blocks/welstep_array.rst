=============
welstep_array
=============

1. Design
=========

welstep_array holds the 255 cascoded unit sources of the DAC in twelve groups,
B0 to B4 (1, 2, 4, 8 and 16 units) and the segments T1 to T7 (32 units each).
It is drawn in Magic by layout/welstep_array.tcl from the kit's sg13_hv_pmos
generator, and `make layout` writes it to build/layout. Each unit is the
source device (1.5 um by 6 um) beside its cascode (1 um by 2 um), as in
xschem/welstep_unit.sch.

The units are placed on a grid of 17 columns by 15 rows, at a pitch of
10.6 um by 2.7 um, inside a ring of 68 dummies. Every group is made of pairs
of units placed point-symmetric about the centre of the grid, where the
single B0 unit sits, so the centroid of every group is the centre of the
array and a linear gradient cancels in each group. The pairs are sorted by
their distance from the centre and dealt to the groups at evenly spaced
ranks. Each group therefore spans the whole radius, and the mean distance of
the seven segments from the centre lies between 47.1 um and 47.9 um. The
placement is shown below (doc/welstep_array.png, written by
`make layout-picture`).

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
         the array, and the VBP and VBC spines left of the dummies
Metal4   Twelve group tracks over the source gates of each column
Metal5   A 2 um VDDA strap along every row, joined by a 5 um bar at
         each side
=======  ============================================================

Each group track runs from its bus only up to the last unit of its group in
that column. The VDDA straps carry the full 255 uA at every code, because the
current is steered and never switched off. No Metal5 shape is wider than
30 um, so no slits are needed.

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

4. Characteristics
==================

The figures below are from `signoff run signoff/welstep_array.toml`. The
array row simulates the extraction with wire resistance and capacitance. Its
bench, benches/array_dc.spice, biases the array from a cascoded diode of ten
unit stacks and a cascode bias built as in welstep_ref, fed by a bench sink of
10 uA. It holds the twelve group drains at 1.0 V, and the DNL of every code is
built from the twelve group currents. Each corner runs 2 fixed-seed mismatch
samples, and the worst sample is given. The row is there for the drop along
the straps, which is systematic, and the dnl row of the whole circuit runs 8
samples on the same layout.

==========================  ========  ================  ================  ================
Figure                      Limit     tt                slow              fast
==========================  ========  ================  ================  ================
DNL (LSB)                   0.6       0.074             0.079             0.070
Full-scale current (uA)               254.90 to 255.27  254.84 to 255.26  254.95 to 255.28
==========================  ========  ================  ================  ================

An earlier clean-clone run of the same configuration with 8 samples at each
corner, before the substrate ring was drawn, gave a worst DNL of 0.084, 0.089
and 0.081 LSB at tt, slow and fast, and full-scale currents from 254.42 to
255.28 uA.

The layout is clean in the kit's KLayout rules, and LVS matches 646 devices
and 16 ports. The array measures 12328 um2 over its bounding box, which
includes the thick-oxide marker around the substrate ring, and the
extraction holds 3006 fF of wiring capacitance and 12169 resistors. The
wiring capacitance of each group node in the capacitance-only extraction,
which the whole-circuit benches simulate, is given in the following table.

=========  =========  =========  =========  =========  =========  =========
Node       g0         g1         g2         g3         g4         g5 to g11
=========  =========  =========  =========  =========  =========  =========
C (fF)     35         51         62         111        211        237 to 365
=========  =========  =========  =========  =========  =========  =========

VBP carries 1103 fF and VBC 785 fF of wiring. Of all the wiring capacitance,
47 fF is to the substrate and therefore to vss, 36 fF of it on the group
nodes.
