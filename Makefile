# ----------------------------------------------------------------------------
# Makefile   netlists, tests, sign-off and sweeps
# ----------------------------------------------------------------------------
PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
export PDK = ihp-sg13g2

CELLS          = cgm_bias tia trim_dac
BLOCKS         = tia_pair
XSCHEMRC       = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG         = signoff/rumapdfront.toml
SWEEPS         = benches/sweeps.toml
CONFIGS        = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS       = $(CELLS:%=build/cells/%.spice) $(BLOCKS:%=build/cells/%.spice) build/cells/ctrl.spice \
                 build/cells/rumapdfront.spice
CROSSINGS      = benches/crossings.toml
SWEEP_CORNERS  = tt ss_hot ss_cold
PLOT_CORNERS   = tt ss_hot ss_cold ff_cold ff_hot
CROSS_CORNERS  = ss_cold_low ff_hot_low ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
CROSS_BENCHES  = startup headroom ac step loop wake supply pd_hold overload trim \
                 ac_low step_low range_change
CORNER_RECORDS = corners_extracted corners_schematic
RECORDS        = pulse_train dynamic_range
RECORD_CORNERS = tt ss_cold
LOGS           = build/logs

MAGICRC        = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# PLOT_RUNS holds the signoff sim folders of every target outside CI.
PLOT_RUNS     ?= build/plots

.PHONY: all netlists layout channel test signoff check release sweeps rq_sweep cf_sweep linear \
        crossings plots corner_plots wake_slow_vbtn clean

all: netlists channel

# A failed step removes what it has half written.
.DELETE_ON_ERROR:

# ---- tools of each goal ----------------------------------------------------
# The tools are looked up when make reads this file, so a missing one stops
# make before anything is built or simulated, also under -j.
need_netlists       = xschem tclsh yosys openroad klayout
need_layout         = magic klayout tclsh yosys openroad
need_ctrl_layout    = tclsh yosys openroad klayout
need_channel        = $(need_netlists) $(need_layout) signoff ngspice
need_all            = $(need_channel)
need_model          = $(need_channel) iverilog
need_test           = $(need_netlists) ngspice iverilog
need_signoff        = $(need_model) klayout patch rsync
need_release        = $(need_model) klayout
need_check          = $(need_signoff)
need_sweeps         = $(need_channel)
need_crossings      = $(need_channel)
need_plots          = $(need_channel) gnuplot klayout
need_corner_plots   = $(need_channel) gnuplot
need_pulse_train    = $(need_model) gnuplot
need_dynamic_range  = $(need_model) gnuplot
need_wake_slow_vbtn = $(need_netlists) signoff ngspice patch rsync

# Every record has the needs of the target that collects it.
$(foreach corner,$(SWEEP_CORNERS),$(eval need_rq_sweep_$(corner) = $$(need_sweeps)))
$(foreach corner,$(SWEEP_CORNERS),$(eval need_cf_sweep_$(corner) = $$(need_sweeps)))
$(foreach corner,$(PLOT_CORNERS),$(eval need_linear_$(corner) = $$(need_sweeps)))
$(foreach corner,$(CROSS_CORNERS),$(eval need_crossings_$(corner) = $$(need_crossings)))
$(foreach record,$(CORNER_RECORDS),$(eval need_$(record) = $$(need_channel)))
$(foreach record,$(RECORDS),$(foreach corner,$(RECORD_CORNERS),$(eval need_$(record)_$(corner) = $$(need_model))))

source_gnuplot = the Debian package gnuplot-nox (apt-get install -y gnuplot-nox)
source_patch   = the Debian package patch (apt-get install -y patch)
source_rsync   = the Debian package rsync (apt-get install -y rsync)
source_tclsh   = the Debian package tcl (apt-get install -y tcl tcllib)

GOALS   := $(or $(MAKECMDGOALS),all)
NEEDED  := $(sort $(foreach goal,$(GOALS),$(need_$(goal))))
MISSING := $(strip $(foreach tool,$(NEEDED),$(if $(shell command -v $(tool)),,$(tool))))

