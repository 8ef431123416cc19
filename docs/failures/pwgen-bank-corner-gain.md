# pwgen: on the locked bias the bank's step still moves 0.9 to 1.5+ times from tt to fast / slow

Tried (the pwgen bench, schematic, generator on the bias of a locked vupe_pwdll; bank unit cap_cmim
1.2u x 1.2u behind NMOS bottom-plate switches, bit 0 on e1, bits 1..3 split between e1 and e2, a
bank-free e3 before the restoring stage, late line on ckb):

| corner | PW code 0, four cases (% UI) | step, codes 0 -> 1 .. 13 -> 14 (% UI) | codes measured |
|---|---|---|---|
| fast | 44.4 / 47.8 / 45.3 / - | 1.2 .. 1.5 | 0..15 (one case lost from code 0) |
| tt | 48.7 / 54.9 / 49.4 / 54.0 | 1.9 .. 1.7 | 0..14 |
| slow | 55.0 / 62.0 / 51.8 / 59.5 | 2.6 .. 4.2, growing with the code | 0..6 |

(cases: UI0 bit 1, UI0 bit 0, UI1 bit 0, UI1 bit 1; runs in the scratch folder, direct ngspice of the
bench deck.) At slow PW reached 82.8 % at code 6 and the UIs lost edges from code 7 on.

Cause (partly analysed): the locked loop holds one cell's delay on its own load, not the bank's
added delay. The early line's cells see their load double at the top codes, and the next cell's
delay then depends on its input ramp, more so at slow (higher thresholds, weaker PMOS): the step grows
with the code there, while at fast the same bank moves less than at tt. The premise that the bank's
step follows the period held only for a small bank on two cells (scratch figures of 3.52 / 3.46 ps
per fF); here the bank is as large as the cells' own load.

Also seen: the four cases split in pairs by 5 to 6 % at tt (UI0 bit 0 and UI1 bit 1 long): the phase
splitter's pass-gate path lagged its inverter path, and the early line's ep and the late line's ln
both ride on the pass-gate path (the two lines have opposite polarity), so the lag adds instead of
cancelling. A wider pass gate and stronger cross-coupling were tried next (figures in the generator's
header).

What is left: a bank that is a small part of its cells' load (more banked cells, each with a larger
fixed load, the late line matched), or a bank behind a restoring stage so that the next cell sees a
sharp edge; and a splitter whose two paths are equal for both lines.

Best figures of the architecture as it stands (pwgen bench through signoff sim, 2026-12-20; with a
1.32u unit: tt 48.0 / 76.0 / 2.67 / 1.30, the four rows met; fast 46.3 / 70.6 / 1.99 / 1.34, one code
with 19 edges; slow no figures, edges lost from code 9. Below, bank unit
1.3u, the splitter with a 2u/4u pass gate and 0.6u/1.2u cross-coupling, the loop's start flag fixed;
pw_min / pw_max / largest step / smallest step, % UI):
- tt: 48.0 / 74.8 / 2.45 / 1.25, every code with its 20 edges: pw_longest missed by 0.2;
- fast: 46.3 / 69.9 / 1.93 / 1.32, code 9 with 19 edges: pw_longest missed;
- slow: no figures: codes 0..6 step 2.3 to 3.1 from 45.1..49.7 at code 0, PW past 80 % from code 7
  and edges lost from code 10 on.
With a 1.2u unit: tt 47.9 / 70.0 / 1.85 / 1.03, fast 46.1 / 66.1 / 1.62 / 1.19 (edges lost at code
12), slow no figures. The rows need the bank's step to be the same fraction of the period at every
corner, which this bank on the cells' own nodes does not give.
