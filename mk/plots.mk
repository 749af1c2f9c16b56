# Datasheet plots

PLOTS_PYTHON ?= $(if $(wildcard /opt/eda/bin/python3),/opt/eda/bin/python3,python3)
PLOTS_VENV := build/venv
MATPLOTLIB_VERSION := 3.10.8
NUMPY_VERSION := 2.4.6
PLOTS_TRANSFER ?= build/signoff/spotvolt.sim.transfer/spec/transfer/tt
PLOTS_MODEL ?= build/signoff/spotvolt.sim.model/spec/model/ff

.PHONY: plots test-plots

# Keep matplotlib's cache out of HOME
plots $(PLOTS_VENV)/plots.ready: export MPLCONFIGDIR := $(abspath build/mplconfig)

plots: $(PLOTS_VENV)/plots.ready
	$(PLOTS_VENV)/bin/python scripts/plots.py \
	    --transfer $(PLOTS_TRANSFER) --model $(PLOTS_MODEL) --layout build/layout --out doc/plots

# Keep the system's packages visible, because the layouts need KLayout's own module
$(PLOTS_VENV)/plots.ready: mk/plots.mk
	rm -rf $(PLOTS_VENV)
	$(PLOTS_PYTHON) -m venv --system-site-packages $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/python -c 'import numpy' 2>/dev/null || \
	    $(PLOTS_VENV)/bin/python -m pip install --no-cache-dir numpy==$(NUMPY_VERSION)
	$(PLOTS_VENV)/bin/python -m pip install --no-cache-dir matplotlib==$(MATPLOTLIB_VERSION)
	$(PLOTS_VENV)/bin/python -c 'import klayout.db, matplotlib'
	touch $@

test-plots:
	python3 tests/test_plots.py
