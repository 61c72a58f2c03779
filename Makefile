# ============================================================================
# Makefile    Build, test and sign-off of guava-front
# ============================================================================

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: all test test-measures test-rc-record signoff devices crossings rc-record clean
all: netlists seq-cosim

include mk/xschem.mk
include mk/seq.mk
include mk/seq-test.mk
include mk/test-wake.mk
include mk/layout.mk
include mk/model.mk
include mk/plots.mk

# ---------------------------------------------------------------- tests
test-measures:
	python3 tests/run_measures.py
	python3 tests/run_loop_break.py

test-rc-record:
	python3 tests/run_rc_record.py

# The sign-off tool is the verdict. SIGNOFF OPEN exits 0 only while every
# failing item stands on signoff/pending.
signoff: all layout
	signoff run signoff/lna_core.toml
	signoff run signoff/guava_front.toml

test: all test-measures test-wake test-model test-wiring test-rc-record signoff

# ---------------------------------------------------------------- device prints
# Device currents and saturation margins of the ac headroom table, read by
# device name, so only from the schematic
devices: all
	signoff sim signoff/guava_front.toml ac --schematic --corner typ --at probe_devices=1

# ---------------------------------------------------------------- crossings
# Each block's shortest bench at the crossings of the specification's ranges,
# two runs at a time, recorded in doc/crossings.md. Not part of the test.
crossings: all layout
	python3 crossings/crossings.py

# ---------------------------------------------------------------- resistance record
# ac, noise, nc and stab at the five corners and nc over mismatch at typ, on
# the core extracted with resistance and with capacitance only, two runs at a
# time, recorded in doc/rc-extracted.md. Not part of the test.
rc-record: all layout
	python3 rc-record/rc_record.py

clean:
	rm -rf build
