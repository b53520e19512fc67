# Rebound droop sensor macro
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/$(PDK)
export PDK_ROOT PDK

BUILD := build
PYTHON ?= python3

.PHONY: all netlists test signoff macro pending unit clean
all: netlists synth cosim

include mk/*.mk

# whole macro at the typical corner
macro: all
	signoff sim signoff/rds.toml macro --corner tt

# The drawn blocks' configurations run beside the macro's, and their logs print after the macro's. All
# three must pass. The macro's runs take every core, since the blocks' few minutes would leave cores
# idle for the rest of the run.
CORES := $(shell nproc)
CORE_JOBS ?= 2
RETAIN_JOBS ?= 1
MACRO_JOBS ?= $(CORES)

signoff: all
	@mkdir -p $(BUILD)
	@signoff run signoff/rds_core.toml -j $(CORE_JOBS) > $(BUILD)/signoff_rds_core.log 2>&1 & core=$$!; \
	  signoff run signoff/rds_retain.toml -j $(RETAIN_JOBS) > $(BUILD)/signoff_rds_retain.log 2>&1 & retain=$$!; \
	  signoff run signoff/rds.toml -j $(MACRO_JOBS); macro=$$?; \
	  wait $$core; core_status=$$?; wait $$retain; retain_status=$$?; \
	  echo "== signoff/rds_core.toml"; cat $(BUILD)/signoff_rds_core.log; \
	  echo "== signoff/rds_retain.toml"; cat $(BUILD)/signoff_rds_retain.log; \
	  echo "signoff/rds_core.toml exited with $$core_status, signoff/rds_retain.toml with $$retain_status, signoff/rds.toml with $$macro"; \
	  test $$macro -eq 0 && test $$core_status -eq 0 && test $$retain_status -eq 0

pending:
	@echo "Open items (signoff/pending)"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || echo "none"

unit:
	$(PYTHON) -m pytest -q tests

# The unit tests and the antenna rules gate the run. The open items print whatever the sign-off
# gives, and its exit status is the target's
test: all
	$(MAKE) unit
	$(MAKE) antenna
	@$(MAKE) signoff; status=$$?; $(MAKE) pending; exit $$status

clean:
	rm -rf $(BUILD)
