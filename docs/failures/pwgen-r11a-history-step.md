# pwgen r11a: the first zero after an isolated one reads 4 to 7 ps short; x held by 0.3u holders before its opening

Tried (2026-12-22, schematic): the history deck of runs/pwgen-r9-20261222 (pwhist.sp, code 8, vbn held at
the lock run's average) through signoff sim on the netlist of runs/pwgen-r11a-20261222, runs h11a-tt /
h11a-slow / h11a-fast, and a scratch copy of it at slow writing the select stage's node waveforms (run
hp-slow).

Seen: the zeros' pulses drift 0.36 / 0.37 / 0.57 ps over the 24 zeros before each one (tt / slow /
fast), but the first zero after each one is short by 4.06 / 7.00 / 2.46 ps (L+1 against L-2, same UI;
slow: 145.22 against 152.22 ps after the UI0 one, 151.87 against 158.56 after the UI1 one); from the
second zero on the widths are back within 0.3 ps. Round 9 on the same deck: steps at most 0.34 ps.

Probes (hp-slow, the UI1 zero after the UI0 one against a UI1 zero before it): every tap and gated
select edge lands within 0.3 ps of the other (o3 rises at the same instant, c3 falls at the same
instant), but x1 falls 5.9 ps later, and out rises 5.9 ps later; x1 starts its fall from 1.220 V
after the one and from 1.114 V after a zero (vdd 1.14 V). Before W3 opens, x1 is driven only by its
0.3u + 0.3u holder (d1, tb2p) once c3 = ta1i + d1 has risen with line a's falling wave: in the zeros'
run out falls in that stretch (x0 rises at tb1, closing UI0's complement) and pulls x1 down through
the output NAND2's gate-drain capacitance; after a one out fell earlier, while P(c3) still held x1,
and c3's rise pushed x1 above vdd with nothing strong to bring it back.

Cause: x's level before an opening depends on what out did while x was held by the small holders, that
is on the previous UI's bit; the holders are too weak to restore it within the 150 to 300 ps left.

Not fixed in the folder's netlist. Tried after the full runs (scratch, holders 1u, runs h17-slow and
q17-slow): the step drops to 3.31 ps at slow (drift 0.37, after
3.33 ps), and the stage's balance moves (code 0: bit 1 50.7 .. 51.4 % against bit 0 53.4 %; code 15:
80.2 .. 81.1 against 89.2 .. 90.5 %, 24 edges). A stronger holder halves the step but adds drain to x;
what is left is a pull-up that holds x strongly over the whole stretch before each opening (for
instance a gated closing whose PMOS stays on until the window's own opening), not run.
