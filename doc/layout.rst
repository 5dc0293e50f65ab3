.. ------------------------------------------------------------------
.. layout.rst   floorplan of the mavote cells
.. ------------------------------------------------------------------

=======================
mavote cell floorplans
=======================

1 Status
========

No cell has been drawn yet. This section holds the floorplan chosen for
mav_cbff_1, so that its drawing script can be written directly from it.
Nothing below has been through Magic's DRC, the kit's KLayout deck or
LVS.

2 Vertical plan
===============

The values below follow from the template and the kit's rules as Magic's
DRC tech file states them (NW.c and NW.d 0.31 um, pSD.i and pSD.j 0.30 um,
Cnt.e 0.14 um, Gat.d 0.07 um).

=====================  ==================  ====================================
Item                   y (um)              Reason
=====================  ==================  ====================================
VSS rail, ptap         -0.22 to 0.22       template
n devices              from 0.45 upwards   nFET to ptap 0.30 um, widest 0.74 um
gap, poly contacts     1.23 to 1.92        n-gate contacts low, p-gate high
p devices              from 2.06 upwards   NWell at 1.75 plus NW.c, so that
                                           Magic's pSD grows to 1.76
VDD rail, ntap         3.56 to 4.00        template
=====================  ==================  ====================================

Every p device is bottom-aligned at 2.06 um. Magic grows pSD 0.30 um
around a pFET, so the lower pSD edge lands on the template's 1.76 um.

3 Columns and routing
=====================

Contacts and gates sit on columns 0.48 um apart, so the cell width is a
whole number of sites and each column can carry a Metal2 riser
(0.20 um wide, 0.21 um apart). An n-gate takes its poly contact at
y = 1.31 um and a p-gate at y = 1.84 um, so an n-gate and a p-gate of
different nets can share a column. Each terminal is lifted by Via1 to a
Metal2 riser on its column, and each net that spans columns runs on one
Metal3 track. Two risers on one column must not overlap in y, which
decides the track of each net. The cell blocks Metal2 and Metal3 over its
area in the LEF.

The columns below are listed left to right. C is a diffusion contact,
G a gate, a dash an empty place, and N1, N2 and Z in brackets are shared
diffusion without a contact.

=====  =====================================================  ==================================================
Part   n row                                                  p row
=====  =====================================================  ==================================================
sense  C SB, G RB (M5), C X, G D (M7), C Z, G CLK (M9a),      C SB, G RB (M2), C VDD, G SB (M3), C RB,
       C VSS, G CLK (M9b), C Z, G DB (M8), C Y, G SB (M6),    G CLK (M1), C VDD, G CLK (M0), C SB, -,
       C RB                                                   C DB, G SB (M15), C CBG
bridge C X, G CBG (M4), C Y                                   -
logic  C DB, G D (I0), C VSS, G SB (M13), (N1), G DB (M12),   C DB, G D (I0), C VDD, -, C D, G RB (M11), C CBG,
       C CBG, G D (M16), C A, G D (M20), (N2), G CLK (M19),   -, -, -, -, -,
       C QN, G QI (M23), C A, G RB (M21), C VSS, G QN (I1),   C SB, G QI (M22), C QN, G RB (M18), C VDD,
       C QI                                                   G QN (I1), C QI
output C VSS, G QN (I2), C Q                                  C VDD, G QN (I2), C Q
=====  =====================================================  ==================================================

M9 is drawn as two parallel 0.50 um fingers, because the n row holds at
most 0.74 um under the gap. The plan gives about 40 columns, 19.2 um by
3.78 um, against 13.92 um for sg13g2_dfrbp_1. The width is a first
estimate and has not been drawn.
