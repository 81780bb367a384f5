# System model: its carrier runs against a 2 ps step ceiling at tt and both extremes, outside CI

MODEL_CORNERS         ?= tt ss_cold ff_hot
MODEL_CONVERGENCE_OUT ?= build/model_convergence

.PHONY: model-convergence

# one corner at a time; the model exits non-zero when a step moves by more than 3%, and every
# corner runs before the target fails
model-convergence: layout
	@failed=""; for corner in $(MODEL_CORNERS); do \
	    signoff sim mk/model_convergence.toml model_convergence --corner $$corner --samples 0 -j 1 \
	        --out $(MODEL_CONVERGENCE_OUT)/$$corner || failed="$$failed $$corner"; done; \
	if [ -n "$$failed" ]; then echo "model-convergence: outside 3% or failed at$$failed"; exit 1; fi
