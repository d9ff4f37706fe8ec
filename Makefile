# hausmag build and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export OMP_NUM_THREADS := 1
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/stretcher.toml
CELLS := hm_mirror hm_pair
HAUSMAG := $(wildcard hausmag/*.tcl)

LAYOUTS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all layouts netlists sizing figures test clean

all: layouts netlists sizing figures

layouts: $(LAYOUTS)
netlists: $(NETLISTS)

build/gds/%.gds: layout/%.tcl $(HAUSMAG)
	@mkdir -p build/log
	$(MAGIC) $< < /dev/null > build/log/$*.layout.log 2>&1 || { tail -n 30 build/log/$*.layout.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }
	@grep -E '^$* (rows|bbox):' build/log/$*.layout.log || true

build/xschem/%.spice: xschem/%.sch xschem/netlist.sh $(wildcard xschem/*.sch xschem/*.sym)
	bash xschem/netlist.sh $* build/xschem

sizing:
	@echo "== sizing of equation (4)"
	tclsh sizing/stretcher.tcl

figures: layouts netlists
	@echo "== nominal figures on the extracted netlists"
	signoff sim $(CONFIG) mirror --corner tt
	signoff sim $(CONFIG) pair --corner tt
	@# The overrange row is open (signoff/pending), so its miss does not stop the build
	signoff sim $(CONFIG) overrange --corner tt || echo "overrange: row open, see signoff/pending"

test: all
	@status=0; \
	tclsh tests/run.tcl || status=1; \
	/usr/bin/time -f 'signoff run: wall %e s, cpu %U s user and %S s system' \
		signoff run $(CONFIG) || status=1; \
	exit $$status

clean:
	rm -rf build
