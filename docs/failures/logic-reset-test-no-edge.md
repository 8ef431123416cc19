# logic: the reset test saw 548 unknown output bits before the first clock edge

Tried: tests/logic/tb_reset.sv declared rst_n with the initial value 0 and counted X/Z output bits
at 1 ns, before any clock edge, then again after the release.

Seen: 548 unknown bits before the clock (all the registered outputs), 0 after the release.

Cause: a declaration's initial value sets rst_n before any process runs, so no negedge of rst_n
occurs and the flip-flops' `always_ff @(posedge clk or negedge rst_n)` never runs: the bench, not
the design, left them unknown. A reset that is low from power-up is an X-to-0 edge in the
simulator only if it is driven after time 0.

Fix: rst_n starts unknown and is driven low at 0.5 ns (an edge, with no clock yet); the count at
1 ns is then 0, which shows that the asynchronous assertion alone defines every output. The PRBS
benches (tb_prbs_gen, tb_prbs_chk, tb_lane_seq) drive their resets the same way.
