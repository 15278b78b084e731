# Rumzo build and test entry points

.PHONY: all sim test netlists

all: cosim requester cells

include mk/*.mk

netlists:
	tclsh scripts/netlists.tcl
