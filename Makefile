# MDLL clock multiplier: benches, tests and sign-off
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all loop test pytest rtl-test signoff plots clean

all: test

# Typical closed loop on transistors, printing its results
loop:
	signoff sim signoff/mdll.toml loop --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

rtl-test:
	bash tests/rtl/run.sh

signoff:
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Lock transient from the per-cycle record of a loop run (make loop, or RECORD from a signoff run)
RECORD ?= build/signoff/mdll.sim.loop/spec/loop/tt/cycles.csv
plots:
	mkdir -p doc/plots
	$(PYTHON) -m mdll.plots $(RECORD) doc/plots/lock_transient.png

clean:
	rm -rf build
