# Layout of the analog core, drawn by Magic, and its schematic for LVS

MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := $(BUILD)/layout

.PHONY: layout
all: layout
layout: $(LAYOUT)/rds_core.gds $(LAYOUT)/rds_core.spice

$(LAYOUT)/rds_core.gds: layout/rds_core.tcl layout/fix_gds.py
	$(call need_tool,magic)
	@mkdir -p $(LAYOUT)
	LAYOUT_OUT=$(LAYOUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/rds_core.tcl \
	  < /dev/null > $(LAYOUT)/magic.log 2>&1 || { tail -20 $(LAYOUT)/magic.log; exit 1; }
	@grep -q '^WIRING CONFLICTS 0$$' $(LAYOUT)/magic.log || \
	  { grep -E 'CONFLICT|rror' $(LAYOUT)/magic.log >&2; echo "layout/rds_core.tcl did not finish cleanly, see $(LAYOUT)/magic.log" >&2; exit 1; }
	$(PYTHON) layout/fix_gds.py $(LAYOUT)/rds_core.magic.gds $@

# The estimated wire loads of the schematics give way to the extracted wiring
$(LAYOUT)/rds_core.spice: spice/rds_core.spice $(BUILD)/xschem/rds_bcmp.spice $(BUILD)/xschem/rds_divider.spice
	@mkdir -p $(LAYOUT)
	cat $^ | grep -v ' cparasitic ' > $@
