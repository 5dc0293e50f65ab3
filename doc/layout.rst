.. ------------------------------------------------------------------
.. layout.rst   layout of the mavote cells
.. ------------------------------------------------------------------

===================
mavote cell layouts
===================

1 Drawing method
================

mav_cbff_1 is drawn from a column placement (layout/mav_cbff_1.cols)
and its routes (layout/mav_cbff_1.routes), which scripts/layout/route.py
found as described in Section 5.1. ``tclsh mavote.tcl draw CELL`` runs
scripts/draw_cell.tcl in Magic, which takes the shapes and pin landings
from ``route.py shapes`` and paints them. A cell given instead as a
column plan in layout/CELL.tcl is drawn by scripts/layout/plan.tcl, the
method of the earlier 43-column drawing (Section 3.1), which no library
cell uses now. The committed .mag is the script's output, and a test
holds the two equal.

2 Vertical plan of the column plans
==================================

The rows and rails take the following y values. The n row starts at
0.48 um because Magic's rule set keeps an nFET 0.33 um from the
substrate tap.

=====================  =================  ==========================================
Item                   y (um)             Reason
=====================  =================  ==========================================
VSS rail, p+ tap       -0.22 to 0.22      template
n devices              from 0.48 upwards  nFET to tap 0.33 um
n-gate poly contact    1.34 (centre)      only where an n gate and a different p gate share a column
p-gate poly contact    1.84 (centre)      every other gate column
p devices              from 2.06 upwards  NWell at 1.75 plus NW.c
VDD rail, n+ tap       3.56 to 4.00       template
NWell                  1.75 to 4.17       template, 0.24 um past each side
=====================  =================  ==========================================

An n gate under a p gate of another net takes the low poly contact, so
its device is at most 0.64 um wide. No p device sits on the first or
last two columns, so that the pSD that Magic grows around the p devices
stays clear of a neighbour's pSD.

3 mav_cbff_1
============

mav_cbff_1 is 54 columns, 30 sites, 14.40 um by 3.78 um (54.43 um2), the
size of the kit's sg13g2_dfrbp_1 plus one site. Columns are 0.255 um
apart (0.285 um beside the 0.15 um gate of M4), and contacted gates sit
0.51 um apart. No p device sits in the first or last two columns. The
wiring is GatPoly and Metal1, with nine vertical Metal2 jumpers and no
Metal3. The pins D, CLK and Q each have a Metal1 landing of 0.29 um by
0.21 um that a Metal2 track crosses. ``tclsh mavote.tcl tracks`` counts
21 of the 34 inner Metal2 tracks free (62%), against 33 of 33 for
sg13g2_dfrbp_1.

The placement is listed below from the left, as in layout/mav_cbff_1.cols.
C is a contact, G a gate, X a spare column, and N1 and N2 are shared
diffusion with no contact.

=======  ===============================================  ==============================================
Columns  n row                                            p row
=======  ===============================================  ==============================================
0-6      C SB, G RB (M5), C X, G CBG (M4), C Y,           2-6: C SB, G RB (M2), C VDD, G SB (M3), C RB
         G SB (M6), C RB
7-17     X, X, C Y, G DB (M8), C Z, G CLK (M9a), C VSS,   11-15: C SB, G CLK (M0), C VDD, G CLK (M1),
         G CLK (M9b), C Z, G D (M7), C X                  C RB
18-27    five X, C DB, X, G D (MI0N), X, C VSS            23-27: C VDD, G D (MI0P), C DB
28-38    X, X, G SB (M13), N1, G DB (M12), C CBG, X,      30-33: G SB (M15), C CBG, G RB (M11), C D;
         G D (M16), C A, G D (M20), N2                    38: C VDD
39-53    X, G CLK (M19), C QN, G QI (M23), C A, X,        40-52: G RB (M18), C QN, G QI (M22), C SB,
         G RB (M21), C VSS, G QN (MI1N), C QI, X,         C VDD (46), G QN (MI1P), C QI, C VDD (50),
         C VSS, G QN (MI2N), C Q, X                       G QN (MI2P), C Q
