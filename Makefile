# MDLL clock multiplier: benches, tests and sign-off
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all deps loop loop-whole flow flow-layout logic formal model-cases test pytest rtl-test signoff plots tuning margins rail-check votes-long votes-compare dcc-sweep dcc-r2 crossings bias-start clean

all: test

# Python packages, and a check for the tools that come with the kit
deps:
	$(PYTHON) -m pip install -q -r requirements.txt
	@for tool in signoff ngspice iverilog vvp yosys openroad; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -f "$(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi" || { echo "missing ASAP7 models under PDK_ROOT" >&2; exit 1; }

# Loop at one corner: the model settling with the logic, and ten REF cycles on transistors in lock
loop: deps
	signoff sim signoff/mdll.toml loop --corner $(CORNER)

# Whole closed loop on transistors with the logic, kept out of CI for its length (about an hour of CPU)
loop-whole: deps
	signoff sim signoff/mdll.toml loop_whole --corner $(CORNER) --at wscale=1.0

# Logic through the stock OpenROAD flow on asap7, timed at the slow and fast corners
FLOW_RUN ?= build/signoff/mdll.sim.flow/spec/flow/tt/orfs
flow: deps
	signoff sim signoff/mdll.toml flow

# Picture of the routed logic from the last flow run (no GDS is kept in the project)
flow-layout:
	$(PYTHON_EXE) flow/layout_png.py $(FLOW_RUN)/results/asap7/mdll_ctrl/base/6_final.gds doc/plots/mdll_ctrl_layout.png --width 600

# Logic closed around the edge-time model (cocotb and Icarus)
logic: deps
	signoff sim signoff/mdll.toml logic

# Proof that every sequence of the logic ends (SymbiYosys)
formal:
	signoff sim signoff/mdll.toml formal

# Model parameters of the logic bench (tt) and the reload carry of the model and loop benches (every
# corner) from fresh model bench runs that fit the carry (MODEL_CARRY=fit), each with the hashes of
# the netlists it was fitted to. signoff sim exits 1 at a corner where some row is judged at another
# one, so a run counts when it wrote params.json. Each run empties the folder first, so the file is
# its own. The corner's temperature is named because rows of the model bench set temp, and signoff
# sim would otherwise add a run at theirs.
MODEL_RUN = build/signoff/mdll.sim.model/spec/model
MODEL_CASES = tt:25:1.0:model_tt tt:25:2.0:model_tt_w2 ss:105:1.0:model_ss ss:105:2.0:model_ss_w2 \
	ff:-20:1.0:model_ff ff:-20:2.0:model_ff_w2
model-cases: deps
	@set -e; for case in $(MODEL_CASES); do \
		corner=$${case%%:*}; rest=$${case#*:}; temp=$${rest%%:*}; rest=$${rest#*:}; \
		wscale=$${rest%%:*}; name=$${rest#*:}; \
		folder=$(MODEL_RUN)/$${corner}_temp_$${temp}.0_wscale_$$wscale; \
		MODEL_CARRY=fit signoff sim signoff/mdll.toml model --corner $$corner --at temp=$$temp --at wscale=$$wscale \
			|| test -f $$folder/params.json; \
		$(PYTHON) -m mdll.model_cases $$folder/params.json tests/cases/$$name.json; \
	done
	$(PYTHON) -m mdll.model_cases --check $(foreach case,$(MODEL_CASES),tests/cases/$(lastword $(subst :, ,$(case))).json)

test: deps pytest signoff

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
RECORD ?= build/signoff/mdll.sim.loop/spec/loop/$(CORNER)/cycles.csv
plots:
	mkdir -p doc/plots
	$(PYTHON) -m mdll.plots $(RECORD) doc/plots/lock_transient_$(CORNER).png
	$(PYTHON) -m mdll.noise_budget --plot doc/plots/phase_noise.png

# Tuning curves of every band from the model bench folders of a signoff run (RUN, default the last one)
RUN ?= build/signoff/mdll
tuning:
	mkdir -p doc/plots
	$(PYTHON) -m mdll.plots --tuning doc/plots/tuning_curves.png $(wildcard $(RUN)/spec/model/*/params.json)

# Margin table of the datasheet from the values of a whole signoff run (VALUES, and RUN_NAME for its caption)
VALUES ?= build/signoff/mdll/spec/values.csv
RUN_NAME ?= the last signoff run
margins:
	$(PYTHON) -m mdll.margins $(VALUES) --run "$(RUN_NAME)"

# Cold lock at every REF that puts a band's balance between fine 118 and 127, from the model bench folders of a signoff run
rail-check:
	$(PYTHON) -m mdll.rail_check $(wildcard $(RUN)/spec/model/*/params.json)

# Long runs kept out of CI; their results are recorded in doc/datasheet.md
# Forty detector decisions at fixed codes, REF 300 and 400 MHz, bands 8, 16 and 20 (votes_long.csv)
votes-long: deps
	signoff sim signoff/mdll.toml model_votes --corner ss

# The long vote sequences against the model at the same codes, with the ss parameters of a model bench run
VOTES ?= build/signoff/mdll.sim.model_votes/spec/model_votes/ss/votes_long.csv
VOTES_PARAMS ?= build/signoff/mdll/spec/model/ss/params.json
votes-compare:
	$(PYTHON) -m mdll.votes_compare $(VOTES) $(VOTES_PARAMS)

# Duty against every DCC code, and the comparator with a 3-sigma input offset
dcc-sweep: deps
	DCC_CODES=all signoff sim signoff/mdll.toml dcc --corner $(CORNER) --at wscale=1.0

dcc-r2: deps
	DCC_CASE=r2 signoff sim signoff/mdll.toml dcc --corner $(CORNER) --at wscale=1.0

# Block benches at the five crossings of the specification's ranges and at both wire scales, judged
# into doc/crossings.md (outside CI, about two hours of CPU). JOBS runs go at once, each with one ngspice.
JOBS ?= 2
crossings: deps
	$(PYTHON) -m mdll.crossings --jobs $(JOBS)

# Tail bias from EN low through SETTLE_CYCLES REF cycles of FORCE to the third reload, on transistors
# at one corner (outside CI, three CPU minutes at tt and ss and five at ff). The band and fine code come
# from the model case file, or from BAND and FINE.
SETTLE_CYCLES ?= 8
bias-start: deps
	BIAS_START_CYCLES=$(SETTLE_CYCLES) $(if $(BAND),BIAS_START_BAND=$(BAND) BIAS_START_FINE=$(FINE)) \
		signoff sim signoff/mdll.toml bias_start --corner $(CORNER) --at wscale=1.0

clean:
	rm -rf build
