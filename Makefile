CONFIG := signoff/lakelight.toml
CORE_CONFIG := signoff/lakelight_core.toml
MACRO_CONFIG := signoff/lakelight_macro.toml
BLOCKS := lakelight_core lakelight_bias lakelight_comparator lakelight_phases
BLOCK_CONFIGS := $(CORE_CONFIG) signoff/lakelight_bias.toml signoff/lakelight_comparator.toml signoff/lakelight_phases.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CROSSINGS := ss_cold_rc_typical,ff_hot_low_supply,ss_rc_low,ff_rc_high
PYTHON ?= python3
JOBS ?= $(shell nproc)
# The benches' ngspice runs share one slot a core (lakelight/decks.py), so the converter's configuration
# can start twice as many benches as there are cores. signoff shares the jobs among the planted faults,
# and the ratio fault needs three to run its corners side by side.
MODEL_JOBS ?= $(shell echo $$(( $(JOBS) * 2 )))
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all setup build test antenna signoff pytest demo plots gmid layout extract lef coupling compare crossings dual-match clean

all: build

setup:
	@$(PYTHON) -c "import numpy, pytest, matplotlib, klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest matplotlib klayout

build: setup gmid layout extract lef

layout:
	for block in $(BLOCKS); do $(KLAYOUT_PYTHON) layout/$$block.py build/layout/$$block.gds || exit 1; done
	$(KLAYOUT_PYTHON) layout/lakelight.py build/layout/lakelight.gds

# Magic's extraction of every drawn block and of the macro, each with its fingers merged for the converter's benches
extract: layout
	signoff extract $(CORE_CONFIG) lakelight_core
	for block in bias comparator phases; do signoff extract signoff/lakelight_$$block.toml lakelight_$$block || exit 1; done
	signoff extract $(MACRO_CONFIG) lakelight
	for cell in $(BLOCKS) lakelight; do $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/extracted/$${cell}_merged.spice || exit 1; done

# the macro's abstract, written by Magic from the GDS
lef: layout
	@mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lakelight_lef.tcl > build/lef/lakelight_lef.log 2>&1 || { cat build/lef/lakelight_lef.log; exit 1; }
	@test -s build/lef/lakelight.lef || { cat build/lef/lakelight_lef.log; exit 1; }

# Magic's antenna check of the drawn macro, which signoff's DRC leaves out
# Magic prints no total, so the lines of its debug output that report a violation are counted. A log with an
# error (a GDS read while the layout is rewritten) or without the check's closing line or the marker count fails.
# Magic's stdin is closed because a script error would otherwise leave it waiting at its prompt.
antenna: layout
	@command -v magic > /dev/null || { echo "antenna: magic not found"; exit 1; }
	@test -s build/layout/lakelight.gds || { echo "antenna: build/layout/lakelight.gds missing"; exit 1; }
	@rm -rf build/antenna; mkdir -p build/antenna
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lakelight_antenna.tcl < /dev/null > build/antenna/lakelight_antenna.log 2>&1 || { cat build/antenna/lakelight_antenna.log; exit 1; }
	@log=build/antenna/lakelight_antenna.log; \
	markers=$$(sed -n 's/^antenna markers: \([0-9][0-9]*\)$$/\1/p' $$log); \
	if grep -q '^Error' $$log || ! grep -q '^antennacheck finished' $$log || [ -z "$$markers" ]; then cat $$log; echo "antenna: Magic reported an error or did not finish"; exit 1; fi; \
	count=$$(grep -c '^Antenna violation detected' $$log); \
	grep -A3 '^Antenna violation detected' $$log; \
	echo "antenna violations: $$count"; \
	if [ $$count -eq 0 ] && [ $$markers -ne 0 ]; then echo "antenna: $$markers markers but no violation line"; exit 1; fi; \
	[ $$count -eq 0 ]

# top-level coupling of the switching lines into IN and OUT, from the macro's extraction less the blocks' own
coupling: extract
	$(PYTHON) design/coupling.py build/extracted

gmid:
	$(PYTHON) design/gmid.py --out build/gmid

# pytest and the pending list run whatever signoff's verdict, and the verdict lines of every configuration
# with each item that failed come last, so that the end of CI's output names what failed
test: build antenna
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pytest || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	echo "signoff's verdicts, and the items that failed:"; \
	grep -hE '^(SIGNOFF|FAIL|ERROR) |^ +fail ' build/logs/signoff_*.log; \
	exit $$status

