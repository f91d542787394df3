# ==============================================================================
# Makefile              Build, simulate and sign off CASVET
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: all deps test unit signoff pending adc trim chain crossings lock clean

all: test

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

test: deps unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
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
# Designer runs at one corner
# ------------------------------------------------------------------------------
adc: deps
	signoff sim signoff/casvet.toml adc_dc --corner $(CORNER)
	@cat build/signoff/casvet.sim.adc_dc/spec/adc_dc/$(CORNER)/ctrl_cosim.log

trim:
	signoff sim signoff/casvet.toml vtv_trim --corner $(CORNER)

chain:
	signoff sim signoff/casvet.toml vtv_chain --corner $(CORNER)

# ------------------------------------------------------------------------------
# Crossing runs outside CI
# ------------------------------------------------------------------------------
# About an hour with two simulations at a time. Figures and logs go to
# build/crossings. BENCHES="frontend_settle bank_share" reruns some benches.
crossings:
	$(PYTHON) benches/crossings.py $(BENCHES)

clean:
	rm -rf build
