# Vupe: a 2 Gb/s die-to-die data slice on IHP SG13G2. `make` lists the targets.
# Every simulation goes through `signoff` (it supplies the corner's models and the cells' netlists).

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: help lane sweep test channel signoff eye-plot bench-% rtl-test reset-test

help:
	@echo "make lane      the transistor lane at tt: PRBS7 through pads and channel, prints its figures"
	@echo "make test      the project's tests (pytest)"
	@echo "make signoff   signoff run on every configuration in signoff/"
	@echo "make sweep     short pulse-width and deskew code sweep on the lane at tt (records runs/sweep/)"
	@echo "make channel   the channel's S21, vector fit and loss plot (docs/channel_loss.png)"
	@echo "make eye-plot  the lane at tt, then its eye at the slicer input to docs/eye_tt.png"
	@echo "make bench-X   one bench X (pad, channel, pwgen, deskew, slicer, lane) at tt"
	@echo "make rtl-test  the logic's fast checks: PRBS, checker, sequencer, Yosys read_slang and synth, reset test"
	@echo "make reset-test  the reset test of vupe_link in Icarus (prints reset_unknown_bits)"

lane:
	$(SIGNOFF) sim signoff/vupe.toml lane --corner tt

bench-%:
	$(SIGNOFF) sim signoff/vupe.toml $* --corner tt

sweep:
	$(SIGNOFF) sim bench/sweep.toml sweep --corner tt

test:
	$(PYTHON) -m pytest -q tests

channel:
	$(PYTHON) -m vupe.channel

signoff:
	@set -e; for c in $(CONFIGS); do echo "== $(SIGNOFF) run $$c"; $(SIGNOFF) run $$c; done

eye-plot:
	$(SIGNOFF) sim signoff/vupe.toml lane --corner tt
	$(PYTHON) -m vupe.eyeplot build/signoff/vupe.sim.lane/spec/lane/tt docs/eye_tt.png

rtl-test:
	$(PYTHON) -m pytest -q tests/test_rtl.py

reset-test:
	$(PYTHON) tests/logic/reset_bench.py
