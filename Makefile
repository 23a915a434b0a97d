# crasurf build and benches

CORNER ?= tt
export CORNER

.PHONY: plots netlists all test chain chain-behavioural trim window line surf pd div signoff clean

all: build/bin/crasurf-meas

-include meas/meas.mk
-include rtl/rtl.mk

# Unit tests of the measurements and the logic
test: meas-test rtl-test

# Transistor chain at one corner
chain: build/bin/crasurf-meas
	bash benches/chain.sh

# Four-hop chain with behavioural stand-ins (SWAP="surf_inv ..." puts real blocks in)
chain-behavioural: build/bin/crasurf-meas
	bash benches/behavioural.sh

# One transistor stage with its logic in Icarus
trim: build/bin/crasurf-meas
	bash benches/trim.sh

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

# Sign-off, whole
signoff: all
	signoff run signoff/crasurf.toml

clean:
	rm -rf build

# Regenerate the delay line netlist from its script
netlists:
	python3 spice/gen/delay_line.py spice/delay_line.sp

# Datasheet plots from the chain bench folders of the last sign-off run
plots: build/bin/crasurf-meas
	python3 doc/plots/plot.py build/signoff/crasurf/spec/chain build/bin/crasurf-meas
