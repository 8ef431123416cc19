# logic bench: the odd slicer read the wrong bit, so no deskew code was open

Tried: vupe/lanestim.py (the logic bench's lane stimulus) tells which bit a slicer decides from
the eye centres eye.centre_s(0) and eye.centre_s(1), nearest centre wins, the bit offset counted
from c0.

Seen (the bench's plumbing run on a throw-away eye kept outside the project, not a model run):
every lane went down with "no open deskew code"; at the eye's middle the even slicer read bit
offset 0 and the odd one 3.

Cause: centre_s folds its answer into [0, 2 UI); the odd eye's centre came out before the even one's
(0.4 ns against 0.9 ns), so the odd slicer was given the odd bit one pair later than the one it
samples, and the checker saw a stream that is no PRBS.

Fix: the odd centre is unfolded to the one that follows c0 (c0 < c1 < c0 + 2 UI), with a check that
it lies about one UI after c0; the same plumbing run then brought 15 lanes up.
