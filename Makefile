# ----------------------------------------------------------------------------
# Makefile  Builds the KUMA structures and runs sign-off and tests
# ----------------------------------------------------------------------------

PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
CELL       ?= kuma

export PDK_ROOT PYTHON_EXE

.PHONY: all setup layout netlists schematics sizing signoff ringcheck test clean

all: layout netlists schematics sizing

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

setup:
	@bash tools/setup.sh

# ----------------------------------------------------------------------------
# Layout and netlists
# ----------------------------------------------------------------------------

layout:
	rm -rf build/gds build/mag build/lef build/netlist build/layout
	mkdir -p build
	$(MAGIC) blocks/kuma_structs.tcl > build/kuma_structs.out 2>&1 || { tail -20 build/kuma_structs.out; exit 1; }

netlists:
	tclsh netlist/structures.tcl build/reference
	mkdir -p build/reference_study
	tclsh benches/study/gen_rmres.tcl -out build/reference_study/rmres.spice
	tclsh netlist/caparrays.tcl build/reference

# xschem wants a folder of its own under HOME and the kit name in PDK
SCHEMATICS := $(shell tclsh blocks/structures.tcl xschem)
schematics:
	rm -rf build/xschem
	mkdir -p build/xschem/home/.xschem
	cd build/xschem && for cell in $(SCHEMATICS); do \
	    PDK=ihp-sg13g2 HOME=$$PWD/home xschem --rcfile ../../xschem/xschemrc -n -s -q -x -o . \
	        ../../xschem/$$cell.sch > $$cell.out 2>&1; \
	    grep -q "^\.subckt $$cell " $$cell.spice || { cat $$cell.out; echo "no netlist of $$cell"; exit 1; }; \
	done

# ----------------------------------------------------------------------------
# Sizing table, committed as kuma/data/unit_triode.tsv
# ----------------------------------------------------------------------------

sizing:
	rm -rf build/sizing
	mkdir -p build/sizing
	tclsh kuma/data/unit_triode.tcl build/sizing/unit_triode.tsv

# ----------------------------------------------------------------------------
# Sign-off and own checks
# ----------------------------------------------------------------------------

signoff: setup all
	signoff run signoff/$(CELL).toml

include rules/ringcheck.mk

# ----------------------------------------------------------------------------
# Study benches, run by hand
# ----------------------------------------------------------------------------

study-%: benches/study/%.sp
	mkdir -p build/study
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/study/
	cd build/study && PDK=ihp-sg13g2 ngspice -b ../../$< | grep ' = '

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: setup all
	bash tests/run.sh

clean:
	rm -rf build
