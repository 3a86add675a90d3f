PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: netlist
netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -n -s -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# DRAWN CORE
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: core core-plot
core: build/layout/kea_hold_core.gds build/netlist/kea_hold_core.spice

build/layout/kea_hold_core.gds: layout/kea_hold_core.tcl layout/bootsw.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# LVS reads the core with the leaves that it instantiates
build/netlist/kea_hold_core.spice: spice/kea_hold_core.spice build/netlist/bootsw.spice build/netlist/bpsw.spice
	cat $^ > $@

core-plot: doc/kea_hold_core.png

doc/kea_hold_core.png: build/layout/kea_hold_core.gds layout/plot_core.py
	$(PYTHON_EXE) layout/plot_core.py $< $@

# JOINED EXTRACTION
# Magic's flat extraction of a drawn block with its parallel fingers joined into one device each,
# for the whole-circuit benches, which pay for every device at every time step.
build/joined/%.spice: build/layout/%.gds layout/extract_flat.tcl python/merge_fingers.py
	@rm -rf build/joined/$* && mkdir -p build/joined/$*
	CELL=$* GDS=$(abspath $<) OUT=$(abspath build/joined/$*) magic -dnull -noconsole \
	  -rcfile $(MAGICRC) $(abspath layout/extract_flat.tcl) </dev/null > build/joined/$*/magic.log 2>&1
	@test -s build/joined/$*/$*.flat.spice || { tail -n 20 build/joined/$*/magic.log; echo "magic wrote no flat netlist of $*"; exit 1; }
	python3 python/merge_fingers.py build/joined/$*/$*.flat.spice $@

# DRAWN HOLD STAGE
# Each block's script runs in a folder of its own, because a script clears the .mag and .gds files
# where it runs. The flip switches share the core's bootstrapped-switch procedures.
.PHONY: flipsw flipsw-plot ota ota-plot cmfb cmfb-plot
flipsw: build/layout/flipsw.gds build/netlist/flipsw.spice
ota: build/layout/ota.gds build/netlist/ota.spice build/joined/ota.spice
cmfb: build/layout/cmfb.gds build/netlist/cmfb.spice
flipsw-plot: doc/flipsw.png
ota-plot: doc/ota.png
cmfb-plot: doc/cmfb.png

build/layout/flipsw.gds: layout/bootsw.tcl
build/layout/cmfb.gds: | build/layout/kea_hold_core.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null
	@test -s build/layout/$*/$*.gds || { echo "magic wrote no $*.gds"; exit 1; }
	cp build/layout/$*/$*.gds $@

build/netlist/flipsw.spice: spice/flipsw.spice build/netlist/bootsw.spice build/netlist/shortsw.spice
	cat $^ > $@

doc/flipsw.png doc/ota.png doc/cmfb.png: doc/%.png: build/layout/%.gds layout/plot_core.py
	$(PYTHON_EXE) layout/plot_core.py $< $@

# CONTROLLER
# The stock OpenROAD flow of kea_hold_ctrl writes its netlist of kit cells for the whole-circuit
# benches. The logic benches run in Icarus and Verilator.
CTRL_FLOW := rtl/kea_hold_ctrl.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl \
  flow/tie_padding.tcl flow/write_cdl.tcl flow/write_netlist.py flow/run_flow.sh python/flow_figures.py

.PHONY: flow logic
flow: build/netlist/kea_hold_ctrl.spice

build/netlist/kea_hold_ctrl.spice: $(CTRL_FLOW)
	flow/run_flow.sh build/flow $@

logic:
	rtl/run_logic.sh build/logic

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# A FIN outside the first Nyquist zone would fold, so it is refused before anything is built.
FIN ?=
ifneq ($(filter typ,$(MAKECMDGOALS)),)
ifneq ($(FIN),)
FIN_SNAPPED := $(shell python3 python/input_bin.py '$(FIN)')
ifneq ($(.SHELLSTATUS),0)
$(error $(FIN_SNAPPED))
endif
endif
endif

.PHONY: typ test pytest signoff
typ: netlist core flipsw ota cmfb flow
	$(if $(FIN),@echo "FIN=$(FIN) snaps to the odd bin at $(FIN_SNAPPED) Hz")
	signoff sim signoff/kea_hold.toml tran --corner tt $(if $(FIN),--at fin=$(FIN_SNAPPED))

pytest:
	python3 -m pytest -q python/tests

# pending rows are printed whatever the verdict
# The configurations run side by side, each into its own log, printed whole once all have ended.
signoff: netlist core flipsw ota cmfb flow
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff_$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff_$$(basename $$config .toml).log; done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# The tests, the drawn cells and the flow are independent and run side by side before the sign-off.
# xschem writes the netlists one at a time.
test:
	$(MAKE) netlist
	$(MAKE) -j 3 --output-sync=target pytest core flipsw ota cmfb flow
	$(MAKE) signoff

# CORNER AND MISMATCH SWEEPS
# Outside signoff/, so CI does not run them. make corners runs the sign-off corners and every point
# of sweep/corners.toml: the rest of the supply and temperature box, the passives crossed with the
# transistors, and every passive corner at 1.62 V and 105 C. BENCHES picks some of its benches.
SWEEP_BENCHES := tran track step noise stress loop startup vth ota_cm long_track headroom
CORNER_LIST := tt ss_cold ss_hot ff_cold ff_hot \
  $(shell sed -n 's/^name = "\([a-z0-9_]*\)".*/\1/p' sweep/corners.toml | grep -v '^kea_hold')
