# fault: the tied-low code pins crashed the model bench instead of failing its row

Seen: the CI run of 9d47aac (clean clone, 2026-12-20). Signoff's fault check reran the model bench at
slow with tests/faults/tx_pw_pins_tied_low.patch (vupe_tx's pulse-width pins on vss, so every code is
code 0). The block runs stopped with "pulse width: code 15 (264.7 ps) is not longer than code 0 (264.7
ps) at the driver's input". eye_opening_1e12 then had no figure, and a crash is no catch, so the fault
check failed.

Cause: the block runs' check on the widths measured at the driver's input (check_pw_order) was meant
to catch the complement's part measured in place of the bit's, which shrinks with the code by about
100 ps from code 0 to 15. It demanded that code 15 be longer than code 0. A generator whose code moves
nothing gives one width at every code. That is a broken design, not a broken measurement, and the
rows are there to judge it.

Fix (ef4c4d2): the check refuses only a highest code more than 1 ps shorter than the lowest
(PW_ORDER_TOL_S). Equal widths are measured as they are. The test keeps the swapped measurement
(refused) and adds stuck pins (passed) and a 2 ps fall (refused). A patched copy of ef4c4d2, run
through `signoff sim signoff/vupe.toml model --corner slow`, gives eye_opening_ui = 0.0480 against
the clean 0.3776.
