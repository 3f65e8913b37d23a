# ------------------------------------------------------------------------------
# Makefile  putty-rail benches, tests and sign-off
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := vout load_reg line_reg load_step loop ssf_loop latch psr startup iq
CORNER  ?= tt

.PHONY: all check test signoff characterise bench cases clean

all: check

# test command: measurement scripts, then every configuration whole
check: test signoff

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
characterise:
	@status=0; for bench in $(BENCHES); do \
	  signoff sim signoff/ldo.toml $$bench --corner $(CORNER) || status=1; \
	done; exit $$status

# one bench while working: make bench BENCH=loop CORNER=ss_cold
bench:
	signoff sim signoff/ldo.toml $(BENCH) --corner $(CORNER)

cases:
	$(PYTHON) tests/cases/generate.py

clean:
	rm -rf build
