CONFIG := signoff/lakelight.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all setup build test signoff pytest demo plots gmid layout clean

all: build

setup:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest matplotlib

build: setup gmid layout

layout:
	$(KLAYOUT_PYTHON) layout/lakelight_core.py build/layout/lakelight_core.gds

gmid:
	$(PYTHON) design/gmid.py --out build/gmid

test: build signoff pytest
	@echo "signoff/pending:"
	@cat signoff/pending

signoff:
	signoff run -j 4 $(CONFIG)

pytest:
	$(PYTHON) -m pytest -q tests

demo: setup
	signoff sim $(CONFIG) ratio --corner tt

plots: setup
	signoff sim $(CONFIG) ratio --corner tt
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) design/plots.py plots

clean:
	rm -rf build
