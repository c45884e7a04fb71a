# diopter-sizer: the TIA's views, its sign-off and the tests

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

TCLSH ?= tclsh
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist layout lef signoff signoff-ctle klvs test unit check-netlist check-benches bias tables check-tables check-symbolic tools point check-predict optimise size check-sizes check-optimise wiring chart study-bias wells eye-long study-startup study-crossing study-ctle-input study-geometry wiring-fit model fit-model datasheet datasheet-plots clean

all: netlist layout signoff signoff-ctle

netlist: cells/tia.spice cells/ctle.spice

cells/tia.spice: design/tia/sizes.txt bin/diopter lib/diopter/*.tcl
	$(TCLSH) bin/diopter netlist design/tia/sizes.txt $@

cells/ctle.spice: design/ctle/sizes.txt bin/diopter lib/diopter/*.tcl
	$(TCLSH) bin/diopter netlist design/ctle/sizes.txt $@ ctle

layout: build/gds/tia.gds

build/gds/tia.gds: layout/tia.tcl design/tia/sizes.txt
	mkdir -p build/gds build/magic
	rm -f $@
	cd build/magic && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/tia.tcl < /dev/null
	test -f $@

# The LEF abstract, read back from the GDS. lef/tia.lef is a copy of it.
lef: build/lef/tia.lef

build/lef/tia.lef: layout/tia_lef.tcl build/gds/tia.gds
	mkdir -p build/lef build/magic
	rm -f $@
	cd build/magic && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/tia_lef.tcl < /dev/null
	test -f $@

signoff: netlist layout lef model
	signoff run signoff/tia.toml

# The chain: the TIA with its layout and the CTLE on its schematic
signoff-ctle: netlist layout lef
	signoff run signoff/ctle.toml

# The layout against the schematic with the kit's KLayout deck, beside signoff's LVS (doc/klvs.rst)
klvs: netlist layout
	$(TCLSH) bin/diopter klvs build/gds/tia.gds cells/tia.spice build/klvs

unit: tools
	$(TCLSH) tests/all.tcl

# The committed netlists must be the ones that the sizes give.
check-netlist:
	mkdir -p build/check
	$(TCLSH) bin/diopter netlist design/tia/sizes.txt build/check/tia.spice
	diff -u cells/tia.spice build/check/tia.spice
	$(TCLSH) bin/diopter netlist design/ctle/sizes.txt build/check/ctle.spice ctle
	diff -u cells/ctle.spice build/check/ctle.spice

# Each bench figure measured a second way at tt, the TIA's and then the CTLE's
check-benches: netlist
	$(TCLSH) bin/diopter crosscheck
	$(TCLSH) bin/diopter crosscheck ctle

# Operating point, branch currents and bias spread of the schematic at every corner
bias: netlist
	$(TCLSH) bin/diopter bias signoff/tia.limits.toml cells/tia.spice design/tia/sizes.txt build/bias

# Device tables at the nine corners. Only the sweep and the quantities set what they hold.
TABLES := build/tables/built
SEED ?=
COUNT ?=

tables: $(TABLES)

$(TABLES): lib/diopter/sweep.tcl lib/diopter/quantities.tcl signoff/tia.limits.toml
	rm -f $@
	$(TCLSH) bin/diopter tables signoff/tia.limits.toml build/tables
	touch $@

# Tables against direct operating points. `make check-tables SEED=7 COUNT=200`
# gives a score of 200 random points, and a count without a seed fails.
check-tables: $(TABLES)
	$(TCLSH) bin/diopter check-tables signoff/tia.limits.toml build/tables build/check-tables signoff/pending "$(SEED)" "$(COUNT)"

# Debian packages that the checks use, installed where they are missing, so
# that `make test` needs no set-up of its own on a fresh machine
DEBIAN_PACKAGES := maxima tcllib patch

tools:
	@missing=""; for package in $(DEBIAN_PACKAGES); do \
		dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; done; \
	if [ -n "$$missing" ]; then \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; fi

# Each relation against its rederivation in Maxima, symbolically and at one point
check-symbolic: tools
	$(TCLSH) bin/diopter check-symbolic build/symbolic

# The schematic's own operating point at tt, as a point file to set beside the optimiser's
point: netlist
	$(TCLSH) bin/diopter point signoff/tia.limits.toml tt cells/tia.spice design/tia/sizes.txt build/point/schematic.txt

# Wiring capacitance per net pair from the last extraction of signoff's run,
# to set beside the fit at the same sizes
wiring:
	mkdir -p build/wiring
	$(TCLSH) bin/diopter wiring build/signoff/tia/netlists/tia.spice build/wiring/wiring.txt \
		"Measured by \`signoff run signoff/tia.toml\` on the layout at commit $$(git rev-parse --short HEAD)."

# The Verilog-A hand-over model, compiled for ngspice
model: build/osdi/tia.osdi

build/osdi/tia.osdi: models/tia.va
	mkdir -p build/osdi
	openvaf $< -o $@

# The model's parameters fitted to the last sign-off run's extraction at tt,
# outside CI; the fitted file is committed
fit-model:
	$(TCLSH) bin/diopter fit-model signoff/tia.limits.toml build/signoff/tia/netlists/tia.spice models/tia_params.spice \
		"The extraction is of \`signoff run signoff/tia.toml --only drc,lvs,pex\` on the layout at commit $$(git rev-parse --short HEAD)."

# Wiring per net pair as a fixed part and a part per finger, fitted to the two
# layouts whose extractions are committed
wiring-fit:
	$(TCLSH) bin/diopter wiring-fit design/tia/wiring.txt design/tia/wiring_sizes.txt \
		design/tia/wiring_wide.txt design/tia/wiring_wide_sizes.txt design/tia/wiring_fit.txt

# The optimiser's own run, outside CI: the search over every corner, then the
# point and sizes that it gives. SEED, STARTS, EVALUATIONS and ROUNDS set the search.
SEARCH_SEED ?= 1
LIMITS ?= signoff/tia.limits.toml
WIRING ?= design/tia/wiring_fit.txt
SEARCH_STARTS ?= 6
EVALUATIONS ?= 1500
ROUNDS ?= 2

optimise: tools $(TABLES)
	mkdir -p build/optimise
	$(TCLSH) bin/diopter optimise $(LIMITS) build/tables $(WIRING) design/tia/starts.txt \
		design/tia/optimum.txt build/optimise $(SEARCH_SEED) $(SEARCH_STARTS) $(EVALUATIONS) $(ROUNDS) > build/optimise/report.txt; \
		status=$$?; cat build/optimise/report.txt; exit $$status
	$(MAKE) size

size: tools $(TABLES)
	$(TCLSH) bin/diopter size design/tia/optimum.txt signoff/tia.limits.toml build/tables design/tia/point.txt design/tia/sizes.txt

# The candidates that close the corners, each searched by the optimiser and run
# at the nine corners (doc/tia.rst), outside CI. A finished search is kept, so
# remove build/study/bias_reference to search again.
study-bias: tools $(TABLES)
	$(TCLSH) study/bias_reference.tcl build/study/bias_reference

# A finger-width axis weighed against the correction from each device's own
# run, then the committed widths sized again with the corrections and the
# optimiser's held corrections on the committed optimum, outside CI
study-geometry: $(TABLES)
	$(TCLSH) study/geometry_axis.tcl build/study/geometry_axis
	$(TCLSH) study/geometry_sizing.tcl build/tables build/study/geometry_sizing

# The last sign-off run's extracted netlist with and without the junctions of
# its n-wells, which the kit's extraction leaves out; RES sets the resistor corner
RES ?= typ
wells:
	$(TCLSH) study/well_junctions.tcl build/signoff/tia/netlists/tia.spice build/gds/tia_wells.txt build/study/wells_$(RES) $(RES)

# DC states of the last sign-off run's extraction and its start-up after supply
# ramps of 0.1 to 1000 ns at the nine corners, outside CI
study-startup:
	$(TCLSH) study/startup_latch.tcl build/study/startup_latch build/signoff/tia/netlists/tia.spice

# The extracted TIA at the crossed corners of study/crossing.toml through
# signoff's op, ac, noise and startup benches, outside CI
CORES ?= 4
study-crossing: netlist layout model
	$(TCLSH) study/crossing.tcl study/crossing.toml signoff/tia.limits.toml build/crossing $(CORES)

# The CTLE's four input candidates in the chain, on the TIA's schematic at the
# nine corners and on its extraction at three, outside CI (doc/ctle.rst, section Input study)
study-ctle-input: netlist build/extracted/tia.spice
	$(TCLSH) study/ctle_input.tcl build/study/ctle_input build/extracted/tia.spice

build/extracted/tia.spice: build/gds/tia.gds
	signoff extract signoff/tia.toml

# Long form of the eye bench on the last sign-off run's extraction: four
# periods of the pattern and the eye plot, outside CI
EYE_CORNER ?= tt
EYE_PERIODS ?= 4
eye-long:
	$(TCLSH) study/eye_long.tcl build/signoff/tia/netlists/tia.spice build/eye_long $(EYE_CORNER) $(EYE_PERIODS)
	gnuplot -e "folder='build/eye_long'" study/eye_long.gp

# The datasheet of a sign-off run. SPEC is the run's spec folder and RUN_COMMIT
# the commit that the run's tree was at; the defaults are this tree's last run.
SPEC ?= build/signoff/tia/spec
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)
RUN_COMMAND := signoff run signoff/tia.toml

datasheet:
	$(TCLSH) bin/diopter datasheet signoff/tia.toml signoff/tia.limits.toml signoff/pending \
		$(SPEC) $(SPEC)/../report.json doc/datasheet.rst $(RUN_COMMIT) "$(RUN_COMMAND)"

# The datasheet's plots from the curves of the same run and from make eye-long,
# outside CI; the PNGs are committed
datasheet-plots:
	$(TCLSH) bin/diopter datasheet-plots signoff/tia.limits.toml $(SPEC) build/eye_long doc/plots \
		"$(RUN_COMMAND) at $(RUN_COMMIT)"

# The committed point and sizes must be the ones that the optimiser's point gives.
check-sizes: tools $(TABLES)
	mkdir -p build/check-sizes
	$(TCLSH) bin/diopter size design/tia/optimum.txt signoff/tia.limits.toml build/tables build/check-sizes/point.txt build/check-sizes/sizes.txt
	diff -u -I '^# Generated' design/tia/point.txt build/check-sizes/point.txt
	diff -u -I '^# Generated' design/tia/sizes.txt build/check-sizes/sizes.txt

# Tests that need the built tables: the optimiser's path for a specification out of reach
check-optimise: tools $(TABLES)
	$(TCLSH) tests/all.tcl -testdir tests/tabled

# Predictions from the tables against ngspice on the schematic at every corner
check-predict: netlist $(TABLES)
	$(TCLSH) bin/diopter check-predict signoff/tia.limits.toml design/tia/point.txt cells/tia.spice design/tia/sizes.txt build/tables build/check-predict signoff/pending

# The gm/ID design chart of doc/tables.rst
chart: $(TABLES)
	$(TCLSH) study/gmid_chart.tcl build/tables build/chart
	gnuplot -e "folder='build/chart'" study/gmid_chart.gp

test: unit check-netlist check-benches bias check-symbolic check-tables check-sizes check-optimise check-predict layout lef klvs model
	signoff run signoff/tia.toml
	signoff run signoff/ctle.toml

clean:
	rm -rf build
