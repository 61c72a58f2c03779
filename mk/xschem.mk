# ============================================================================
# xschem.mk    SPICE netlists of the xschem cells
# ============================================================================

XSCHEM_MK      := $(lastword $(MAKEFILE_LIST))
XSCHEM_RC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_BUILD   := build/xschem
NETLIST_DIR    := build/netlist

XSCHEM_SCH     := $(wildcard cells/*/*.sch)
XSCHEM_SOURCES := $(XSCHEM_SCH) $(wildcard cells/*/*.sym)
NETLISTS       := $(patsubst %.sch,$(NETLIST_DIR)/%.spice,$(notdir $(XSCHEM_SCH)))

# port order of each cell
PORTS_lna_core := VDD VSS RF_IN RF_OUT EN SETTLE VB1 VBA VBD VBF VBP
PORTS_lna_bias := VDD VSS EN VB1 VBA VBD VBF VBP

vpath %.sch $(sort $(dir $(XSCHEM_SCH)))

.PHONY: netlists
netlists: $(NETLISTS)

# ----------------------------------------------------------------------------
# Lone nets
# ----------------------------------------------------------------------------

# A label dropped beside its wire end, or a mistyped label, leaves one pin on
# a net with a wire, and xschem does not report that net as open. Every net
# of a subcircuit that is not a port must therefore reach two device pins.
define XSCHEM_LONE_NETS
function flush(    field, count_fields, i, last) {
    if (card == "") return
    count_fields = split(card, field, " ")
    if (tolower(field[1]) == ".subckt") {
        split("", pins); split("", ports); name = field[2]
        for (i = 3; i <= count_fields; i++) ports[field[i]] = 1
    } else if (tolower(field[1]) == ".ends") {
        for (net in pins) if (pins[net] == 1 && !(net in ports)) print name ": " net
    } else if (field[1] !~ /^\./) {
        last = 0
        for (i = 2; i <= count_fields; i++) if (field[i] !~ /=/) last = i
        for (i = 2; i < last; i++) pins[field[i]]++
    }
    card = ""
}
/^\*/ { next }
/^\+/ { card = card " " substr($$0, 2); next }
{ flush(); card = $$0 }
END { flush() }
endef
export XSCHEM_LONE_NETS

# ----------------------------------------------------------------------------
# Netlist and checks
# ----------------------------------------------------------------------------

# xschem writes ~/.xschem on every start and stops when HOME cannot be
# written, so it runs with a home inside build/. The kit's xschemrc reads
# env(PWD) and is abandoned half-way without it while xschem still exits 0,
# so PWD is set here and the log is searched as well as the exit status.
$(NETLIST_DIR)/%.spice: %.sch $(XSCHEM_SOURCES) $(XSCHEM_MK)
	@rm -f $@ $(XSCHEM_BUILD)/$*.log
	@mkdir -p $(NETLIST_DIR) $(XSCHEM_BUILD)/home
	@if [ -z '$(PORTS_$*)' ]; then echo 'netlists: no PORTS_$* in $(XSCHEM_MK)' >&2; exit 1; fi
	HOME=$(abspath $(XSCHEM_BUILD)/home) PWD=$(CURDIR) PDK=ihp-sg13g2 \
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells \
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) -l $(XSCHEM_BUILD)/$*.log \
	    -o $(NETLIST_DIR) --tcl "set top_is_subckt 1" $< </dev/null \
	    || { cat $(XSCHEM_BUILD)/$*.log >&2; rm -f $@; exit 1; }
	@if grep -iE 'error|warning|not found' $(XSCHEM_BUILD)/$*.log >&2; then \
	    echo 'netlists: xschem reported problems in $<' >&2; rm -f $@; exit 1; fi
	@if grep -iE 'missing|unconnected|error' $@ >&2; then \
	    echo 'netlists: $@ is incomplete' >&2; rm -f $@; exit 1; fi
	@lone=$$(awk "$$XSCHEM_LONE_NETS" $@); if [ -n "$$lone" ]; then \
	    echo "netlists: nets with one connection in $@:" $$lone >&2; rm -f $@; exit 1; fi
	@ports=$$(grep -i -m1 '^\.subckt $* ' $@ | cut -d' ' -f3-); \
	if [ -z "$$ports" ]; then \
	    echo 'netlists: $@ holds no .subckt $*' >&2; rm -f $@; exit 1; fi; \
	if [ "$$(echo $$ports)" != '$(strip $(PORTS_$*))' ]; then \
	    echo 'netlists: ports of $* are' $$ports >&2; \
	    echo 'netlists: expected         $(strip $(PORTS_$*))' >&2; rm -f $@; exit 1; fi
