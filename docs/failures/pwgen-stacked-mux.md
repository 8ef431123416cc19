# pwgen: a one-level mux of four three-high branches is too slow for the shortest complement window

Tried (scratch, schematic, tt, generator on a fixed bias near the locked one): out selected by four
branches onto one node mx, each a tristate inverter with two select devices in series (lp.ep, lp.en,
ln.en, ln.ep) and the held bit at the rail, N 2u / P 4u, mx -> inverter (2u/4u) -> out.

Seen: mx took about 250 ps to swing (0.26 -> 0.99 V over 280 ps at one edge), with mid-rail plateaus
where the enabling edge of one branch and the disabling edge of another overlapped; the shortest
complement window (delta near 105 ps at code 15) would have been a runt.

Cause: mx carries the drains of four branches (about 24 um of junction) and the output inverter's
gate, and each branch drives it through three devices in series: the node's delay is set by that
ratio, not by the branch width (a wider branch loads mx as much as it drives it).

Fix taken: two levels with two branches a node: me/mo selected by ep/en, then mx selected by lp2/ln2;
lp/ln pass a copy of the level-1 stack (an on stack and an off twin) so that data and complement
edges both cross two equal stages. Second finding on the way: taking en = not(ep) and ln = not(lp)
from one more inverter skewed the select pairs by one inverter (12 to 20 ps) and moved the data edge
by 50 ps between rising and falling out; a phase splitter (inverter and pass gate, equal last stages,
weak cross-coupled inverters) took that out.
