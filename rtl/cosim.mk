BUILD ?= build

COSIM_SOURCES := rtl/rudlo_trim_sar_cosim.sv rtl/rudlo_trim_sar.sv

.PHONY: cosim
cosim: $(BUILD)/rudlo_trim_sar_cosim.vvp

# The wrapper goes first so that its timescale also covers rudlo_trim_sar.
$(BUILD)/rudlo_trim_sar_cosim.vvp: $(COSIM_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s rudlo_trim_sar_cosim -o $@ $(COSIM_SOURCES)
