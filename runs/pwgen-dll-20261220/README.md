# The pulse-width generator referenced to the clock period: the design as run on its bench, 2026-12-20

Not yet the slice's: spice/vupe_pwgen.spice and spice/vupe_tx.spice are still the RC generator without
the bias pins, because the lane's and the block runs' decks do not yet hold a vupe_pwdll (a short lock
deck and an `.ic` of its bias into each long deck), and this generator misses two corners (below).
What is here:

- vupe_pwgen.spice: the generator with the pins vbn vbp (the block list's ports): an early line of 3
  current-starved cells on ck with the 4-bit cap_cmim bank, a late line of 5 cells on ckb, each
  through a restoring inverter and a phase splitter; four dynamic C2MOS latches retime q and qb from
  a tap of the late line; a two-level mux, each branch with its own stack, so that a disabled branch
  isolates its own node. 156 kit devices (139 MOS, 17 cap_cmim) and 13 wire estimates.
- vupe_pwdll.spice: the bias: 9 replica cells (the detector compares r1 with r9), a dynamic
  edge-triggered detector whose reference side is blocked until the first reference edge has passed,
  a steered charge pump with a five-transistor unity follower on its dummy node, 1.5 pF of cap_cmim
  from vdd (vbn starts at the fast end), vbp from vbn by a mirror. 102 kit devices.
- vupe_tx.spice: the transmit level with vbn vbp after pw3.
- pwgen.sp: the bench (a plain ngspice deck): a lock run of the loop alone from the fast end, 200 ns,
  then the 16 codes, each an 11 ns run started from the found bias by `.ic` with the loop closed;
  out loaded by vupe_txdrv, vupe_pad and 1 pF.

To run it: copy the three netlists into spice/ and pwgen.sp into bench/, add vupe_pwdll to the cells of
signoff/vupe.toml and a bench `pwgen` (deck bench/pwgen.sp, cells vupe_txmux vupe_pwgen vupe_pwdll
vupe_txdrv vupe_pad), then `signoff sim signoff/vupe.toml pwgen --corner tt`.

Its runs (signoff sim of that configuration, schematic, one generator on the bias; the driver and the
leaves as in commit ec0b2fa), pw_min / pw_max / largest step / smallest step in % of the UI:

| corner | pulse width | edge errors | lock | forwarded-clock duty at out (1010) | CPU |
|---|---|---|---|---|---|
| tt | 48.0 / 76.0 / 2.67 / 1.30: the four rows met | 0 | 77.1 ns | 49.8 to 50.0 % | 13.5 min |
| fast | 46.3 / 70.6 / 1.99 / 1.34: pw_longest missed | 1 code | 42.5 ns | 48.1 to 48.8 % | 13.2 min |
| slow | no figures: edges lost from code 9 (from code 7 the width runs past 80 %) | | 120.8 ns | 51.3 to 52.4 % (codes 0 to 8) | 12.9 min |

At tt a one and a zero differ by at most 2.2 % of the UI and the two UIs by at most 2.5 %. The loop's
ripple (2.0 / 1.5 / 1.7 mV at fast / tt / slow) moves delta by 1.7 / 1.0 / 0.4 ps; its static error
leaves the locked line 2.7 / 4.5 / 8.7 % longer than the period. Why fast and slow miss: the loop holds
each cell's delay to the period but not the delay the bank adds, about 1.7 / 2.0 / 2.6 % of the UI a
code, growing with the code at slow (docs/failures/pwgen-bank-corner-gain.md, pwdll-static-error.md and
the other pwgen-*.md and pwdll-*.md notes of that date).
