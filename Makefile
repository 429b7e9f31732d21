# ----------------------------------------------------------------------------
# Makefile   netlists, tests, sign-off and sweeps
# ----------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

CELLS         = cgm_bias tia trim_dac ctrl
XSCHEMRC      = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG        = signoff/rumapdfront.toml
SWEEPS        = benches/sweeps.toml
CONFIGS       = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS      = $(CELLS:%=build/cells/%.spice)
SWEEP_CORNERS = tt ss_hot

.PHONY: all netlists channel test signoff check sweeps rq_sweep overload cf_sweep clean

all: netlists channel

# ---- netlists from the schematics ---------------------------------------------------
netlists: $(NETLISTS)

define netlist_rule
build/cells/$(1).spice: cells/$(1)/$(1).sch cells/$(1)/$(1).sym
	@mkdir -p build/cells $$(HOME)/.xschem
	cd cells/$(1) && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(CURDIR)/build/cells -N $(1).spice $(1).sch
	@grep -q '^\.subckt $(1) ' $$@ || { echo "no subcircuit in $$@"; rm -f $$@; exit 1; }
endef
$(foreach cell,$(CELLS),$(eval $(call netlist_rule,$(cell))))

# ---- the whole channel at tt ----------------------------------------------------------
channel: netlists
	signoff sim $(CONFIG) channel --corner tt

# ---- tests and sign-off ---------------------------------------------------------------------
test: netlists
	tclsh tests/all.tcl

signoff: netlists
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# ---- sweeps outside CI ----------------------------------------------------------------------
sweeps: rq_sweep overload cf_sweep

rq_sweep overload cf_sweep: netlists
	@mkdir -p doc/runs
	@for corner in $(SWEEP_CORNERS); do \
	    record=doc/runs/$@_$$corner.txt; \
	    signoff sim $(SWEEPS) $@ --corner $$corner > $$record || exit 1; \
	    grep -E '^[a-z_0-9]+ += ' build/signoff/rumapdfront-sweeps.sim.$@/spec/$@/$$corner/run.log >> $$record || exit 1; \
	    cat $$record; \
	done

clean:
	rm -rf build spec
