IVERILOG ?= iverilog
VVP ?= vvp

build/th_cal.vvp: rtl/th_cal.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s th_cal -o $@ $<

build/th_cal_tb.vvp: rtl/th_cal.sv tests/rtl/th_cal_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s th_cal_tb -o $@ $^

.PHONY: test-rtl
test-rtl: build/th_cal_tb.vvp
	$(VVP) -n $<