$(foreach tool,$(MISSING),$(info missing tool: $(tool), from $(or $(source_$(tool)),the machine's image)))
$(if $(MISSING),$(error make $(GOALS) needs $(MISSING)))
$(if $(NEEDED),$(if $(wildcard $(PDK_ROOT)/ihp-sg13g2),,$(error missing kit: $(PDK_ROOT)/ihp-sg13g2)))
$(if $(filter yosys,$(NEEDED)),$(if $(wildcard $(FLOW_HOME)/Makefile),,$(error missing flow: $(FLOW_HOME)/Makefile)))

# ---- logged steps ----------------------------------------------------------
# logged(step, what it writes, log, command)
# A tool's output goes to its log alone. The step prints one line, and on a
# failure the tail of the log.
define logged
	@mkdir -p $(dir $(3))
	@( $(4) ) < /dev/null > $(3) 2>&1 || { tail -n 25 $(3); echo "$(1) failed, log $(3)"; exit 1; }
	@printf '%-8s %s (log %s)\n' '$(1)' '$(2)' '$(3)'
endef

# ---- netlists from the schematics ------------------------------------------
netlists: $(NETLISTS)

define netlist_rule
build/cells/$(1).spice: cells/$(1)/$(1).sch cells/$(1)/$(1).sym
	@mkdir -p build/cells $$(HOME)/.xschem
	$$(call logged,netlist,$$@,$$(LOGS)/xschem_$(1).log,cd cells/$(1) && xschem -n -s -q -x --rcfile $$(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $$(CURDIR)/build/cells -N $(1).spice $(1).sch)
	@grep -q '^\.subckt $(1) ' $$@ || { echo "no subcircuit in $$@"; rm -f $$@; exit 1; }
endef
$(foreach cell,$(CELLS),$(eval $(call netlist_rule,$(cell))))

# ---- the control logic, routed from its RTL --------------------------------
# The stock flow places and routes ctrl on its own Metal1 grid. Its routed
# netlist, written by write_cdl with the kit's CDL, is the one that the
# benches simulate, and its GDS is the block that the macro places.
ROUTE_DIR     = build/route
ROUTE_RESULTS = $(ROUTE_DIR)/results/ihp-sg13g2/ctrl/base
ROUTED_CDL    = $(ROUTE_RESULTS)/6_final.cdl
CTRL_SOURCES  = rtl/ctrl.sv flow/config.mk flow/constraint.sdc flow/pdn.tcl flow/pins.tcl flow/run.tcl

.PHONY: ctrl_layout
ctrl_layout: build/gds/ctrl.gds

$(ROUTED_CDL): $(CTRL_SOURCES)
	@rm -rf $(ROUTE_DIR)
	$(call logged,route,$(ROUTE_RESULTS),$(LOGS)/route_ctrl.log,tclsh flow/run.tcl $(ROUTE_DIR) finish $(abspath $@) \
	    && for file in 6_final.v 6_final.gds 6_final.cdl; do \
	        test -s $(ROUTE_RESULTS)/$$file || { echo "the flow wrote no $(ROUTE_RESULTS)/$$file"; exit 1; }; done)

# The instances of ctrl in the macro and in the benches that hold it alone
# list its ports in the order of the routed CDL.
CTRL_USERS = spice/rumapdfront.spice benches/ref_restart.sp

build/cells/ctrl.spice: $(ROUTED_CDL) $(CTRL_USERS) tcl/routed.tcl
	@mkdir -p build/cells
	$(call logged,netlist,$@,$(LOGS)/routed_ctrl.log,tclsh tcl/routed.tcl $< $(CTRL_USERS) $@)

build/gds/ctrl.gds: $(ROUTED_CDL)
	@mkdir -p build/gds
	@cp $(ROUTE_RESULTS)/6_final.gds $@
	@echo "layout   $@"

# The drawn pair's schematic: both tia and the pair, no estimated wiring
build/cells/tia_pair.spice: build/cells/tia.spice spice/tia_pair.spice
	@cat $^ > $@
	@echo "netlist  $@"

# The macro's LVS reference: the blocks and both macro levels, without the
# estimated wire loads (xw*) that the benches add.
MACRO_CELLS = build/cells/cgm_bias.spice build/cells/ctrl.spice build/cells/tia_pair.spice \
              build/cells/trim_dac.spice
build/cells/rumapdfront.spice: $(MACRO_CELLS) spice/rumapdfront.spice
	@{ echo '* rumapdfront.spice   generated by make from the blocks and spice/rumapdfront.spice'; \
	   cat $(MACRO_CELLS); sed -e '/^xw/d' -e '/estimated wiring/d' spice/rumapdfront.spice; } > $@
	@echo "netlist  $@"

# ---- drawn blocks ----------------------------------------------------------
# Magic writes the GDS, and for the pair and the generator KLayout's Python
# module then adds the resistor layers, both into one log. The script is
# sourced from stdin because Magic exits 0 after a script given on its
# command line has failed, and a GDS written before the failure would pass
# for a good one.
DRAWN        = tia_pair trim_dac cgm_bias rumapdfront
MAGIC_SOURCE = if {[catch {source layout/$(1).tcl} message]} {puts stderr "error: $$message"; exit 1}

layout: $(DRAWN:%=build/gds/%.gds)

# Magic runs one at a time, also under -j.
.NOTPARALLEL: layout

build/gds/trim_dac.gds: layout/draw.tcl
build/gds/cgm_bias.gds: layout/draw.tcl build/layout/cgm_bias/pnp.gds

# The macro places the four blocks as drawn and writes its LEF beside the GDS.
build/gds/rumapdfront.gds: layout/draw.tcl build/gds/tia_pair.gds build/gds/trim_dac.gds \
    build/gds/cgm_bias.gds build/gds/ctrl.gds

# The generator's pnpMPA is the kit's KLayout PCell, which Magic places.
build/layout/cgm_bias/pnp.gds: layout/pnp.py
	@mkdir -p $(dir $@)
	@rm -f $@
	$(call logged,pcell,$@,$(LOGS)/klayout_pnp.log,KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	    klayout -zz -r layout/pnp.py -rd out=$@ && { test -s $@ || { echo "layout/pnp.py wrote no $@"; exit 1; }; })

define layout_rule
build/gds/$(1).gds: layout/$(1).tcl
	@rm -f $$@
	$$(call logged,layout,$$@,$$(LOGS)/magic_$(1).log,echo '$$(call MAGIC_SOURCE,$(1))' | magic -dnull -noconsole -rcfile $$(MAGICRC) \
	    && { test -s $$@ || { echo "layout/$(1).tcl wrote no $$@"; exit 1; }; })
endef
$(foreach block,$(DRAWN),$(eval $(call layout_rule,$(block))))

# ---- the whole channel at tt -----------------------------------------------
channel: netlists layout
	signoff sim $(CONFIG) channel --corner tt

# ---- the real-number model, fitted at tt -----------------------------------
.PHONY: model
model: netlists layout
	signoff sim $(CONFIG) model --corner tt

# ---- tests and sign-off ----------------------------------------------------
test: netlists
	tclsh tests/all.tcl

# With eight simulations side by side on eight cores, a trim run took about
# 50 s of CPU time against 33 s with three, so the sign-off runs four at a
# time.
SIGNOFF_JOBS ?= 4

signoff: netlists layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run -j $(SIGNOFF_JOBS) $$config"; \
	    signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# ---- release ---------------------------------------------------------------
# The views that a chip integrates. The model's parameters are fitted at each
# corner on the extracted pair, and the macro is extracted once more here.
RELEASE         = build/release
RELEASE_RUNS    = build/release_runs
RELEASE_CORNERS = tt ss_hot ss_cold ff_cold ff_hot

release: netlists layout
	@rm -rf $(RELEASE) $(RELEASE_RUNS)
	@mkdir -p $(RELEASE)/model $(RELEASE_RUNS)
	@cp build/gds/rumapdfront.gds build/lef/rumapdfront.lef views/rumapdfront.v $(RELEASE)/
	@cp build/cells/rumapdfront.spice $(RELEASE)/rumapdfront.spice
	@echo "release  $(RELEASE)/rumapdfront.gds, .lef, .v (stub) and .spice (netlist)"
	$(call logged,extract,$(RELEASE)/rumapdfront_extracted.spice,$(LOGS)/release_extract.log, \
	    signoff extract signoff/rumapdfront_top.toml rumapdfront --out $(RELEASE_RUNS)/extract \
	        --to $(RELEASE_RUNS)/extracted \
	    && cp $(RELEASE_RUNS)/extracted/rumapdfront.spice $(RELEASE)/rumapdfront_extracted.spice)
	@cp model/rumapdfront.sv rtl/ctrl.sv $(RELEASE)/model/
	@for corner in $(RELEASE_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --out $(RELEASE_RUNS)/model_$$corner \
	        > $(LOGS)/release_model_$$corner.log 2>&1 \
	        || { tail -n 25 $(LOGS)/release_model_$$corner.log; echo "model fit failed at $$corner"; exit 1; }; \
	    { echo "# generated by make release: model parameters fitted at $$corner"; \
	      cat $(RELEASE_RUNS)/model_$$corner/spec/model/$$corner/model/parameters.f; } \
	        > $(RELEASE)/model/rumapdfront_$$corner.f; \
	    echo "model    $(RELEASE)/model/rumapdfront_$$corner.f (log $(LOGS)/release_model_$$corner.log)"; \
	done
	@cp doc/datasheet.rst $(RELEASE)/
	@mkdir -p $(RELEASE)/plots && cp doc/plots/*.png $(RELEASE)/plots/
	@echo "release  $(RELEASE)/datasheet.rst and its plots"

# ---- records outside CI ----------------------------------------------------
# Each record is a target of its own, named as its file in doc/runs/. A run
# that fails marks its record and stops make. make -j2 runs two at a time.
DECK_FIGURES    = grep -hE '^[a-z_0-9]+ += |^code '
COMMAND_FIGURES = cat

# record_rule(bench, corner, netlist source, log, figures)
define record_rule
.PHONY: $(1)_$(2)
$(1)_$(2): netlists layout
	@mkdir -p $$(PLOT_RUNS) doc/runs
	@echo "generated by make $(1) on $$$$(date -u +%F): signoff sim $$(SWEEPS) $(1) --corner $(2), $(3)" > doc/runs/$(1)_$(2).txt
	@signoff sim $$(SWEEPS) $(1) --corner $(2) --out $$(PLOT_RUNS)/$(1)_$(2) >> doc/runs/$(1)_$(2).txt 2>&1 \
	    || { echo "signoff sim failed" >> doc/runs/$(1)_$(2).txt; tail -n 25 doc/runs/$(1)_$(2).txt; exit 1; }
	@$$($(5)) $$(PLOT_RUNS)/$(1)_$(2)/spec/$(1)/$(2)/$(4) >> doc/runs/$(1)_$(2).txt \
	    || { echo "no figures in $$(PLOT_RUNS)/$(1)_$(2)/spec/$(1)/$(2)/$(4)"; exit 1; }
	@echo "record   doc/runs/$(1)_$(2).txt (runs $$(PLOT_RUNS)/$(1)_$(2))"
endef

# ---- sweeps ----------------------------------------------------------------
sweeps: rq_sweep cf_sweep linear

rq_sweep: $(SWEEP_CORNERS:%=rq_sweep_%)
cf_sweep: $(SWEEP_CORNERS:%=cf_sweep_%)
linear:   $(PLOT_CORNERS:%=linear_%)

$(foreach corner,$(SWEEP_CORNERS),$(eval $(call record_rule,rq_sweep,$(corner),extracted pair,run.log,DECK_FIGURES)))
$(foreach corner,$(SWEEP_CORNERS),$(eval $(call record_rule,cf_sweep,$(corner),extracted pair,run.log,DECK_FIGURES)))
$(foreach corner,$(PLOT_CORNERS),$(eval $(call record_rule,linear,$(corner),extracted pair,run.log,DECK_FIGURES)))

# ---- crossings of the ranges -----------------------------------------------
# A crossing records the first line of each bench, its figures, whether its
# rows are met or not. A bench that prints no figures stops make.
crossings: $(CROSS_CORNERS:%=crossings_%)

define crossing_rule
.PHONY: crossings_$(1)
crossings_$(1): netlists layout
	@mkdir -p $$(PLOT_RUNS) doc/runs
	@echo "generated by make crossings on $$$$(date -u +%F): signoff sim $$(CROSSINGS) BENCH --corner $(1), extracted pair" > doc/runs/crossings_$(1).txt
	@for bench in $$(CROSS_BENCHES); do \
	    signoff sim $$(CROSSINGS) $$$$bench --corner $(1) --out $$(PLOT_RUNS)/crossings_$(1) \
	        > $$(PLOT_RUNS)/crossings_$(1).log 2>&1; \
	    grep -m 1 "^$$$$bench $(1): " $$(PLOT_RUNS)/crossings_$(1).log >> doc/runs/crossings_$(1).txt \
	        || { tail -n 25 $$(PLOT_RUNS)/crossings_$(1).log; echo "$$$$bench failed at $(1), log $$(PLOT_RUNS)/crossings_$(1).log"; exit 1; }; \
	done
	@echo "record   doc/runs/crossings_$(1).txt (runs $$(PLOT_RUNS)/crossings_$(1))"
endef
$(foreach corner,$(CROSS_CORNERS),$(eval $(call crossing_rule,$(corner))))

# ---- plots -----------------------------------------------------------------
SCHEMATIC       = benches/schematic.toml
CORNER_BENCHES  = ac step loop supply noise
NOISE_CORNERS   = tt,ss_hot
comma          := ,
space          := $(subst x, ,x)
PLOT_CORNER_SET = $(subst $(space),$(comma),$(PLOT_CORNERS))

plots: netlists layout
	@mkdir -p $(PLOT_RUNS) doc/plots
	$(call logged,sim,$(PLOT_RUNS)/curves,$(PLOT_RUNS)/curves.log,signoff sim $(CONFIG) ac step wake -j 2 \
	    --corner $(PLOT_CORNER_SET) --out $(PLOT_RUNS)/curves)
	$(call logged,sim,$(PLOT_RUNS)/noise,$(PLOT_RUNS)/noise.log,signoff sim $(CONFIG) noise -j 2 \
	    --corner $(NOISE_CORNERS) --out $(PLOT_RUNS)/noise)
	$(call logged,plot,doc/plots/transimpedance.png,$(LOGS)/plot_transimpedance.log,tclsh tcl/plot.tcl ac \
	    $(PLOT_RUNS)/curves doc/plots/transimpedance.png)
	$(call logged,plot,doc/plots/step.png,$(LOGS)/plot_step.log,tclsh tcl/plot.tcl step \
	    $(PLOT_RUNS)/curves doc/plots/step.png)
	$(call logged,plot,doc/plots/wake.png,$(LOGS)/plot_wake.log,tclsh tcl/plot.tcl wake \
	    $(PLOT_RUNS)/curves doc/plots/wake.png)
	$(call logged,plot,doc/plots/noise.png,$(LOGS)/plot_noise.log,tclsh tcl/plot.tcl noise \
	    $(PLOT_RUNS)/noise doc/plots/noise.png)
	@rm -f doc/plots/tia_pair.png
	$(call logged,plot,doc/plots/tia_pair.png,$(LOGS)/klayout_plot.log,klayout -zz -r layout/plot.py \
	    -rd gds=build/gds/tia_pair.gds -rd out=doc/plots/tia_pair.png \
	    && { test -s doc/plots/tia_pair.png || { echo "layout/plot.py wrote no doc/plots/tia_pair.png"; exit 1; }; })
	@rm -f doc/plots/rumapdfront.png
	$(call logged,plot,doc/plots/rumapdfront.png,$(LOGS)/klayout_plot_macro.log,klayout -zz -r layout/plot.py \
	    -rd gds=build/gds/rumapdfront.gds -rd out=doc/plots/rumapdfront.png -rd size=560x1320 \
	    && { test -s doc/plots/rumapdfront.png || { echo "layout/plot.py wrote no doc/plots/rumapdfront.png"; exit 1; }; })

# ---- figures against corner ------------------------------------------------
# One record with the extracted pair and one with the schematic pair
config_corners_extracted = $(CONFIG)
config_corners_schematic = $(SCHEMATIC)
source_corners_extracted = extracted pair
source_corners_schematic = schematic pair

.PHONY: $(CORNER_RECORDS)
$(CORNER_RECORDS): netlists layout
	@mkdir -p $(PLOT_RUNS) doc/runs
	$(call logged,sim,$(PLOT_RUNS)/$@,$(PLOT_RUNS)/$@.log,signoff sim $(config_$@) $(CORNER_BENCHES) -j 2 \
	    --corner $(PLOT_CORNER_SET) --out $(PLOT_RUNS)/$@)
	@{ echo "generated by make corner_plots on $$(date -u +%F): signoff sim $(config_$@) $(CORNER_BENCHES) --corner $(PLOT_CORNER_SET), $(source_$@)"; \
	    tclsh tcl/plot.tcl record $(PLOT_RUNS)/$@/spec/values.csv; } > $(PLOT_RUNS)/$@.txt
	@cp $(PLOT_RUNS)/$@.txt doc/runs/$@.txt
	@echo "record   doc/runs/$@.txt (runs $(PLOT_RUNS)/$@)"

corner_plots: $(CORNER_RECORDS)
	@mkdir -p doc/plots
	$(call logged,plot,doc/plots/corners.png,$(LOGS)/plot_corners.log,tclsh tcl/plot.tcl corners \
	    signoff/rumapdfront.limits.toml doc/plots/corners.png $(CORNER_RECORDS:%=doc/runs/%.txt))

# ---- long records of the model ---------------------------------------------
# Each corner fits the model, runs the record on it and a few of its pulses
# on the transistors. A miss against a bound is a figure of the record.

.PHONY: $(RECORDS)

$(foreach record,$(RECORDS),$(foreach corner,$(RECORD_CORNERS),$(eval \
    $(call record_rule,$(record),$(corner),model and extracted pair,command.log,COMMAND_FIGURES))))

$(RECORDS): %: $(addprefix %_,$(RECORD_CORNERS))
	@mkdir -p doc/plots
	$(call logged,plot,doc/plots/$@.png,$(LOGS)/plot_$@.log,tclsh tcl/plot.tcl $@ doc/plots/$@.png \
	    $(RECORD_CORNERS:%=$(PLOT_RUNS)/$@_%))

# ---- planted fault: a slow branch on vbtn ----------------------------------
# The wake row must miss on a copy of the project with the patch applied.
# The copy takes the netlists built here, and runs the schematic pair.
FAULT_RUNS = build/faults

wake_slow_vbtn: netlists
	@rm -rf $(FAULT_RUNS)/$@
	@mkdir -p $(FAULT_RUNS)/$@/build doc/runs
	@rsync -a --exclude /build --exclude /spec --exclude /.git ./ $(FAULT_RUNS)/$@/
	@rsync -a build/cells $(FAULT_RUNS)/$@/build/
	@patch -s -p1 -d $(FAULT_RUNS)/$@ < tests/faults/slow_vbtn.patch
	@{ echo "generated by make $@ on $$(date -u +%F): signoff sim $(CONFIG) wake --corner tt --schematic, schematic pair,"; \
	    echo "in a copy of the project ($(FAULT_RUNS)/$@) with tests/faults/slow_vbtn.patch applied,"; \
	    echo "which adds 3 Mohm in series with 1 nF from vbtn to vss. The row wakeup must miss."; } > doc/runs/$@_tt.txt
	@cd $(FAULT_RUNS)/$@ && signoff sim $(CONFIG) wake --corner tt --schematic --out build/sim \
	    >> $(CURDIR)/doc/runs/$@_tt.txt 2>&1 || true
	@$(DECK_FIGURES) $(FAULT_RUNS)/$@/build/sim/spec/wake/tt/run.log >> doc/runs/$@_tt.txt \
	    || { tail -n 25 doc/runs/$@_tt.txt; echo "no figures in $(FAULT_RUNS)/$@/build/sim/spec/wake/tt/run.log"; exit 1; }
	@grep -q '^row wakeup, missed' doc/runs/$@_tt.txt \
	    || { tail -n 25 doc/runs/$@_tt.txt; echo "the row wakeup did not miss with the slow branch on vbtn"; exit 1; }
	@echo "record   doc/runs/$@_tt.txt (runs $(FAULT_RUNS)/$@/build/sim)"

clean:
	rm -rf build spec
