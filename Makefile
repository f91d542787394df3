# ==============================================================================
# Makefile              Build, simulate and sign off CASVET
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

# KLayout's Python and the kit's PCells. The kit's PCell library writes its
# preprocessed modules under a fixed name in the temporary folder, so each run
# gets a folder of its own: the sign-off builds its planted faults side by side.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_RUN    := tmp=$$(mktemp -d) && trap 'rm -rf "$$tmp"' EXIT && \
                  TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON)

.PHONY: all deps test unit signoff pending layout wide-space extract layout-png adc trim chain assembly crossings lock clean

all: test

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

test: deps unit wide-space signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# The drawn core's configuration runs on three eighths of the cores beside the
# converter's on the rest, since each would leave most cores idle while its
# longest bench runs. The core's takes about 40 minutes and the converter's
# about an hour on this 8-core machine, so the configurations after the
# converter's take every core.
CORES      := $(shell nproc)
VTV_CORES  := $(shell echo $$(( $(CORES) * 3 / 8 > 0 ? $(CORES) * 3 / 8 : 1 )))
MAIN_CORES := $(shell echo $$(( $(CORES) - $(VTV_CORES) > 0 ? $(CORES) - $(VTV_CORES) : 1 )))
VTV_LANE   := $(filter %/vtv.toml,$(CONFIGS))
MAIN_LANE  := $(filter %/casvet.toml,$(CONFIGS))
LAST_LANE  := $(filter-out $(VTV_LANE) $(MAIN_LANE),$(CONFIGS))

define run_lane
for config in $(2); do \
    name=$$(basename $$config .toml); \
    echo "signoff run -j $(1) $$config"; \
    signoff run -j $(1) $$config > build/logs/$$name.log 2>&1; \
    echo $$? > build/logs/$$name.status; \
done
endef

signoff: extract
	@mkdir -p build/logs && rm -f build/logs/*.status
	@( $(call run_lane,$(VTV_CORES),$(VTV_LANE)) ) & \
	( $(call run_lane,$(MAIN_CORES),$(MAIN_LANE)); $(call run_lane,$(CORES),$(LAST_LANE)) ) & \
	wait
	@failed=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || failed=1; \
	done; exit $$failed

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

# The kit's rules on the space beside wide metal, with gaps inside one merged
# polygon judged too, which the kit's deck in the sign-off leaves out
wide-space: layout
	$(KLAYOUT_PYTHON) layout/wide_space.py build/gds/vtv_core.gds

# Magic's netlist has one device a finger, and the simulator's cost follows the
# device count, so the benches read it with parallel fingers merged.
extract: layout
	signoff extract layout/extract.toml vtv_core
	$(PYTHON) layout/merge_fingers.py build/extracted/vtv_core.spice build/extracted/vtv_core_merged.spice

layout-png: layout
	$(KLAYOUT_RUN) layout/plot_vtv_core.py

# ------------------------------------------------------------------------------
# Designer runs at one corner
# ------------------------------------------------------------------------------
adc: deps extract
	signoff sim signoff/casvet.toml adc_dc --corner $(CORNER)
	@cat build/signoff/casvet.sim.adc_dc/spec/adc_dc/$(CORNER)/ctrl_cosim.log

trim: extract
	signoff sim signoff/casvet.toml vtv_trim --corner $(CORNER)

chain: extract
	signoff sim signoff/casvet.toml vtv_chain --corner $(CORNER)

# The chain inside the assembly under the logic's phases, at any corner of its
# own configuration (tt, slow, fast and the crossings)
assembly: extract
	signoff sim signoff/crossings/vtv_assembly.toml vtv_assembly --corner $(CORNER)

# ------------------------------------------------------------------------------
# Crossing runs outside CI
# ------------------------------------------------------------------------------
# The block benches took 43 minutes with two simulations at a time; the chain
# in the assembly adds 15 cases, each of which took 7.5 to 11 minutes with four
# or five runs sharing an 8-core machine. Figures and logs go to
# build/crossings. BENCHES="frontend_settle bank_share" reruns some benches.
crossings: extract
	$(PYTHON) benches/crossings.py $(BENCHES)

clean:
	rm -rf build
