# MODEL BUDGET CHECK
# The model's block simulations at fast_hot, 1.08 V and seed 1, the corner where the unit's
# output resistance is lowest, held to the block budgets. Runs outside signoff, so it writes
# its own corner header like the block benches.
BUDGET_DIR := build/model_budget
MODEL_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

.PHONY: model-budget

model-budget: netlists
	@test -n "$(PDK_ROOT)" || { echo "model-budget: PDK_ROOT not set" >&2; exit 1; }
	@rm -rf $(BUDGET_DIR) && mkdir -p $(BUDGET_DIR)
	@printf '%s\n' '.lib $(MODEL_LIBS)/cornerMOSlv.lib mos_ff_mismatch' \
	  '.lib $(MODEL_LIBS)/cornerRES.lib res_bcs_mismatch' '.lib $(MODEL_LIBS)/cornerCAP.lib cap_bcs_mismatch' \
	  '.option seed=1 method=gear reltol=1e-4' '.temp 125' '.param vdd=1.08 vddd=1.08' > $(BUDGET_DIR)/header.spice
	@sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' \
	  build/xschem/bias.spice build/xschem/unit.spice build/xschem/switch_pair.spice > $(BUDGET_DIR)/cells.spice
	@SIGNOFF_DIR=$(abspath $(BUDGET_DIR)) SIGNOFF_HEADER=$(abspath $(BUDGET_DIR))/header.spice \
	  SIGNOFF_NETLIST=$(abspath $(BUDGET_DIR))/cells.spice SIGNOFF_VDD=1.08 SIGNOFF_PROCESS=ff \
	  SIGNOFF_CORNER=fast_hot $(PYTHON) -m boxsteer.model_bench --budget

# DYNAMIC TERMS
# The 60-period full-scale step on the extracted array at three corners, about 15 minutes
# a run, and the table that the model reads. CI does not run it; the table is committed.
DYNAMICS_DIR := build/dynamics

.PHONY: dynamics

dynamics: all
	@rm -rf $(DYNAMICS_DIR) && mkdir -p $(DYNAMICS_DIR)
	for corner in slow_cold tt fast_hot; do \
	  signoff sim benches/memory.toml settling --corner $$corner --samples 0 \
	    --out $(DYNAMICS_DIR)/$$corner > $(DYNAMICS_DIR)/$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) -m boxsteer.dynamics boxsteer/dynamics.csv \
	  "make dynamics (benches/memory.sp, extracted array and bias), run of $$(date -u +%F) on commit $$(git rev-parse --short HEAD)" \
	  $(DYNAMICS_DIR)/slow_cold/spec/settling/slow_cold/settling.dat \
	  $(DYNAMICS_DIR)/tt/spec/settling/tt/settling.dat $(DYNAMICS_DIR)/fast_hot/spec/settling/fast_hot/settling.dat

# DATASHEET
# Plots and the electrical table from a whole signoff run, by default the last one here.
RUN ?= build/signoff/boxsteer
RUN_NAME ?= signoff run of $(RUN)
MISSING ?=

.PHONY: datasheet

datasheet:
	$(PYTHON) -m boxsteer.datasheet $(RUN)/spec doc "$(RUN_NAME)" $(MISSING)

# JUNCTION STAND-IN
# Settling at slow_cold on the extracted array with each output finger's own junction share in
# place of the one device that Magic gives the whole output net's junction; see the pending item
# extraction_junctions.
JUNCTIONS_DIR := build/junctions

.PHONY: junctions

junctions: all
	@rm -rf $(JUNCTIONS_DIR) build/extracted/array.spice && mkdir -p $(JUNCTIONS_DIR)
	@signoff extract signoff/boxsteer.toml array > $(JUNCTIONS_DIR)/extract.log 2>&1 \
	  || { cat $(JUNCTIONS_DIR)/extract.log >&2; exit 1; }
	@$(PYTHON) -m boxsteer.junctions build/extracted/array.spice $(JUNCTIONS_DIR)/array.spice
	@signoff sim benches/junctions.toml settling --corner slow_cold --samples 0 \
	  --out $(JUNCTIONS_DIR)/run > $(JUNCTIONS_DIR)/run.log 2>&1 || { tail -20 $(JUNCTIONS_DIR)/run.log >&2; exit 1; }
	@grep -E '^settling slow_cold' $(JUNCTIONS_DIR)/run.log
