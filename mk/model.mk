# Records on the real-number model, outside CI: calibration and fine trips over mismatch draws, the droop
# map and the map of the recovery hold

MODEL_PARAMETERS := $(BUILD)/signoff/rds.sim.model/spec/model/tt/command.log
MODEL_DRAWS ?= 1000
MODEL_SIGMA_MV ?= 3.52
MODEL_NOISE_MV ?= 0.297
MODEL_JOBS ?= $(shell nproc)

.PHONY: model-tt model-records model-calibration model-calibration-noise model-map model-fine model-recover-map

model-tt: all
	$(call need_tool,signoff)
	signoff sim signoff/rds.toml model --corner tt

model-records: model-tt
	$(MAKE) model-calibration model-calibration-noise model-map model-fine model-recover-map

# sigma is the threshold sigma of the 100-draw run of make mismatch
model-calibration:
	$(call need_tool,iverilog)
	@mkdir -p $(BUILD)/model
	$(PYTHON) model/records.py calibration --parameters $(MODEL_PARAMETERS) --draws $(MODEL_DRAWS) \
	  --sigma-mv $(MODEL_SIGMA_MV) --jobs $(MODEL_JOBS) --work $(BUILD)/model > $(BUILD)/model/calibration.log
	@cat $(BUILD)/model/calibration.log

# The same draws with threshold noise on every decision, by default the largest .noise estimate (fast)
model-calibration-noise:
	$(call need_tool,iverilog)
	@mkdir -p $(BUILD)/model/noise
	$(PYTHON) model/records.py calibration --parameters $(MODEL_PARAMETERS) --draws $(MODEL_DRAWS) \
	  --sigma-mv $(MODEL_SIGMA_MV) --noise-mv $(MODEL_NOISE_MV) --jobs $(MODEL_JOBS) --work $(BUILD)/model/noise \
	  > $(BUILD)/model/calibration_noise.log
	@cat $(BUILD)/model/calibration_noise.log

model-map:
	$(call need_tool,iverilog)
	@mkdir -p $(BUILD)/model
	$(PYTHON) model/records.py map --parameters $(MODEL_PARAMETERS) --work $(BUILD)/model \
	  > $(BUILD)/model/droop_map.log
	@cat $(BUILD)/model/droop_map.log

# The same draws as model-calibration, then the trips of sense 00, 01 and 10 through the RTL
model-fine:
	$(call need_tool,iverilog)
	@mkdir -p $(BUILD)/model
	$(PYTHON) model/records.py fine --parameters $(MODEL_PARAMETERS) --draws $(MODEL_DRAWS) \
	  --sigma-mv $(MODEL_SIGMA_MV) --jobs $(MODEL_JOBS) --work $(BUILD)/model > $(BUILD)/model/fine.log
	@cat $(BUILD)/model/fine.log

model-recover-map:
	$(call need_tool,iverilog)
	@mkdir -p $(BUILD)/model
	$(PYTHON) model/records.py recover --parameters $(MODEL_PARAMETERS) --jobs $(MODEL_JOBS) \
	  --work $(BUILD)/model > $(BUILD)/model/recover_map.log
	@cat $(BUILD)/model/recover_map.log
