# Comparator core layout: Magic script, GDS and its picture

MAGIC_RC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_GDS := build/layout/comparator_core.gds
LAYOUT_PNG := doc/comparator_core_layout.png

.PHONY: layout layout-png

all: layout

layout: $(LAYOUT_GDS)

# draw the core in Magic in batch
$(LAYOUT_GDS): layout/comparator_core.tcl layout/rhigh_layers.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/comparator_core.tcl > build/layout/magic.log 2>&1 || \
		{ tail -20 build/layout/magic.log >&2; exit 1; }
	@grep '^layout:' build/layout/magic.log
	@grep -q '^layout: wrote' build/layout/magic.log && test -s $@ || \
		{ echo "magic did not finish $@, see build/layout/magic.log" >&2; rm -f $@; exit 1; }
	$${PYTHON_EXE:-python3} layout/rhigh_layers.py $@ || { rm -f $@; exit 1; }

# render the picture for the documents
layout-png: $(LAYOUT_GDS)
	$${PYTHON_EXE:-python3} layout/layout_png.py $(LAYOUT_GDS) $(LAYOUT_PNG) 900
