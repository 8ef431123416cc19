# Code search: the lane's training lost PW's reset code

Seen: the lane bench at tt (signoff sim signoff/vupe.toml lane --corner tt, 2026-12-21), the first run after
the block runs chose the pulse-width code by a search (codes 0, 5, 10, 15, then the widest one's neighbours:
7 of 16 codes simulated). The block runs and the model went through (code 6, 0.4727 UI); the training stopped
at once: "the model run has no pulse response at PW's reset code 8" (vupe/train_bench.py).

Cause: the lane sends from reset on at PW's reset code (vupe_link_pkg's PwReset, 8) until software writes PW,
and the training's stimulus takes that code's eye for those words. With every code simulated, code 8 was always
in the parameter file; the search simulates it only where the climb passes it.

Fix: the lane bench asks the block runs for PW's reset code as well (blocks.run's `also`, train.PW_RESET, tied
to the RTL's PwReset by tests/test_rtl.py): it is simulated in the search's first stage beside 0, 5, 10 and 15
and takes part in the search like them. The model bench adds it too: `make model-tt` copies its tt file to
tests/cases/model_tt.json, the logic bench's case, whose lanes also send at code 8 until PW is written.
