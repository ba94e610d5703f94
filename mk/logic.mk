# LOGIC SOURCES
LOGIC_RTL := rtl/input_register.sv rtl/thermometer_decoder.sv rtl/boxsteer_logic.sv
LOGIC_WRAPPER := rtl/boxsteer_cosim.v
LOGIC_BUILD := build/logic
LOGIC_LIBRARY := $(LOGIC_BUILD)/boxsteer_cosim.so
LOGIC_BENCH := $(LOGIC_BUILD)/bench/logic_bench
RESET_BENCH := $(LOGIC_BUILD)/reset/reset_bench.vvp

# 10-BIT SOURCES
LOGIC10_WRAPPER := rtl/boxsteer10_cosim.v
LOGIC10_BUILD := build/logic10
LOGIC10_LIBRARY := $(LOGIC10_BUILD)/boxsteer10_cosim.so
LOGIC10_BENCH := $(LOGIC10_BUILD)/bench/logic_bench

.PHONY: logic logic10 logic-bench logic10-bench reset-bench

# D_COSIM LIBRARY
# vlnggen exits with status 0 even when Verilator fails, so the old library
# is removed first and its absence afterwards is the error. The wrapper goes
# first because vlnggen names the library after the first .v argument.
logic: $(LOGIC_LIBRARY)

$(LOGIC_LIBRARY): $(LOGIC_WRAPPER) $(LOGIC_RTL) mk/logic.mk
	@mkdir -p $(@D)
	@rm -rf $@ $(@D)/boxsteer_cosim_obj_dir
	@cd $(@D) && ngspice -- vlnggen -j 2 -Wall --top-module boxsteer_cosim \
	  $(abspath $(LOGIC_WRAPPER) $(LOGIC_RTL)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log >&2; exit 1; }
	@test -f $@ || { cat $(@D)/vlnggen.log >&2; echo "logic: vlnggen did not build $@" >&2; exit 1; }

logic10: $(LOGIC10_LIBRARY)

$(LOGIC10_LIBRARY): $(LOGIC10_WRAPPER) $(LOGIC_RTL) mk/logic.mk
	@mkdir -p $(@D)
	@rm -rf $@ $(@D)/boxsteer10_cosim_obj_dir
	@cd $(@D) && ngspice -- vlnggen -j 2 -Wall --top-module boxsteer10_cosim \
	  $(abspath $(LOGIC10_WRAPPER) $(LOGIC_RTL)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log >&2; exit 1; }
	@test -f $@ || { cat $(@D)/vlnggen.log >&2; echo "logic10: vlnggen did not build $@" >&2; exit 1; }

# VERILATOR BENCH
$(LOGIC_BENCH): benches/logic/logic_bench.sv $(LOGIC_WRAPPER) $(LOGIC_RTL) mk/logic.mk
	@mkdir -p $(@D)
	@verilator --binary -j 2 -Wall --top-module logic_bench --Mdir $(@D) -o $(@F) \
	  benches/logic/logic_bench.sv $(LOGIC_WRAPPER) $(LOGIC_RTL) > $(@D)/build.log 2>&1 \
	  || { cat $(@D)/build.log >&2; exit 1; }

$(LOGIC10_BENCH): benches/logic/logic_bench.sv $(LOGIC10_WRAPPER) $(LOGIC_RTL) mk/logic.mk
	@mkdir -p $(@D)
	@verilator --binary -j 2 -Wall --top-module logic_bench -GLsbBits=4 --Mdir $(@D) -o $(@F) \
	  benches/logic/logic_bench.sv $(LOGIC10_WRAPPER) $(LOGIC_RTL) > $(@D)/build.log 2>&1 \
	  || { cat $(@D)/build.log >&2; exit 1; }

logic-bench: $(LOGIC_BENCH)
	@$(LOGIC_BENCH) > $(<D)/run.log || { cat $(<D)/run.log >&2; exit 1; }
	@test "$$(grep -c ' = ' $(<D)/run.log)" = 1 \
	  && grep -x 'failures = [0-9][0-9]*' $(<D)/run.log \
	  || { cat $(<D)/run.log >&2; echo "logic-bench: no single failures line" >&2; exit 1; }

logic10-bench: $(LOGIC10_BENCH)
	@$(LOGIC10_BENCH) > $(<D)/run.log || { cat $(<D)/run.log >&2; exit 1; }
	@test "$$(grep -c ' = ' $(<D)/run.log)" = 1 \
	  && grep -x 'failures = [0-9][0-9]*' $(<D)/run.log \
	  || { cat $(<D)/run.log >&2; echo "logic10-bench: no single failures line" >&2; exit 1; }

# ICARUS RESET BENCH
$(RESET_BENCH): benches/reset/reset_bench.sv $(LOGIC_RTL) mk/logic.mk
	@mkdir -p $(@D)
	@iverilog -g2012 -s reset_bench -o $@ benches/reset/reset_bench.sv $(LOGIC_RTL) >&2

reset-bench: $(RESET_BENCH)
	@vvp -n $< > $(<D)/run.log || { cat $(<D)/run.log >&2; exit 1; }
	@test "$$(grep -c ' = ' $(<D)/run.log)" = 1 \
	  && grep -x 'unknown_outputs = [0-9][0-9]*' $(<D)/run.log \
	  || { cat $(<D)/run.log >&2; echo "reset-bench: no single unknown_outputs line" >&2; exit 1; }
