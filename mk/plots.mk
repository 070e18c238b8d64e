# ---------------------------------------------------------------------------
# plots.mk  Datasheet plots from the bench runs
# ---------------------------------------------------------------------------

PLOTS_DIR    ?= build/plots
PLOTS_JOBS   ?= 2
PLOTS_VENV   := build/plots-venv
PLOTS_READY  := $(PLOTS_VENV)/ready
PLOTS_PIP    := "matplotlib==3.11.2" "numpy==2.4.6"

.PHONY: plots plots-loop

# The PNG files are committed, so they are remade only on request. The
# benches run without mismatch samples, which keeps the whole target
# under ten minutes on two cores.
plots: $(PLOTS_READY) timer extract plot
	signoff sim $(CONFIG) accuracy settling --corner tt,slow,fast --samples 0 -j $(PLOTS_JOBS) --out $(PLOTS_DIR)/sink
	signoff sim $(CONFIG) stability --corner tt --samples 0 -j $(PLOTS_JOBS) --out $(PLOTS_DIR)/loop
	signoff sim $(CONFIG) model --corner tt --out $(PLOTS_DIR)/model
	$(PLOTS_VENV)/bin/python doc/plots.py --runs $(PLOTS_DIR) --doc doc

# The loop-gain plot alone, about a minute on two cores
plots-loop: $(PLOTS_READY) timer extract
	signoff sim $(CONFIG) stability --corner tt --samples 0 -j $(PLOTS_JOBS) --out $(PLOTS_DIR)/loop
	$(PLOTS_VENV)/bin/python doc/plots.py --runs $(PLOTS_DIR) --doc doc loop_gain

# ---------------------------------------------------------------------------
# Plotting environment
# ---------------------------------------------------------------------------
$(PLOTS_READY):
	rm -rf $(PLOTS_VENV)
	$(PYTHON) -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --quiet --disable-pip-version-check $(PLOTS_PIP)
	touch $@
