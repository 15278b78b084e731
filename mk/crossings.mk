# Each block's shortest bench at the crossings of the specification's ranges, outside CI
.PHONY: crossings

crossings: all
	tclsh scripts/crossings.tcl
