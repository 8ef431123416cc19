# pwgen r11b: out = P xor Q through a static AOI22 XNOR loses slow's code 15 and parts bit 1 from bit 0 by 20 % of the UI

Round 11b, the third recorded attempt on the two-line family (after rounds 9 and 10). Tried (2026-12-22,
scratch copies of the pwgen bench of runs/pwgen-r9-20261222 with codes 0 and 15, a 30 ns lock run and
node probes, through a scratch configuration of signoff sim, schematic; runs s1 to s6): round 9's lines,
taps, bank and static latches kept; the select stage replaced by two edge-set latches, P (written with
the held bit at the tap-1 edges: d0 at ta1, not d1 at tb1) and Q (written 1 at ta2, 0 at tb2), each a
pair of nodes driven by three-high stacks (tap edge on top, held bit, shared tail) for a fixed-width pulse
from an inverter chain on the tap, weak cross-coupled keepers; xn = not(P.Qb + Pb.Q) (NMOS in four legs,
PMOS in two legs with the groups in opposite order), out = not xn. So no code-dependent window passes a
gate: each out edge is one tap's edge through copies of one path.

Seen (PW in % of the UI, UI0 bit 1 h0 / h1, bit 0 h0 / h1; code 0 unless said):

| run | variant | tt | slow |
|---|---|---|---|
| s1 | inverter buffers between latch and XOR, chain L 0.5u / 0.3u | 57.5 / - / 36.5 / - | 62 / - / 26 / - |
| s2 | no buffers (latch nodes on the XOR) | 41.1 / 43.4 / 52.3 / 55.4; code 15 lost | chain's tail 0.49 V when the next pulse came |
| s3 | chain at L 0.13u | 61.4 / 70.2 / 35.4 / 24.7 | - |
| s4 | chain c1 at L 0.35u | 55.0 / 58.4 / 35.4 / 40.2 | 56.9 / 64.2 / 24.1 / 34.0 |
| s5 | two-inverter chain (NMOS tail on c1) | 48.8 / 52.2 / 44.5 / 46.4 | 43.4 / 51.6 / 42.3 / 46.1; code 15: 8 edges of 24 |
| s6 | two-inverter buffers, XOR N 1.5u / P 3u | - | 39.7 / 43.5 / 49.2 / 54.8; code 15 lost |

Node probes: at tt (s2) every latch flip took 100 to 120 ps 10-90 % (three-high stacks into the XOR's
12 um of gate), and the XOR's fall ran 82 ps behind its input against 68 ps for its rise; in s3 the
PMOS pulse (2 inverters, about 60 ps at tt) ended with the rising latch node at 0.81 to 0.90 V, which
the keeper then raised over 300 ps; out's fall (through the rising latch node, the buffer's fall, the
XOR's series PMOS) ran 40 ps behind its rise (s4). At slow, code 15 (s5): the Q latch crossed 95 ps after
ta2p, the buffers' outputs took 80 to 110 ps 10-90, and xn, opened 110 ps before it was closed, fell
from 1.14 to 0.50 V and rose again: a runt, 8 edges counted.

Cause: every stage from the tap to xn has 80 to 120 ps edges at slow, and the XOR's output follows its
inputs' slope; the 105 to 110 ps complement window at slow's code 15 is then shorter than xn's swing.
The bit-1 / bit-0 split is the latch's rise (PMOS stack, a pulse that ends early, a keeper that
finishes it) against its fall, which a static XOR passes to one out edge each.

Next (note pwgen-r11b-latch-history.md): the XOR as four transmission gates (each input once a pass
input, once a gate pair), two-inverter buffers before it, a chain whose pulse ends late and whose
restore is fast.
