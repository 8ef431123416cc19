# pwgen r9: a wider AOI pull-up moves bit 1 against bit 0 by 11 % of the UI and lets the forwarded clock glitch at slow

Tried (2026-12-22, the two-line generator of runs/pwgen-r9-20261222, scratch copies of its pwgen bench,
codes 0 and 15, schematic): the select stage x0/x1 (AOI33) with its PMOS 4u instead of 3u, banked
cells' cap_cmim 2.15u.

Seen (run q3-*): at tt code 0 bit 1 49.6 / 49.7 % and bit 0 61.0 / 61.1 % (with 3u, run q1-tt: 62.4 /
62.7 against 62.3 / 62.4); at slow the forwarded clock's out showed 32 edges in a pattern period
instead of 16 and the bit-0 cases were lost; at fast asym_10 10.6 %.

Cause: bit 1's PW is the select stage's rise minus its fall plus the output NAND2's fall minus its rise,
bit 0's the opposite, so PW1 - PW0 is twice the difference of the two stages' rise-fall skews; at 3u the
two cancel at tt (both about 16 ps). A faster rise also breaks the overlap at the merge: at each shared
edge (W3 closing as W0 opens) the falling x must come before the rising one, or out dips.

Kept: PMOS 3u. The skews move with the corner (x0 rise minus fall 10 / 21 / 2 ps at tt / slow / fast,
run q7), which is what is left of asym_10 (README of runs/pwgen-r9-20261222).
