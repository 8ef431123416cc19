# Lane at fast: the lock deck does not lock on round 13's replica line

Seen (bench lane at fast, schematic, round 13: vupe_pwdll's six banked replica cells, 2026-12-24):
- lock deck 80 ns: "the loop has not locked: vbn last 2.5 mV off its final mean 445.83 mV at 80.00 ns" (the CI
  run of 595345d, clean clone, eight cores);
- lock deck 120 ns: "vbn last 2.5 mV off its final mean 449.60 mV at 120.00 ns (at most 110), creep -7.045 mV
  (at most 1.0)" (run g4-lane-fast of runs/pwgen-r13-20261224, Xn4 at 3.3u).
Bench pwgen's lock run at the same corner relocked at 59 ns (run g3b-fast).

Where it comes from (a scratch rerun of that lock deck, 120 ns, its vbn and line per clock period; scratch
decks of the same circuit with vbn held by a source, line and cells read at vdd / 2):
- the loop slews vbn down from its preset, the line (r1 to r7, rising edges) grows to at most 967.5 ps at vbn
  452 mV and then shortens as vbn falls further, while dn stays longer than up; at 81 ns the line slips (a
  cycle lost) and the same run repeats: there is no lock to find;
- at vbn 457 mV the cells' falls take 160 to 181 ps and their rises 145 to 148 ps (ff, 1.26 V, -20 C): the
  wave launched by ck's falling edge (every cell's other transition) travels 65 ps slower over the six cells
  than the one launched by its rising edge, so at r7 the low phase is 435 ps instead of 500: r7 falls only to
  0.14 V before it rises again, and its rise, starting part way up, comes early. At 440 mV r7 no longer swings
  (0.62 to 1.28 V). The clock's drivers move the peak by about 30 ps (kit inv_16 in the lane deck, inv_8 in
  bench pwgen), which is why bench pwgen still locked;
- not the cause (each tried on those decks): r7's load (a banked cell in place of the dummy inverter, smaller
  detector inverters: r7 still collapses at 440 mV), a restoring buffer between r4 and r5 (r6 and r7 still
  collapse: the phase squeeze passes through it), vbp's decoupling four times larger (no change), vbp held by
  a source (+9 ps).

Cause: the replica line's rises and falls at ff devices and -20 C are unequal by about 20 ps a cell, and over
six cells that squeezes one phase of the last cell until it no longer swings, just where the loop needs the
line at one period.

Fix (round 13b): vbp's mirror NMOS xmnbp 8.2u against the cells' 9u, so that each cell's PMOS source carries
about 0.91 of its NMOS source's current. On the held-vbn decks the two waves' difference over the six cells
(the falling-edge line less the rising-edge one) became -17 / -3 / -23 / -33 / -33 ps at fast / ff 1.26 V
105 C / tt / slow / ss 1.14 V -20 C (against +65 / +102 / +6 / -27 / -25 with 9u), and the line at fast kept
growing as vbn fell: 1025 ps at 457 mV, 1078 ps at 440 mV. 8u went past the balance at fast (-52 ps, r7's high
phase squeezed at 440 mV), 8.5u left +22 ps there. With it (and the loop capacitor halved, below) the lane's
lock deck at fast relocked at 42 ns with a creep of -0.055 mV at 100 ns, and the bench ran to its end: 0 errors
of 282 bits, eye 0.741 UI / 638 mV (run h2-lane-fast of runs/pwgen-r13-20261224).

The loop capacitor halved at the same time (cap_cmim 22.4u, about 0.75 pF): the lock takes about half as long
(bench pwgen's relock 68 / 114 / 41 ns at tt / slow / fast against 98 / 193 / 59), so the lock decks are
shorter.
