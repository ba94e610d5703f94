# LAYOUT
# Magic draws every block from its script on every call, since it takes seconds and a fault
# build must never find an old GDS.
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout
LAYOUTS := array bias cell_row
PYTHON_EXE ?= python3

.PHONY: layout layout-picture

all: layout

layout:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT not set" >&2; exit 1; }
	@mkdir -p $(LAYOUT_DIR)/home
	@for block in $(LAYOUTS); do \
	  rm -f $(LAYOUT_DIR)/$$block.gds; \
	  (cd $(LAYOUT_DIR) && HOME=$(abspath $(LAYOUT_DIR))/home magic -dnull -noconsole -rcfile $(MAGIC_RC) \
	    $(abspath layout)/$$block.tcl < /dev/null > $$block.log 2>&1) || { cat $(LAYOUT_DIR)/$$block.log >&2; exit 1; }; \
	  test -f $(LAYOUT_DIR)/$$block.gds || { cat $(LAYOUT_DIR)/$$block.log >&2; echo "layout: Magic wrote no $$block.gds" >&2; exit 1; }; \
	done

# The pictures in the docs, drawn from the GDS.
layout-picture: layout
	@for block in $(LAYOUTS); do $(PYTHON_EXE) layout/render.py $(LAYOUT_DIR)/$$block.gds doc/$$block.png || exit 1; done
