# Lane at slow on the eleventh round (11b): code 15's complement is a runt at the driver, and the block runs stop

Tried (2026-12-22, `signoff sim signoff/vupe.toml lane --corner slow`, schematic, run try-lane-r11b-slow,
cores 2, 3, 6 and 7): branch slice-pwgen (the clock-referenced generator in the slice: vupe_pwdll in every
deck that holds a vupe_tx, each deck started from the bench process's lock deck) with round 11b's
vupe_pwgen (runs/pwgen-r11b-20261222) in place of round 9's; branch slice-r11b-try.

Seen: the lock deck locked (vbn 688.30 mV, relock 43.0 ns, creep -0.585 mV, 3.9 CPU minutes); the pulse
decks of codes 0, 5, 8 and 10 passed their checks (records' last UI within 0.26 to 0.32 % of their peaks,
vbn's drift over a deck -1.3 to -1.5 mV); cke's duty 46.9 % in the fclane deck (cke to cko 462.5 ps).
Code 15's deck (pulse4) stopped the bench: "v(xtxd.xdrv.n9): the gate is not the inverse of the driver's
input (correlation -0.78)", the check of the driver's input-to-gate delay (blocks.inverse_delay, at most
-0.8).

Cause: at slow, round 11b's code 15 is 85.7 to 90.0 % of the UI at the generator's out, its complements
40 to 74 ps (bench pwgen, run r11b-slow); vupe_txdrv passes 120 ps at 0.95 of its swing at slow and
swallows these, so its last-stage gate no longer follows its input. The generator's range at slow is 1.2
times fast's (note pwgen-slow-top-step.md): the same property that misses slow's largest step.

Not fixed. What is left: a bank whose range at slow is no larger than fast's, so that code 15 stays near
76 to 78 % (a complement near 120 ps) at every corner; round 9 on the same branch stopped earlier, at code
9's neighbour alignment (note lane-slow-alignment-lost-ones-notch.md on branch slice-pwgen).
