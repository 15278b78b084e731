# hold_burst bench: d_cosim library of the sequencer and the burst requester, under build/burst.

BURST_BUILD := build/burst
BURST_COSIM := $(BURST_BUILD)/rumzo_burst_cosim.so

.PHONY: hold_burst
hold_burst: $(BURST_COSIM)

all: hold_burst

# vlnggen names the library after its first .v file. The library is moved into place,
# so that a run still holding the old one keeps it instead of crashing.
$(BURST_COSIM): benches/hold_burst_requester.sv rtl/sequencer.sv
	rm -rf $(BURST_BUILD)/cosim
	mkdir -p $(BURST_BUILD)/cosim
	cp benches/hold_burst_requester.sv $(BURST_BUILD)/cosim/rumzo_burst_cosim.v
	cd $(BURST_BUILD)/cosim && ngspice -b vlnggen -- -sv -Wno-fatal -Wno-lint -Wno-style \
	    --top-module rumzo_burst_cosim $(abspath rtl/sequencer.sv) rumzo_burst_cosim.v > vlnggen.log 2>&1
	test -s $(BURST_BUILD)/cosim/rumzo_burst_cosim.so
	cp $(BURST_BUILD)/cosim/rumzo_burst_cosim.so $@.new
	mv $@.new $@
