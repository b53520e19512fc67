# Records on the real-number model, outside CI: calibration over mismatch draws and the droop map

MODEL_PARAMETERS := $(BUILD)/signoff/rds.sim.model/spec/model/tt/command.log
MODEL_DRAWS ?= 1000
MODEL_SIGMA_MV ?= 3.52

.PHONY: model-tt model-records model-calibration model-map

model-tt: all
	$(call need_tool,signoff)
	signoff sim signoff/rds.toml model --corner tt

model-records: model-tt
	$(MAKE) model-calibration model-map

# sigma is the threshold sigma of the 100-draw run of make mismatch
model-calibration:
	$(call need_tool,iverilog)
	@mkdir -p $(BUILD)/model
	$(PYTHON) model/records.py calibration --parameters $(MODEL_PARAMETERS) --draws $(MODEL_DRAWS) \
	  --sigma-mv $(MODEL_SIGMA_MV) --work $(BUILD)/model > $(BUILD)/model/calibration.log
	@cat $(BUILD)/model/calibration.log

model-map:
	$(call need_tool,iverilog)
	@mkdir -p $(BUILD)/model
	$(PYTHON) model/records.py map --parameters $(MODEL_PARAMETERS) --work $(BUILD)/model \
	  > $(BUILD)/model/droop_map.log
	@cat $(BUILD)/model/droop_map.log
