# Naptune: netlists, RTL, benches and sign-off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAF_CELLS := lna bias bank detector sampler comparator
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl sim iip3 unit test clean

all: netlists rtl

netlists: build/cells.spice

build/xschem/%.spice: xschem/%.sch scripts/netlist.tcl
	tclsh scripts/netlist.tcl $< build/xschem

# lna_core is the drawn block, so its netlist carries its children
build/spice/lna_core.spice: build/xschem/lna.spice build/xschem/bias.spice build/xschem/bank.spice spice/lna_core.spice
	mkdir -p build/spice
	cat $^ > $@

# every cell, for decks run by hand
build/cells.spice: build/spice/lna_core.spice build/xschem/detector.spice build/xschem/sampler.spice build/xschem/comparator.spice
	cat $^ > $@

rtl: build/rtl/peak_search.vvp

build/rtl/peak_search.vvp: rtl/peak_search.sv rtl/peak_search_cosim.sv scripts/build_rtl.tcl
	tclsh scripts/build_rtl.tcl

# the main job: the whole circuit at typical
sim: all
	signoff sim signoff/naptune.toml whole --corner tt

iip3: all
	signoff sim signoff/naptune.toml iip3 --corner tt

# LU.b and wide-metal spacing on the drawn core, from make layout
.PHONY: rules
rules:
	python3 scripts/rules.py build/layout/lna_core.gds lna_core

unit: all
	tclsh tests/run.tcl

test: unit
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
