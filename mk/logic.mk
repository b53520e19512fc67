# Logic: directed bench, synthesis, SPICE netlists and the d_cosim model of the logic

# The environment may carry another PDK, so the kit is named here
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY_TYP := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LIBERTY_LEAKAGE := $(STDCELL)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
STDCELL_VERILOG := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
LOGIC_BLOCKS := rds_ctrl rds_recover rds_encoder rds_keep
LOGIC_RTL := $(patsubst %,rtl/%.sv,$(LOGIC_BLOCKS))
SYNTH_NETLISTS := $(patsubst %,$(BUILD)/synth/%.spice,$(LOGIC_BLOCKS))

# Subcircuit port lines that spice/rds_logic.spice expects
PORTS_rds_ctrl := clk rst_n cal_start sense_0 sense_1 qb3 qb4 trim_0 trim_1 trim_2 trim_3
PORTS_rds_ctrl += bank0_0 bank0_1 bank0_2 bank0_3 bank0_4 bank0_5 bank0_6 bank0_7
PORTS_rds_ctrl += bank1_0 bank1_1 bank1_2 bank1_3 bank1_4 bank1_5 bank1_6 bank1_7 select cal_ok
PORTS_rds_ctrl += core_trim_n_0 core_trim_n_1 core_trim_n_2 core_trim_n_3 ready_n bank0_load bank1_load
PORTS_rds_ctrl += bank_data_n_0 bank_data_n_1 bank_data_n_2 bank_data_n_3 bank_data_n_4 bank_data_n_5
PORTS_rds_ctrl += bank_data_n_6 bank_data_n_7 select_load select_data_n cal_ok_set cal_ok_clear VDD VSS
PORTS_rds_recover := clk rst_n recover ready qb3 qb4 hold VDD VSS
PORTS_rds_encoder := qb_0 qb_1 qb_2 qb_3 qb_4 qb_5 qb_6 ready hold code_n_0 code_n_1 code_n_2 droop_n
PORTS_rds_encoder += over_n VDD VSS
PORTS_rds_keep := clk rst_n pdb qb_0 qb_1 qb_2 qb_3 qb_4 qb_5 qb_6 bank0_load bank1_load
PORTS_rds_keep += bank_data_n_0 bank_data_n_1 bank_data_n_2 bank_data_n_3 bank_data_n_4 bank_data_n_5
PORTS_rds_keep += bank_data_n_6 bank_data_n_7 select_load select_data_n
PORTS_rds_keep += cal_ok_set cal_ok_clear core_trim_n_0 core_trim_n_1 core_trim_n_2 core_trim_n_3
PORTS_rds_keep += ready_n code_n_0 code_n_1 code_n_2 droop_n over_n
PORTS_rds_keep += bank0_0 bank0_1 bank0_2 bank0_3 bank1_0 bank1_1 bank1_2 bank1_3 select awake
PORTS_rds_keep += trim_0 trim_1 trim_2 trim_3 core_trim_0 core_trim_1 core_trim_2 core_trim_3
PORTS_rds_keep += therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 code_0 code_1 code_2
PORTS_rds_keep += droop over ready bank0_gate_n bank1_gate_n select_gate_n cal_ok_gate_n
PORTS_rds_keep += bank_data_0 bank_data_1 bank_data_2 bank_data_3 bank_data_4 bank_data_5 bank_data_6
PORTS_rds_keep += bank_data_7 select_data bank_reset_n cal_ok_reset_n VDD VSS

.PHONY: logic-test logic-unit synth cosim retain-liberty

define need_tool
@command -v $(1) >/dev/null || { echo "$(1) not found" >&2; exit 1; }
endef

# Logic bench around the core model and the reset test of the synthesised logic (tests/logic/run.sh),
# with rds_keep on the kit's cell models and rds_retain on its behavioural model. run.sh counts a case
# whose deposit covers another number of bits than the netlists of rds_ctrl and rds_recover have flops
# and latches as a failure.
logic-test:
	$(call need_tool,iverilog)
	$(call need_tool,vvp)
	@mkdir -p $(BUILD)/logic
	SIGNOFF_DIR=$(BUILD)/logic sh tests/logic/run.sh > $(BUILD)/logic/run.log; status=$$?; \
	  cat $(BUILD)/logic/run.log; \
	  test $$status -eq 0 || { echo "tests/logic/run.sh exited with $$status" >&2; exit 1; }
	@! grep -q '^FAIL' $(BUILD)/logic/run.log
	@grep -Eq '^RESULT checks [1-9][0-9]* failures 0$$' $(BUILD)/logic/run.log
	@grep -qx 'failures = 0' $(BUILD)/logic/run.log
	@grep -qx 'unknowns = 0' $(BUILD)/logic/run.log

