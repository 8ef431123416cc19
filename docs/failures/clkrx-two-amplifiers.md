# clkrx: two swapped Bazes amplifiers gave 35 ps of ck-ckb skew

Seen: a pseudo-differential receiver, one self-biased amplifier with in on its bias side (output
in phase with in) and one with vref on its bias side (output in antiphase), each followed by an
inverter, the two joined by a weak cross-coupled pair, at tt with 0.1 V at the pad: ckb fell about
33 ps before ck rose and rose 40 ps before ck fell; supply current 0.21 mA.

Cause: the two amplifiers are not the same circuit seen from in: where in drives the output-side
pair it reaches the output directly, where it drives the bias-side pair it acts through the
tails and the bias node, which is slower. Swapping the inputs of a Bazes amplifier changes its
delay, not only its sign.

Fix: one amplifier, then an inverter and a splitter (inverter against an always-on transmission
gate, with a weak cross-coupled pair): ck-ckb crossing skew within 8 ps at all corners.
