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

channel: cosim layout
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) hit --corner tt
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) offset --corner tt --samples 0

# TESTS
# signoff ends OPEN while rows stand in signoff/pending, and FAIL (exit 1) on any other miss.
# The unit tests run beside the builds of the three logic libraries and the two layouts.
test:
	$(MAKE) -j4 unit cosim layout
	$(MAKE) signoff

unit:
	$(PYTHON) -m unittest discover -s tests/unit -v

signoff: cosim layout
	@for config in $(CONFIGS); do \
		echo "$(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
		$(PYTHON) benches/cpu_table.py $(BUILD_DIR)/signoff/$$(basename $$config .toml)/spec || exit 1; \
	done
	@echo "OPEN LIST (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf $(BUILD_DIR)

# LAYOUT
# The core's and the bias's GDS, drawn by layout/kokil_core.py and layout/kokil_bias.py with KLayout's
# Python module; signoff/kokil_core.toml and signoff/kokil_bias.toml read them from build/gds. The
# bias is drawn with the core's rows and spines, so it follows kokil_core.py too. kokil_core.py also
# writes the tile (the core over its logic strip), whose strip takes its height from the pixel
# logic's die in flow/kokil_pixel_logic.mk. layout-png and bias-layout-png redraw the pictures in doc/.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS      := $(BUILD_DIR)/gds/kokil_core.gds
TILE_GDS      := $(BUILD_DIR)/gds/kokil_tile.gds
BIAS_GDS      := $(BUILD_DIR)/gds/kokil_bias.gds
PIXEL_LOGIC   := flow/kokil_pixel_logic.mk

.PHONY: layout layout-png bias-layout-png

layout: $(CORE_GDS) $(TILE_GDS) $(BIAS_GDS)

# A missing flow/kokil_pixel_logic.mk is left to kokil_core.py, which names it.
$(CORE_GDS) $(TILE_GDS) &: layout/kokil_core.py $(wildcard $(PIXEL_LOGIC))
	@mkdir -p $(dir $(CORE_GDS))
	$(LAYOUT_PYTHON) layout/kokil_core.py $(CORE_GDS)

$(BIAS_GDS): layout/kokil_bias.py layout/kokil_core.py
	@mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/kokil_bias.py $@

layout-png: $(CORE_GDS)
	$(LAYOUT_PYTHON) layout/kokil_core.py $(CORE_GDS) --png doc/kokil_core_layout.png

bias-layout-png: $(BIAS_GDS)
	$(LAYOUT_PYTHON) layout/kokil_bias.py $(BIAS_GDS) --png doc/kokil_bias_layout.png

# MISMATCH RECORD
# 100 seeds of the offset bench on the extracted netlists at each corner of MISMATCH_CORNERS, one
# corner after the other, four runs at a time, outside make test.
# signoff sim exits 1 when a seed misses a row, and the record lists such seeds, so that status
# does not stop the record. The record itself fails on any seed that printed no figures.
MISMATCH_DIR     := $(BUILD_DIR)/mismatch
MISMATCH_SEEDS   ?= 100
MISMATCH_CORNERS ?= tt ff_hot
MISMATCH_JOBS    := 4

.PHONY: mismatch

mismatch: cosim layout
	@for corner in $(MISMATCH_CORNERS); do \
		echo "$(SIGNOFF) sim $(SIGNOFF_CONFIG) offset --corner $$corner --samples $(MISMATCH_SEEDS) -j $(MISMATCH_JOBS) --out $(MISMATCH_DIR)/$$corner"; \
		$(SIGNOFF) sim $(SIGNOFF_CONFIG) offset --corner $$corner --samples $(MISMATCH_SEEDS) -j $(MISMATCH_JOBS) \
			--out $(MISMATCH_DIR)/$$corner || echo "mismatch: signoff sim at $$corner ended with an error, see the record"; \
	done
	$(PYTHON) benches/mismatch_record.py $(addprefix $(MISMATCH_DIR)/,$(MISMATCH_CORNERS)) --seeds $(MISMATCH_SEEDS) \
		--jobs $(MISMATCH_JOBS) --write doc/mismatch.md --plot doc/offset_histogram.png

# FLOW
# The tile's logic and the column's foot through the stock OpenROAD flow on sky130hd, one after
# the other, into build/flow/pixel and build/flow/column.
.PHONY: flow

flow:
	$(PYTHON) flow/run_flow.py

# DATASHEET TRANSIENT
# One calibration and one hit at 10 pA, tt, extracted channel, for doc/calibration_hit.png.
TRANSIENT_DIR := $(BUILD_DIR)/transient

.PHONY: transient-png

transient-png: cosim layout
	rm -rf $(TRANSIENT_DIR)
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) func --corner tt --out $(TRANSIENT_DIR)
	$(PYTHON) benches/transient_plot.py $$(find $(TRANSIENT_DIR) -name func.dat) doc/calibration_hit.png \
		--title "func bench, 10 pA, tt, extracted channel (make transient-png)"

# The counting frame at 50 pA, tt, extracted channel, for doc/frame_timing.png. The frames
# bench's time-to-threshold row measures nothing in counting mode, so signoff sim exits 1 there
# and the plot step alone decides: it fails on a missing or short frames.dat.
FRAME_DIR := $(BUILD_DIR)/frame

.PHONY: frame-png

frame-png: cosim layout
	rm -rf $(FRAME_DIR)
	-$(SIGNOFF) sim $(SIGNOFF_CONFIG) frames --corner tt --at mode=1 --at iflux=5e-11 --out $(FRAME_DIR)
	$(PYTHON) benches/transient_plot.py $(FRAME_DIR)/spec/frames/tt_iflux_5e-11_mode_1.0/frames.dat \
		doc/frame_timing.png --deck frames \
		--title "frames bench, counting at 50 pA, tt, extracted channel (make frame-png)"

