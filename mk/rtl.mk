# Test register for ngspice d_cosim

RTL_SOURCES := rtl/test_ctrl_cosim.sv rtl/test_ctrl.sv

.PHONY: rtl
rtl: build/rtl/test_ctrl

build/rtl/test_ctrl: $(RTL_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL_SOURCES)
