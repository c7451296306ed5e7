# daufsk: benches, tests and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/daufsk.toml
CORNERS := tt ss_cold ss_hot ff_cold
STIMULUS := tests/cases/fsk_packet.inc
STIMULUS_400 := tests/cases/fsk_packet_400.inc
RUN_BITS := 1111111111111111111111111111111
LAYOUTS := limiter gilbert discriminator ota slicer bias
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all stimulus test chain check signoff layout limiter varactor ota-range gilbert slicer bias blocks varactor-nqs crossings crossings-chain stretch-chain plots clean
.PHONY: model model-params model-rate chain-400 ber curves

all: stimulus test

stimulus: $(STIMULUS) $(STIMULUS_400)

$(STIMULUS): tcl/stimulus.tcl tcl/pattern.tcl
	tclsh tcl/stimulus.tcl $@ $(RUN_BITS)

test: stimulus model-test
	tclsh tests/all.tcl

# whole chain, typical corner, nominal tank
chain: stimulus
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --at lerr=0 --at start_high=0

# drawn blocks alone first, then the whole chain
signoff: stimulus layout
	for cell in $(LAYOUTS); do $(SIGNOFF) run signoff/$$cell.toml || exit 1; done
	$(SIGNOFF) run $(CONFIG)

check: test signoff

# drawn blocks, from their Magic scripts into build/layout
# Each block is drawn and extracted in a folder of its own, since Magic
# writes an .ext file for every generated device cell into the folder it
# runs in, and blocks may be built side by side.
layout:
	mkdir -p build/layout
	for cell in $(LAYOUTS); do \
	  rm -rf build/layout/$$cell.d build/layout/$$cell.gds build/layout/$$cell.spice; mkdir -p build/layout/$$cell.d; \
	  (cd build/layout/$$cell.d && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$$cell.tcl </dev/null) || exit 1; \
	  (cd build/layout/$$cell.d && BLOCK=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl </dev/null) || exit 1; \
	  test -s build/layout/$$cell.d/$$cell.spice || { echo "layout: no extracted netlist for $$cell" >&2; exit 1; }; \
	  cp build/layout/$$cell.d/$$cell.gds build/layout/$$cell.d/$$cell.spice build/layout/; done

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

# longest run of each tone at the worst corner, recorded in doc/notes
.PHONY: run-length
run-length: tests/cases/run_ladder.inc
	for lerr in -0.1 0.1; do $(SIGNOFF) sim $(CONFIG) run_length --corner ff_cold --at lerr=$$lerr || exit 1; done

tests/cases/run_ladder.inc: tcl/stimulus.tcl tcl/pattern.tcl
	tclsh tcl/stimulus.tcl --ladder $@

