# Vupe: a 2 Gb/s die-to-die data slice on IHP SG13G2. `make` lists the targets.
# Every simulation goes through `signoff` (it supplies the corner's models and the cells' netlists).

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: help lane test channel signoff eye-plot bench-% rtl-test reset-test model-tt training-trace logic bathtub pwdll-crossings pwgen-crossings receive-crossings

help:
	@echo "make lane      the lane at tt: block runs and model, training logic, PRBS7 through the transistors on its codes"
	@echo "make test      the project's tests (pytest)"
	@echo "make signoff   signoff run on every configuration in signoff/"
	@echo "make channel   the channel's S21, vector fit and loss plot (docs/channel_loss.png)"
	@echo "make eye-plot  the lane at tt, then its eye at the slicer input to docs/eye_tt.png"
	@echo "make bench-X   one bench X (pad, channel, pwgen, deskew, slicer, model, lane) at tt"
	@echo "make rtl-test  the logic's fast checks: PRBS, checker, sequencer, Yosys read_slang and synth, reset test"
	@echo "make reset-test  the reset test of vupe_link in Icarus (prints reset_unknown_bits)"
	@echo "make model-tt  the model bench at tt (block runs and statistical eye), its parameters to tests/cases/model_tt.json"
	@echo "make logic     the 16-lane logic bench around the committed tt case (tests/cases/model_tt.json), for the trace"
	@echo "make training-trace  the logic bench, then its training trace to docs/training_trace.png"
	@echo "make bathtub   the model bench at slow, then its bathtub (BER against phase) to docs/bathtub_slow.png"
	@echo "make pwdll-crossings  bench pwdll at the crossings of 1.14 / 1.26 V and -20 / 105 C with tt, ss and ff devices"
	@echo "make pwgen-crossings  bench pwgen at those crossings"
	@echo "make receive-crossings  benches fcrx, slicer (16 samples), deskew and lane at those crossings"

lane:
	$(SIGNOFF) sim signoff/vupe.toml lane --corner tt

bench-%:
	$(SIGNOFF) sim signoff/vupe.toml $* --corner tt

test:
	$(PYTHON) -m pytest -q tests

channel:
	$(PYTHON) -m vupe.channel

signoff:
	@set -e; for c in $(CONFIGS); do echo "== $(SIGNOFF) run $$c"; $(SIGNOFF) run $$c; done

eye-plot:
	$(SIGNOFF) sim signoff/vupe.toml lane --corner tt
	$(PYTHON) -m vupe.eyeplot build/signoff/vupe.sim.lane/spec/lane/tt/lane docs/eye_tt.png

# The model's block runs at tt; the run's parameter file becomes the logic bench's case (a generated file
# that says so). signoff sim exits non-zero for the rows this one bench leaves unmeasured, so its status is
# not taken: the copy checks the run's parameter file (signoff empties the run folder first).
model-tt:
	-$(SIGNOFF) sim signoff/vupe.toml model --corner tt
	$(PYTHON) -m vupe.blocks --copy-case build/signoff/vupe.sim.model/spec/model/tt/model_params.json tests/cases/model_tt.json

logic:
	$(PYTHON) tests/logic/logic_bench.py tests/cases/model_tt.json --workdir build/logic/run

training-trace: logic
	$(PYTHON) tests/logic/trace_plot.py build/logic/run/bench/logic_result.json docs/training_trace.png

bathtub:
	-$(SIGNOFF) sim signoff/vupe.toml model --corner slow
	$(PYTHON) -m vupe.bathtub build/signoff/vupe.sim.model/spec/model/slow/model_params.json docs/bathtub_slow.png

rtl-test:
	$(PYTHON) -m pytest -q tests/test_rtl.py

reset-test:
	$(PYTHON) tests/logic/reset_bench.py

# The loop's start at the crossings of the supply and temperature range with each corner's devices (36 runs, about
# 4 CPU hours; its record: runs/pwdll-start-20261223/README.md). signoff sim exits non-zero where a row is missed.
pwdll-crossings:
	$(SIGNOFF) sim signoff/vupe.toml pwdll --corner tt,slow,fast --at vdd=1.14,1.26 --at temp=-20,105 --out build/pwdll-crossings

# The pulse-width generator at the same crossings (12 runs, about 35 to 40 CPU minutes each, the lock run 180 ns at
# each: tlockset; its record: runs/pwgen-r13-20261224/README.md, which says which of them have been run).
pwgen-crossings:
	$(SIGNOFF) sim signoff/vupe.toml pwgen --corner tt,slow,fast --at vdd=1.14,1.26 --at temp=-20,105 --at tlockset=1.8e-7 --out build/pwgen-crossings

# The receive side and the lane at the same crossings (12 each; the lane about 45 CPU minutes a crossing, the
# slicer 16 samples a crossing; its record: runs/receive-cold-20261223/README.md). Each bench in its own
# folder; every bench runs whatever the one before gave, and the target fails where any missed a row.
XING := --corner tt,slow,fast --at vdd=1.14,1.26 --at temp=-20,105
receive-crossings:
	@rc=0; for b in fcrx "slicer --samples 16" deskew lane; do \
	  $(SIGNOFF) sim signoff/vupe.toml $$b $(XING) --out build/xing-$${b%% *} || rc=1; done; exit $$rc
