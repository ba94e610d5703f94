XSCHEM = xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set undo_type memory'
PYTHON = python3
CELLS = bias unit switch_pair cell clock_buffer bias10 unit10
SIGNOFF = signoff sim signoff/boxsteer.toml

.PHONY: all netlists spice setup test main

all: netlists spice logic

# LEAF NETLISTS
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<

# GENERATED SPICE
# array.spice, cell_row.spice, top.spice and start.spice are committed; this target rewrites them
# from their generators. The row's resistance extraction is reduced for the whole-DAC benches,
# and the nodesets take their names from the reduced netlist that they start.
spice: netlists layout
	$(PYTHON) spice/array.py
	$(PYTHON) spice/top.py
	signoff extract layout/extract.toml cell_row
	$(PYTHON) -m boxsteer.reduce build/extracted/cell_row.spice build/reduced/cell_row.spice
	$(PYTHON) benches/start.py build/reduced/cell_row.spice

# PYTHON PACKAGES
setup: build/setup.done

build/setup.done: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# TESTS
test: setup all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	$(MAKE) --no-print-directory logic-bench logic10-bench reset-bench

# MAIN JOB
# The typical ramp, four segments of 64 codes side by side, and the sine, then the plot.
main: setup all
	@mkdir -p build/main
	for segment in 1 2 3 4; do \
	  $(SIGNOFF) ramp --corner tt --samples 0 --at segment=$$segment --out build/main/ramp$$segment \
	    > build/main/ramp$$segment.log 2>&1 & \
	done; \
	$(SIGNOFF) sine --corner tt --samples 0 --out build/main/sine > build/main/sine.log 2>&1; \
	wait
	$(PYTHON) -m boxsteer.plot doc/main.png $$(find build/main -name ramp.dat) $$(find build/main -name sine.dat)
	@cat build/main/*.log

include mk/*.mk
