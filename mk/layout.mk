# Layouts drawn by Magic, their LEF abstracts and their schematics for LVS

MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := $(BUILD)/layout

.PHONY: layout
all: layout
layout: $(foreach cell,rds_core rds_retain,$(addprefix $(LAYOUT)/$(cell),.gds .spice .lef))

$(LAYOUT)/rds_core.gds: layout/rds_core.tcl layout/fix_gds.py
	$(call need_tool,magic)
	@mkdir -p $(LAYOUT)
	LAYOUT_OUT=$(LAYOUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/rds_core.tcl \
	  < /dev/null > $(LAYOUT)/magic.log 2>&1 || { tail -20 $(LAYOUT)/magic.log; exit 1; }
	@grep -q '^WIRING CONFLICTS 0$$' $(LAYOUT)/magic.log || \
	  { grep -E 'CONFLICT|rror' $(LAYOUT)/magic.log >&2; echo "layout/rds_core.tcl did not finish cleanly, see $(LAYOUT)/magic.log" >&2; exit 1; }
	$(PYTHON) layout/fix_gds.py $(LAYOUT)/rds_core.magic.gds $@

# No resistors, and Magic writes the thick oxide of the sg13_hv devices itself, so the GDS needs no clean-up
$(LAYOUT)/rds_retain.gds: layout/rds_retain.tcl
	$(call need_tool,magic)
	@mkdir -p $(LAYOUT)
	LAYOUT_OUT=$(LAYOUT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/rds_retain.tcl \
	  < /dev/null > $(LAYOUT)/rds_retain.log 2>&1 || { tail -20 $(LAYOUT)/rds_retain.log; rm -f $@; exit 1; }
	@grep -q '^rds_retain: ' $(LAYOUT)/rds_retain.log || \
	  { grep -E 'rror' $(LAYOUT)/rds_retain.log >&2; rm -f $@; echo "layout/rds_retain.tcl did not finish, see $(LAYOUT)/rds_retain.log" >&2; exit 1; }

# Each layout script writes its LEF beside the GDS
$(LAYOUT)/%.lef: $(LAYOUT)/%.gds
	@test -s $@ || { echo "$@ was not written with $<" >&2; exit 1; }
	@touch $@

# The estimated wire loads of the schematics give way to the extracted wiring
$(LAYOUT)/rds_core.spice: spice/rds_core.spice $(BUILD)/xschem/rds_bcmp.spice $(BUILD)/xschem/rds_divider.spice
	@mkdir -p $(LAYOUT)
	cat $^ | grep -v ' cparasitic ' > $@

$(LAYOUT)/rds_retain.spice: $(BUILD)/xschem/rds_retain.spice
	@mkdir -p $(LAYOUT)
	grep -v ' cparasitic ' $< > $@

# The kit's antenna rules on both drawn blocks. signoff's analog checks leave antennas out, and its
# command benches take figures only from a run that reads the block's netlist, so this is our own check.
DRAWN := rds_core rds_retain

.PHONY: antenna
antenna: $(foreach cell,$(DRAWN),$(LAYOUT)/$(cell).gds)
	@mkdir -p $(BUILD)/antenna
	@for cell in $(DRAWN); do \
	  SIGNOFF_DIR=$(BUILD)/antenna/$$cell sh layout/antenna.sh $$cell > $(BUILD)/antenna/$$cell.txt 2>&1 || \
	    { cat $(BUILD)/antenna/$$cell.txt; exit 1; }; \
	  count=$$(sed -n 's/^antenna_violations = \([0-9]*\)$$/\1/p' $(BUILD)/antenna/$$cell.txt); \
	  test -n "$$count" || { echo "antenna: no count for $$cell" >&2; exit 1; }; \
	  echo "antenna $$cell: $$count violations"; \
	  test "$$count" -eq 0 || status=1; \
	done; exit $${status:-0}
