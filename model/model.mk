# Real-number model: chain table, self-checks, bit-error bench (Icarus) and the hold runs
IVERILOG ?= iverilog
VVP ?= vvp
MODEL_WORK ?= build/model-work
MODEL_PARAMS ?= tests/cases/model_params_tt.svh
MODEL_SOURCES := $(shell cat model/sources.f)
MODEL_BITS := $(MODEL_WORK)/packet.bits
MODEL_COMPILE = $(IVERILOG) -g2012 -I $(@D) -o $@
BER_BITS ?= 100000
BER_AMP ?= 0.06
BER_SEED ?= 1

.PHONY: model-chain model-test model-ber hold-run

# parameter folders: as given, and with no OTA current for the dead-loop case
$(MODEL_WORK)/tt/daufsk_params.svh: $(MODEL_PARAMS)
	mkdir -p $(@D)
	cp $< $@

$(MODEL_WORK)/dead/daufsk_params.svh: $(MODEL_PARAMS)
	mkdir -p $(@D)
	sed -E 's/^(`define DAUFSK_OTA_I_(ACQ|TRACK)_A) [^ ]+/\1 0.0/' $< > $@
	test "$$(grep -cE '^`define DAUFSK_OTA_I_(ACQ|TRACK)_A 0.0 ' $@)" = 2 || { echo "model: no OTA currents to zero in $<" >&2; rm -f $@; exit 1; }

$(MODEL_BITS): tcl/stimulus.tcl tcl/pattern.tcl
	mkdir -p $(@D)
	tclsh tcl/stimulus.tcl --bits $@ 1111111111111111111111111111111

$(MODEL_WORK)/%/tb_chain.vvp: $(MODEL_WORK)/%/daufsk_params.svh $(MODEL_SOURCES) model/tb_chain.sv
	$(MODEL_COMPILE) -s tb_chain -c model/sources.f model/tb_chain.sv

$(MODEL_WORK)/%/tb_check.vvp: $(MODEL_WORK)/%/daufsk_params.svh $(MODEL_SOURCES) model/tb_chain.sv model/tb_check.sv
	$(MODEL_COMPILE) -s tb_check -c model/sources.f model/tb_chain.sv model/tb_check.sv

$(MODEL_WORK)/%/tb_ber.vvp: $(MODEL_WORK)/%/daufsk_params.svh $(MODEL_SOURCES) model/tb_chain.sv model/tb_ber.sv
	$(MODEL_COMPILE) -s tb_ber -c model/sources.f model/tb_chain.sv model/tb_ber.sv

# the chain's packet at tt, nominal tank, into the chain's table
model-chain: $(MODEL_WORK)/tt/tb_chain.vvp $(MODEL_BITS)
	$(VVP) -n $< +bits=$(MODEL_BITS) +bit_ns=5 +amp=0.06 +lerr=0 +start_high=0 +ramp_ns=200 +dt_ps=10 +out=$(MODEL_WORK)/tt/model.dat

# Each case must print its PASS line as well as exit cleanly, so that a run cut
# short cannot pass.
define model_case
	$(VVP) -n $(1) $(2) > $(MODEL_WORK)/$(3).log 2>&1; status=$$?; cat $(MODEL_WORK)/$(3).log; \
	  test $$status -eq 0 && grep -q '^PASS case' $(MODEL_WORK)/$(3).log || { echo "model-test: $(3) failed" >&2; exit 1; }
endef

model-test: $(MODEL_WORK)/tt/tb_check.vvp $(MODEL_WORK)/dead/tb_check.vvp $(MODEL_BITS)
	$(call model_case,$(MODEL_WORK)/tt/tb_check.vvp,+case=chain +bits=$(MODEL_BITS) +amp=0.06,chain)
	$(call model_case,$(MODEL_WORK)/dead/tb_check.vvp,+case=dead +amp=0.06,dead)
	$(call model_case,$(MODEL_WORK)/tt/tb_check.vvp,+case=tone +amp=0.06,tone)
	$(call model_case,$(MODEL_WORK)/tt/tb_check.vvp,+case=rail +bits=$(MODEL_BITS) +lerr=1.0 +start_high=1,rail_low)
	$(call model_case,$(MODEL_WORK)/tt/tb_check.vvp,+case=rail +bits=$(MODEL_BITS) +lerr=-0.5,rail_high)
	$(call model_case,$(MODEL_WORK)/tt/tb_check.vvp,+case=sleep +amp=0.06,sleep)
	$(call model_case,$(MODEL_WORK)/tt/tb_check.vvp,+case=hold +amp=0.06,hold)
	$(call model_case,$(MODEL_WORK)/tt/tb_check.vvp,+case=wake +amp=0.06,wake)

# bit errors with input noise, 20 ps step
model-ber: $(MODEL_WORK)/tt/tb_ber.vvp
	$(VVP) -n $< +ber_bits=$(BER_BITS) +amp=$(BER_AMP) +noise=1 +seed=$(BER_SEED) +dt_ps=50

# The model's hold figure at every locked corner and both tank ends, one run at a
# time, each with its own block benches (MODEL_JOBS caps those). Every corner runs
# even when one misses a row, so that the table shows them all, and the target
# fails at the end.
hold-run:
	status=0; for corner in $(CORNERS); do rm -rf build/hold-run/$$corner; \
	  $(SIGNOFF) sim $(CONFIG) model_run -j 1 --corner $$corner --at lerr=-0.1,0.1 --at bit_ns=5 \
	  --out build/hold-run/$$corner || status=1; done; \
	tclsh benches/model_hold_table.tcl build/hold-run $(CORNERS) || status=1; \
	exit $$status
