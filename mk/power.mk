# Standby and energy benches: d_cosim libraries and the stored pattern, under build/power.

POWER_BUILD := build/power
STANDBY_COSIM := $(POWER_BUILD)/rumzo_standby_cosim.so
ENERGY_COSIM := $(POWER_BUILD)/rumzo_energy_cosim.so
POWER_PATTERN := $(POWER_BUILD)/pattern_ic.sp $(POWER_BUILD)/pattern_ic_schematic.sp

.PHONY: power
power: $(STANDBY_COSIM) $(ENERGY_COSIM) $(POWER_PATTERN)

all: power

# top module, folder; vlnggen names the library after its first .v file.
# The library is moved into place, so that a run still holding the old one
# keeps its own copy instead of crashing when the file is rewritten.
define vlnggen_power
	rm -rf $(2)
	mkdir -p $(2)
	cp benches/power_requester.sv $(2)/$(1).v
	cd $(2) && ngspice -b vlnggen -- -sv -Wno-fatal -Wno-lint -Wno-style \
	    --top-module $(1) $(abspath rtl/sequencer.sv) $(1).v > vlnggen.log 2>&1
	test -s $(2)/$(1).so
	cp $(2)/$(1).so $(POWER_BUILD)/$(1).so.new
	mv $(POWER_BUILD)/$(1).so.new $(POWER_BUILD)/$(1).so
endef

$(STANDBY_COSIM): benches/power_requester.sv rtl/sequencer.sv
	$(call vlnggen_power,rumzo_standby_cosim,$(POWER_BUILD)/standby)

$(ENERGY_COSIM): benches/power_requester.sv rtl/sequencer.sv
	$(call vlnggen_power,rumzo_energy_cosim,$(POWER_BUILD)/energy)

$(POWER_BUILD)/pattern_ic.sp: benches/power_pattern.tcl
	mkdir -p $(POWER_BUILD)
	tclsh benches/power_pattern.tcl $@ drawn

$(POWER_BUILD)/pattern_ic_schematic.sp: benches/power_pattern.tcl
	mkdir -p $(POWER_BUILD)
	tclsh benches/power_pattern.tcl $@ schematic
