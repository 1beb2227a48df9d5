# Calibration logic compiled for Icarus, which the benches load through d_cosim

RTL_BUILD := build/rtl

.PHONY: rtl
rtl: $(RTL_BUILD)/kosa_cal.vvp

$(RTL_BUILD)/kosa_cal.vvp: rtl/kosa_cal.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s kosa_cal -o $@ $<
