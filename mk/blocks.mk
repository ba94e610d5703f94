# BLOCK BENCHES
# Leaf cells at tt outside the sign-off configuration, run from build/blocks.
BLOCK_BENCHES := cell clock_buffer logic

.PHONY: blocks

build/blocks/cells.spice: $(CELLS:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	@sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $^ > $@
	@for model in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$model"; done \
	  | sed '1i set num_threads=1\nset ng_nomodcheck' > $(@D)/.spiceinit

blocks: build/blocks/cells.spice logic
	@cd build/blocks && for bench in $(BLOCK_BENCHES); do \
	  ngspice -b ../../benches/blocks/$$bench.sp > $$bench.log 2>&1 || { tail -20 $$bench.log; exit 1; }; \
	  echo "== $$bench"; grep -E '^result |^(failures|clock_to_row)' $$bench.log; \
	done
