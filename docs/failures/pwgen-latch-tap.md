# pwgen: the retiming flip-flops' clock tap after three cells leaves no hold margin at slow

Tried (scratch, schematic, slow, fixed bias near the locked one): the even/odd flip-flops clocked
from a tap after the late line's third cell (l3) through three inverters.

Seen: the tap's edge came 652 ps after ck while q (vupe_txmux) changed 692 ps after that ck edge
(192 ps after the next one): 40 ps of hold margin, and some UIs at slow lost their edges.

Cause: the capture must fall inside the stretch where q is stable, from q's settling after its
clock edge (about 100 ps at fast, 190 ps at slow) to that time plus one UI; a tap three cells in
(375 ps locked) plus three inverters at slow (about 280 ps) is past the middle of it.

Fix taken: the tap after l2 (250 ps locked plus the inverters), and a larger first restoring
inverter (N 1u / P 2u, was 0.5u / 1u) so that the late path itself is shorter. The bench then showed
every code's 20 edges a pattern at tt; at slow the generator fails for another reason first
(note "pwgen: on the locked bias the bank's step still moves 0.9 to 1.5+ times from tt to
fast / slow"), so this margin is not yet measured there.
