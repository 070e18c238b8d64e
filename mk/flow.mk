# ---------------------------------------------------------------------------
# flow.mk  The fault timer through the stock OpenROAD flow on sky130hd
# ---------------------------------------------------------------------------

FLOW_DIR := build/flow

.PHONY: flow
# The script starts the flow from scratch each time, prints the figures that
# the flow bench of signoff/cindr.toml judges, and keeps every log in
# $(FLOW_DIR).
flow: rtl/cindr_timer.sv flow/config.mk flow/cindr_timer.sdc
	bash flow/run_flow.sh $(FLOW_DIR)
