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

.PHONY: all layouts netlists sizing figures ringcheck test clean overrange-split check-devices mc noise-sources jitter-checks corners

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

# Check the device set of both netlists of every cell that the
# configuration names, extracting the layouts first; stale extractions are
# removed so that a failed extraction cannot leave one to be read
check-devices: layouts netlists
	@cells=$$(tclsh checks/config_cells.tcl $(CONFIG)) || exit 1; \
	cells=$$(echo $$cells); \
	for cell in $$cells; do rm -f build/extracted/$$cell.spice; done; \
	echo "signoff extract $(CONFIG) $$cells"; \
	signoff extract $(CONFIG) $$cells || exit 1; \
	tclsh checks/device_set.tcl $$(for cell in $$cells; do echo --schematic build/xschem/$$cell.spice; done) \
		$$(for cell in $$cells; do echo build/xschem/$$cell.spice build/extracted/$$cell.spice; done)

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

# The tests and the signoff run need the layouts and netlists, not the
# nominal figures of plain make. The tests, on one thread, run beside the
# signoff run, and their report follows it.
test: layouts netlists
	@status=0; \
	mkdir -p build/tests; rm -f build/tests/run.status; \
	( /usr/bin/time -f 'tests: wall %e s' tclsh tests/run.tcl > build/tests/run.txt 2>&1; \
		echo $$? > build/tests/run.status ) & \
	$(MAKE) --no-print-directory -k ringcheck || status=1; \
	/usr/bin/time -f 'signoff run: wall %e s, cpu %U s user and %S s system' \
		signoff run $(CONFIG) || status=1; \
	wait; \
	cat build/tests/run.txt; \
	test "$$(cat build/tests/run.status 2> /dev/null)" = 0 || status=1; \
	exit $$status

# Corners and schedule of the overrange split; the schedule is the one that
# the overrange bench's post-processing names in the configuration
SPLIT_CORNERS := tt fs_1v14_m40c ss_1v14_m40c ff_1v14_m40c fs_1v26_85c ff_1v26_85c sf_1v14_85c sf_1v26_85c
SPLIT_SCHEDULE = $(shell sed -n 's/^post = "tclsh benches\/frames.tcl overrange [^ ]* \(.*\)"$$/\1/p' $(CONFIG))
SPLIT_RUNS := build/signoff/stretcher.sim.overrange/spec/overrange
SPLIT_OUT := build/overrange_split
SPLIT_REPORT := doc/overrange_split.md
# Count the cores that make may run on; nproc would read the exported
# OMP_NUM_THREADS and give 1
SPLIT_JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
empty :=
comma := ,
# The tt split of a second reading, a study script not kept in the project,
# run on signoff's tt overrange run of the redrawn clamp and digital row
# (README, Out-of-range frames). The tt rows must repeat it, given as T_f
# (us) followed by E, P_f, P_st, R (ns), the tail's lowest and idle level
# (V) and V_st over VDD (mV). The ns figures must agree to 0.15 ns (0.1 ns
# plus the study's rounding), the levels to 1 mV and the overshoot to 0.1 mV.
SPLIT_STUDY := 150 12.4 15.9 -10.5 6.9 0.084 0.722 4.9 \
	177 20.5 29.7 -16.0 6.8 0.087 0.722 5.3 \
	184 21.0 30.4 -16.2 6.8 0.087 0.722 5.3 \
	189.5 20.9 30.4 -16.2 6.7 0.087 0.722 5.3 \
	189.8 20.9 30.4 -16.2 6.7 0.087 0.722 5.3

