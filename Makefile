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

signoff: all
	signoff run signoff/rds.toml

pending:
	@echo "Open items (signoff/pending)"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

unit:
	$(PYTHON) -m pytest -q tests

test: all
	$(MAKE) logic-test
	$(MAKE) signoff
	$(MAKE) pending
	$(MAKE) unit

clean:
	rm -rf $(BUILD)
