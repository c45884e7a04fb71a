# diopter-sizer: the TIA's views, its sign-off and the tests

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

TCLSH ?= tclsh
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist layout signoff test unit check-netlist check-benches bias tables check-tables chart clean

all: netlist layout signoff

netlist: cells/tia.spice

cells/tia.spice: design/tia/sizes.txt bin/diopter lib/diopter/*.tcl
	$(TCLSH) bin/diopter netlist design/tia/sizes.txt $@

layout: build/gds/tia.gds

build/gds/tia.gds: layout/tia.tcl design/tia/sizes.txt
	mkdir -p build/gds build/magic
	rm -f $@
	cd build/magic && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/tia.tcl < /dev/null
	test -f $@

signoff: netlist layout
	signoff run signoff/tia.toml

unit:
	$(TCLSH) tests/all.tcl

# The committed netlist must be the one that the sizes give.
check-netlist:
	mkdir -p build/check
	$(TCLSH) bin/diopter netlist design/tia/sizes.txt build/check/tia.spice
	diff -u cells/tia.spice build/check/tia.spice

# Each bench figure measured a second way at tt
check-benches: netlist
	$(TCLSH) bin/diopter crosscheck

# Operating point, branch currents and bias spread of the schematic at every corner
bias: netlist
	$(TCLSH) bin/diopter bias signoff/tia.limits.toml cells/tia.spice design/tia/sizes.txt build/bias

# Device tables at the nine corners. Only the sweep and the quantities set what they hold.
TABLES := build/tables/built
SEED ?=

tables: $(TABLES)

$(TABLES): lib/diopter/sweep.tcl lib/diopter/quantities.tcl signoff/tia.limits.toml
	rm -f $@
	$(TCLSH) bin/diopter tables signoff/tia.limits.toml build/tables
	touch $@

# Tables against direct operating points; `make check-tables SEED=7` gives a score
check-tables: $(TABLES)
	$(TCLSH) bin/diopter check-tables signoff/tia.limits.toml build/tables build/check-tables signoff/pending $(SEED)

# The gm/ID design chart of doc/tables.rst
chart: $(TABLES)
	$(TCLSH) study/gmid_chart.tcl build/tables build/chart
	gnuplot -e "folder='build/chart'" study/gmid_chart.gp

test: unit check-netlist check-benches bias check-tables layout
	signoff run signoff/tia.toml

clean:
	rm -rf build