# Split the overrange error at each corner, write the report and check tt
# against the study
overrange-split:
	@test -n "$(SPLIT_SCHEDULE)" || { echo "overrange-split: no overrange schedule in $(CONFIG)"; exit 1; }
	@mkdir -p $(SPLIT_OUT)
	@status=0; \
	command="signoff sim -j $(SPLIT_JOBS) $(CONFIG) overrange --corner $(subst $(empty) $(empty),$(comma),$(SPLIT_CORNERS))"; \
	echo "$$command"; \
	$$command > $(SPLIT_OUT)/signoff.log 2>&1 || { echo "overrange-split: signoff sim failed, see $(SPLIT_OUT)/signoff.log"; status=1; }; \
	tail -n 20 $(SPLIT_OUT)/signoff.log; \
	failed=""; \
	for corner in $(SPLIT_CORNERS); do \
		echo "== $$corner"; \
		if tclsh benches/overrange_split.tcl $(SPLIT_RUNS)/$$corner/frames.dat $(SPLIT_RUNS)/$$corner/nodes.dat \
			$(SPLIT_SCHEDULE) > $(SPLIT_OUT)/$$corner.txt 2>&1; then \
			cat $(SPLIT_OUT)/$$corner.txt; \
		else \
			cat $(SPLIT_OUT)/$$corner.txt; \
			failed="$$failed $$corner"; \
			status=1; \
		fi; \
	done; \
	{ \
		echo "This report was generated by \`make overrange-split\`, which runs"; \
		echo; \
		echo "    $$command"; \
		echo "    tclsh benches/overrange_split.tcl $(SPLIT_RUNS)/CORNER/frames.dat $(SPLIT_RUNS)/CORNER/nodes.dat $(SPLIT_SCHEDULE)"; \
		echo; \
		echo "# Overrange error split"; \
		echo; \
		echo "Each row is the frame after one out-of-range frame of the overrange bench on the extracted stretcher."; \
		echo "E is its input-referred T_st error against frame 1, and P_f and P_st are the parts that the change of I_f and of I_st explain."; \
		echo "R is the rest, which holds the comparator's share."; \
		echo "The tail is the comparator's tail node, at its lowest from the out-of-range TF rise to the next frame and idle 4 us before frame 1's TF rise."; \
		echo "V_st over VDD is its largest excess in the next frame before its TF rises."; \
		echo; \
		echo "| Corner | T_f (us) | E (ns) | P_f (ns) | P_st (ns) | R (ns) | Tail lowest (V) | Tail idle (V) | V_st over VDD (mV) |"; \
		echo "|---|---|---|---|---|---|---|---|---|"; \
		for corner in $(SPLIT_CORNERS); do \
			awk -v corner=$$corner '/^frame [0-9]+ after T_f / { \
				for (i = 7; i < NF; i += 2) value[$$i] = $$(i + 1); \
				printf "| %s | %s | %.2f | %.2f | %.2f | %.2f | %.4f | %.4f | %.2f |\n", corner, $$5, \
					value["error_ns"], value["if_ns"], value["ist_ns"], value["rest_ns"], \
					value["tail_low_v"], value["tail_idle_v"], value["vst_over_mv"] }' $(SPLIT_OUT)/$$corner.txt; \
		done; \
		if [ -n "$$failed" ]; then echo; echo "The split failed at$$failed, so those corners have no rows."; fi; \
	} > $(SPLIT_REPORT); \
	echo "wrote $(SPLIT_REPORT)"; \
	echo "== tt against the study"; \
	awk -v study="$(SPLIT_STUDY)" 'BEGIN { \
			count = split(study, field, " "); \
			for (i = 1; i <= count; i += 8) for (j = 1; j < 8; j++) want[field[i], j] = field[i + j]; \
			split("error_ns if_ns ist_ns rest_ns tail_low_v tail_idle_v vst_over_mv", names, " "); \
			split("0.15 0.15 0.15 0.15 0.001 0.001 0.1", tolerance, " "); \
			wrong = 0; seen = 0 } \
		/^frame [0-9]+ after T_f / { \
			for (i = 7; i < NF; i += 2) value[$$i] = $$(i + 1); \
			if (!(($$5, 1) in want)) next; \
			seen++; \
			for (j = 1; j <= 7; j++) { \
				difference = value[names[j]] - want[$$5, j]; \
				verdict = (difference <= tolerance[j] && -difference <= tolerance[j]) ? "agrees" : "DIFFERS"; \
				if (verdict == "DIFFERS") wrong++; \
				printf "T_f %s us %s %s against %s, %+.4f: %s\n", $$5, names[j], value[names[j]], want[$$5, j], difference, verdict } } \
		END { if (seen != count / 8) { print "tt gives " seen " of the study'"'"'s " count / 8 " schedules"; exit 1 } \
			exit wrong > 0 }' $(SPLIT_OUT)/tt.txt || { echo "overrange-split: tt does not repeat the study"; status=1; }; \
	exit $$status

