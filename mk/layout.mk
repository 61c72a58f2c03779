# ============================================================================
# layout.mk    GDS and picture of the drawn lna_core
# ============================================================================

LAYOUT_BUILD  := build/layout
LAYOUT_GDS    := $(LAYOUT_BUILD)/lna_core.gds
LAYOUT_PNG    := doc/lna_core_layout.png
MAGIC_RC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png test-wiring

layout: $(LAYOUT_GDS)

# Magic goes on after a Tcl error in a script given on its command line and
# still exits 0, so the log is searched as well.
$(LAYOUT_GDS): layout/lna_core.tcl layout/extblock.py $(NETLIST_DIR)/lna_core.spice
	@mkdir -p $(LAYOUT_BUILD)
	@rm -f $@ $(LAYOUT_BUILD)/lna_core.magic.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lna_core.tcl \
	    $(NETLIST_DIR)/lna_core.spice $(LAYOUT_BUILD)/lna_core.magic.gds \
	    </dev/null >$(LAYOUT_BUILD)/lna_core.log 2>&1 || { cat $(LAYOUT_BUILD)/lna_core.log >&2; exit 1; }
	@if grep -E '^Error|must be at least|lna_core: .*(meets|no |differ|need)' $(LAYOUT_BUILD)/lna_core.log >&2 \
	    || [ ! -s $(LAYOUT_BUILD)/lna_core.magic.gds ]; then \
	    echo 'layout: magic did not draw lna_core' >&2; exit 1; fi
	$(LAYOUT_PYTHON) layout/extblock.py $(LAYOUT_BUILD)/lna_core.magic.gds $@

# The picture is committed; this target rebuilds it from the GDS.
layout-png: $(LAYOUT_GDS)
	klayout -zz -r layout/plot_layout.py -rd gds=$(LAYOUT_GDS) -rd png=$(LAYOUT_PNG) -rd width=900

# Known-answer tests of the wiring check's readers, solver and density reading.
# The check itself is the wiring bench of signoff/lna_core.toml.
test-wiring:
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(LAYOUT_PYTHON) tests/run_wiring.py
