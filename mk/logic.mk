# sequencer: Icarus image for d_cosim and the self-checking testbench

IVERILOG ?= iverilog

.PHONY: rtl seq-bench

rtl: build/rtl/odira_seq.vvp

# d_cosim loads this through libvvp, so it must come from the Icarus that ngspice's shim was built against
build/rtl/odira_seq.vvp: rtl/odira_seq.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

seq-bench:
	bash tb/run_seq.sh
