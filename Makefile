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

plots:
	$(PYTHON) -m mdll.plots

clean:
	rm -rf build
