..
   ------------------------------------------------------------------
   block.rst   frame block placed and routed with the library
   ------------------------------------------------------------------

==================
mavote frame block
==================

1 Design
========

The frame block is the telemetry front end's scrambler and frame
counter, written in block/frame.v. A 16-bit Fibonacci LFSR with the
polynomial x^16 + x^14 + x^13 + x^11 + 1 is added to the serial data,
and an 8-bit counter counts the clock cycles since the last frame start.
The registers have no reset. While frame_start is high the LFSR loads
the seed 0xACE1 and the counter clears, through the next-state logic,
so that an LFSR that powers up at zero leaves that state.

The ports are listed below.

===========  =========  ==============================================
Port         Direction  Function
===========  =========  ==============================================
clk          input      clock, registers capture on the rising edge
frame_start  input      loads the seed and clears the counter
data_in      input      serial data
data_out     output     data_in XOR LFSR bit 15
count[7:0]   output     rising edges since frame_start was sampled
===========  =========  ==============================================

Every register is an instance named in the RTL. block/regs_mavote.v
takes mav_cbff_1 for all 24, and block/regs_baseline.v takes
sg13g2_dfrbp_1 with RESET_B tied high, for the baseline. frame_start
enters unfiltered until mav_gfilt_1 is drawn, and the scrambler and
counter registers are replaced by mav_tmrdff_1 and by three mav_cbff_1
with a mav_maj3_1 when those cells exist (pending row
plan:block:frame).

2 Flow
======

``tclsh mavote.tcl block`` runs OpenROAD-flow-scripts on ihp-sg13g2 with
block/config.mk, a 5 ns clock, 45% core utilisation and OR_SEED 1. The
library's LEF, GDS and typical and slow Liberty are taken from build/
through the platform's ADDITIONAL variables. No cell is set dont_touch,
because a dont_touch flip-flop is left off the supply nets and stops
clock tree synthesis. The block is timed at the slow and typical corners
only, because the fast Liberty is written by ``make corners`` alone.
``--baseline`` builds the same block on the kit's flip-flop.

The routed database and the merged GDS of the mavote block are judged by
signoff's routed check, which runs the kit's DRC and a transistor-level
LVS on them. tests/block.test counts each library cell in every stage's
database against the RTL, and tests/block_sim.test simulates both routed
netlists from X and from all-zero against a scrambler and counter
written in the testbench.

3 Results
=========

The figures below were printed by ``tclsh mavote.tcl block`` and
``block --baseline`` in ``bash .ci/run`` of commit 440d9a1 on 8 cores,
with the 30-site mav_cbff_1. The slow period is the clock
period less the worst setup slack between registers at
slow_1p08V_125C, because the port delays are fixed at 1 ns and would
otherwise set it. The slack columns cover every path.

=====================  =============  ===============
Figure                 mav_cbff_1     sg13g2_dfrbp_1
=====================  =============  ===============
Slow period            1.513 ns       1.664 ns
Setup slack, typ       2.792 ns       2.778 ns
Hold slack, typ        0.039 ns       0.281 ns
Setup slack, slow      2.667 ns       2.643 ns
Hold slack, slow       0.052 ns       0.445 ns
Core area              3832.0 um2     3803.0 um2
=====================  =============  ===============

The core area is within 1% of the kit's since the redraw (4931.5 um2
with the 43-site cell), and the smaller hold slack follows the cell's
positive hold time of 100 ps (falling D) and 129 ps (rising D) at typ.
Both exceed its CQ for rising Q (92 ps) at the Liberty's first grid
point, so one flip-flop fed straight from another relies on the hold
buffers that the flow inserts. tests/block_sim.test simulates without
SDF, where those buffers add no delay, and its frame cases fail the
testbench's hold check (listed misses).
