# ---------------------------------------------------------------------------
# model.mk  Model parameters at the three corners
# ---------------------------------------------------------------------------

MODEL_DIR := build/model

.PHONY: model-params
model-params: timer extract
	signoff sim $(CONFIG) model --corner tt,slow,fast -j 3 --out $(MODEL_DIR)
	@for corner in tt slow fast; do cat $(MODEL_DIR)/spec/model/$$corner/cindr_model_params.svh; done