# every configuration runs, and the target fails at the end if any of them failed
# The drawn blocks' configurations run one after another beside the converter's, which takes the longest,
# and their logs are printed after it.
signoff:
	@mkdir -p build/logs; rm -f build/logs/signoff_*.log build/logs/signoff_failed; \
	( for config in $(BLOCK_CONFIGS) $(MACRO_CONFIG); do \
	    signoff run -j $(JOBS) $$config > build/logs/signoff_$$(basename $$config .toml).log 2>&1 \
	      || echo $$config >> build/logs/signoff_failed; \
	  done ) & blocks=$$!; \
	status=0; \
	{ signoff run -j $(MODEL_JOBS) $(CONFIG) 2>&1 || echo $(CONFIG) >> build/logs/signoff_failed; } \
	  | tee build/logs/signoff_$$(basename $(CONFIG) .toml).log; \
	wait $$blocks; \
	for config in $(BLOCK_CONFIGS) $(MACRO_CONFIG); do cat build/logs/signoff_$$(basename $$config .toml).log; done; \
	if [ -s build/logs/signoff_failed ]; then echo "failed: $$(cat build/logs/signoff_failed)"; status=1; fi; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

demo: setup extract
	$(PYTHON) -m lakelight.demo

plots: setup extract
	$(PYTHON) -m lakelight.demo
	signoff sim $(CONFIG) loop --corner ff
	signoff sim $(CONFIG) startup --corner tt
	signoff sim $(CONFIG) dual --corner tt
	signoff sim $(CONFIG) linearity --corner tt,ss,ff -j 3
	$(PYTHON) design/plots.py plots
	$(PYTHON) design/layout_plot.py --gds build/layout/lakelight_core.gds --out plots/lakelight_core_layout.png
	$(PYTHON) design/layout_plot.py --gds build/layout/lakelight.gds --out plots/lakelight_layout.png

# once, outside CI: the extracted macro's 8 uA to 1 uA ratio error against the core-only converter's
compare: setup extract
	@rm -rf build/compare
	signoff sim design/core_only.toml ratio --corner tt,ss,ff -j 3 --out build/compare/core_only > build/compare.log 2>&1 || { cat build/compare.log; exit 1; }
	signoff sim $(CONFIG) ratio --corner tt,ss,ff -j 3 --out build/compare/macro >> build/compare.log 2>&1 || { cat build/compare.log; exit 1; }
	$(PYTHON) design/compare_ratio.py build/compare/core_only build/compare/macro

# once, outside CI: each block's shortest bench at the crossings, then the whole-circuit cases
# every step runs, and the target fails at the end if any of them failed
crossings: setup extract
	@mkdir -p build/crossings; rm -f build/crossings/failed
	signoff sim design/crossings.toml startup rearm loop comparator phases fire_timing swap --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/blocks > build/crossings/blocks.log 2>&1 || echo blocks >> build/crossings/failed
	signoff sim design/crossings_core.toml core --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/core > build/crossings/core.log 2>&1 || echo core >> build/crossings/failed
	signoff sim design/crossings.toml ratio_late --corner ff -j 2 --out build/crossings/late > build/crossings/late.log 2>&1 || echo late >> build/crossings/failed
	signoff sim design/crossings.toml brownout --corner ss -j 1 --out build/crossings/brownout > build/crossings/brownout.log 2>&1 || echo brownout >> build/crossings/failed
	signoff sim design/crossings.toml burst --corner tt -j 1 --out build/crossings/burst > build/crossings/burst.log 2>&1 || echo burst >> build/crossings/failed
	signoff sim design/crossings.toml ratio --corner tt --samples 3 -j $(JOBS) --out build/crossings/mismatch > build/crossings/mismatch.log 2>&1 || echo mismatch >> build/crossings/failed
	@cat build/crossings/*.log
	@if [ -s build/crossings/failed ]; then echo "crossing runs with a failed row or run: $$(cat build/crossings/failed)"; exit 1; fi

# once, outside CI: channel_match and swap_match over six mismatch samples of the dual converter
dual-match: setup extract
	@rm -rf build/dual_match
	signoff sim design/dual_match.toml dual_match --corner tt --samples 6 -j $(JOBS) --out build/dual_match

clean:
	rm -rf build
