# ---------------------------------------------------------------------------
# Makefile  CINDR build, benches, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG   := signoff/cindr.toml
CORNER   ?= tt
BENCHES  := function fault accuracy compliance stability settling unpowered quiescent supplies recovery pulldown
PYTHON   ?= python3

include mk/timer.mk

.PHONY: all test signoff montecarlo clean layout extract plot $(BENCHES)

all: timer layout extract

# ---------------------------------------------------------------------------
# Drawn array
# ---------------------------------------------------------------------------
# The layout script needs the klayout module, which the EDA Python carries.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
ARRAY_GDS      := build/layout/cindr_array.gds
ARRAY_NETLIST  := build/extracted/cindr_array.spice
ARRAY_REDUCED  := build/extracted/cindr_array_reduced.spice

layout: $(ARRAY_GDS)
extract: $(ARRAY_REDUCED)

$(ARRAY_GDS): layout/cindr_array.py
	$(KLAYOUT_PYTHON) layout/cindr_array.py $@

$(ARRAY_NETLIST): $(ARRAY_GDS) spice/cindr_array.spice
	signoff extract signoff/cindr_array.toml cindr_array

$(ARRAY_REDUCED): $(ARRAY_NETLIST) layout/reduce_array.py
	$(PYTHON) layout/reduce_array.py $< $@

# The PNG is committed, so it is remade only on request.
plot: $(ARRAY_GDS)
	$(KLAYOUT_PYTHON) layout/plot_array.py $(ARRAY_GDS) doc/cindr_array.png

# ---------------------------------------------------------------------------
# One bench at one corner
# ---------------------------------------------------------------------------
$(BENCHES): timer
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# 300 fixed-seed mismatch samples of the accuracy bench at one corner
montecarlo: timer
	signoff sim $(CONFIG) accuracy --corner $(CORNER) --samples 300

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: timer
	signoff run $(CONFIG)

clean:
	rm -rf build
