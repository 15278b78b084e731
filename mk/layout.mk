# Column layout: layout/column.tcl (with layout/sense_amp.tcl once it is there) in batch Magic
# writes build/layout/{bitcell,write_driver,sense_amp,column}.mag and .gds, which
# signoff/column.toml and scripts/column_png.py read. Nothing here is committed.

LAYOUT_BUILD := build/layout
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SA := $(wildcard layout/sense_amp.tcl)

.PHONY: layout layout_png

layout: $(LAYOUT_BUILD)/column.mag

all: layout

# The script writes every cell into the folder it runs in: a fresh folder, moved into place
# once Magic has finished, so that a failed run leaves no half-written set.
$(LAYOUT_BUILD)/column.mag: layout/column.tcl $(LAYOUT_SA)
	rm -rf $(LAYOUT_BUILD).new
	mkdir -p $(LAYOUT_BUILD).new
	cd $(LAYOUT_BUILD).new && COLUMN_OUT=. COLUMN_SA=$(if $(LAYOUT_SA),$(abspath $(LAYOUT_SA)),) \
	    magic -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath layout/column.tcl) < /dev/null > magic.log 2>&1
	grep -q '^COLUMN LAYOUT DONE' $(LAYOUT_BUILD).new/magic.log
	rm -rf $(LAYOUT_BUILD)
	mv $(LAYOUT_BUILD).new $(LAYOUT_BUILD)

$(LAYOUT_BUILD)/column.gds: $(LAYOUT_BUILD)/column.mag

# the README's picture of the column
layout_png: $(LAYOUT_BUILD)/column.mag
	$(PYTHON_EXE) scripts/column_png.py $(LAYOUT_BUILD)/column.gds doc/column_layout.png
