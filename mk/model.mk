# ============================================================================
# model.mk    Known-answer tests of the model bench
# ============================================================================

.PHONY: test-model
test-model:
	python3 tests/run_model.py
