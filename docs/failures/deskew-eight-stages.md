# deskew: eight stages of 8 units did not settle at slow

Seen: eight loaded inverters (2u/4u) with up to 8 load units each met all three rows at tt and
fast, but at slow the steps above code 40 alternated between 12 and 18 ps and the codes above 57
gave no second cke edge within the run.

Cause: at code 63 each node's transition at slow took most of the 500 ps half period, so an
edge started before the node had settled from the previous one: the delay of an edge depended on
the one before, and the pulse narrowed along the line.

Fix: sixteen loaded stages of at most 4 units each (the same 63 units), which halves each node's
time constant; one more unloaded stage keeps the polarity and gives the last loaded stage a
regular next stage. At slow the steps then ran from 13.5 to 15.9 ps.
