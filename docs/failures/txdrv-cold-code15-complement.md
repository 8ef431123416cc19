# txdrv: at ss, 1.14 V, -20 C the pre-driver swallows code 15's complement

Seen (bench lane at ss, 1.14 V, -20 C, schematic, signoff sim, 2026-12-23, with the receive side of that day):
the block runs' pulse deck of code 15 (pulse4). vupe_pwgen's out carries code 15's complements, 90 and 100 ps
wide (the loop holds the generator's delay to the clock, so the width is the UI's share at every corner), up to
1.04 V; at vupe_txdrv's last-stage gate n11, eleven inversions later, none of them is left: in the windows of
repeated bits n11 stays at 1.14 V. The bench stopped twice on it: first at the gate's inverse check (correlation
-0.78 against the driver's input, where a gate that follows it gives about -1), then, with that check taking a
gate that loses pulses (-0.5), at the victims' edge phase ("code 15: no UI-start edge of either kind"), so the
lane gave no PRBS figure there.

Cause: the pre-driver's eleven stages at ss devices and -20 C, where both thresholds are about 0.48 V of the
1.14 V supply (the failure note "Receive side at ss, 1.14 V, -20 C"): each stage is slower than at slow (105 C),
where a 110 ps pulse reaches the channel at 0.92 of its 200 ps value (the driver's header), and a 100 ps
complement does not survive the chain.

Fix: none here. The inverse check in vupe/blocks.py (inverse_delay) searches two UIs and takes a correlation
below -0.5 (a gate that has lost the short complements gives -0.72 to -0.78 on the test's waveform and -0.78
here; the wrong polarity +0.3 to +0.4), with tests. The code search and the neighbours' alignment still need
each code to reach the gate with its UI-start edges; a code the driver cannot send at a corner would have to
leave the search there, which is not built. signoff/pending: prbs_errors_slow_cold, prbs_bits_slow_cold.

Runs: bench lane at slow with `--at temp=-20` (scratch configuration without the cold rows), three runs, the
last two on the changed check; run folders not kept.
