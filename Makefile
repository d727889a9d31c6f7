BUILD_DIR ?= build
NGSPICE   ?= ngspice
SIGNOFF   ?= signoff
PYTHON    ?= python3

SIGNOFF_CONFIG := signoff/kokil.toml
CONFIGS        := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all channel test unit signoff clean

# MAIN JOB
# the whole channel at tt: calibration, hit time at both fluxes, offset before and after trim
all: channel

channel: cosim
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) hit --corner tt
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) offset --corner tt --samples 0

# TESTS
# signoff ends OPEN while rows stand in signoff/pending, and FAIL (exit 1) on any other miss.
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests/unit -v

signoff: cosim
	@for config in $(CONFIGS); do \
		echo "$(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
		$(PYTHON) benches/cpu_table.py $(BUILD_DIR)/signoff/$$(basename $$config .toml)/spec || exit 1; \
	done
	@echo "OPEN LIST (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf $(BUILD_DIR)

# COSIM
# vlnggen names the library after the first .v file, and a .sv name gives a library called .so,
# so the sources are copied to .v names in the build folder first.
CAL_COSIM    := $(BUILD_DIR)/kokil_cal_cosim.so
OFFSET_COSIM := $(BUILD_DIR)/offset_cosim.so

cosim: $(CAL_COSIM) $(OFFSET_COSIM)

.SECONDARY:

$(BUILD_DIR)/%.v: rtl/%.sv
	@mkdir -p $(BUILD_DIR)
	cp $< $@

$(BUILD_DIR)/%.v: benches/logic/%.sv
	@mkdir -p $(BUILD_DIR)
	cp $< $@

# vlnggen exits with 0 on a Verilator or compiler error, so the library is removed first and tested after.
$(CAL_COSIM): $(BUILD_DIR)/kokil_cal_cosim.v $(BUILD_DIR)/kokil_cal.v
$(OFFSET_COSIM): $(BUILD_DIR)/offset_cosim.v $(BUILD_DIR)/kokil_cal.v $(BUILD_DIR)/trip_search.v

$(CAL_COSIM) $(OFFSET_COSIM):
	rm -rf $@ $(basename $@)_obj_dir
	cd $(BUILD_DIR) && $(NGSPICE) vlnggen -- -sv $(notdir $^)
	test -f $@

# BLOCK BENCHES
# Each bench runs once a corner through signoff sim, into a folder of its own, and stops at the
# first failed run. The table script then fails on any figure that a run did not print.
BLOCKS_DIR     := $(BUILD_DIR)/blocks
BLOCKS_DOC     := doc/blocks.md

preamp_probe_CORNERS   := tt ss_cold ff_hot
sense_settle_CORNERS   := ss_cold
dac_transfer_CORNERS   := tt
latch_decision_CORNERS := ss_cold ff_hot
BLOCK_BENCHES          := preamp_probe sense_settle dac_transfer latch_decision

comma := ,
empty :=
space := $(empty) $(empty)
block_corners = $(1):$(subst $(space),$(comma),$($(1)_CORNERS))

define block_bench
	@for corner in $($(1)_CORNERS); do \
		echo "$(SIGNOFF) sim $(SIGNOFF_CONFIG) $(1) --corner $$corner"; \
		$(SIGNOFF) sim $(SIGNOFF_CONFIG) $(1) --corner $$corner --out $(BLOCKS_DIR)/$(1)/$$corner || exit 1; \
	done
	$(PYTHON) benches/blocks/block_table.py $(BLOCKS_DIR) $(call block_corners,$(1))
endef

.PHONY: blocks preamp-probe sense-settle dac-transfer latch-decision

preamp-probe:
	$(call block_bench,preamp_probe)

sense-settle:
	$(call block_bench,sense_settle)

dac-transfer:
	$(call block_bench,dac_transfer)

latch-decision:
	$(call block_bench,latch_decision)

blocks: preamp-probe sense-settle dac-transfer latch-decision
	$(PYTHON) benches/blocks/block_table.py $(BLOCKS_DIR) \
		$(foreach bench,$(BLOCK_BENCHES),$(call block_corners,$(bench))) --write $(BLOCKS_DOC)
