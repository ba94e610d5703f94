# BLOCK BENCHES
# Leaf cells outside the sign-off configuration, run from BLOCK_DIR. The corner is set on the
# command line, for example make blocks PROCESS=ss TEMP=-40 VDD=1.08 RES=wcs CAP=wcs, and
# BLOCK_FLAGS="-D gate_load=37f" passes a variable to ngspice.
BLOCK_BENCHES ?= cell clock_buffer logic
PROCESS ?= tt
RES ?= typ
CAP ?= typ
TEMP ?= 27
VDD ?= 1.2
VDDD ?= $(VDD)
BLOCK_DIR ?= build/blocks
BLOCK_FLAGS ?=
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

.PHONY: blocks block-files

$(BLOCK_DIR)/cells.spice: $(CELLS:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	@sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $^ > $@

# The corner file is written on every call, because its contents follow the command line.
block-files: $(BLOCK_DIR)/cells.spice
	@test -n "$(PDK_ROOT)" || { echo "blocks: PDK_ROOT not set" >&2; exit 1; }
	@for model in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$model"; done \
	  | sed '1i set num_threads=1\nset ng_nomodcheck' > $(BLOCK_DIR)/.spiceinit
	@printf '%s\n' '.lib $(MODELS)/cornerMOSlv.lib mos_$(PROCESS)' \
	  '.lib $(MODELS)/cornerRES.lib res_$(RES)' '.lib $(MODELS)/cornerCAP.lib cap_$(CAP)' \
	  '.temp $(TEMP)' '.param vdd=$(VDD) vddd=$(VDDD)' > $(BLOCK_DIR)/corner.spice
	@echo '.include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice' \
	  > $(BLOCK_DIR)/stdcells.spice
	@ln -sfn $(abspath build/logic) $(BLOCK_DIR)/logic_library
	@ln -sfn $(abspath build/logic10) $(BLOCK_DIR)/logic10_library
	@ln -sfn $(abspath spice) $(BLOCK_DIR)/spice

blocks: block-files logic
	@cd $(BLOCK_DIR) && for bench in $(BLOCK_BENCHES); do \
	  ngspice $(BLOCK_FLAGS) -b $(abspath benches/blocks)/$$bench.sp > $$bench.log 2>&1 || { tail -20 $$bench.log; exit 1; }; \
	  echo "== $$bench $(PROCESS) $(TEMP) C vdd $(VDD) vddd $(VDDD) res $(RES) cap $(CAP)"; \
	  grep -E '^result |^(failures|clock_to_row)' $$bench.log; \
	done