=======  ===============================================  ==============================================

3.1 Earlier drawing
-------------------

Before the redraw, mav_cbff_1 was 43 columns of 0.48 um (20.64 um,
78.02 um2), with every net on a horizontal Metal2 or Metal3 track, and
left 3 of its 49 inner Metal2 tracks free. Its plan is kept as a test
case of plan.tcl (tests/cases/plan_mav_cbff_1.tcl).

4 Deviations from the template
==============================

Magic has no paint type for a pSD rectangle, so the pSD of a drawn cell
is what Magic's GDS output grows around the p devices and the p+ tap.
Its top edge, its side bands and its overhang past the sides differ from
the kit's, and the template test of mav_cbff_1 is a listed miss for that
reason. signoff's abutment check, which places the cell next to itself
and to kit cells in every flip, passes on the same GDS.

5 Redraw at the kit's density
=============================

mav_cbff_1 had to be redrawn at no more than 30 sites, wired on GatPoly
and Metal1, with at least 75% of the inner Metal2 tracks free. The width
is met and the free tracks are not (pending row plan:layout:density).
Test cells painted in Magic with the kit's magicrc and read against the
kit's rule deck gave the vertical plan below, which holds for any
placement.

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - Item
     - Value (um)
     - Set by
   * - n gate diffusion, bottom
     - 0.48
     - nFET to substrate tap (pSD.j)
   * - p gate diffusion, top
     - 3.23
     - poly endcap 0.18 and Gat.d 0.07 to the n tap at 3.48
   * - contacted gate pitch
     - 0.51
     - Gat.a, twice Cnt.f, Cnt.a
   * - uncontacted gate pitch
     - 0.31
     - Gat.a, Gat.b
   * - contact pitch across a 0.15 um gate
     - 0.57
     - Gat.d from the contacts' Activ
   * - Metal1 channel lanes
     - 0.97, 1.31, 1.675, 2.04, 2.38, 2.72
     - contact Metal1 of 0.26 by 0.16 at the row edges, M1.b
   * - pin landing
     - 0.66 by 0.21
     - every site offset over the 0.42 um Metal2 pitch

Only the lane at 1.675 um takes a Via1 pad with other nets on both
neighbouring lanes. A poly contact pad alone is below M1.d, so every pad
joins a lane or is grown.

The devices alone take 10.32 um (22 sites) when the gates of one net
share a poly line. The wiring is the open problem. A channel model with
one Metal1 lane for each net needs seven to nine lanes where the bridge
devices sit, against six. With gate-only nets leaving the sense
amplifier as a staircase of poly runs under the lanes, the sense
amplifier alone (M4 to M9, 4.65 um) was painted clean in Magic's DRC with
one Metal2 jumper. The bridge, slave and output devices have no routing
yet that fits six lanes, and the best placement modelled still needs
about six jumpers and seven lane conflicts. The estimated width of the
whole cell is about 29 sites.

GatPoly can also run horizontally in the channel, under the Metal1
lanes, on five tracks at 1.255, 1.565, 1.875, 2.185 and 2.495 um (the
0.31 um poly pitch). A track is usable over a column only where it keeps
Gat.d to the Activ of that column and its neighbours, so the lowest needs
n devices of 0.64 um or less and the highest p devices of 0.60 um or
less. A grid router over the six lanes, the five poly tracks and the
contact rows left conflicts in every placement tried at 30 sites, in
three places: the precharge devices over the sense amplifier, the
entry of the data inverter and bridge, and the slave latch. Jumpers
must also sit on the 0.42 um grid of the Metal2 tracks, because an
off-grid jumper closes two tracks, and seven off-grid jumpers would
leave 59% of the tracks free.


5.1 Exact routing of the channel model
--------------------------------------

