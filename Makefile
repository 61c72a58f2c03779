# ============================================================================
# Makefile    Build, test and sign-off of guava-front
# ============================================================================

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: all test test-measures signoff clean
all: netlists seq-cosim

include mk/xschem.mk
include mk/seq.mk
include mk/test-wake.mk
include mk/layout.mk

# ---------------------------------------------------------------- tests
test-measures:
	python3 tests/run_measures.py
	python3 tests/run_loop_break.py

# The sign-off tool is the verdict. SIGNOFF OPEN exits 0 only while every
# failing item stands on signoff/pending.
signoff: all layout
	signoff run signoff/lna_core.toml
	signoff run signoff/guava_front.toml

test: all test-measures test-wake signoff

clean:
	rm -rf build