# varactor with NQS switched on in a run-time copy of the kit's card, an estimate
NQS_CASES := ss_cold:-0.1 ss_cold:0.1 ss_hot:-0.1 ss_hot:0.1 ff_cold:-0.1 ff_cold:0.1 tt:0
varactor-nqs:
	for case in $(NQS_CASES); do corner=$${case%%:*}; lerr=$${case#*:}; \
	  rm -rf build/varactor-nqs/$$corner$$lerr; \
	  $(SIGNOFF) sim $(CONFIG) varactor --corner $$corner --at lerr=$$lerr --out build/varactor-nqs/$$corner$$lerr || exit 1; \
	  tclsh benches/varactor_nqs.tcl build/varactor-nqs/$$corner$$lerr/spec/varactor/*/ || exit 1; done

# block benches at the crossings of the ranges, recorded in doc/notes
# ota_range gets each crossing's own temperature, since its row sets 85 C
CROSSINGS := ss_cold_high_vdd:-40 ff_hot_low_vdd:85 ff_hot:85 ff_cold_high_rc:-40 ss_cold_low_rc:-40 ss_hot_low_rc:85 tt_high_rc:27 tt_low_rc:27 \
  sf_cold_low_vdd:-40 fs_cold_low_vdd:-40 sf_hot_high_vdd:85 fs_hot_high_vdd:85
crossings:
	for crossing in $(CROSSINGS); do corner=$${crossing%%:*}; temp=$${crossing#*:}; \
	  $(SIGNOFF) sim benches/crossings.toml bias limiter gilbert slicer startup --corner $$corner --out build/crossings/$$corner || exit 1; \
	  $(SIGNOFF) sim benches/crossings.toml ota_range --corner $$corner --at temp=$$temp --out build/crossings/$$corner-ota || exit 1; \
	  $(SIGNOFF) sim benches/crossings.toml varactor --corner $$corner --at lerr=-0.1,0.1 --out build/crossings/$$corner-varactor || exit 1; done

# The chain at each corner:vdd:temp of $(2) at once, L at -$(3) from 0 V and +$(3) from
# VDD, with the settings $(4), into build/$(5). Each run names its corner's own supply and
# temperature, or the rows that set 1.62 V and 85 C at ff_cold would add a run at those
# values to every corner.
define paired_chain
	pids=; for entry in $(2); do set -- $$(echo $$entry | tr : ' '); \
	  for start in -$(3):0:from-0v $(3):1:from-vdd; do lerr=$${start%%:*}; rest=$${start#*:}; \
	    $(SIGNOFF) sim $(1) chain --corner $$1 --at vdd=$$2 --at temp=$$3 $(4) \
	      --at lerr=$$lerr --at start_high=$${rest%%:*} --out build/$(5)/$$1-$${rest#*:} \
	      > build/$(5)-$$1-$${rest#*:}.log 2>&1 & pids="$$pids $$!"; done; done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	grep -h '^chain ' build/$(5)-*.log; test $$failed = 0
endef

# the chain at every crossing
CHAIN_CROSSINGS := ss_cold_high_vdd:1.98:-40 ff_hot_low_vdd:1.62:85 ff_hot:1.98:85 ff_cold_high_rc:1.98:-40 \
  ss_cold_low_rc:1.62:-40 ss_hot_low_rc:1.62:85 tt_high_rc:1.8:27 tt_low_rc:1.8:27 \
  sf_cold_low_vdd:1.62:-40 fs_cold_low_vdd:1.62:-40 sf_hot_high_vdd:1.98:85 fs_hot_high_vdd:1.98:85
crossings-chain: stimulus
	$(call paired_chain,benches/crossings.toml,$(CHAIN_CROSSINGS),0.1,,crossings-chain)

# the chain at every locked corner, 30 mV at the input, L off by 15 %
LOCKED := tt:1.8:27 ss_cold:1.62:-40 ss_hot:1.62:85 ff_cold:1.98:-40
stretch-chain: stimulus
	$(call paired_chain,$(CONFIG),$(LOCKED),0.15,--at amp=0.03,stretch-chain)

clean:
	rm -rf build spec

# real-number model: its own bench at typical, and its parameter file for the tests
model: stimulus
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model

model-params:
	rm -rf build/model-params/tt
	$(SIGNOFF) sim $(CONFIG) model_params --corner tt --out build/model-params/tt
	cp $$(find build/model-params/tt -name daufsk_params.svh | head -n 1) tests/cases/model_params_tt.svh

# 400 Mb/s on the model at every corner; chain-400 runs the transistors at every
# corner, L at -10 % from 0 V and +10 % from VDD
model-rate:
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) model_run --corner $$corner \
	  --at lerr=-0.1,0.1 --at bit_ns=2.5 --out build/model-rate/$$corner || exit 1; done

chain-400: $(STIMULUS_400)
	$(SIGNOFF) sim $(CONFIG) chain_400 --corner tt,ss_cold,ss_hot,ff_cold --at lerr=-0.1 --at start_high=0 --out build/chain-400/from-0v
	$(SIGNOFF) sim $(CONFIG) chain_400 --corner tt,ss_cold,ss_hot,ff_cold --at lerr=0.1 --at start_high=1 --out build/chain-400/from-vdd

$(STIMULUS_400): tcl/stimulus.tcl tcl/pattern.tcl
	tclsh tcl/stimulus.tcl --bit-ns 2.5 $@ $(RUN_BITS)

# bit errors against input level on the model, typical corner
ber:
	$(SIGNOFF) sim $(CONFIG) model_ber --corner tt --out build/ber

# datasheet curves on the transistors at typical, and the datasheet's pictures
curves:
	$(SIGNOFF) sim $(CONFIG) limiter_sweep --corner tt --out build/curves/limiter
	$(SIGNOFF) sim $(CONFIG) detector_sweep --corner tt --out build/curves/detector
	$(SIGNOFF) sim $(CONFIG) varactor --corner tt --at lerr=0 --out build/curves/varactor

include model/model.mk

# the datasheet's pictures, into doc/plots; needs gnuplot. They read the last
# sign-off run, make curves and make ber.
RUNS = build/signoff/daufsk/spec/chain
plots: layout
	tclsh tcl/datasheet_plots.tcl doc/plots build/curves/limiter build/curves/detector build/curves/varactor \
	  $(wildcard build/ber/spec/model_ber/*) $(wildcard $(RUNS)/*_lerr_*)
	for cell in $(LAYOUTS); do $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/plots/layout_$$cell.png || exit 1; done

# modes: warm start and hold on the transistors
.PHONY: wake hold-chain

# warm start at every locked corner, both tank ends and both offsets from the
# chain's lock point, two runs at a time, recorded in doc/notes
wake: tests/cases/wake_packet.inc tests/cases/chain_lock_points.csv
	$(SIGNOFF) sim $(CONFIG) wake -j 2 --corner tt,ss_cold,ss_hot,ff_cold \
	  --at lerr=-0.1,0.1 --at offset=-0.05,0.05 --out build/wake

tests/cases/wake_packet.inc: tcl/stimulus.tcl tcl/pattern.tcl
	tclsh tcl/stimulus.tcl --wake $@

# the chain with hold at 1 after the preamble, typical corner, nominal tank
hold-chain: tests/cases/hold_packet.inc
	$(SIGNOFF) sim $(CONFIG) hold_chain --corner tt --at lerr=0 --out build/hold-chain

tests/cases/hold_packet.inc: tcl/stimulus.tcl tcl/pattern.tcl
	tclsh tcl/stimulus.tcl --hold $@