empty :=
comma := ,
CORNERS := $(subst $(empty) $(empty),$(comma),$(strip $(CORNER_LIST)))
BENCHES ?= $(SWEEP_BENCHES)
ifneq ($(filter corners,$(MAKECMDGOALS)),)
ifneq ($(filter-out $(SWEEP_BENCHES),$(BENCHES)),)
$(error BENCHES holds $(filter-out $(SWEEP_BENCHES),$(BENCHES)), not among $(SWEEP_BENCHES))
endif
ifneq ($(filter-out $(addsuffix .%,$(BENCHES)),$(FIGURES)),)
$(error FIGURES holds $(filter-out $(addsuffix .%,$(BENCHES)),$(FIGURES)), not BENCH.FIGURE of a bench in BENCHES)
endif
ifeq ($(strip $(BENCHES)),)
$(error BENCHES is empty; give some of $(SWEEP_BENCHES))
endif
endif
JOBS ?= 8
ifneq ($(filter corners mc,$(MAKECMDGOALS)),)
ifeq ($(shell echo '$(JOBS)' | grep -qxE '[1-9][0-9]*' && echo ok),)
$(error JOBS=$(JOBS) is not a positive whole number of parallel runs)
endif
endif
COMMIT = $(shell git describe --always --dirty)
NOTE ?=
# bench figures that no row judges, printed at every point (step.residue_pct)
FIGURES ?=

.PHONY: corners mc
corners: netlist core flipsw ota cmfb flow
	@mkdir -p build; start=$$(date +%s); \
	signoff sim sweep/corners.toml $(BENCHES) --corner $(CORNERS) -j $(JOBS) --out build/corners \
	  > build/corners.log 2>&1; \
	python3 python/sweep_report.py corners --out build/corners --config sweep/corners.toml \
	  --corners $(CORNERS) --benches "$(BENCHES)" --command "make corners BENCHES=\"$(BENCHES)\"$(if $(FIGURES), FIGURES=\"$(FIGURES)\")" \
	  --commit $(COMMIT) --note "$(NOTE)" $(foreach figure,$(FIGURES),--figure $(figure)) \
	  --seconds $$(( $$(date +%s) - start )) > build/corners.rst && mv build/corners.rst doc/corners.rst

mc: netlist core flipsw ota cmfb flow
	@mkdir -p build; start=$$(date +%s); \
	signoff sim sweep/mismatch.toml tran step offset --corner tt -j $(JOBS) --out build/mismatch \
	  > build/mismatch.log 2>&1; \
	python3 python/sweep_report.py mismatch --out build/mismatch --config sweep/mismatch.toml \
	  --command "make mc" --commit $(COMMIT) --note "$(NOTE)" \
	  --seconds $$(( $$(date +%s) - start )) > build/mismatch.rst && mv build/mismatch.rst doc/mismatch.rst

# MODEL
# The model bench at tt, then the transistors at two more odd bins in the bench's own way (pieces
# at reltol 1e-6, without the controller) and the model over every odd bin from 0.55 to 4.92 MHz.
# signoff sim exits 1 on a missed row as well as on a failed run, so its status is only printed;
# the sweep fails on a missing parameter file or log.
MODEL_BENCH := build/model/bench/spec/model/tt

.PHONY: model
model: netlist core flipsw ota cmfb flow
	@mkdir -p build/model
	@signoff sim signoff/kea_hold.toml model --corner tt --out build/model/bench > build/model/bench.log 2>&1 || \
	  echo "signoff sim of the model bench reported a failed run or a missed row"
	@tail -n 3 build/model/bench.log
	python3 python/model_bench.py sweep --bench $(MODEL_BENCH) --transistor-fins 1.171875e6,2.421875e6 \
	  --out build/model/sfdr_sweep.csv --note "commit $(COMMIT), corner tt"

# DATASHEET
# The table comes from the record of one whole signoff run in doc/runs, the plots from a fresh run
# of tran, step and loop at tt (about 15 minutes, tran on one core). signoff sim also exits 1 on a
# missed row, so its status is only printed: the plots need every waveform and check it against
# the figures that the benches printed.
DATASHEET_SIM := signoff sim signoff/kea_hold.toml tran step loop --corner tt

.PHONY: datasheet
datasheet: netlist core flipsw ota cmfb flow
	@mkdir -p build
	@$(DATASHEET_SIM) -j 3 --out build/datasheet > build/datasheet.log 2>&1 || \
	  { tail -n 12 build/datasheet.log; echo "signoff sim reported a failed run or a missed row"; }
	python3 python/datasheet_plots.py --run build/datasheet --command "$(DATASHEET_SIM)" \
	  --commit $(COMMIT) --sweep doc/runs/sfdr_sweep.csv --out doc
	python3 python/datasheet.py --plot-command "$(DATASHEET_SIM)" --plot-commit $(COMMIT) \
	  --out doc/datasheet.md
