..
   ------------------------------------------------------------------
   datasheet.rst   mavote cells beside the kit's flip-flop
   ------------------------------------------------------------------

================
mavote datasheet
================

1 mav_cbff_1 beside sg13g2_dfrbp_1
==================================

mav_cbff_1 is a positive-edge D flip-flop built on the single-ended
conditional-bridging sense-amplifier flip-flop (CBFF-S). It is 30 sites
wide (14.40 um by 3.78 um, 54.43 um2), against 29 sites (52.62 um2) for
sg13g2_dfrbp_1. Its device sizes are those of the first drawing. The
resize against the kit has not been done yet.

Both cells are measured on the netlists that ``signoff extract`` gives
from their layouts, in the environment of Section IV of "Low-Power
High-Speed Sense-Amplifier-Based Flip-Flops With Conditional Bridging".
D and CLK each pass two sg13g2_inv_1 from ideal sources. The last
inverter of D (VDD_D), the last inverter of CLK (VDD_CK) and the
flip-flop (VDD_INT) have supplies of their own, and Q drives four
sg13g2_inv_1. RESET_B of sg13g2_dfrbp_1 is tied to VDD_INT. Times are at
the flip-flop's pins, at 50% of the supply. Setup and hold are the data
arrival at which CQ grows by 10% over its settled value, and the least D
to Q is found in two sweeps of eight probes each around the setup time.
Hold is named by the data edge that follows the clock edge.

The figures below are those that ``signoff run signoff/mavote.toml``
printed in ``bash .ci/run`` of commit e737cf3 (rows cmp_FIGURE_CELL).

.. list-table:: Timing in ps
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - mav, typ
     - kit, typ
     - ratio
     - mav, slow
     - kit, slow
     - ratio
   * - CQ, Q rising
     - 147.6
     - 196.8
     - 0.75
     - 237.6
     - 311.0
     - 0.76
   * - CQ, Q falling
     - 266.5
     - 190.9
     - 1.40
     - 435.2
     - 308.7
     - 1.41
   * - setup, D rising
     - 1.3
     - 159.4
     -
     - 1.7
     - 272.2
     -
   * - setup, D falling
     - 38.8
     - 143.3
     -
     - 63.6
     - 236.3
     -
   * - hold, D rising
     - 129.6
     - -20.4
     -
     - 218.1
     - -19.7
     -
   * - hold, D falling
     - 107.6
     - -31.8
     -
     - 175.9
     - -43.2
     -
   * - least D to Q, D rising
     - 162.4
     - 373.3
     - 0.44
     - 261.5
     - 610.9
     - 0.43
   * - least D to Q, D falling
     - 330.4
     - 352.2
     - 0.94
     - 539.8
     - 574.1
     - 0.94

The power table gives the mean of VDD_D + VDD_CK + VDD_INT at 250 MHz
over ten cycles, in uW, with D changing halfway through the clock's low
phase or halfway through its high phase. The split over the three
supplies is in signoff's table.

.. list-table:: Power in uW
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Data
     - mav, typ
     - kit, typ
     - ratio
     - mav, slow
     - kit, slow
     - ratio
   * - 1111100000, D in CLK low
     - 9.87
     - 9.89
     - 1.00
     - 7.89
     - 7.93
     - 0.99
   * - 1111100000, D in CLK high
     - 10.45
     - 9.97
     - 1.05
     - 8.36
     - 8.00
     - 1.05
   * - 1010, D in CLK low
     - 16.33
     - 18.96
     - 0.86
     - 13.00
     - 15.24
     - 0.85
   * - 1010, D in CLK high
     - 19.02
     - 19.39
     - 0.98
     - 15.16
     - 15.59
     - 0.97
   * - all zero
     - 7.86
     - 7.59
     - 1.04
     - 6.28
     - 6.10
     - 1.03

Of the power of mav_cbff_1 with 1111100000 at typ, VDD_CK takes 3.43 uW
against 1.96 uW for the kit and VDD_D 0.32 uW against 0.15 uW, because
the pins load their drivers more. VDD_INT is 6.12 uW against 7.78 uW.

2 Sizing aims
=============

The sizing aims of the plan are reported here, met or not. They are no
pass marks. The pin capacitances are the committed Liberty's (largest
of rise and fall) against the kit's Liberty, and the other figures come
from the tables above.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Aim
     - typ
     - slow
     - Met
   * - worst CQ no slower than the kit's worst
     - 266.5 against 196.8 ps (1.35)
     - 435.2 against 311.0 ps (1.40)
     - no
   * - least D to Q on the worse data edge at most 0.75 of the kit's
     - 330.4 against 373.3 ps (0.89)
     - 539.8 against 610.9 ps (0.88)
     - no
   * - hold at most 50 ps on both data edges
     - 129.6 and 107.6 ps
     - 218.1 and 175.9 ps
     - no
   * - D capacitance at most three times the kit's
     - 11.57 against 1.68 fF (6.9)
     - 11.49 against 1.59 fF (7.2)
     - no
   * - CLK capacitance at most twice the kit's
     - 7.59 against 2.97 fF (2.6)
     - 7.41 against 2.79 fF (2.7)
     - no
   * - power at 1111100000 no more than the kit's
     - 1.00 (D in CLK low), 1.05 (D in CLK high)
     - 0.99 and 1.05
     - in CLK low only
   * - area at most 30 sites
     - 30 sites
     -
     - yes

