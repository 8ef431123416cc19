# circuit fault for the model: vupe_rxsw's gate A PMOS on calb stops the bench instead of failing its row

Aim: a slip a designer could make in a block, planted on a copy, that moves the model bench's row at slow
(eye_opening_1e12, at least 0.30 UI; 0.5385 UI on the design in CI) below its limit.

Tried: tests/faults/rxsw_gate_a_pmos_on_calb.patch, gate A's PMOS gate on calb instead of cal: in mission
mode the PMOS is off and the pad reaches the slicers through the NMOS alone. On a copy (`signoff sim
signoff/vupe.toml model --corner slow`, 2026-12-19) and in CI's fault check (clean clone of d994066,
2026-12-19) the block runs stopped at their record check: a pulse record at code 5 held 20.7 mV over its
first stretch against a 648 mV peak (the 2 % check), so the bench exited with an error and printed no
opening.

Cause: signoff's fault check counts a fault as caught only when an item of the row goes from pass to
fail; a row with no figure ("1 of 1 runs gave no value") is an error, not a fail, so the fault check
failed ("no item of spec:eye_opening_1e12 went from pass to fail"). The slip slows the slicer input so
much that the pulse responses no longer fit the block runs' schedule, which is a check of the run, not
a figure of the row.

Also tried: vupe_txdrv's pull-up resistor with l = 5u for 0.5u (a decimal slip). The forwarded clock's
transmitter uses the same driver, and the fclane deck found no clock edges at ckin after 7.5 ns: the
bench stopped there.

Fix: the rxsw patch stays in tests/faults/ as a listed miss in signoff/pending (not in signoff/vupe.toml,
where it fails CI). The fault in the configuration leaves the bench running and moves the figure:
tests/faults/tx_pw_pins_tied_low.patch, vupe_tx's pulse-width code pins tied to vss, so every PW setting
gives code 0. On a copy (`signoff sim signoff/vupe.toml model --corner slow`, 2026-12-19, 38.8 CPU min)
every record passed its checks and the opening fell to 0.0724 UI (0.0707 at code 0; the model picks
code 15, which is code 0 in the faulted lane), against 0.5385 UI on the design.
