# Rumzo build and test entry points

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test signoff unit netlists

all: cosim requester cells

include mk/*.mk

# the macro at typical: checkerboard and inverse, printed with its figures
sim: all
	signoff sim signoff/rumzo.toml macro --corner tt

# what CI runs: sign-off, the drawn column's LU.b and wide-metal figures, then the project's
# own tests, whose count closes the output
test: all
	status=0; $(MAKE) signoff || status=1; $(MAKE) kit-rules || status=1; $(MAKE) unit || status=1; exit $$status

signoff: all
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

unit:
	tclsh tests/run.tcl

netlists:
	tclsh scripts/netlists.tcl