The slow falling Q is set by the path through RB, M6, M8 and M9 and then
M18 into the output inverter, and the hold by the time the sense stage
takes to decide after the clock edge. The D pin drives the input pair,
the data inverter, M16 and M20 directly, and the CLK pin drives both
precharge devices, the foot M9 and M19, which sets both pin loads.

Past the hold limit the cell does not always settle. On the schematic
netlist at typ, D falling 52 to 58 ps after a 1 is sampled leaves QN
near 0.61 V and Q between 0.44 and 0.55 V 2 ns later, with CLK still
high. SB and RB have decided and CBG is high, but M20 turns off before
QN has fallen. The extracted netlist gives a pulse on Q instead (tests/
compare.test, compare-hold-violation-rail, a listed miss). Two routings
that close fewer Metal2 tracks (layout document, Section 5.1) move the
behaviour into the extracted cell: the characteriser's hold probe for
falling data at a clock slew of 0.516 ns leaves Q between the rails at
both CI corners, so neither is drawn. QN stays at the level of QI plus a
threshold, because the keeper M22 pulls it towards SB through a pmos,
and that level lies above the trip of I1, so M23 never turns on. A wider
MI1P (0.8 um) moves the trip above it at typ, but at slow one probe
still ends at 0.82 V. The fix must keep QN driven through such a late
data edge.

3 Critical charge
=================

The least charge of each storage node that flips Q is given in the
upset document, Section 2, for both cells at both CI corners. The
weakest node of mav_cbff_1 takes 14.2 fC at typ (QN, Q = 0, CLK low),
against 15.5 fC for the master node of sg13g2_dfrbp_1.

4 Setup and hold in the Liberty
===============================

Each setup and hold of the Liberty of mav_cbff_1 is the longest that the
cell needs over the cases below, each at the smallest and the largest
load of the delay tables (1 fF and 0.3 pF), searched to a 1 ps bracket
and written at its captured end. A changing Q is captured when its CQ
grows by at most 10% over the settled CQ of its own cycle, in which D
has moved to the captured value early. For hold that is the hold
probe's own earlier edge. For setup, whose probe keeps D at the other
value until its edge, it is an edge early in the low phase before the
measured clock edge. The review's decks (design review, Section 9)
found setups up to 5.2% longer at data and clock slew 0.516 ns with a
settled CQ in which D moved while CLK was high, with the bridge on. A
kept Q already holds the value that D brings, and it must stay within
10% of its rail throughout. The cases differ in the cycle before the
measured edge, as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Case
     - Cycle before the measured edge
   * - changing Q, history high
     - D moves to the captured value while CLK is high, so the bridge
       turns on, and CLK is low for 0.5 ns before the edge. A setup's
       settled CQ has D moved 50 ps after CLK has fallen.
   * - changing Q, history low
     - CLK is high for 0.5 ns, and D moves 0.2 ns after CLK has fallen
       and is settled at least 0.5 ns before the edge
   * - changing Q, idle
     - the cell starts from the operating point of its stored value with
       CLK low, as after a stopped clock, and D moves as in history low
   * - kept Q
     - CLK has been low with D at the other value long enough for every
       node of the cell to settle, and D returns to the stored value
       before a hold probe

Every changing case moves D's earlier edge at the fastest slew (18.6
ps) and, at the slower data slews, also at the data slew of the grid
point. Setup in history high takes the fastest edge alone, because only
that edge settles in its 0.5 ns low phase. A kept 1 sets the hold of
falling D at the first grid point, because the slave no longer helps SB
fall once Q is already 1.

The hold of rising D grows the longer CLK has been low before D falls.
At data slew 2.507 ns and clock slew 18.6 ps, one-off runs of the
characteriser's hold probe with that edge moved from 0.2 to 4 ns after
CLK has fallen (not committed) gave 139.4 to 148.1 ps at typ and 118.1
to 134.4 ps at slow, and the idle case is the limit of that trend. At
slow_1p08V_125C history high needs more there still (262 ps), because
the hold probe's rising D begins while the clocked-in pulse is high.

The comparison bench measures the same cases at the first grid point
(18.6 ps ramps) and for the hold of rising D at data slew 2.507 ns and
clock slew 18.6 ps, with searches that resolve 1 ps. The table gives
the committed Liberty beside the bench's longest, in ps, as
``tclsh mavote.tcl compare mav_cbff_1 --lib`` printed them on the
characteriser and Liberty of commit cef240b. Signoff's rows
lib_setup_rise to lib_hold_rise_slowest_over allow the Liberty to be at
most 2 ps shorter than the bench, and longer by at most 2 ps or 5%,
whichever is larger.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 12 28

   * - Constraint
     - Liberty, typ
     - bench, typ
     - Liberty, slow
     - bench, slow
     - Case that sets it
   * - setup, D rising
     - -2.3
     - -2.3
     - -1.6
     - -1.6
     - changing Q, history high, 1 fF
   * - setup, D falling
     - 58.6
     - 58.6
     - 102.3
     - 102.3
     - changing Q, history high, 1 fF
   * - hold, D falling
     - 100.0
     - 100.6
     - 162.5
     - 162.5
     - kept Q, 1 fF and 0.3 pF
   * - hold, D rising
     - 128.9
     - 129.5
     - 217.2
     - 217.2
     - changing Q, idle, 1 fF
   * - hold, D rising, data slew 2.507 ns
     - 174.3
     - 172.5
     - 262.2
     - 262.2
     - changing Q, idle (typ) and history high (slow), 1 fF

The bench simulates no other grid point of the constraint tables.
Every hold assumes a CLK low phase of at least 0.5 ns, which the Liberty
does not state as a min_pulse_width (pending row
plan:check:clock_low_phase).
