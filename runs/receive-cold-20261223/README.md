# The receive side at ss, 1.14 V, -20 C (2026-12-23)

Scratch decks behind the figures of vupe_clkrx's, vupe_slicer's, vupe_rxsw's and vupe_rx's headers and of the
failure note "Receive side at ss, 1.14 V, -20 C" (docs/failures/slow-cold-receive.md). Schematic, signoff sim
on scratch.toml (the project's netlists, these decks), run from the project's root; run folders not kept.
The crossing "ss, -20 C" is the slow corner with `--at temp=-20`.

| deck | what it prints | command |
|---|---|---|
| clkrx.sp | vupe_clkrx alone on a 1 GHz sine through 50 ohm into vupe_pad: ck's duty, pad-to-ck delay, the receiver's supply current (amp, offs from --at) | `signoff sim runs/receive-cold-20261223/scratch.toml clkrx --corner tt,slow,fast [--at temp=-20,105] [--at amp=0.2]` |
| fcset.sp | bench fcrx's circuit: ck's rising edge at 4, 5, 6, 8 ns after the clock starts against its edge at 25 ns | `... fcset --corner tt,slow` |
| slicerdec.sp | vupe_slicer's clk-to-q at +-vd (code 16), its supply current and clock-pin charge | `... slicerdec --corner tt,slow,fast --at vd=20m,5m` |
| slicerthr.sp | vupe_slicer's threshold at a trim code from a rising and a falling staircase | `... slicerthr --corner tt,slow,fast --at code=0,16,31 --at dir=1,-1` |
| rxswbw.sp | vupe_rxsw's pad-to-out -3 dB frequency with two slicers on out | `... rxswbw --corner tt,slow,fast [--at temp=-20,105]` |

The front end's thresholds at trim code 16 (vupe_rxsw's and vupe_rx's headers) come from vupe/frontend.py's
deck with its search off and a +-60 mV bracket (run_frontend(..., span_v=0.06, search=False) from a scratch
command bench); the slicer bench's figures from `signoff sim signoff/vupe.toml slicer --corner C --samples 16`.

Sizes tried on the way (the failure note's list) were scratch copies of vupe_slicer.spice and vupe_rxsw.spice,
not kept; their figures are in the note.

## The crossings (`make receive-crossings`, its first three benches; 2026-12-23, on commit 5f42ce6)

The 12 crossings of 1.14 / 1.26 V and -20 / 105 C with tt, ss and ff devices (signoff sim, schematic):

- bench fcrx: ck and cke 20 of 20 full-swing periods at each crossing; ck's duty 50.4 to 51.4 %, cke's 50.8
  to 53.2 % (the transmitter here is kit inverters on an exact 50 % clock; the deskew line at code 32).
- bench slicer, 16 mismatch samples a crossing (192): trimmed offset at most 2.30 mV (ff, 1.26 V, 105 C),
  trim codes 9 to 23; clk-to-q at +-20 mV at most 486 / 580 ps (q rising / falling, ss, 1.14 V, -20 C).
- bench deskew: range at least 1.113 UI (ff, 1.26 V, -20 C), largest step 15.85 ps (ss, 1.14 V, 105 C),
  smallest 7.96 ps.
- bench lane: not run at the crossings in this session (about 45 CPU minutes each). At ss, 1.14 V, -20 C
  alone (the row prbs_errors_slow_cold) it stops on the transmitter (docs/failures/txdrv-cold-code15-complement.md).
