# xtalk: a neighbour's edge 2.5 ps inside its search span was lost with the sample after it

Seen (CI run of d1e6b4e, clean clone, 2026-12-23): bench lane and bench model at slow stopped in their
block runs' crosstalk deck with "neighbour n1: no rising edge at its driver's input near bit 17", so no
figure of either bench at slow. The deck's record: n1's last-stage gate (vupe_txdrv's n11, inverted)
crosses vdd/2 497.5 ps after the bit's UI start (falling edges 486.6 ps); the span searched is one UI
after the UI start.

Cause: neighbour_edge_delay (vupe/blocks.py) took the samples inside the span and interpolated crossings
between them, so a crossing in the span whose next sample lies past its end was not seen. Nothing of the
crosstalk deck holds the loop (its victim is vupe_tx_quiet, its neighbours are bench sources into
vupe_txdrv), but its time points follow the whole deck's edges, and the receive side's clocks moved with
the loop's new lock state; in the CI run of 84fcadc the sample after the same crossing had fallen inside
the span.

Fix taken: the samples searched reach one past each end of the span, and a crossing found outside it is
dropped (test: an edge 2.1 ps inside the end on a 10 ps grid whose next sample lies past it, found; one 3
ps past the end, refused). On that record the delays read 497.5 / 486.6 ps.

Left: at slow the edge lies 2.5 ps inside the UI that the measure accepts (0 .. UI after the UI start);
a slower crossing of supply and temperature would put it past and stop the block runs there.
