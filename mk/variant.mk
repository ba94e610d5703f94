# 10-BIT CELL CURRENTS
# bias10 and the 1023 unit10 sources with every tail held, 40 seeds at each corner and 1.08 V,
# and the INL and DNL of their sums. Not in CI; the 10-bit configuration is not built yet.
CELLS10_DIR := build/cells10

.PHONY: cells10

cells10: netlists
	@rm -rf $(CELLS10_DIR) && mkdir -p $(CELLS10_DIR)
	$(PYTHON) -m boxsteer.cells10 $(CELLS10_DIR) > $(CELLS10_DIR)/summary.txt
	@cat $(CELLS10_DIR)/summary.txt