scripts/layout/route.py routes a column placement exactly. Its grid has
Metal1 on the six lanes and the two contact levels, GatPoly on the gate
lines and on horizontal runs at every level that clears the Activ, poly
contacts in any column, and vertical Metal2 jumpers with a Via1 pad at
each end. A Via1 pad on a contact is set towards the rail, so that it
leaves the next lane free. The spacing rules are kept as pairs of grid
nodes that two nets may not hold together (``route.py clash`` prints
the verdict for two nodes). Some pairs are barred for one net too,
because the two shapes would stand apart without joining (two Via1 pads,
two Metal2 columns, two poly contacts in neighbouring columns, a Via1
pad beside its own lane in the next column). A gate line whose n and p
gates are one net is reserved whole. A window of columns is written as
a SAT problem, one flow for each sink of each net, and solved by
yices-sat or CaDiCaL. The number of Metal2 tracks (0.42 um pitch) that
the jumpers may close is a bound of the problem, a track being closed by
a jumper whose centre is nearer than 0.41 um. ``route.py improve``
routes windows again with everything outside kept, one track fewer each
time, and ``route.py shapes`` gives the shapes and pin landings that
Magic paints.

layout/mav_cbff_1.cols is the placement of Section 3, and
layout/mav_cbff_1.routes its routes, written by these commands, with P for the placement (CaDiCaL on this
machine, under 15 minutes in all):

.. code-block:: none

   route.py solve P --tracks 16 --margin 2 --solver cadical --out a.json
   route.py improve P a.json --sweep 10 --solver cadical --out b.json
   route.py improve P b.json --sweep 26 --solver cadical --out c.json
   route.py solve P --first 26 --last 50 --tracks 7 --pins CLK --around c.json \
       --solver cadical --out layout/mav_cbff_1.routes

The improving steps took the closed tracks from 15 to 11, and the last
step reroutes columns 26 to 50 so that CLK, which was all GatPoly, gets
a Metal1 landing on a track, at the cost of two tracks. The cell drawn
from them passes every check of the signoff run in ``bash .ci/run`` of
commit 99770f2, and the free tracks below are ``tclsh mavote.tcl
tracks`` on its committed LEF.

==========================  ==========================================
Figure                      mav_cbff_1
==========================  ==========================================
Width                       30 sites, 14.40 um (54.43 um2)
Magic DRC                   no errors
signoff drc, lvs, pex, lef  pass
signoff abutment, faults    pass
Metal2 tracks free          21 of 34 (62%), against at least 75%
Metal3 in the LEF           none, 7 of 7 tracks free
Jumpers                     9, closing tracks 1, 4 to 6, 15 to 19,
                            22 and 25 to 27
==========================  ==========================================

Two routings close fewer tracks, and neither is the committed drawing.
A single solve of the same placement with the pin landings asked for
(``route.py solve P --tracks 10 --margin 2 --pins CLK,D,Q --solver
cadical``, about 250 s) closes 10 tracks with seven jumpers (71% free).
Moving the spare column that follows ``c A SB`` to follow ``c RB RB``
sets the CBG and D jumper columns on the track grid, and the same
command with ``--tracks 9`` (about 75 s) then closes 8 tracks with six
jumpers, 26 of 34 free (76%). No routing below 8 was found. Both
drawings pass signoff's drc, lvs, lef and abutment checks, but the
extracted cell of each stops the characteriser at both CI corners: the
hold probe for falling data at a clock slew of 0.516 ns leaves Q at
0.62 to 0.64 V (typ) and 0.51 to 0.54 V (slow), the weakness of the
datasheet, Section 2. The 76% figure waits for that fix.

An earlier placement with p devices in the first and last columns failed
the abutment check (pSD.b), because the pSD that Magic grows around a
p device near a side is stepped against a neighbour's pSD band. In this
model the sense amplifier with its precharge devices needs at least two
jumpers, and every routing of the cell found with this model closed 10
tracks or more, so the free-track figure is not met.
