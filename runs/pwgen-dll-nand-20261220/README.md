# The pulse-width generator referenced to the clock period, with a NAND-tree mux: the design as run on its bench, 2026-12-20

Not yet the slice's, for the same reason as runs/pwgen-dll-20261220 (the lane's and the block runs'
decks hold no vupe_pwdll yet, and spice/vupe_pwgen.spice there is still the RC generator without the
bias pins). What is here:

- vupe_pwgen.spice: the generator with the pins vbn vbp. The lines, splitters, latches and retiming
  tap of runs/pwgen-dll-20261220, with four changes (the netlist's header gives the why and the
  figures of each): (1) the mux is a static tree of NAND gates (four NAND3 windows, two NAND2, two
  inverters, an output NAND2, each NAND2's NMOS stack in two legs with the inputs swapped), in which
  a data edge and a complement edge cross the same four stages; (2) the restoring inverters of both
  lines skewed to N 1.2u / P 1.8u, so that the two complement windows are about equal at slow; (3)
  the bank unit cap_cmim 1.455u behind 0.5u / 1.5u NMOS switches (long, so that the bank's range at
  slow comes near fast's); (4) the late line's fixed caps 1.35u (code 0 near 52 to 53 %). 160 kit
  devices (143 MOS, 17 cap_cmim) and 16 wire estimates (the recorded generator: 139 MOS).
- vupe_pwdll.spice, vupe_tx.spice, pwgen.sp: unchanged; take them from runs/pwgen-dll-20261220.

To run it: as runs/pwgen-dll-20261220/README.md says, with this folder's vupe_pwgen.spice in spice/:
copy it, vupe_pwdll.spice and vupe_tx.spice into spice/ and pwgen.sp into bench/, add vupe_pwdll to
the [library] cells of signoff/vupe.toml and a [[bench]] pwgen (deck bench/pwgen.sp, cell =
["vupe_txmux", "vupe_pwgen", "vupe_pwdll", "vupe_txdrv", "vupe_pad"], minutes = 30), then `signoff sim
signoff/vupe.toml pwgen --corner tt --out build/pw-tt` (a distinct --out for each corner run at once).

Its runs (signoff sim of that configuration, 2026-12-20, schematic, one generator on the bias; the
driver and the leaves as in commit ec0b2fa, unchanged in the slice since; the three corners at once, one process each), pw_min / pw_max /
largest step / smallest step in % of the UI:

| corner | pulse width | edge errors | lock | forwarded-clock duty at out (1010) | CPU |
|---|---|---|---|---|---|
| tt | 53.11 / 75.93 / 3.21 / 1.27: the four rows met | 0 | 77.1 ns | 46.7 to 47.8 % | 11.6 min |
| fast | 53.34 / 75.04 / 2.14 / 1.00: the four rows met | 2 codes (11, 12: 19 edges, a count artifact) | 42.5 ns | 45.4 to 45.9 % | 11.8 min |
| slow | 52.30 / 75.60 / 3.94 / 1.26: the four rows met | 0 | 120.8 ns | 47.9 to 50.9 % | 11.0 min |

(CPU read from ps every 20 s, within about 0.3 min; wall time 11.0 to 11.9 min.) The margins are
thin: fast's pw_max by 0.04 and slow's largest step by 0.06. The same netlist with unit 1.45u missed
fast's pw_longest (74.92) and with 1.46u slow's pw_step (4.02) (note
docs/failures/pwgen-bank-unit-corner-squeeze.md). Bit 1 against bit 0 at most 2.7 / 3.6 / 4.6 % of
the UI (fast / tt / slow), UI0 against UI1 at most 4.7 / 5.3 / 7.4 %; latency ck to out 934 / 1028 /
1184 ps. The loop as before: vbn 592.5 / 679.9 / 863.1 mV, ripple 2.0 / 1.5 / 1.7 mV, drift over a
code run 2.3 / 0.8 / 0.1 mV.

The fast corner's edge errors: codes 11 and 12 each counted 19 edges in the 16-UI window while every
case had its data and complement edges where the latency puts them; the falling complement edges of
the alternating stretch cross the count window's start (3 ns) between codes 10 and 11 (2993.8 ps at
code 10, 3001.8 at 11, 3007.8 at 12 in the scratch deck), and the loop's drift moves that edge's twin
at the window's end (docs/failures/pwgen-bench-edge-window.md). Not fixed: the bench is unchanged.

Costs against the recorded design: the forwarded clock's duty at out moved down by about 3 % (the
restoring skew shortens the late line's high phase: 48.1..48.8 / 49.8..50.0 / 51.3..52.4 % before),
and UI0 against UI1 grew (2.5 % at tt before). Neither is one of the four rows; both matter to the
lane.

What was run and what was not:
- run: the bench above at the three corners for this netlist; the same bench for unit 1.45u (three
  corners) and 1.46u (fast and slow); scratch decks (not committed: the generator alone on
  a forced vbn of 592.5 / 679.9 / 863.1 mV, vbp from a copy of the loop's mirror, q from vupe_txmux,
  out on vupe_txdrv, vupe_pad and 1 pF; 35 to 45 s a code) for every mux and bank variant named in the
  notes, full 16-code sweeps at the three corners for one variant (skew 1.15u / 1.85u); the scratch
  deck gave the recorded netlist's tt code 0 and 15 within 0.5 % of its bench figures.
- not run: the lane and model benches (their decks have no vupe_pwdll and the old pin list);
  mismatch samples; extraction (schematic only); tt with unit 1.46u; a bench with the count window
  moved; the two-generator case of the slice (one generator on the bias, as in the recorded runs).

Failure notes of this round (docs/failures/): pwgen-decoded-tristate-mux.md, pwgen-nand4-merge.md,
pwgen-nor-merge.md, pwgen-tree-stack-position.md, pwgen-bench-edge-window.md,
pwgen-bank-unit-corner-squeeze.md.
