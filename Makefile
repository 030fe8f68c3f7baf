# wadstack build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := gain_cell stack_bias bias_gen
NETLISTS := $(CELLS:%=build/netlist/%.spice)
TOP := spice/wadstack.spice spice/core.spice spice/wire_loads.spice spice/inductor_q.spice
CONFIG := signoff/wadstack.toml
MAIN_BENCHES := sparam thd wakeup pdown startup burst noise
PYTHON ?= python3
# the Python that has KLayout's module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(foreach cell,gain_cell stack_bias bias_gen core,build/layout/$(cell).gds)

.PHONY: all netlists layout plot blocks test unit signoff crossings clean

all: netlists layout
	@for bench in $(MAIN_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

netlists: $(NETLISTS) build/stress.ctl build/prbs7.spice

# xschem exits 1 with no netlist when HOME has no .xschem
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* has no .subckt line" && rm -f $@ && exit 1)

build/stress.ctl: $(NETLISTS) $(TOP) benches/stress_probes.py
	$(PYTHON) benches/stress_probes.py $(NETLISTS) $(TOP) \
		--control build/stress.ctl --save build/stress.save --thermal build/thermal.ctl \
		--rise build/rise_keep.ctl build/rise_apply.ctl

build/prbs7.spice: benches/prbs7.py benches/measure.py
	@mkdir -p build
	$(PYTHON) benches/prbs7.py $@

# kit PCells, one GDS each, for Magic to read
build/devices/done: layout/devices.py
	@mkdir -p build/devices
	$(KLAYOUT_PYTHON) layout/devices.py build/devices
	@touch $@

# one Magic run writes every layout; a missing GDS fails, since Magic exits 0 on a script error
layout: $(LAYOUTS)

$(LAYOUTS) &: layout/core.tcl build/devices/done
	@mkdir -p build/layout
	rm -f $(LAYOUTS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@for gds in $(LAYOUTS); do test -s $$gds || (echo "$$gds not written, see build/layout/magic.log" && exit 1); done

# picture of the core for the documents, committed with its generator
plot: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/core.gds $@ 1400

blocks: netlists
	signoff sim $(CONFIG) gain_cell_block --corner tt --samples 0

# every figure of the crossing runs, misses too, into doc/crossings.md
crossings: netlists
	$(PYTHON) benches/crossings.py

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
