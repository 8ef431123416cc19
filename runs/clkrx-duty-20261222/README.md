# The clock receiver's duty against an exact 50 % clock, 2026-12-22

Aim: cke's duty within 50 +- 0.75 % and cko's rise 500 +- 8 ps after cke's at tt, slow and fast, with an
exact 50.0 % 1 GHz clock at the clock lane's driver input, deskew codes 0, 32 and 63.

Result (schematic): met at tt and fast, missed at slow (48.35 to 48.54 %, cko 477 to 479 ps after cke).
vupe_clkrx.spice here is the receiver with the restore network below (better than the receiver of 5110d90
at every corner on this bench, slow still outside); it is not the slice's: the lane and model benches were
not run on it, and slow would stay outside the window (to run it, copy it into spice/ as well); failure notes of this round:
docs/failures/clkrx-swap-symmetric-amplifier.md, clkrx-restore-slow-start.md, clkrx-restore-slow-corner.md.

## The bench

clkduty_k0.sp, clkduty_k32.sp, clkduty_k63.sp: one deck a deskew code (with three chains in one deck the
operating point did not converge at fast). A pulse source (40 ps edges, 1 ns) through a kit sg13g2_buf_4 and
5 fF into vupe_txdrv; a first 4 ns run measures the buffer's rise/fall skew at the driver's input (-8.1 /
-13.4 / -7.3 ps at tt / slow / fast) and shortens the source's high time by it, so the driver's input is
50.00 % at every corner (dut_drv_pct); vupe_pad and 15 fF at the driver, channel_15mm with both neighbours
held low by vupe_txdrv (vupe_pad at both ends), vupe_fcrx, ckin into a whole vupe_rx (its pad held low by a
vupe_txdrv, codes and trims from kit tie cells, qe/qo into kit flip-flops). Duty over four periods after
11 ns (and from 5 ns and 7.5 ns for cke), at vdd/2 unless named. To run: copy the decks into bench/, add to
signoff/vupe.toml for each code

    [[bench]]
    name = "clkduty_k32"
    deck = "bench/clkduty_k32.sp"
    cell = ["vupe_txdrv", "vupe_pad", "vupe_clkrx", "vupe_deskew", "vupe_slicer", "vupe_refdiv", "vupe_rxsw"]

then `taskset -c 3 signoff sim signoff/vupe.toml clkduty_k32 --corner C --out build/NAME`.

The receiver of 5110d90 (oa straight into xi0) was run on the same chain: at tt and slow three chains in one
deck (codes 0, 32, 63; the same lines, without the early windows; not kept), at fast one chain a deck
(code 32 with this deck's lines but the early windows; codes 0 and 63 with that receiver under another
subcircuit name in the same chain).

## Tables (signoff sim, schematic, 2026-12-22)

Duty in %; pad at vref and about its own mean; oa at vdd/2 and about its own mean; cke and spacing at codes
0 / 32 / 63; supply current of vupe_fcrx (receiver, vupe_refdiv, ckb dummy).

| corner | receiver | driver input | pad (vref / mean) | pad mean, vref (mV) | oa (vdd/2 / mean) | oa mean (mV) | ckin | cke, codes 0 / 32 / 63 | cko after cke (ps) | supply (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5110d90 | 50.00 | 50.13 / 50.16 | 600.5, 600.9 | 48.68 / 49.31 | 582.5 | 49.62 | 50.69 / 50.64 / 50.69 | 501.4 / 500.9 / 501.5 | 275.3 |
| tt | new | 50.00 | 50.13 / 50.16 | 600.5, 600.9 | 48.72 / 49.38 | 582.4 | 49.35 | 49.96 / 49.87 / 49.90 | 494.2 / 493.3 / 493.6 | 287.5 |
| slow | 5110d90 | 50.00 | 50.07 / 50.14 | 569.7, 570.7 | 46.42 / 48.96 | 528.1 | 46.77 | 47.84 / 47.68 / 47.70 | 471.7 / 470.2 / 470.3 | 253.2 |
| slow | new | 50.00 | 50.07 / 50.14 | 569.7, 570.7 | 45.82 / 49.03 | 520.3 | 48.05 | 48.54 / 48.35 / 48.39 | 478.8 / 476.9 / 477.4 | 259.1 |
| fast | 5110d90 | 50.00 | 50.22 / 50.14 | 632.5, 631.1 | 49.70 / 49.82 | 623.9 | 50.24 | 50.62 / 50.63 / 50.62 | 503.0 / 503.2 / 503.0 | 314.6 |
| fast | new | 50.00 | 50.22 / 50.14 | 632.5, 631.1 | 49.76 / 49.88 | 624.1 | 49.77 | 49.89 / 49.87 / 49.86 | 495.8 / 495.6 / 495.4 | 339.9 |

New receiver, cke from 5 ns / 7.5 ns (codes 0 / 32 / 63): tt 50.02 / 50.05 / 50.08 and 49.96 / 49.87 /
49.92 %; slow 50.09 / 49.97 / 51.41 and 48.75 / 48.78 / 48.78 %; fast 49.88 / 49.86 / 49.85 and 49.89 /
49.86 / 49.85 %.

Cause by node: the transmitter's driver and the channel keep the clock at 50.1 to 50.2 % at the pad, and
the pad's mean is within 1.5 mV of vref at every corner. With oa straight into xi0, oa's mean sits 18 / 42 /
6 mV below vdd/2 at tt / slow / fast, so xi0 cuts it at 48.7 / 46.4 / 49.7 % while oa about its own mean is
49.3 / 49.0 / 49.8 %; the deskew line then adds +1.0 / +0.9 / +0.4 % (ckin to cke). Dependence on the deskew
code: at most 0.19 % between codes 0, 32 and 63 at every corner for both receivers (settled windows).

## The new receiver

The amplifier (sizes, input capacitance) of 5110d90; oa AC-coupled (cap_cmim 4.5u x 4.5u) into xi0 (2u/4u in
4 fingers), xi0's input held at xi0's own threshold through rhigh 0.5u x 4u from a replica inverter of xi0's
finger (0.5u/1u, gate to drain, cap_cmim 8u x 8u on it), so xi0 slices oa about its mean; ck's driver PMOS 3u
(from 4u) to give back the deskew line's +0.4 to +1.0 %. Supply +4.4 / +2.3 / +8.0 % at tt / slow / fast.
What remains at slow: oa about its mean 1.1 % under the pad, and 1 % more from xi0, the splitter and the
skewed driver there (0.0 to 0.1 % at tt and fast).

Variants on the same chain (code 32; tt / slow / fast, cke, after 11 ns): swap-symmetric four-half amplifier
49.91 / 46.00 / - (docs/failures/clkrx-swap-symmetric-amplifier.md); restore with cap_cmim 6u x 6u and rhigh
0.5u x 10u: ck driver PMOS 4u 51.67 / 52.32 / 50.75, 3u 50.30 / 50.34 / 49.87, 2u 47.94 / 46.95 / 48.34,
slow not settled at 11 ns (54.0 % from 7.5 ns; docs/failures/clkrx-restore-slow-start.md).

Not run: the lane and model benches with the new receiver, the ac run, pad amplitudes other than the
lane's (about 1 V peak-to-peak), an offset between the pad's mean and vref, mismatch, layout.
