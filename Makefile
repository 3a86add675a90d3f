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

build/layout/kea_hold_core.gds: layout/kea_hold_core.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# LVS reads the core with the leaves that it instantiates
build/netlist/kea_hold_core.spice: spice/kea_hold_core.spice build/netlist/bootsw.spice build/netlist/bpsw.spice
	cat $^ > $@

core-plot: doc/kea_hold_core.png

doc/kea_hold_core.png: build/layout/kea_hold_core.gds layout/plot_core.py
	$(PYTHON_EXE) layout/plot_core.py $< $@

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FIN ?=

.PHONY: typ test pytest signoff
typ: netlist
	signoff sim signoff/kea_hold.toml tran --corner tt $(if $(FIN),--at fin=$(FIN))

pytest:
	python3 -m pytest -q python/tests

# pending rows are printed whatever the verdict
signoff: netlist core
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

# CORNER AND MISMATCH SWEEPS
# Outside signoff/, so CI does not run them. Each takes the whole machine: start it in the background.
CORNER_LIST := tt ss_cold ss_hot ff_cold ff_hot tt_1v62_0c tt_1v62_105c tt_1v98_0c tt_1v98_105c \
  ss_1v98_0c ss_1v98_105c ff_1v62_0c ff_1v62_105c sf_1v62_0c sf_1v62_105c sf_1v98_0c sf_1v98_105c \
  fs_1v62_0c fs_1v62_105c fs_1v98_0c fs_1v98_105c
empty :=
comma := ,
CORNERS := $(subst $(empty) $(empty),$(comma),$(strip $(CORNER_LIST)))
SWEEP_BENCHES := tran track step noise stress loop startup amp vth ota_cm
COMMIT = $(shell git describe --always --dirty)
JOBS ?= 8
NOTE ?=

.PHONY: corners mc
corners: netlist core
	@mkdir -p build; start=$$(date +%s); \
	signoff sim sweep/corners.toml $(SWEEP_BENCHES) --corner $(CORNERS) -j $(JOBS) --out build/corners \
	  > build/corners.log 2>&1; \
	python3 python/sweep_report.py corners --out build/corners --config sweep/corners.toml \
	  --corners $(CORNERS) --command "make corners" --commit $(COMMIT) --note "$(NOTE)" \
	  --seconds $$(( $$(date +%s) - start )) > build/corners.rst && mv build/corners.rst doc/corners.rst

mc: netlist core
	@mkdir -p build; start=$$(date +%s); \
	signoff sim sweep/mismatch.toml tran step offset --corner tt -j $(JOBS) --out build/mismatch \
	  > build/mismatch.log 2>&1; \
	python3 python/sweep_report.py mismatch --out build/mismatch --config sweep/mismatch.toml \
	  --command "make mc" --commit $(COMMIT) --note "$(NOTE)" \
	  --seconds $$(( $$(date +%s) - start )) > build/mismatch.rst && mv build/mismatch.rst doc/mismatch.rst
