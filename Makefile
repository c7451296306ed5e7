# daufsk: benches, tests and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/daufsk.toml
CORNERS := tt ss_cold ss_hot ff_cold
STIMULUS := tests/cases/fsk_packet.inc
RUN_BITS := 111111111111111111111111

.PHONY: all stimulus test chain check signoff limiter varactor ota-range gilbert slicer bias blocks plots clean

all: stimulus test

stimulus: $(STIMULUS)

$(STIMULUS): tcl/stimulus.tcl tcl/pattern.tcl
	tclsh tcl/stimulus.tcl $@ $(RUN_BITS)

test: stimulus
	tclsh tests/all.tcl

# whole chain, typical corner, nominal tank
chain: stimulus
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --at lerr=0 --at start_high=0

signoff: stimulus
	$(SIGNOFF) run $(CONFIG)

check: test signoff

# block benches, recorded in doc/notes
limiter:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) limiter --corner $$corner || exit 1; done

varactor:
	for corner in ss_cold ff_cold tt ss_hot; do for lerr in -0.1 0.1; do \
	  $(SIGNOFF) sim $(CONFIG) varactor --corner $$corner --at lerr=$$lerr || exit 1; done; done

ota-range:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) ota_range --corner $$corner || exit 1; done

gilbert:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) gilbert --corner $$corner || exit 1; done

slicer:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) slicer --corner $$corner || exit 1; done

bias:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) bias --corner $$corner || exit 1; done

blocks: bias limiter varactor ota-range gilbert slicer

clean:
	rm -rf build spec

# vctrl and eye pictures from the last sign-off run, into doc/plots
RUNS = build/signoff/daufsk/spec/chain
plots:
	tclsh tcl/plots.tcl doc/plots $(filter-out %start_high_1,$(wildcard $(RUNS)/*_lerr_*))
