# block runs: the pulse decks' slicers cannot be replaced by a capacitor; looser time steps buy little

Aim: a third less CPU time in the pulse decks (about three quarters of the block runs) by keeping the
receive side's slicers, their flops and their clock chains out of the pulse decks and loading rxin and
vref with a linear network in their place (one receiver model for every pulse-width code), or by fewer
time points.

Tried (2026-12-20, schematic, slow corner, one process each): the block runs' first pulse deck of
e28f57d's slow run (codes 0 to 3), cut at 38.2 ns (code 0's two segments), each variant against it; the
records of code 0 reduced as the block runs reduce them (reduce_pulses), one minus zero, even and odd UI.

| variant | CPU s | time points | code 0's record against the deck's |
|---|---|---|---|
| the deck as committed (both vupe_slicer clocked, flops, clock chains) | 225 | 4758 | - |
| slicers, flops and chains out; 15 fF on rxin and on vref for each slicer | 141 | | peak +7.0 %, largest difference 8.9 % of the peak |
| the same, 25 fF each | 135 | 4750 | peak +3.6 %, 5.1 % |
| the same, 35 fF each | 134 | | peak -0.3 %, 9.8 % (the peak 6 ps late) |
| the same, 45 fF each | 130 | | peak -4.4 %, 16.2 % |
| slicers kept, their clocks held high (no decisions) | 220 | | |
| largest step 15 ps instead of 10 ps | 205 | 4463 | 2.2 % |
| largest step 20 ps | 214 | 4767 | a record's last UI at 1.03 % of its peak: the run's check fails |
| trtol = 14 (ngspice's default 7) | 199 | 4369 | 0.36 % |
| reltol = 2e-3 | 199 | 4369 | 0.36 % |

Seen: the clocked slicers put about 50 mV peak to peak of kick on rxin - vref every clock period (the
difference between the committed deck and the 25 fF variant, its part that repeats every 2 UI), and
their load is not a capacitor: a capacitance that gives the record's peak (35 fF a slicer) moves the
record's edges by 6 ps and leaves 9.8 % of the peak between the records. Holding the clocks costs as much
as clocking them (the devices are evaluated either way). The time steps are set by the circuit's edges,
not by the largest step: 15 ps saves 6 % of the points and moves the records by 2 %.

So: the pulse decks keep the whole receive side, clocked. Looser error tolerances (trtol, reltol) save 8 %
of the time points for 0.36 % of the record; not taken. The cost went instead into shorter schedules for the
codes whose responses allow them (PULSE_SCHEDULE_CODES at fast, vupe/blocks.py; slow's was taken back,
docs/failures/fault-short-schedule-crash.md).
