// ------------------------------------------------------------------
// frame_tb.v   frame block against a behavioural reference
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module frame_tb;

  // ---------------------------------------------------------------- clocking
  // The clock period is 10 ns and the inputs change on the falling edge,
  // 5 ns from each rising edge, so they stay far outside every setup and
  // hold window of the models (at most 0.116 ns, mav_cbff_1) and the
  // slowest register output (0.240 ns) settles long before the outputs
  // are sampled. Icarus does not run $setuphold, so the D pin of every
  // register is checked here against the limits of its own model.
  localparam real PERIOD = 10.0;

  // outputs are sampled this long before each rising edge
  localparam real SAMPLE = 1.0;

  // x^16 + x^14 + x^13 + x^11 + 1, shifted towards bit 15, so bit k taps x^(k+1)
  localparam [15:0] TAPS = (16'd1 << 15) | (16'd1 << 13) | (16'd1 << 12) | (16'd1 << 10);
  localparam [15:0] SEED = 16'hACE1;

  // frame_start is high on the rising edges of cycles 0 and 1, and again
  // at RESTART, after the counter has wrapped
  localparam integer RESTART = 330;

  reg        clk         = 1'b0;
  reg        frame_start = 1'b0;
  reg        data_in     = 1'b0;
  wire       data_out;
  wire [7:0] count;

  frame dut (
    .clk         (clk),
    .frame_start (frame_start),
    .data_in     (data_in),
    .data_out    (data_out),
    .count       (count)
  );

  // ---------------------------------------------------------------- register timing
  integer setup_rise [0:`FRAME_FLOPS-1];
  integer setup_fall [0:`FRAME_FLOPS-1];
  integer hold_rise  [0:`FRAME_FLOPS-1];
  integer hold_fall  [0:`FRAME_FLOPS-1];
  integer last_clock [0:`FRAME_FLOPS-1];
  integer last_rise  [0:`FRAME_FLOPS-1];
  integer last_fall  [0:`FRAME_FLOPS-1];

  string  start;
  integer cycles;
  bit     use_start;
  integer cycle       = -1;
  integer errors      = 0;
  integer zero_cycles = 0;

  function integer now_ps;
    now_ps = $rtoi($realtime * 1000.0 + 0.5);
  endfunction

  // error kinds, of which the first 10 each are printed
  localparam integer OUTPUT = 0, SETUP = 1, HOLD = 2, RACE = 3, OTHER = 4;
  integer shown [0:4];
  initial
    for (int kind = 0; kind <= OTHER; kind = kind + 1)
      shown[kind] = 0;

  task report(input integer kind, input string text);
    errors = errors + 1;
    if (shown[kind] < 10)
      $display("frame_tb: cycle %0d: %s", cycle, text);
    shown[kind] = shown[kind] + 1;
  endtask

  // A D change in the same time step as the clock edge is a race between
  // events, whatever the limits, because the capture then depends on the
  // simulator's order of events.
  task clock_edge(input integer flop, input string name);
    integer now;
    now = now_ps();
    if (now == last_rise[flop] || now == last_fall[flop])
      report(RACE, $sformatf("race: %s D changed at the CLK edge", name));
    else if (now - last_rise[flop] < setup_rise[flop])
      report(SETUP, $sformatf("setup: %s D rose %0d ps before CLK, limit %0d ps",
                              name, now - last_rise[flop], setup_rise[flop]));
    else if (now - last_fall[flop] < setup_fall[flop])
      report(SETUP, $sformatf("setup: %s D fell %0d ps before CLK, limit %0d ps",
                              name, now - last_fall[flop], setup_fall[flop]));
    last_clock[flop] = now;
  endtask

  task data_edge(input integer flop, input bit rising, input string name);
    integer now;
    integer limit;
    now   = now_ps();
    limit = rising ? hold_rise[flop] : hold_fall[flop];
    if (now == last_clock[flop])
      report(RACE, $sformatf("race: %s D changed at the CLK edge", name));
    else if (now - last_clock[flop] < limit)
      report(HOLD, $sformatf("hold: %s D %s %0d ps after CLK, limit %0d ps", name,
                             rising ? "rose" : "fell", now - last_clock[flop], limit));
    if (rising)
      last_rise[flop] = now;
    else
      last_fall[flop] = now;
  endtask

  integer flop;
  initial
    for (flop = 0; flop < `FRAME_FLOPS; flop = flop + 1) begin
      last_clock[flop] = -1000000;
      last_rise[flop]  = -1000000;
      last_fall[flop]  = -1000000;
    end

  // register list, limits, load and monitors, written by block_sim.test
  `include "frame_flops.vh"

  // ---------------------------------------------------------------- reference
  reg [15:0] expected_state;
  reg [7:0]  expected_count;
  reg        known = 1'b0;

  function [15:0] advance(input [15:0] state);
    advance = {state[14:0], ^(state & TAPS)};
  endfunction

  // The taps must give the full period of 65535 states from the seed.
  integer period;
  reg [15:0] walk;
  initial begin
    walk   = advance(SEED);
    period = 1;
    while (walk != SEED && period <= 65536) begin
      walk   = advance(walk);
      period = period + 1;
    end
    if (period != 65535)
      report(OTHER, $sformatf("reference period is %0d, not 65535", period));
  end

  // data_in is PRBS7 (x^7 + x^6 + 1), independent of the scrambler
  reg [6:0] pattern = 7'h5A;

  function bit start_high(input integer at);
    start_high = use_start && (at == 0 || at == 1 || at == RESTART);
  endfunction

  // ---------------------------------------------------------------- run
  // +start=x or +start=zero, +no_frame_start, +cycles=N
  initial begin
    if (!$value$plusargs("start=%s", start))
      start = "x";
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = 400;
    use_start = !$test$plusargs("no_frame_start");
    $display("frame_tb: start %s, frame_start %0s, %0d cycles", start,
             use_start ? "on" : "off", cycles);
    if (start != "x" && start != "zero") begin
      $display("frame_tb: +start=%s is neither x nor zero", start);
      $finish;
    end
    if (start == "x" && !use_start) begin
      $display("frame_tb: a start from x needs frame_start");
      $finish;
    end

    // Every register's D is held low over one clock edge, then released,
    // so the run starts with every register at 0 through the cells' own
    // function.
    if (start == "zero") begin
      #2.0 flops_low;
      #3.0 clk = 1'b1;
      #5.0 clk = 1'b0;
      flops_release;
      #0.1;
      if (flop_q !== {`FRAME_FLOPS{1'b0}})
        report(OTHER, $sformatf("registers after the load are %b, not all 0", flop_q));
      expected_state = 16'd0;
      expected_count = 8'd0;
      known          = 1'b1;
    end

    for (cycle = 0; cycle < cycles; cycle = cycle + 1) begin
      // inputs change on the falling edge
      frame_start = start_high(cycle);
      data_in     = pattern[6];
      pattern     = {pattern[5:0], pattern[6] ^ pattern[5]};

      #(PERIOD / 2.0 - SAMPLE);
      if (known) begin
        if (data_out !== (data_in ^ expected_state[15]))
          report(OUTPUT, $sformatf("data_out %b, expected %b", data_out,
                                   data_in ^ expected_state[15]));
        if (count !== expected_count)
          report(OUTPUT, $sformatf("count %b, expected %b", count, expected_count));
        if (data_out === data_in)
          zero_cycles = zero_cycles + 1;
      end

      #(SAMPLE) clk = 1'b1;
      if (frame_start) begin
        expected_state = SEED;
        expected_count = 8'd0;
        known          = 1'b1;
      end else begin
        expected_state = advance(expected_state);
        expected_count = expected_count + 8'd1;
      end

      #(PERIOD / 2.0) clk = 1'b0;
    end

    // Sixteen cycles of data_out equal to data_in have shifted out every
    // bit, so the LFSR is at zero and stays there.
    if (!use_start && zero_cycles == cycles && cycles >= 16)
      $display("frame_tb: lock-up: LFSR at zero for %0d cycles", zero_cycles);
    if (!known)
      report(OTHER, "no cycle was checked");
    if (errors == 0)
      $display("frame_tb: pass");
    else
      $display("frame_tb: %0d errors", errors);
    $finish;
  end

endmodule
