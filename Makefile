# hausmag build and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export OMP_NUM_THREADS := 1
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/stretcher.toml
CELLS := hm_mirror hm_pair hm_switch hm_clamp_bias hm_cap_array hm_comparator hm_digital_row hm_precharge stretcher
HAUSMAG := $(wildcard hausmag/*.tcl)
PYTHON_EXE ?= python3
RING_REPORTS := build/ring

# Keep all the default goal, whichever rule comes first
.DEFAULT_GOAL := all

# Cells of each layout that must sit inside a closed guard ring
RINGED_hm_mirror := hm_mirror
RINGED_hm_pair := hm_pair
RINGED_hm_switch := hm_switch
RINGED_hm_clamp_bias := hm_clamp_bias
RINGED_hm_precharge := hm_precharge
RINGED_hm_cap_array := hm_cap_array
RINGED_hm_comparator := hm_comparator_bias hm_comparator_pmirror hm_comparator_pcdiode \
	hm_comparator_pair hm_comparator_load
RINGED_hm_digital_row := hm_digital_row
RINGED_stretcher := stretcher_mirror stretcher_pbias hm_clamp_bias hm_switch hm_switch_st \
	hm_cap_array hm_digital_row hm_precharge $(RINGED_hm_comparator)

# The stretcher places the cells that the other scripts build
STRETCHER_PARTS := hm_cap_array hm_comparator hm_switch hm_clamp_bias hm_digital_row hm_precharge
build/gds/stretcher.gds: $(STRETCHER_PARTS:%=build/gds/%.gds)

LAYOUTS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RING_GDS = $(sort $(LAYOUTS) $(wildcard build/gds/*.gds))

.PHONY: all layouts netlists sizing figures ringcheck test clean

all: layouts netlists sizing figures

layouts: $(LAYOUTS)
netlists: $(NETLISTS)

build/gds/%.gds: layout/%.tcl $(HAUSMAG)
	@mkdir -p build/log
	$(MAGIC) $< < /dev/null > build/log/$*.layout.log 2>&1 || { tail -n 30 build/log/$*.layout.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }
	@grep -E '^$* (rows|fingers|bbox):' build/log/$*.layout.log || true

build/xschem/%.spice: xschem/%.sch xschem/netlist.sh $(wildcard xschem/*.sch xschem/*.sym)
	bash xschem/netlist.sh $* build/xschem

ringcheck: $(RING_GDS:build/gds/%.gds=ringcheck-%)

# Check one GDS, refusing one whose RINGED_ variable names no cell
ringcheck-%: build/gds/%.gds
	@mkdir -p $(RING_REPORTS)
	@if [ -z "$(strip $(RINGED_$*))" ]; then \
		echo "ringcheck: $<: RINGED_$* names no cell, so no guard ring of $* would be checked" \
			| tee $(RING_REPORTS)/$*.txt; \
		exit 1; \
	fi
	@$(PYTHON_EXE) checks/ring_check.py $< $(RINGED_$*) > $(RING_REPORTS)/$*.txt 2>&1; \
		status=$$?; cat $(RING_REPORTS)/$*.txt; exit $$status

sizing:
	@echo "== sizing of equation (4)"
	tclsh sizing/stretcher.tcl

figures: layouts netlists
	@echo "== nominal figures on the extracted netlists"
	signoff sim $(CONFIG) mirror --corner tt
	signoff sim $(CONFIG) pair --corner tt
	signoff sim $(CONFIG) switch switch_leakage clamp --corner tt
	signoff sim $(CONFIG) cap_array --corner tt
	signoff sim $(CONFIG) comparator comparator_frame comparator_noise comparator_headroom --corner tt
	signoff sim $(CONFIG) mirror_noise --corner tt
	signoff sim $(CONFIG) digital_row --corner tt
	signoff sim $(CONFIG) precharge overrange_mirror --corner tt
	signoff sim $(CONFIG) precharge_conversion precharge_charge --corner fs_1v26_85c
	signoff sim $(CONFIG) tf_sweep overrange supply --corner tt --samples 0

test: all
	@status=0; \
	tclsh tests/run.tcl || status=1; \
	$(MAKE) --no-print-directory -k ringcheck || status=1; \
	/usr/bin/time -f 'signoff run: wall %e s, cpu %U s user and %S s system' \
		signoff run $(CONFIG) || status=1; \
	exit $$status

clean:
	rm -rf build
