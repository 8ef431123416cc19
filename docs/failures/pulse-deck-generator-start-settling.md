# Block runs at fast: code 15's pulse deck starts its generator from code 8's state and settles too late

Tried: bench lane at fast with the ninth round's generator in the slice (`signoff sim signoff/vupe.toml lane
--corner fast`, schematic, 2026-12-22, run int-lane-r9-fast-b: the second attempt, after the short schedule's
tail, lane-fast-short-schedule-clock-referenced.md). Every pulse deck starts from the lock deck's last instant
at every node of the loop and of the data lane's generator, which the lock deck holds at PW's reset code 8.

Seen: code 15's deck stopped the bench: "pulse code 15 ui0 isolated one (stream bit 12): 11.76 mV over its last
UI against a peak of 1046.2 mV (> 1%)"; codes 0, 5, 8 and 10 passed (last UI within 0.31 to 0.56 %). In the
zeros before the first event UI0's complement at the driver's input grew 148 -> 159 -> 164 -> 167 -> 168 -> 169
ps over the first 6 ns, UI1's steady at 145 ps; vbn moved 0.4 mV over the deck.

Scratch copies of that deck (its header and cells): without the data lane's bank plates in the .ic, 2.5 % over
the record's last UI (UI0's complement from 104 ps); without any of the generator's nodes, the record's head
5.7 % off (UI0's complement from 67 ps); the deck's stimulus 4 and 8 ns later (the generator held
at code 15 in zeros that much longer): 169.1 and 169.5 ps by the first event, 0.90 and 0.83 %.

Cause: the generator's nodes at code 15 take about 5 ns to leave code 8's state (line a's, UI0's complement
window); the first background window (4.8 to 6.8 ns) caught them moving. On silicon the code is static for
microseconds before a lane is used; the deck's start is the bench's.

Fix taken: a pulse deck whose generator starts from the lock deck's state waits PULSE_START_UI = 16 UIs (8 ns)
more before its first segment (vupe/blocks.py, pulse_schedule's start). Not taken: a lock deck for each code
(3 to 4 CPU minutes each, 5 to 9 codes a corner). What stays: at fast code 15 the records' floor is about 0.8 %
of the peak against the 1 % check.
