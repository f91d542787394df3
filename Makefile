# ==============================================================================
# Makefile              Build, simulate and sign off CASVET
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

# KLayout's Python and the kit's PCells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_RUN    := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON)

.PHONY: all deps test unit signoff pending layout layout-png adc trim chain lock clean

all: test

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

test: deps unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
layout:
	$(KLAYOUT_RUN) layout/vtv_core.py

layout-png: layout
	$(KLAYOUT_RUN) layout/plot_vtv_core.py

# ------------------------------------------------------------------------------
# Designer runs at one corner
# ------------------------------------------------------------------------------
adc: deps
	signoff sim signoff/casvet.toml adc_dc --corner $(CORNER)
	@cat build/signoff/casvet.sim.adc_dc/spec/adc_dc/$(CORNER)/ctrl_cosim.log

trim:
	signoff sim signoff/casvet.toml vtv_trim --corner $(CORNER)

chain:
	signoff sim signoff/casvet.toml vtv_chain --corner $(CORNER)

clean:
	rm -rf build
