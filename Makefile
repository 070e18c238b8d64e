# ---------------------------------------------------------------------------
# Makefile  CINDR build, benches, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG   := signoff/cindr.toml
CORNER   ?= tt
BENCHES  := function fault accuracy compliance stability settling unpowered quiescent supplies powerup dips recovery standby trickle detect pulldown
PYTHON   ?= python3

include mk/timer.mk
include mk/logic.mk
include mk/model.mk
include mk/flow.mk
include mk/plots.mk
include mk/ramps.mk

.PHONY: all test signoff montecarlo crossed clean layout extract plot $(BENCHES)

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
$(BENCHES): timer extract
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# 300 fixed-seed mismatch samples of the accuracy bench at one corner
montecarlo: timer extract
	signoff sim $(CONFIG) accuracy --corner $(CORNER) --samples 300

# Each block's shortest bench, and the settling bench, at the corners that
# the locked set does not cross, outside CI
CROSSED := slow_5v5,fast_2v7,slow_rc_low,fast_rc_high
crossed: timer extract
	-signoff sim benches/crossed.toml pulldown detect stability function --corner $(CROSSED) --out build/crossed/sink
	-signoff sim benches/crossed.toml settling --corner $(CROSSED) --out build/crossed/settling
	signoff sim benches/crossed_array.toml array --corner $(CROSSED) --out build/crossed/array

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
