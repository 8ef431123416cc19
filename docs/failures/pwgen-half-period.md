# pwgen: the longest code's window does not fit in the clock phase that resets its ramp at slow

Tried (scratch, schematic; window read at the window gate's output, codes 0 and 15):
1. Window gate AOI33(ck, eA, lbA, ckb, eB, lbB), each ramp reset while its clock is low, early path =
   driver + three inverters: slow code 0 had its late crossing 529 ps after ck rose (ramp 342 ps plus
   the chain's lag), after ck fell at 511 ps, so the window was cut at the clock edge (and any code so
   cut would step by zero: the monotonic row fails).
2. Phases stretched by the other phase's early path (gA = NAND(ckb, eB)): the ramp runs from ck rise
   to ck fall plus the early path's delay, and resets for the rest. With a five-stage early path
   (261 ps at slow) the other ramp had 500 - 340 = 160 ps to reset: at slow the late node of phase B
   reached only 0.58 V, phase B had no window, and phase A's window ran on (one window a clock period).
3. The stretch taken from the early path's third stage (about 150 ps at slow): both phases reset, and
   every code has its window at every corner: tt 78..266 ps, slow 74..352 ps, fast 70..199 ps (code 15
   .. code 0, cu 1.0u, 2.45u fixed cap).

Cause: delta at slow code 0 (about 350 ps), the early path and the restoring chain's lag at slow
(about 200 ps on the slowest ramp) exceed the 500 ps phase; and the lag that makes the chain long also
makes slow code 0 long: from fast to slow the code-0 window moved 1.77 times, the code-15 window 1.06
times, so the range moved 2.15 times (tt 188, slow 278, fast 129 ps) where R times C moves 1.5 times.

Where it stands: see the final figures in spice/vupe_pwgen.spice's header (bench/pwgen.sp at the three
corners). What is left to try: a first restoring stage whose delay does not grow with the ramp (a
clocked sense stage reset with the ramp, or a ramp ending on a steep edge, e.g. the node compared with
a mirrored rising ramp), so that the lag neither spreads nor fills the phase.

Bench runs of attempt 3 (bench/pwgen.sp through signoff sim, schematic, 108 devices; the netlist is
not committed, spice/vupe_pwgen.spice stays the committed design):
- fast: every code has its 23 edges; PW rises monotonically by 1.3 to 1.6 % UI a code, 52.7 .. 74.2 %
  in UI0 (ck high) and 59.4 .. 78.3 % in UI1; UI 16 (UI0, bit 0) has its data edge more than 25 ps from
  where the latency of UI 12 (bit 1) puts it, so no figures are printed. A '0' data edge later than a
  '1' by over 25 ps, and UI1 6.7 % UI longer than UI0: the stretched phases (NAND of the clock and the
  other phase's tap) and the clock's own 511 / 489 ps duty (kit inv_4 -> inv_16) do not balance.
- slow: 15 of 16 codes lose edges (4 to 13 of 23); only code 15 is whole. The windows sit late (the
  window gate opens 438 ps after ck rises at slow) and close after q has moved on to the following bit
  (q changes 120 to 140 ps after each clock edge at tt, later at slow): the window latch passes it.
So the attempt fails at slow for timing, before its spread can be judged there.
