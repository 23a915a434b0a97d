# crasurf build and benches

CORNER ?= tt
export CORNER

.PHONY: plots all test coldstart chain chain-split chain-stepcheck chain-behavioural trim window line surf pd div hop jitter ripple duty noise crossings signoff clean

all: build/bin/crasurf-meas

-include meas/meas.mk
-include rtl/rtl.mk
-include model/model.mk

# Unit tests of the measurements, the logic, the flow script's readers and the datasheet table
test: meas-test rtl-test model-test flow-test datasheet-test

# Datasheet table generator on its test cases
.PHONY: datasheet-test
datasheet-test:
	bash tests/datasheet_test.sh

# Whole transistor chain with both phase steps at one corner
chain: build/bin/crasurf-meas
	bash benches/chain_full.sh

# Chain bench as sign-off runs it: fitted settling run and ten transistor reference cycles
chain-split: build/bin/crasurf-meas
	bash benches/chain.sh

# Step response of the settling run against the transistor chain, after make chain-split
chain-stepcheck: build/bin/crasurf-meas
	bash benches/chain_stepcheck.sh

# Settling run of make chain-split again at 2, 1 and 0.5 ps steps, and the stand-in line alone against its step
.PHONY: chain-settle-steps standin-steps
chain-settle-steps: build/bin/crasurf-meas
	bash benches/chain_settle_steps.sh
standin-steps:
	bash benches/standin_steps.sh

# Model's steps against the whole transistor chain, after make chain (CHAIN_DIR for another run folder)
.PHONY: chain-agreement
chain-agreement: build/bin/crasurf-meas build/bin/crasurf-model
	bash benches/chain_agreement.sh

# Four-hop chain with behavioural stand-ins (SWAP="surf_inv ..." puts real blocks in)
chain-behavioural: build/bin/crasurf-meas
	bash benches/behavioural.sh

# Model bench: the stage characterised at -40, 25 and 125 C, then the chain model's scenarios
.PHONY: model logic
model: build/bin/crasurf-meas build/bin/crasurf-model
	bash benches/model.sh

# Logic bench: the Icarus reset test, the controller bench and the bench around the model
logic: build/bin/crasurf-meas build/bin/crasurf-model
	bash benches/logic.sh

# Stock OpenROAD flow of the logic on ASAP7, routed and timed at slow and fast, on one core
.PHONY: flow flow-test
flow:
	bash flow/run.sh

# Flow script readers on report excerpts
flow-test:
	bash tests/flow/readers_test.sh

# One transistor stage with its logic in Icarus
trim: build/bin/crasurf-meas
	bash benches/trim.sh

# The same stage cold-started from all loads off (PERIOD_PS=208 for 4.8 GHz)
coldstart: build/bin/crasurf-meas
	COLD=1 RUN_DIR=$(CURDIR)/build/run/coldstart/$(CORNER) bash benches/trim.sh

# Surfing window, band overlap and the stage's own characterisation at one corner
window: build/bin/crasurf-meas
	bash benches/window.sh

# Block benches
line: build/bin/crasurf-meas
	bash benches/line.sh
surf: build/bin/crasurf-meas
	bash benches/surf.sh
pd: build/bin/crasurf-meas
	bash benches/pd.sh
div: build/bin/crasurf-meas
	bash benches/div.sh
hop: build/bin/crasurf-meas
	bash benches/hop.sh

# One stage between hop 0 and the next stage: jitter transfer, supply ripple, duty under mismatch
jitter: build/bin/crasurf-meas
	JITTER_CLEAN=1 bash benches/jitter.sh
ripple: build/bin/crasurf-meas
	bash benches/ripple.sh
duty: build/bin/crasurf-meas
	bash benches/duty.sh

# Duty bench with 500 mismatch seeds at ff (DUTY_MC_CORNER for another corner), beyond CI's CPU budget, recorded
# in the note on the duty at ff; its printout is kept in build/run/duty-mc/CORNER.txt
.PHONY: duty-mc
DUTY_MC_CORNER ?= ff
duty-mc: build/bin/crasurf-meas
	mkdir -p build/run/duty-mc
	CORNER=$(DUTY_MC_CORNER) SEEDS=500 RUN_DIR=$(CURDIR)/build/run/duty-mc/$(DUTY_MC_CORNER) \
	  bash benches/duty.sh > build/run/duty-mc/$(DUTY_MC_CORNER).txt 2>&1; status=$$?; \
	  cat build/run/duty-mc/$(DUTY_MC_CORNER).txt; exit $$status

# Random jitter estimate of the chain from .noise and charge kicks on one stage
noise: build/bin/crasurf-meas
	bash benches/noise.sh

# Shortest bench of each block and the jitter bench at the four corner crossings, two at a time
crossings: build/bin/crasurf-meas
	bash benches/crossings.sh

# Sign-off, whole
signoff: all
	signoff run signoff/crasurf.toml

clean:
	rm -rf build

# Datasheet plots from the window and chain bench folders of the last sign-off run
plots: build/bin/crasurf-meas
	python3 doc/plots/plot.py --runs build/signoff/crasurf/spec tuning lock
