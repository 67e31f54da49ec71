# ----------------------------------------------------------------------------
# Makefile  Builds the KUMA structures and runs sign-off and tests
# ----------------------------------------------------------------------------

PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
CELL       ?= kuma

export PDK_ROOT PYTHON_EXE

.PHONY: all setup layout netlists signoff ringcheck test clean

all: layout netlists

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
