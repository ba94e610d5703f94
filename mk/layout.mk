# ARRAY LAYOUT
# Magic draws the array from layout/array.tcl and the order table on every call, since it takes
# a second and a fault build must never find an old GDS.
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout
PYTHON_EXE ?= python3

.PHONY: layout layout-picture

all: layout

layout:
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT not set" >&2; exit 1; }
	@mkdir -p $(LAYOUT_DIR)/home
	@rm -f $(LAYOUT_DIR)/array.gds $(LAYOUT_DIR)/*.mag
	@cd $(LAYOUT_DIR) && HOME=$(abspath $(LAYOUT_DIR))/home magic -dnull -noconsole -rcfile $(MAGIC_RC) \
	  $(abspath layout/array.tcl) < /dev/null > magic.log 2>&1 || { cat magic.log >&2; exit 1; }
	@test -f $(LAYOUT_DIR)/array.gds || { cat $(LAYOUT_DIR)/magic.log >&2; echo "layout: Magic wrote no array.gds" >&2; exit 1; }

# The picture in the docs, drawn from the GDS.
layout-picture: layout
	$(PYTHON_EXE) layout/render.py $(LAYOUT_DIR)/array.gds doc/array.png
