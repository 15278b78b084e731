# LU.b and wide-metal spacing of a drawn layout, for example
# make kit-rules KIT_RULES_GDS=build/layout/column.gds KIT_RULES_TOP=column

KIT_RULES_GDS ?= build/layout/column.gds
KIT_RULES_TOP ?= column

.PHONY: kit-rules
kit-rules: layout
	tclsh scripts/kit_rules.tcl $(KIT_RULES_GDS) $(KIT_RULES_TOP)
