# pwgen: the fast corner's "lost" edges are an alternating-stretch edge on the counting window's start; move tcnt0 off the edges

Tried (2026-12-20): the pwgen bench (signoff sim, schematic) of the generator in runs/pwgen-dll-nand-20261220
at fast, and the same netlist in the scratch deck of note pwgen-decoded-tristate-mux.md (vbn forced to
the bench's locked 592.5 mV, so no drift), codes 10 to 13, out saved.

Seen: the bench counted 19 edges at codes 11 and 12 (bank unit 1.45u) and at code 11 (1.46u), 20 at
every other code; each such code still gave all four cases their data and complement edges at the
expected latency. In the scratch deck codes 10 to 13 each had their 20 edges, and the falling complement edges
of the alternating stretch (UIs 2..7, one a clock period) sat at 2993.8 ps (code 10), 3001.8 ps (code
11), 3007.8 ps (code 12) and 3015.2 ps (code 13): they cross the counting window's start, tcnt0 = 3 ns,
between codes 10 and 11. The bench's latency is 5 to 6 ps shorter than the scratch deck's (933.8 ps
against 939.5 ps at code 10), which puts that edge within a few ps of 3.000 ns at codes 11 and 12;
the window ends 8 ns later at 11 ns, where the same edge of the next pattern period comes again,
moved by the loop's drift over the run (2.2 mV of vbn at fast, a restarted loop settling): one side
of the window takes the edge and the other misses it.

What it means: those codes lose no edge; the count is read across an edge. The same is likely for
the fifth attempt's codes 9 and 10 at fast (note pwgen-bank-mux-slew.md), whose latency put the same
edge near 3 ns at lower codes (not rerun). Fix, not made here (the bench is the project's and was left
as it is): a count window whose ends lie between out's edges at every corner and code, e.g. starting
on a clock edge plus half the latency's spread, or counting from the first out edge after tcnt0.
