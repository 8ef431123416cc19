# lane at fast: the short pulse schedule of codes 8 to 15 is too short for the clock-referenced generator

Tried: bench lane at fast with the ninth round's generator in the slice (runs/pwgen-r9-20261222), its block
runs on the schedules set for the RC generator (`signoff sim signoff/vupe.toml lane --corner fast --out
build/int-lane-r9-fast`, schematic, 2026-12-22; the first attempt, whose folder was renamed int-lane-r9-fast-a).

Seen: the pulse deck of code 8 stopped the bench at its record check: "pulse code 8 ui1 isolated one (stream
bit 19): 587.84 mV over its last UI against a peak of 1040.9 mV (> 1%)". Codes 0 and 5 (the corner's own
schedule: gap 9, tail 9) passed, their records' last UI within 0.39 / 0.31 %.

Cause: the records of that run (each UI's largest |r| against the background, as a fraction of the peak) put
fast's responses a UI earlier than the RC generator's: codes 0, 5 and 8 at 0.09 to 0.36 % in UIs -3 to 0, 50
to 60 % in UI 1 and the peak in UI 2 (latency 1), against the RC generator's at most 0.05 % up to UI 1 (latency
2), for which codes 8 to 15 took gap 7 and tail 6 with records of 8 UI. With latency 1 a tail of 6 lets the next
background step's first UI fall into the segment's second record; at tt and slow the same generator's records
keep latency 2 (lane benches at tt and slow, build/int-lane-tt and build/int-lane-r9-slow, every last UI within
0.77 %).

Fix taken: fast's schedule of codes 8 to 15 has tail 8 (tail >= rec - latency = 7, and one UI more so that the
last UI carries its own tail, 0.3 to 0.5 %, and the step's UI before its own, 0.16 to 0.29 %, apart); gap 7
keeps the second event's response out of the first's record. 54 UI a code against 50 (the corner's 60).
