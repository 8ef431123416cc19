# The transmit driver sized by its RMS current: the design as run on scratch decks, 2026-12-21

The slice's driver since 2026-12-21: this folder's vupe_txdrv.spice was copied to spice/vupe_txdrv.spice in
commit 4727e32, when only the scratch decks below had run it; the lane bench then ran it at the three corners through
signoff in the CI run of 1f9dd23, a later commit that holds the copy (0 errors at every corner, 5.00 pJ/bit at
tt; the README's table). Before it, spice/vupe_txdrv.spice was the wide build (five rppd segments of 22u/0.5u a
side, last stage 400u/144u, nine pre-driver stages). Its header gives the sizes, the runs and their figures; the
runs below were scratch decks (lane decks at tt and slow, NRZ neighbours, 130 bits).

Why the wide build was wide: its resistors were sized so that the peak current stayed under the kit's rppd
current density (SG13G2 Process Specification, Section 2.8 Rppd, IMRPPD 1.2 mA/um), which the document gives
with no measurement condition. The kit's rppd model (an r3_cmc model, libs.tech/ngspice/models/resistors_mod.lib,
equations in libs.tech/verilog-a/r3_cmc/r3_cmc.va: gth = gth0 + gthp p + gtha a + gthc (c1 + c2), cth = ctha a)
gives the body a thermal time constant of 41.9 ns at w = 22u and 40.1 ns at w = 5u, 80 to 84 UI: a 50 ps peak
cannot heat it, so the body is judged by its RMS current and the contacts (Section 2.15, JMAXCNT) by the mean of
|i|. The kit's rppd sets sw_et = 0, so no simulation here heats a resistor unless an instance sets sw_et = 1.

The leaner driver (scratch ngspice decks of the driver's header, the corners as signoff's headers give them,
schematic):
- one rppd w=5u l=0.5u a side: 40.0 / 42.0 / 37.8 ohm at tt / slow / fast, of which the contact heads (RCRPPD,
  a target the kit does not bound) are 14.05 / 12.99 / 14.65 ohm; 20 % on the heads moves the impedance 2.8 ohm;
- last stage 240u (48 fingers) / 86u (22 fingers), seven pre-driver stages tapered 1.83 from 3.5u/1.5u (the
  input stays 9.9 fF), stage 7 skewed by 1.08 towards the pad's rising edge;
- output impedance, large-signal pull-up / pull-down (MOS + resistor): tt 49.0 (9.1 + 40.0) / 48.1 (8.1 + 40.0),
  slow 54.5 (12.6 + 42.0) / 53.3 (11.4 + 42.0), fast 44.2 (6.4 + 37.8) / 44.7 (6.9 + 37.8) ohm; small-signal
  spread over the corners 11.9 ohm (resistor 4.2, MOS 7.7) against 8.5 for the wide build;
- RMS current density of the pull-down resistor at its worst pattern (every bit a one at 55 % pulse width,
  fast) 1.01 mA/um (84 % of IMRPPD); on code 6's shaping 0.87 / 0.78 / 0.64 mA/um at fast / tt / slow; the
  mean of |i| 3.43 mA needs 12 contacts a head, a row across a 5 um head holds 14; the NRZ peak 3.6 mA/um on a
  50 ps edge; with sw_et = 1 on the worst pattern the body rises 25.7 K (the wide build's segments 1.7 K);
- driver energy alone on code 6's shaping (375 ps): 3.11 / 1.95 / 3.59 pJ/bit at tt / slow / fast against
  4.71 / 2.91 / 5.42 for the wide build; the whole data lane on a scratch lane deck at tt 5.00 pJ/bit against
  6.59 (the specification's stretch limit is 6);
- the driver's run T eye (PRBS7 NRZ into the channel, open far end) no worse at slow and fast: far end slow
  0.935 UI / 788 mV (wide build 0.930 / 775), fast 0.968 / 944 (0.965 / 920); with code 6's shaping narrower at
  tt (0.889 against 0.895) and fast (0.867 against 0.878);
- scratch lane decks on the CI run's codes (NRZ neighbours, 130 bits, 0 errors each): 0.666 UI / 640 mV at tt
  and 0.705 / 501 at slow, against 0.664 / 623 and 0.713 / 487 for the wide build; unskewed 0.675 / 642 and
  0.717 / 501, but then run T's slow eye drops to 0.923 (docs/failures/txdrv-stage7-skew-lane.md).
Worse than the wide build: a 125 ps pulse at slow reaches 0.83 / 0.91 of the swing against 0.94 / 0.94 (140 ps
still 0.98 / 0.97); the impedance's spread. Not run before the copy: the lane bench through signoff (its first
run of this driver is the CI run of 1f9dd23, above), scratch lane decks at fast. Not run: mismatch, layout.
Failure notes of this round: docs/failures/txdrv-seven-stage-rise-fall.md, txdrv-seven-stage-skew.md,
txdrv-stage7-skew-lane.md.
