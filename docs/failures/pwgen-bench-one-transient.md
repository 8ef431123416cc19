# pwgen bench: all 16 codes in one transient, the code pins switched between patterns

Aim: cut the cost of the pulse-width bench with both generators on one vupe_pwdll (about 16 CPU
minutes a corner: a lock run of 200 ns from the fast end, then 16 runs of 11 ns, each from its own
operating point). One transient of 17 pattern periods (8 ns each; period p on code p, period 16 on
code 0 again to see what a switch leaves), the code pins driven by PWL sources through kit inv_1,
switched 400 ps after the source's clock edge that starts UI 2 of each period, the lock run from
5 mV off the recorded lock (60 ns) instead of the fast end.

Seen (signoff sim of that deck at tt, run pwn-tt-1, 2026-12-21, schematic, against the earlier bench's
run pwg-tt-1 of the same netlists): 11.2 CPU minutes against 16.2. Period 0 (code 0, the same start as
the earlier bench's code-0 run) within 0.02 % of the UI of it in all eight cases; codes 1..15 off by
-1.33 to +1.09 % of the UI (UI0's cases -0.2 to -1.3 %, UI1's -0.5 to +0.8 %), and UI1 bit 1 h0 of
code 15 by -5.7 %, which gave pw_min_step_pct -3.34 (against +1.22) and pw_max_pct 73.84 (against
74.74). Code 0 in period 16 (after code 15, all four bits off at once) came out 0.1 to 1.8 % of the UI
longer than code 0 in period 0. The latency (the late line, which has no bank) grew from 1026.9 ps in
period 0 to 1031.6 ps in period 4 and stayed there (1032.3 ps in period 16).

Causes:
- The switch instant. UI 1's complement edge of the next period (the case UI1 bit 1 h0, n = 17, the
  last case of the code before) is made by the early line's pass of the clock edge that starts UI 2;
  400 ps after that edge the pass was still in the banked cells e1 and e2, so a switch that turned
  bits off (7 -> 8, 15 -> 0) shortened that case (by 1.2 and 5.7 %) and one that turned a bit on
  (5 -> 6, 9 -> 10, 13 -> 14) lengthened it (0.5 to 1.1 %). With the switch 900 ps after that edge
  (one UI later, in the passes that make UI 2's and 3's complement edges, counted but not cases;
  scratch deck from pwn-tt-1's, tt, 11.0 CPU minutes) that case moved by at most 0.24 % of the UI
  against the earlier bench, the other cases as before (UI0 -0.15 to -1.33 %); but the 15 -> 0 switch
  then moved a grid edge of period 16's alternating stretch, its latency anchor took a wrong edge and
  six of its measures failed (no PW figures printed): the anchor would have to take its grid from UI 4
  on.
- The bias. Each code run of the earlier bench starts from the loop-alone lock, and the lanes' start
  kicks vbn up: 683.4 mV at 1 ns against 679.9 mV at the .ic, still 682.2 mV at 11 ns (tt). The
  earlier bench therefore measures every code on a bias 2.3 to 3.5 mV above the lock the loop finds
  with both generators on it. In one transient the loop pulls vbn back down within three periods (drift
  2.27, 0.54, 0.27, 0.14 mV in periods 0..3, about 3.3 mV in all, to near the 679.9 mV of the .ic),
  the cells slow down (the latency's 4.7 ps) and delta grows: most of UI0's -0.2 to -1.3 % is
  likely this (not isolated from the next cause).
- The bank's off bits (likely; not isolated). Each bank unit's bottom plate hangs on an NMOS switch to
  vss and floats when the bit is off. Started from the operating point, an off plate swings with e1
  between -0.06 and 1.13 V and keeps that state (scratch deck, code 0 static, 40 ns, tt); a bit
  switched off in the run starts to float from 0 V at whatever level e1 has then, so its state and
  its load on e1 differ. Code 0 after code 15 is longer than code 0 from the operating point although
  the bias alone would make it shorter.

What it means: the single transient is not within 0.1 % of the UI of the earlier bench, and the
earlier bench is not the slice's operating state either (its bias is kicked; its off plates hold the
operating point's state). The generator's figures depend on its off plates' history by up to about
1.8 % of the UI at tt: a property of the floating bottom plates, not of the bench, left to the
generator's design.

Fix: the bench keeps one run per code, the code static from the operating point, as the earlier
bench; it takes the shorter lock run (which left vbn within 0.04 / 0.23 / 0.02 mV of the 200 ns
run's at tt / slow / fast) and a looser Newton tolerance (reltol 2e-3: no edge moved by more than
0.14 ps in a scratch code run): within 0.1 % of the UI of the earlier bench at the three corners,
at 3 to 17 % less CPU (runs/pwgen-bench-20261221).
