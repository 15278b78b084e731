# The macro benches' d_cosim library: sequencer and requester, built with vlnggen.

BENCH_BUILD := build/bench
MACRO_COSIM := $(BENCH_BUILD)/rumzo_macro_cosim.so

.PHONY: requester
requester: $(MACRO_COSIM)

$(MACRO_COSIM): benches/macro_requester.sv rtl/sequencer.sv
	rm -rf $(BENCH_BUILD)/cosim
	mkdir -p $(BENCH_BUILD)/cosim
	cp benches/macro_requester.sv $(BENCH_BUILD)/cosim/rumzo_macro_cosim.v
	cd $(BENCH_BUILD)/cosim && ngspice -b vlnggen -- -sv -Wno-fatal -Wno-lint -Wno-style \
	    --top-module rumzo_macro_cosim $(abspath rtl/sequencer.sv) rumzo_macro_cosim.v > vlnggen.log 2>&1
	test -s $(BENCH_BUILD)/cosim/rumzo_macro_cosim.so
	cp $(BENCH_BUILD)/cosim/rumzo_macro_cosim.so $@
