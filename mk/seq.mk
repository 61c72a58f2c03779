# ============================================================================
# seq.mk    Icarus image of guava_seq for the d_cosim benches
# ============================================================================

SEQ_WAKE_CYCLES   ?= 10
SEQ_SETTLE_CYCLES ?= 6

SEQ_BUILD  := build/seq
SEQ_IMAGE  := $(SEQ_BUILD)/guava_seq.vvp
SEQ_PARAMS := -P guava_seq.WAKE_CYCLES=$(SEQ_WAKE_CYCLES) -P guava_seq.SETTLE_CYCLES=$(SEQ_SETTLE_CYCLES)

.PHONY: seq-cosim seq-params
seq-cosim: $(SEQ_IMAGE)

# The stamp is rewritten only when the counts change, so a new count on the
# command line rebuilds the image and an unchanged one does not.
$(SEQ_BUILD)/params: seq-params
	@mkdir -p $(SEQ_BUILD)
	@echo '$(SEQ_PARAMS)' | cmp -s - $@ || echo '$(SEQ_PARAMS)' > $@

$(SEQ_IMAGE): rtl/guava_seq.sv $(SEQ_BUILD)/params
	iverilog -g2012 -Wall -s guava_seq $(SEQ_PARAMS) -o $@ rtl/guava_seq.sv
