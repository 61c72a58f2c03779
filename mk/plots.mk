# ============================================================================
# plots.mk    Datasheet curves and the two-tone linearity record
# ============================================================================

PLOTS_VENV   := build/plots/venv
PLOTS_PYTHON := $(PLOTS_VENV)/bin/python3
PLOTS_STAMP  := $(PLOTS_VENV)/matplotlib.stamp

.PHONY: plots plots-draw linearity test-linearity

# The image has no matplotlib, so it comes from the registry into a virtual
# environment under build/, which keeps numpy from the system Python.
$(PLOTS_STAMP):
	python3 -m venv --system-site-packages $(PLOTS_VENV)
	$(PLOTS_PYTHON) -m pip install --quiet matplotlib
	$(PLOTS_PYTHON) -c 'import matplotlib' && touch $@

# ---------------------------------------------------------------- curves
plots: all layout $(PLOTS_STAMP)
	$(PLOTS_PYTHON) tools/plots.py run draw

plots-draw: $(PLOTS_STAMP)
	$(PLOTS_PYTHON) tools/plots.py draw

# ---------------------------------------------------------------- linearity
# Two-tone transistor runs at the five corners, two at a time, outside the test
linearity: all layout
	python3 tools/linearity.py

test-linearity:
	python3 tests/run_linearity.py

test: test-linearity
