# Block runs: the falling received step comes back above ref at ss, 1.14 V, -20 C

Seen (2026-12-24): the CI run of 196abb8 (round 13b, the received step of cc72ebb) failed its spec check; the
part of its log on record names no row. Bench lane at ss, 1.14 V, -20 C on the same commit (signoff sim, run sc
of 2026-12-24) stopped in its block runs: "ValueError: aperture: the fall step's flip is at the edge of its
bracket", on code 8's received step (the first aperture decks). Every trial of the falling deck read q high,
so the bisection ran to the bracket's late end (+49.5 ps); the rising deck gave a lag of 208.3 ps.

Where it comes from (code 8's records of that run, re-reduced): summed over a run of ones, S swings once a UI
between -73 and +843 mV about the zeros' background (at tt -244 to +849 mV): S is the run's deviation from the
zeros' background, and that background has its complement at the same instants as the run's dip. The step
v = S - A (A = 391 mV) therefore crossed ref again about 260 ps after its edge, and the falling step (its
mirror) rose back above ref while the slicer, slow at this corner, was still deciding. At tt and the other
corners the decision is over within about 100 ps of the edge, before the step turns.

Cause: the aperture decks take the received step as a step, and after its edge it was not one.

Fix: received_step holds the edge at its top after its first crossing of ref (the running maximum of S - A;
vupe/blocks.py, with tests: a record whose run swings below the zeros' level crosses ref once, rising and
mirrored). On the same records: at ss, 1.14 V, -20 C the lags are 208.3 / 78.4 ps (rise / fall, both flips
inside the bracket); at tt (the CI run of cc72ebb's lane at tt, code 8) 68.6 / 58.2 ps, as before the fix.

Runs: run sc (`signoff sim signoff/vupe.toml lane --corner slow --at temp=-20` on 196abb8) and scratch aperture
decks on its records and on those of the CI run of cc72ebb at tt, 2026-12-24.
