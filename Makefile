# ------------------------------------------------------------------------------
# Makefile  putty-rail benches, tests and sign-off
# ------------------------------------------------------------------------------
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := vout load_reg line_reg load_step loop ssf_loop latch psr startup iq noise
CORNER  ?= tt

.PHONY: all check test gds model layout-png model-png model-step-png curves signoff characterise crossings bench cases clean

all: check

# test command: measurement scripts, then every configuration whole
check: test gds model signoff

# drawn core, from the layout script (a second or two)
gds:
	$(KLAYOUT_PYTHON) layout/pr_core.py build/gds/pr_core.gds

# the Verilog-A model, compiled by OpenVAF; never committed
model:
	mkdir -p build/model
	openvaf model/pr_ldo.va -o build/model/pr_ldo.osdi

# committed plots, each from its generator
layout-png: gds
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/pr_core.gds doc/layout.png

model-png:
	$(PYTHON) model/plot_loop.py doc/model_loop.png

# the model's load step over the transistors', from one run of the model
# bench at tt; signoff sim exits 1 on a missed row, which the model's own
# undershoot row is, so only a higher status stops here.  SIM_FLAGS=
# --schematic runs it on pr_core's schematic, which needs no layout
MODEL_RUN := build/signoff/ldo.sim.model/spec/model/tt
model-step-png: $(if $(findstring --schematic,$(SIM_FLAGS)),,gds) model
	@status=0; signoff sim signoff/ldo.toml model --corner tt $(SIM_FLAGS) \
	  || status=$$?; test $$status -le 1
	$(PYTHON) model/plot_step.py $(MODEL_RUN) doc/model_step.png \
	  --name "signoff sim signoff/ldo.toml model --corner tt $(SIM_FLAGS)"

# the datasheet's curves, from signoff sim runs of the benches
curves: gds
	$(PYTHON) doc/curves.py --out doc --runs build/curves

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# typical-corner characterisation, every bench
# signoff sim exits non-zero on a missed row too, so every bench runs and
# the first failing status is returned at the end
characterise: gds
	@status=0; for bench in $(BENCHES); do \
	  signoff sim signoff/ldo.toml $$bench --corner $(CORNER) || status=1; \
	done; exit $$status

# shortest bench of each block at the crossing corners, outside CI;
# doc/crossings.md records the figures
CROSSINGS := signoff sim benches/crossings/crossings.toml
crossings: gds
	@status=0; \
	$(CROSSINGS) vout || status=1; \
	$(CROSSINGS) latch --samples 0 || status=1; \
	$(CROSSINGS) ssf_loop --at iload=1e-5,3e-3 || status=1; \
	$(CROSSINGS) loop --at iload=1e-5,3e-4,3e-3 || status=1; \
	$(CROSSINGS) startup --at iload=1e-5 || status=1; \
	exit $$status

# one bench while working: make bench BENCH=loop CORNER=ss_cold
bench: gds
	signoff sim signoff/ldo.toml $(BENCH) --corner $(CORNER)

cases:
	$(PYTHON) tests/cases/generate.py
	$(PYTHON) tests/cases/generate_noise.py
	$(PYTHON) tests/cases/generate_fit.py

clean:
	rm -rf build
