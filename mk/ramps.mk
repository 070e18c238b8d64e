# ---------------------------------------------------------------------------
# ramps.mk  Supplies bench with 1 ms VDD ramps, outside CI
# ---------------------------------------------------------------------------

RAMPS_DIR  := build/ramps
RAMPS_TMAX ?= 100n

# The deck is the supplies bench with RAMP set to 1 ms. Its largest time
# step is raised from 20 ns, because 2.1 ms of the whole sink at 20 ns
# steps take about an hour a corner.
.PHONY: ramps
ramps: timer extract
	mkdir -p $(RAMPS_DIR)
	sed -e 's/^\.param ramp=100u$$/.param ramp=1m/' \
	    -e 's/^tran 5n \$$&stop 0 20n$$/tran 5n $$\&stop 0 $(RAMPS_TMAX)/' benches/supplies.sp > $(RAMPS_DIR)/ramps.sp
	grep -q '^\.param ramp=1m$$' $(RAMPS_DIR)/ramps.sp
	grep -q '^tran 5n \$$&stop 0 $(RAMPS_TMAX)$$' $(RAMPS_DIR)/ramps.sp
	printf '%s\n' 'include = "$(CONFIG)"' '' '[[bench]]' 'name    = "ramps"' \
	    'deck    = "$(RAMPS_DIR)/ramps.sp"' 'post    = "python3 benches/post.py supplies"' 'minutes = 180' \
	    > $(RAMPS_DIR)/ramps.toml
	signoff sim $(RAMPS_DIR)/ramps.toml ramps --corner $(CORNER) --out $(RAMPS_DIR)/$(CORNER)
