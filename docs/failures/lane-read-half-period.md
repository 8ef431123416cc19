# lane: decisions read half a period after the slicer's clock edge, with no flop behind them

Seen: the lane read each slicer's q at +500 ps after its clock's rising edge. At slow the slicer's q
settles up to 488 ps after that edge (median 338 ps on the even slicer), so the read came 12 ps after
the latest settling; the same waveforms read at +450 ps gave 37 errors in 288 bits. cke is high for
47 % of the period at tt and slow, 52 % at fast, so a deserialiser flop on cke's falling edge would
have taken q near +470 ps at slow and failed.

Cause: the read instant was a bench choice, not what the next stage does; nothing in the deck took q
the way a deserialiser would, so the figure had no setup or hold margin behind it.

Fix: the lane's deck hangs the deserialiser's first flops on qe and qo (kit sg13g2_dfrbpq_1 on the
lane's supply), clocked on the next rising edge of the slicer's own clock (cke, cko), one period after
the decision; the lane reads the flops' Q half a period after that capture, and prints the setup and
hold margins from q's settling against the kit Liberty's setup and hold (vupe/lane.py, T_SETUP).
The slicer's header gives the window in which q is valid at each corner.
