# ---------------------------------------------------------------------------
# logic.mk  Icarus benches of the fault timer and model
# ---------------------------------------------------------------------------

LOGIC_DIR := build/logic

.PHONY: logic
logic:
	SIGNOFF_DIR=$(LOGIC_DIR) bash benches/logic/run_logic.sh