logic-unit:
	$(PYTHON) -m pytest -q tests/test_verilog_to_spice.py tests/test_retain_liberty.py tests/test_cosim_ports.py

# Liberty of an rds_retain bit at slow and fast and the structural rds_retain, for the flow's STA, from
# the block's own bench. The files in flow/ are committed, and their first line names the run.
RETAIN_RUN := $(BUILD)/retain_liberty
retain-liberty: $(BUILD)/xschem/rds_retain.spice
	$(call need_tool,signoff)
	signoff sim signoff/rds_retain.toml retain --corner slow,fast -j 2 --out $(RETAIN_RUN)
	$(PYTHON) scripts/retain_liberty.py --slow $(RETAIN_RUN)/spec/retain/slow/run.log \
	  --fast $(RETAIN_RUN)/spec/retain/fast/run.log --config signoff/rds_retain.toml --output flow \
	  --run "signoff sim signoff/rds_retain.toml retain --corner slow,fast at $$(git describe --always --dirty)"

# Synthesis
$(BUILD)/synth/%.v: rtl/%.sv scripts/synth.tcl scripts/unbuffer.v
	$(call need_tool,yosys)
	@mkdir -p $(@D)
	TMPDIR=/tmp TOP=$* LIBERTY=$(LIBERTY_TYP) OUTPUT=$@ \
	  yosys -q -l $(BUILD)/synth/$*.log -c scripts/synth.tcl

$(BUILD)/synth/%.spice: $(BUILD)/synth/%.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py --kit-spice $(STDCELL_SPICE) --top $* $< -o $@
	@grep -qx '.subckt $* $(PORTS_$*)' $@ || { echo "$@: ports differ from what spice/rds_logic.spice expects" >&2; rm -f $@; exit 1; }

.PRECIOUS: $(BUILD)/synth/%.v

synth: $(SYNTH_NETLISTS)
	@for block in $(LOGIC_BLOCKS); do \
	  TMPDIR=/tmp TOP=$$block NETLIST=$(BUILD)/synth/$$block.v SCRATCH=$(BUILD)/synth/$$block.count \
	    LIBERTY=$(LIBERTY_TYP) LEAKAGE_LIBERTY=$(LIBERTY_LEAKAGE) \
	    yosys -q -c scripts/cell_count.tcl || exit 1; \
	done

# d_cosim model of the logic of both domains, on the kit's models of the cells that rds_keep instantiates.
# rds_retain stays at transistor level beside it. ivlng hands the module's ports over in their order and
# vectors most significant bit first, so the wrapper's lists are compared with the compiled module.
$(BUILD)/cosim/rds_logic.vvp: rtl/rds_logic.sv $(LOGIC_RTL) spice/rds_logic_cosim.spice scripts/cosim_ports.py
	$(call need_tool,iverilog)
	@mkdir -p $(@D)
	@for file in $(STDCELL_VERILOG); do test -f $$file || { echo "$$file not found" >&2; exit 1; }; done
	iverilog -g2012 -Wall -s rds_logic -o $@.new rtl/rds_logic.sv $(LOGIC_RTL) \
	  $(addprefix -l ,$(STDCELL_VERILOG)) 2> $(BUILD)/cosim/compile.log; \
	  status=$$?; grep -v 'sg13g2_stdcell.v:[0-9]*: sorry: ifnone with an edge-sensitive path' \
	  $(BUILD)/cosim/compile.log | \
	  grep -v "sg13g2_stdcell.v:[0-9]*: warning: implicit definition of wire 'n1'" >&2; test $$status -eq 0
	$(PYTHON) scripts/cosim_ports.py --vvp $@.new --module rds_logic --wrapper spice/rds_logic_cosim.spice
	mv $@.new $@

cosim: $(BUILD)/cosim/rds_logic.vvp
