.. ------------------------------------------------------------------
.. layout.rst   layout of the mavote cells
.. ------------------------------------------------------------------

===================
mavote cell layouts
===================

1 Drawing method
================

The transistor placement of each cell is written in layout/CELL.tcl as
strips of diffusion on columns 0.48 um apart, and
``tclsh mavote.tcl draw CELL`` turns the placement into mag/CELL.mag. The drawing script (scripts/draw_cell.tcl,
with the geometry in scripts/layout/plan.tcl) paints the rails, taps,
NWell, diffusion, gates and contacts, and routes every net. The
committed .mag is the script's output, and a test holds the two equal.

Contacts sit on odd columns and gates on even ones. Each column carries
one vertical Metal1 lane, and each net that reaches two or more columns
runs on one horizontal track. The tracks lie at y = 0.52 um to 3.04 um,
0.42 um apart, on Metal2, or on Metal3 with a stacked Via1 and Via2 at
each column. The track of each net is found by a depth-first search that
keeps 0.18 um between the Metal1 of two nets in one column and a free
column between two nets on one track.

2 Vertical plan
===============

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

mav_cbff_1 is 43 columns wide, 20.64 um by 3.78 um (78.02 um2, signoff
run of the drawn cell), against 13.92 um for sg13g2_dfrbp_1. M9 is drawn
as two 0.50 um fingers. The contact of node A between M16 and M20 is cut
only over its lowest 0.30 um, so that the D contact above it can reach
the D track.

The columns are listed below from the left. C is a contact, G a gate,
and N1 and N2 are shared diffusion without a contact.

=======  =========================================  ============================================
Columns  n row                                      p row
=======  =========================================  ============================================
1-13     C RB, G SB (M6), C Y, G DB (M8), C Z,      5-13: C SB, G CLK (M0), C VDD, G CLK (M1),
         G CLK (M9a), C VSS, G CLK (M9b), C Z,      C RB, G SB (M3), C VDD, G RB (M2), C SB
         G D (M7), C X, G RB (M5), C SB
15-17    C X, G CBG (M4), C Y
19-37    C DB, G D (MI0N), C VSS, G SB (M13), N1,   19-21: C DB, G D (MI0P), C VDD
         G DB (M12), C CBG, G D (M16), C A,         23-27: C DB, G SB (M15), C CBG, G RB (M11),
         G D (M20), N2, G CLK (M19), C QN,          C D
         G QI (M23), C A, G RB (M21), C VSS,        31-37: C SB, G QI (M22), C QN, G RB (M18),
         G QN (MI1N), C QI                          C VDD, G QN (MI1P), C QI
39-41    C VSS, G QN (MI2N), C Q                    C VDD, G QN (MI2P), C Q
=======  =========================================  ============================================

The nets take the tracks below (plan::build on layout/mav_cbff_1.tcl).

=====  =======  =========
Net    Layer    y (um)
=====  =======  =========
A      Metal2   0.52
X      Metal2   0.52
Z      Metal2   0.52
Y      Metal3   0.52
DB     Metal2   0.94
QI     Metal2   0.94
D      Metal2   1.36
CBG    Metal2   1.78
QN     Metal2   1.78
RB     Metal2   2.20
SB     Metal2   2.62
CLK    Metal2   3.04
=====  =======  =========

The pins D, CLK and Q are labelled on Metal1 over a point of the
0.48 um by 0.42 um pin grid. The LEF that Magic writes lists the whole
net of each pin and every other metal as an obstruction, so Metal2 and
Metal3 over most of the cell are blocked to a router.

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

mav_cbff_1 must be redrawn at no more than 30 sites, wired on GatPoly and
Metal1, with at least 75% of the inner Metal2 tracks free (pending rows
mavote:spec:width_mav_cbff_1 and plan:layout:density). The redraw is
not drawn yet. Test cells painted in Magic with the kit's magicrc and
read against the kit's rule deck gave the vertical plan below, which
holds for any placement.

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

layout/study/mav_cbff_1.cols is a placement of 54 columns (30 sites)
with no p device in the first or last two columns, and
layout/study/mav_cbff_1.routes its routes, written by these commands, with P for the placement (CaDiCaL on this
machine, under 15 minutes in all):

.. code-block:: none

   route.py solve P --tracks 16 --margin 2 --solver cadical --out a.json
   route.py improve P a.json --sweep 10 --solver cadical --out b.json
   route.py improve P b.json --sweep 26 --solver cadical --out c.json
   route.py solve P --first 26 --last 50 --tracks 7 --pins CLK --around c.json \
       --solver cadical --out layout/study/mav_cbff_1.routes

The improving steps took the closed tracks from 15 to 11, and the last
step reroutes columns 26 to 50 so that CLK, which was all GatPoly, gets
a Metal1 landing on a track, at the cost of two tracks. The routes were
painted in Magic through draw_cell.tcl in a copy of the project and
checked there with ``signoff run --only drc,lvs,pex,lef,abutment,original``
and ``tclsh mavote.tcl tracks``.

==========================  ==========================================
Figure                      Routed study cell
==========================  ==========================================
Width                       30 sites, 14.40 um (54.43 um2)
Magic DRC                   no errors
signoff drc, lvs, pex, lef  pass
signoff abutment, original  pass
Metal2 tracks free          21 of 34 (62%), against at least 75%
Metal3 in the LEF           none, 7 of 7 tracks free
Jumpers                     9, closing tracks 1, 4 to 6, 15 to 19,
                            22 and 25 to 27
==========================  ==========================================

An earlier placement with p devices in the first and last columns failed
the abutment check (pSD.b), because the pSD that Magic grows around a
p device near a side is stepped against a neighbour's pSD band. In this
model the sense amplifier with its precharge devices needs at least two
jumpers, and every routing of the cell found with this model closed 10
tracks or more, so the free-track figure is not met. The study cell has not been
characterised, and the committed mav_cbff_1 is still the 43-column
drawing of Section 3.