# FLUX LINEARITY
# The model bench at each corner and the frames bench's two counting frames at tt (make -j4 runs
# them together), then the model alone from 0.5 to 100 pA at each corner's parameters, outside
# make test. The frames bench's time-to-threshold row measures nothing in counting mode, so
# signoff sim ends with an error there. linearity.py reads the counts from the runs' logs and
# fails on any that is missing.
LINEARITY_DIR     := $(BUILD_DIR)/linearity
LINEARITY_CORNERS := tt ss_cold ff_hot
LINEARITY_FLUXES  := 5e-11 1e-11

.PHONY: linearity linearity-frames $(LINEARITY_CORNERS:%=linearity-%)

linearity: $(LINEARITY_CORNERS:%=linearity-%) linearity-frames
	$(PYTHON) benches/model/linearity.py $(LINEARITY_DIR) --corners $(subst $(space),$(comma),$(LINEARITY_CORNERS)) \
		--frames $(LINEARITY_DIR)/frames --write doc/linearity.md --plot doc/hit_vs_flux.png \
		--count-plot doc/count_vs_charge.png

$(LINEARITY_CORNERS:%=linearity-%): linearity-%: cosim layout
	rm -rf $(LINEARITY_DIR)/$*
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) model --corner $* --out $(LINEARITY_DIR)/$*

linearity-frames: cosim layout
	rm -rf $(LINEARITY_DIR)/frames
	-$(SIGNOFF) sim $(SIGNOFF_CONFIG) frames --corner tt --at mode=1 --at iflux=$(subst $(space),$(comma),$(LINEARITY_FLUXES)) \
		-j 2 --out $(LINEARITY_DIR)/frames

# COSIM
# vlnggen names the library after the first .v file, and a .sv name gives a library called .so,
# so the sources are copied to .v names in the build folder first.
CAL_COSIM    := $(BUILD_DIR)/kokil_cal_cosim.so
OFFSET_COSIM := $(BUILD_DIR)/offset_cosim.so
LOGIC_COSIM  := $(BUILD_DIR)/kokil_logic_cosim.so

cosim: $(CAL_COSIM) $(OFFSET_COSIM) $(LOGIC_COSIM)

.SECONDARY:

$(BUILD_DIR)/%.v: rtl/%.sv
	@mkdir -p $(BUILD_DIR)
	cp $< $@

$(BUILD_DIR)/%.v: benches/logic/%.sv
	@mkdir -p $(BUILD_DIR)
	cp $< $@

# vlnggen exits with 0 on a Verilator or compiler error, so the library is removed first and tested after.
LOGIC_V := $(BUILD_DIR)/kokil_logic.v $(BUILD_DIR)/kokil_column_logic.v $(BUILD_DIR)/kokil_pixel_logic.v

$(CAL_COSIM): $(BUILD_DIR)/kokil_cal_cosim.v $(LOGIC_V)
$(OFFSET_COSIM): $(BUILD_DIR)/offset_cosim.v $(BUILD_DIR)/kokil_cal_cosim.v $(LOGIC_V) $(BUILD_DIR)/trip_search.v
$(LOGIC_COSIM): $(BUILD_DIR)/kokil_logic_cosim.v $(BUILD_DIR)/kokil_column_logic.v $(BUILD_DIR)/kokil_pixel_logic.v

$(CAL_COSIM) $(OFFSET_COSIM) $(LOGIC_COSIM):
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
latch_decision_CORNERS := tt ss_cold ff_hot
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

dac-transfer: layout
	$(call block_bench,dac_transfer)

latch-decision:
	$(call block_bench,latch_decision)

blocks: preamp-probe sense-settle dac-transfer latch-decision
	$(PYTHON) benches/blocks/block_table.py $(BLOCKS_DIR) \
		$(foreach bench,$(BLOCK_BENCHES),$(call block_corners,$(bench))) --write $(BLOCKS_DOC)

# CROSSINGS
# The shortest bench of each block at the three corners and at the four crossings, one run
# each, outside CI. The crossings are corners of their own in a configuration kept out of
# signoff/, so that make test does not run them. The table script fails on a missing figure.
CROSSINGS_CONFIG  := benches/crossings/kokil_crossings.toml
CROSSINGS_DIR     := $(BUILD_DIR)/crossings
CROSSING_CORNERS  := ss_1v62_0c ff_1v62_70c ss_rc_low ff_rc_high
CROSSING_BENCHES  := sense_settle preamp_probe latch_decision dac_transfer

.PHONY: crossings

crossings:
	@for corner in tt ss_cold ff_hot $(CROSSING_CORNERS); do \
		case " $(CROSSING_CORNERS) " in \
			*" $$corner "*) config=$(CROSSINGS_CONFIG) ;; \
			*) config=$(SIGNOFF_CONFIG) ;; \
		esac; \
		for bench in $(CROSSING_BENCHES); do \
			echo "$(SIGNOFF) sim $$config $$bench --corner $$corner"; \
			$(SIGNOFF) sim $$config $$bench --corner $$corner \
				--out $(CROSSINGS_DIR)/$$bench/$$corner || exit 1; \
		done; \
		echo "$(SIGNOFF) sim $$config startup --corner $$corner --at tramp=1e-6,1e-3"; \
		$(SIGNOFF) sim $$config startup --corner $$corner --at tramp=1e-6,1e-3 \
			--out $(CROSSINGS_DIR)/startup/$$corner || exit 1; \
	done
	$(PYTHON) benches/crossings/crossing_table.py $(CROSSINGS_DIR)
