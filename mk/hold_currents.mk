# Currents into a stored zero and the idle level they call for, at every corner; not a sign-off bench.

.PHONY: hold-currents
hold-currents:
	tclsh scripts/hold_currents.tcl
