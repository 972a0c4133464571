CONFIG := signoff/lakelight.toml
CORE_CONFIG := signoff/lakelight_core.toml
CROSSINGS := ss_cold_rc_typical,ff_hot_low_supply,ss_rc_low,ff_rc_high
PYTHON ?= python3
JOBS ?= $(shell nproc)
# With one bench a core, the sixth offset sample waited for a ratio run and ended 8 minutes after
# the rest, so the converter's configuration starts half as many benches again as there are cores.
MODEL_JOBS ?= $(shell echo $$(( $(JOBS) * 3 / 2 )))
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all setup build test signoff pytest demo plots gmid layout extract crossings clean

all: build

setup:
	@$(PYTHON) -c "import numpy, pytest, matplotlib, klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest matplotlib klayout

build: setup gmid layout extract

layout:
	$(KLAYOUT_PYTHON) layout/lakelight_core.py build/layout/lakelight_core.gds

# Magic's extraction of the core with each finger's devices merged, which the converter's benches simulate
extract: layout
	signoff extract $(CORE_CONFIG) lakelight_core
	$(PYTHON) layout/merge_fingers.py build/extracted/lakelight_core.spice build/extracted/lakelight_core_merged.spice

gmid:
	$(PYTHON) design/gmid.py --out build/gmid

test: build signoff pytest
	@echo "signoff/pending:"
	@cat signoff/pending

signoff:
	signoff run -j $(JOBS) $(CORE_CONFIG)
	signoff run -j $(MODEL_JOBS) $(CONFIG)

pytest:
	$(PYTHON) -m pytest -q tests

demo: setup extract
	$(PYTHON) -m lakelight.demo

plots: setup extract
	$(PYTHON) -m lakelight.demo
	signoff sim $(CONFIG) loop --corner tt
	signoff sim $(CONFIG) startup --corner tt
	signoff sim $(CONFIG) linearity --corner tt,ss,ff -j 3
	$(PYTHON) design/plots.py plots
	$(PYTHON) design/layout_plot.py --gds build/layout/lakelight_core.gds --out plots/lakelight_core_layout.png

# once, outside CI: each block's shortest bench at the crossings, then the whole-circuit cases
# every step runs, and the target fails at the end if any of them failed
crossings: setup extract
	@mkdir -p build/crossings; rm -f build/crossings/failed
	signoff sim design/crossings.toml startup rearm loop comparator phases fire_timing --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/blocks > build/crossings/blocks.log 2>&1 || echo blocks >> build/crossings/failed
	signoff sim design/crossings_core.toml core --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/core > build/crossings/core.log 2>&1 || echo core >> build/crossings/failed
	signoff sim design/crossings.toml ratio_late --corner ff -j 2 --out build/crossings/late > build/crossings/late.log 2>&1 || echo late >> build/crossings/failed
	signoff sim design/crossings.toml brownout --corner ss -j 1 --out build/crossings/brownout > build/crossings/brownout.log 2>&1 || echo brownout >> build/crossings/failed
	signoff sim design/crossings.toml burst --corner tt -j 1 --out build/crossings/burst > build/crossings/burst.log 2>&1 || echo burst >> build/crossings/failed
	signoff sim design/crossings.toml ratio --corner tt --samples 3 -j $(JOBS) --out build/crossings/mismatch > build/crossings/mismatch.log 2>&1 || echo mismatch >> build/crossings/failed
	@cat build/crossings/*.log
	@if [ -s build/crossings/failed ]; then echo "crossing runs with a failed row or run: $$(cat build/crossings/failed)"; exit 1; fi

clean:
	rm -rf build
