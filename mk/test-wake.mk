# ============================================================================
# test-wake.mk    Known-answer tests of the wake measurement
# ============================================================================

.PHONY: test-wake
test-wake:
	python3 tests/run_wake.py
