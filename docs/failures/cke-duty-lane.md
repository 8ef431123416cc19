# cke's duty outside 50 +- 1.5 % in the lane

Seen: cke's duty 50.84 / 51.62 / 49.97 % at tt / slow / fast (bench lane, CI run of 5f42ce6, round 12c's
generator). The parts of the chain: the forwarded clock's generator at its out 49.2 to 49.3 % on round 12c and
49.7 to 49.8 % on round 13 at the six corners and crossings run (bench pwgen, runs g3b-* of
runs/pwgen-r13-20261224); the AC-coupled clock receiver keeps ck within 1 % of its input's duty (vupe_clkrx's
header); the deskew line adds 0.7 to 1.6 % into the slicers' larger clock pins (bench deskew, CI run of
5f42ce6). On round 13b (the CI run of cc72ebb, not run to its end) the lane bench read 51.21 / 51.91 / 50.41 % at
tt / slow / fast.

Cause: mostly the deskew line's rise / fall difference into its load. Earlier receiver variants (restore,
duty loop): clkrx-restore-slow-corner.md, clkrx-duty-loop-start.md. Fix: none yet.
