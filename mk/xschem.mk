# Schematic netlists

XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
SCHEMATIC_NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

netlists: $(SCHEMATIC_NETLISTS)

# xschem wants a writable HOME with .xschem, so it gets a private one. Our own symbols sit beside the
# schematics, which the kit's search path does not reach.
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(abspath xschem)' \
	  -o $(abspath $(BUILD)/xschem) -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }
	@! grep -n 'IS MISSING' $@ >&2 || { echo "$@ names symbols that xschem could not find" >&2; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no subcircuit $*" >&2; rm -f $@; exit 1; }
