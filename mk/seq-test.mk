# ============================================================================
# seq-test.mk    Sequencer benches, flow and their known-answer tests
# ============================================================================

.PHONY: test-seq seq-bench seq-flow

test-seq:
	python3 tests/run_seq.py
	python3 tests/run_flow.py

# The rows' own runs, outside the test, in build/
seq-bench:
	python3 rtl/tb/seq.py

seq-flow:
	flow/run.sh

test: test-seq
