# Standby current by supply group at tt and ff, printed as a table; not a sign-off bench.

.PHONY: standby-split
standby-split: power
	tclsh scripts/standby_split.tcl
