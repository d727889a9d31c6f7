BUILD_DIR ?= build
NGSPICE   ?= ngspice

# COSIM
# vlnggen names the library after the first .v file, and a .sv name gives a library called .so
CAL_SOURCES := rtl/kokil_cal_cosim.sv rtl/kokil_cal.sv
CAL_COPIES  := $(patsubst rtl/%.sv,$(BUILD_DIR)/%.v,$(CAL_SOURCES))
CAL_COSIM   := $(BUILD_DIR)/kokil_cal_cosim.so

.PHONY: cosim
cosim: $(CAL_COSIM)

$(BUILD_DIR)/%.v: rtl/%.sv
	@mkdir -p $(BUILD_DIR)
	cp $< $@

# vlnggen exits with 0 on a Verilator or compiler error, so the library is removed first and tested after.
$(CAL_COSIM): $(CAL_COPIES)
	rm -rf $(CAL_COSIM) $(BUILD_DIR)/kokil_cal_cosim_obj_dir
	cd $(BUILD_DIR) && $(NGSPICE) vlnggen -- -sv $(notdir $(CAL_COPIES))
	test -f $(CAL_COSIM)