# Noise sources of the jitter bench at every corner, from the comparator's
# delay and noise and the mirror's noise on the extracted cells. The table
# is committed, and the jitter bench reads its corner's rows.
ALL_CORNERS := $(shell awk '/^\[\[corner\]\]/ { getline; gsub(/"/, "", $$3); print $$3 }' signoff/stretcher.limits.toml)
NOISE_SOURCES := benches/noise_sources.txt
NOISE_STEP := 2e-6
NOISE_OUT := build/noise
NOISE_RUNS := $(NOISE_OUT)/runs/spec

noise-sources: layouts netlists
	@mkdir -p $(NOISE_OUT)
	signoff sim -j $(SPLIT_JOBS) --out $(NOISE_OUT)/runs $(CONFIG) comparator comparator_noise mirror_noise --samples 0 \
		--corner $(subst $(empty) $(empty),$(comma),$(ALL_CORNERS)) > $(NOISE_OUT)/signoff.log 2>&1 \
		|| { tail -n 20 $(NOISE_OUT)/signoff.log; echo "noise-sources: signoff sim failed, see $(NOISE_OUT)/signoff.log"; exit 1; }
	tclsh benches/noise_sources.tcl $(NOISE_RUNS)/comparator $(NOISE_RUNS)/comparator_noise $(NOISE_RUNS)/mirror_noise \
		$(NOISE_STEP) $(NOISE_SOURCES) $(ALL_CORNERS)

# Checks of the jitter bench at tt, outside CI: the numerical floor, the
# comparator's sources alone, no flicker, flicker alone, no sink or diode
# sources (also at ff_1v26_85c) and another seed, against the hand
# calculation. The report is committed.
JITTER_OUT := build/jitter_checks
JITTER_REPORT := doc/jitter.md
JITTER_JOBS ?= $(SPLIT_JOBS)

jitter-checks: layouts netlists
	@mkdir -p $(JITTER_OUT)
	signoff sim -j $(JITTER_JOBS) --out $(JITTER_OUT)/tt $(CONFIG) jitter jitter_floor jitter_comparator jitter_white jitter_flicker \
		jitter_nosinks jitter_seed --corner tt > $(JITTER_OUT)/tt.log 2>&1 \
		|| { tail -n 20 $(JITTER_OUT)/tt.log; echo "jitter-checks: signoff sim failed, see $(JITTER_OUT)/tt.log"; exit 1; }
	signoff sim -j $(JITTER_JOBS) --out $(JITTER_OUT)/hot $(CONFIG) jitter jitter_nosinks \
		--corner ff_1v26_85c > $(JITTER_OUT)/hot.log 2>&1 \
		|| { tail -n 20 $(JITTER_OUT)/hot.log; echo "jitter-checks: signoff sim failed, see $(JITTER_OUT)/hot.log"; exit 1; }
	tclsh benches/noise_report.tcl checks $(JITTER_OUT)/tt/spec $(JITTER_OUT)/hot/spec $(JITTER_REPORT)

