# Naptune: netlists, RTL, benches and sign-off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAF_CELLS := lna bias bank detector sampler comparator
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl sim iip3 nf-schematic unit test clean layout layout_png

all: netlists rtl layout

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

# lna_core drawn in Magic; Magic leaves the resistor marker layers out of its GDS
layout:
	rm -f build/layout/lna_core.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc layout/lna_core.tcl </dev/null >build/layout/magic.log 2>&1
	test -f build/layout/lna_core.gds || (cat build/layout/magic.log; exit 1)
	# Magic still writes the GDS when its own checks leave feedback entries
	! grep -q 'problems occurred' build/layout/magic.log || (grep -i problem build/layout/magic.log; rm -f build/layout/lna_core.gds; exit 1)
	klayout -b -r layout/resistor_layers.py -rd gds=build/layout/lna_core.gds

layout_png: layout
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/lna_core.gds -rd png=doc/lna_core_layout.png

rtl: build/rtl/peak_search.vvp

build/rtl/peak_search.vvp: rtl/peak_search.sv rtl/peak_search_cosim.sv scripts/build_rtl.tcl
	tclsh scripts/build_rtl.tcl

# the main job: the whole circuit at typical
sim: all
	signoff sim signoff/naptune.toml whole --corner tt

# The stretch rows are stated on the schematic, while CI prints them on the
# extracted core, so these two run the schematic.
iip3: all
	signoff sim signoff/naptune.toml iip3 --corner tt --schematic

nf-schematic: all
	signoff sim signoff/naptune.toml whole --corner tt --schematic

# LU.b and wide-metal spacing on the drawn core, from make layout
.PHONY: rules
rules: layout
	python3 scripts/rules.py build/layout/lna_core.gds lna_core

# block benches at the corner crossings and the calibration with mismatch, outside CI
.PHONY: crossings
crossings: all
	tclsh scripts/crossings.tcl

# the gain peaks of every code the search can keep, over the spread of the
# on-chip inductors and cap_cmim at the four corners, outside CI
.PHONY: peak-spread
peak-spread: all
	tclsh scripts/peak_spread.tcl

# The model's parameters at every corner, from the model bench on the
# extracted core. The logic bench and the calibration record read them.
.PHONY: model-parameters calibration-record datasheet
model-parameters: all
	tclsh scripts/model_parameters.tcl

# the model's calibrations over many offsets, spreads and peak positions
calibration-record: rtl
	tclsh scripts/calibration_record.tcl

# datasheet plots from typical runs of the whole circuit and the model
# A missed row ends signoff sim non-zero but leaves the run's files, which the
# plotting script reads and refuses when they are missing.
datasheet: all layout_png
	-signoff sim signoff/naptune.toml whole --corner tt
	-signoff sim signoff/naptune.toml model --corner tt --samples 0
	tclsh scripts/datasheet_plots.tcl

unit: all
	tclsh tests/run.tcl

# Each configuration's sign-off, by name (make signoff-naptune)
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
.PHONY: $(SIGNOFF_RUNS)
# signoff runs make itself (the flow, the faults' builds), which must not
# inherit this make's -k and -j
$(SIGNOFF_RUNS): signoff-%: all
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml

# The tests, the rule checks and both sign-offs side by side, because the
# drawn core's sign-off and the tests run mostly on one core each. Every one
# runs to its end, and any failure fails the target.
test:
	status=0; $(MAKE) -k -j4 --output-sync=target unit rules $(SIGNOFF_RUNS) || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
