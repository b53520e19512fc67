# Extracted core: Magic's netlist from signoff, with the floating resistor bodies merged

EXTRACTED := $(BUILD)/layout/rds_core.extracted.spice

.PHONY: extracted
all: extracted
extracted: $(EXTRACTED)

$(EXTRACTED): layout/extract.toml $(BUILD)/layout/rds_core.gds $(BUILD)/layout/rds_core.spice scripts/merge_resistor_bodies.py
	$(call need_tool,signoff)
	signoff extract layout/extract.toml rds_core
	$(PYTHON) scripts/merge_resistor_bodies.py $(BUILD)/extracted/rds_core.spice -o $@ --rail vdd --rail vss
