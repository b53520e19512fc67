# Logic: directed bench, synthesis, SPICE netlists and the d_cosim model of the controller

# The environment may carry another PDK, so the kit is named here
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY_TYP := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
LOGIC_BLOCKS := rds_ctrl rds_encoder
SYNTH_NETLISTS := $(patsubst %,$(BUILD)/synth/%.spice,$(LOGIC_BLOCKS))

# Subcircuit port lines that rds_top.spice expects
PORTS_rds_ctrl := clk rst_n pd cal_start tap7_high tap8_high trim_0 trim_1 trim_2 trim_3 ready cal_ok VDD VSS
PORTS_rds_encoder := qb_0 qb_1 qb_2 qb_3 qb_4 qb_5 qb_6 ready therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 code_0 code_1 code_2 droop over VDD VSS

.PHONY: logic-test logic-unit synth cosim

define need_tool
@command -v $(1) >/dev/null || { echo "$(1) not found" >&2; exit 1; }
endef

# Directed bench
$(BUILD)/ctrl/rds_ctrl_tb.vvp: tests/ctrl/rds_ctrl_tb.sv rtl/rds_ctrl.sv
	$(call need_tool,iverilog)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

logic-test: $(BUILD)/ctrl/rds_ctrl_tb.vvp
	$(call need_tool,vvp)
	vvp -n $< > $(BUILD)/ctrl/rds_ctrl_tb.log; status=$$?; \
	  cat $(BUILD)/ctrl/rds_ctrl_tb.log; \
	  test $$status -eq 0 || { echo "vvp exited with $$status" >&2; exit 1; }
	@! grep -q '^FAIL' $(BUILD)/ctrl/rds_ctrl_tb.log
	@grep -Eq '^RESULT checks [1-9][0-9]* failures 0$$' $(BUILD)/ctrl/rds_ctrl_tb.log

logic-unit:
	$(PYTHON) -m pytest -q tests/test_verilog_to_spice.py

# Synthesis
$(BUILD)/synth/%.v: rtl/%.sv scripts/synth.tcl scripts/unbuffer.v
	$(call need_tool,yosys)
	@mkdir -p $(@D)
	TMPDIR=/tmp TOP=$* LIBERTY=$(LIBERTY_TYP) OUTPUT=$@ \
	  yosys -q -l $(BUILD)/synth/$*.log -c scripts/synth.tcl

$(BUILD)/synth/%.spice: $(BUILD)/synth/%.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py --kit-spice $(STDCELL_SPICE) --top $* $< -o $@
	@grep -qx '.subckt $* $(PORTS_$*)' $@ || { echo "$@: ports differ from what rds_top.spice expects" >&2; rm -f $@; exit 1; }

.PRECIOUS: $(BUILD)/synth/%.v

synth: $(SYNTH_NETLISTS)
	@for block in $(LOGIC_BLOCKS); do \
	  TMPDIR=/tmp TOP=$$block NETLIST=$(BUILD)/synth/$$block.v SCRATCH=$(BUILD)/synth/$$block.count \
	    LIBERTY=$(LIBERTY_TYP) yosys -q -c scripts/cell_count.tcl || exit 1; \
	done

# d_cosim model of the controller

$(BUILD)/cosim/rds_ctrl.vvp: rtl/rds_ctrl.sv
	$(call need_tool,iverilog)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s rds_ctrl -o $@ $^

cosim: $(BUILD)/cosim/rds_ctrl.vvp