# The jitter bench at the corners that CI leaves out and the ripple bench
# at every corner, outside CI, into a committed report
JITTER_CI := $(shell awk '/^figure = "jitter.jitter_ns"/ { found = 1 } found && /^corners = / { gsub(/[][",]/, " "); $$1 = $$2 = ""; print; exit }' signoff/stretcher.limits.toml)
JITTER_COLD := $(filter-out $(JITTER_CI),$(ALL_CORNERS))
CORNERS_OUT := build/corners
CORNERS_REPORT := doc/corners.md
CORNERS_JOBS ?= $(SPLIT_JOBS)
CORNERS_JITTER = signoff sim -j $(CORNERS_JOBS) --out $(CORNERS_OUT)/jitter $(CONFIG) jitter --corner $(subst $(empty) $(empty),$(comma),$(JITTER_COLD))
CORNERS_RIPPLE = signoff sim -j $(CORNERS_JOBS) --out $(CORNERS_OUT)/ripple $(CONFIG) ripple --corner $(subst $(empty) $(empty),$(comma),$(ALL_CORNERS))

corners: layouts netlists
	@test -n "$(JITTER_CI)" || { echo "corners: no corners of the jitter row in signoff/stretcher.limits.toml"; exit 1; }
	@mkdir -p $(CORNERS_OUT)
	$(CORNERS_JITTER) > $(CORNERS_OUT)/jitter.log 2>&1 \
		|| { tail -n 20 $(CORNERS_OUT)/jitter.log; echo "corners: signoff sim failed, see $(CORNERS_OUT)/jitter.log"; exit 1; }
	$(CORNERS_RIPPLE) > $(CORNERS_OUT)/ripple.log 2>&1 \
		|| { tail -n 20 $(CORNERS_OUT)/ripple.log; echo "corners: signoff sim failed, see $(CORNERS_OUT)/ripple.log"; exit 1; }
	tclsh benches/noise_report.tcl corners $(CORNERS_OUT)/jitter/spec $(CORNERS_OUT)/ripple/spec $(CORNERS_REPORT) \
		"$(subst -j $(CORNERS_JOBS) ,,$(CORNERS_JITTER)) && $(subst -j $(CORNERS_JOBS) ,,$(CORNERS_RIPPLE))" $(ALL_CORNERS)

# Monte Carlo of the factor at tt, outside CI: the report is committed, the
# histogram is drawn under build/mc by matplotlib in a venv of its own
MC_SAMPLES := 500
MC_RUNS := build/signoff/stretcher.sim.tf_sweep/spec/tf_sweep
MC_OUT := build/mc
MC_REPORT := doc/mc.md
MC_VENV := build/venv
MATPLOTLIB := matplotlib==3.9.2
MC_JOBS ?= $(SPLIT_JOBS)

mc: layouts netlists
	@mkdir -p $(MC_OUT)
	signoff sim -j $(MC_JOBS) $(CONFIG) tf_sweep --corner tt --samples $(MC_SAMPLES) > $(MC_OUT)/signoff.log 2>&1 \
		|| { tail -n 20 $(MC_OUT)/signoff.log; echo "mc: signoff sim failed, see $(MC_OUT)/signoff.log"; exit 1; }
	tail -n 4 $(MC_OUT)/signoff.log
	tclsh benches/mc_report.tcl $(MC_RUNS) $(MC_SAMPLES) $(MC_REPORT) $(MC_OUT)/histogram.dat
	@test -x $(MC_VENV)/bin/python || python3 -m venv $(MC_VENV)
	@$(MC_VENV)/bin/python -c 'import matplotlib' 2> /dev/null \
		|| $(MC_VENV)/bin/pip install --quiet $(MATPLOTLIB) \
		|| { echo "mc: $(MATPLOTLIB) did not install from PyPI"; exit 1; }
	$(MC_VENV)/bin/python benches/mc_plot.py $(MC_OUT)/histogram.dat $(MC_OUT)/histogram.png "Stretch factor at tt"

clean:
	rm -rf build
