..
   ------------------------------------------------------------------
   upset.rst   critical charge of the storage nodes
   ------------------------------------------------------------------

=======================================
mavote critical charge of storage nodes
=======================================

1 Method
========

``tclsh mavote.tcl upset CELL --node NODE|all`` injects charge into one
storage node of the extracted netlist and finds the least charge that
flips Q. The current is
Q / (tau1 - tau2) * (exp(-t/tau1) - exp(-t/tau2)) with tau1 = 150 ps and
tau2 = 30 ps. It flows through a source added inside a copy of the
subcircuit, so that it reaches the extracted net itself. A node at 1
loses the charge and a node at 0 gains it, as its level just before the
hit decides.

Each node is hit in both stored states, with D held at the stored value
or changed to the other value after the capture, and in both clock
phases. CLK rises at 1 ns and falls at 3.5 ns (5 ns period), and a hit
comes halfway through its phase. Q carries 5 fF and has flipped when it
crosses VDD/2 after the hit. A Q that ends between 10% and 90% of the
supply stops the command, as does a node at neither rail at the hit or
a Q that does not hold its state without a hit. The charge is found by
bisection between 0 and 500 fC in 12 steps (0.12 fC). One ngspice
session runs each corner, and all 32 hits of a cell are simulated side
by side, one instance each, so that a corner takes 14 transients.

D changed is the case that matters for SB while CLK is high. With D held
low (Q = 0), a falling SB lets RB rise, but QN cannot fall because M20 is
off. With D held high (Q = 1), a rising SB turns M6 on, but RB finds no
path to VSS because M8 is off. Once D has changed, M20 or M8 conducts,
and the same hits move QN through M19, M20 and M21 or through M18.

2 Results
=========

The table below gives the least critical charge of each storage node
over D and clock phase, for each stored state, in fC. The figures of
mav_cbff_1 are those that ``signoff run signoff/mavote.toml`` printed for
the redrawn cell (30 sites) in ``bash .ci/run`` of commits dced6aa and
e737cf3, which agree to the last digit. Those of sg13g2_dfrbp_1 are from
reports/upset/sg13g2_dfrbp_1.md, written by
``tclsh mavote.tcl upset sg13g2_dfrbp_1 --node all`` on the kit's layout
as ``signoff extract`` reads it. The full tables, with every state, data
value and phase, are in reports/upset/.

==============  ==============  =========  =========  =========  =========
Cell            Node            typ, Q=0   typ, Q=1   slow, Q=0  slow, Q=1
==============  ==============  =========  =========  =========  =========
mav_cbff_1      SB              46.0       23.6       34.2       17.6
mav_cbff_1      RB              22.8       32.6       16.9       25.2
mav_cbff_1      QN              14.2       23.2       10.4       15.6
mav_cbff_1      QI              28.0       17.0       17.3       11.7
sg13g2_dfrbp_1  net6 (master)   15.5       19.0       11.2       12.9
sg13g2_dfrbp_1  net4 (master)   92.8       67.7       64.0       50.8
sg13g2_dfrbp_1  net5 (slave)    26.7       17.9       18.3       13.2
sg13g2_dfrbp_1  net2 (slave)    23.3       22.9       16.1       14.5
==============  ==============  =========  =========  =========  =========

The weakest node of mav_cbff_1 is QN with Q = 0 and CLK low (14.2 fC at
typ), where QN is held only through the keeper M22 and the precharged SB.
The weakest of sg13g2_dfrbp_1 is its master node net6 with CLK high
(15.5 fC). A hit on QI while CLK is high never flips mav_cbff_1 at
500 fC, because QN is driven then.

3 Rows
======

Under signoff the command runs as the bench ``upset`` on the netlist
that signoff extracted, at both CI corners. For each node, stored state
and clock phase it prints the least charge over D (figures such as
upset.qcrit_sb_q0_high), and a phase in which the node never flips Q at
500 fC prints nothing. The 11 finite figures of mav_cbff_1 each have a
binding row at each corner with a floor of 90% of the value that
``signoff sim signoff/mavote.toml upset`` printed for the redrawn cell.

The rows are split by state and phase because a least taken over either
hides a weaker latch. The command run on the extracted netlist with the
line of M2 deleted gave 22.6 fC for SB with Q = 0 and CLK high at typ,
against 46.0 fC, while SB with Q = 1 (23.6 fC) is held by the sense pair
and hardly changes, so a least over both states would fall only from
23.6 to 22.6 fC, above a 90% floor. In the same way a smaller M18 lowers
QN with Q = 0 and CLK high from 44.9 to 25.5 fC while QN's least, set by
CLK low, stays at 14.0 fC (a run of the review of this work). The fault
tests/faults/m2_removed.patch removes M2 from the layout and the
schematic and must fail row qcrit_sb_q0_high_typ.

The command hits only nodes that sit at a rail at the hit. X, Y, Z, A,
N1 and N2 sit between 10% and 90% of the supply in some states and
phases, so they are not in the list and stop the command when named.
After a hit on QN with CLK high and D changed, QN can be left undriven
(M18 off, M22's source SB at 0), and Q then drifts between the rails
until CLK falls. The 5 ns clock of the bench does not show how long.

4 Checks
========

Every transient compares the integral of each source's current with the
charge asked for, and stops on a difference of more than 1%.
tests/upset.test holds the command to a storage node of 10 fF read by a
steep comparator at VDD/2 (tests/cases/upset_toy.spice), whose hand value
is 10 fF * 0.6 V = 6.0 fC from either rail. Every one of its eight hits
gives 6.0 fC to within one bisection step, 5.9 fC flips no hit and
6.1 fC flips every hit. On the extracted mav_cbff_1, a deck of the
test's own brings QN out as a port and takes the charge out of it with
ngspice's EXP source. It keeps Q at 3% below the command's charge for QN
with Q = 0, D held and CLK low, and flips Q at 3% above it.

A hand estimate of C * dV on the extracted cell was not made. Every
storage node of mav_cbff_1 is driven while it is hit, and the restoring
current over the 150 ps tail carries most of the critical charge, so
C * dV gives a lower bound only and cannot hold the result to a factor
of 2. The toy node, which has no driver, and the second simulation stand
in for it.
