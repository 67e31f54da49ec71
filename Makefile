# ----------------------------------------------------------------------------
# Makefile  Builds the KUMA structures and runs sign-off and tests
# ----------------------------------------------------------------------------

PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
CELL       ?= kuma

export PDK_ROOT PYTHON_EXE

.PHONY: all setup layout netlists schematics generated sizing signoff ringcheck test clean

all: layout netlists schematics generated sizing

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

# xschem wants a folder of its own under HOME and the kit name in PDK. It
# exits 0 on a missing symbol and writes the part as a comment, so a non-zero
# exit, an error line, no .subckt line or a missing part each fail. Blocks
# without a layout yet are netlisted after the structures' schematics.
SCHEMATICS       := $(shell tclsh blocks/structures.tcl xschem)
BLOCK_SCHEMATICS := fdccii apf_inv apf_ninv
XSCHEM_NETLIST    = PDK=ihp-sg13g2 HOME=$$PWD/home xschem --rcfile ../../xschem/xschemrc -n -s -q -x -o . \
	    ../../xschem/$$cell.sch > $$cell.out 2>&1; \
	status=$$?; \
	if [ $$status -ne 0 ] || grep -qiE '^(error|fatal)|error:' $$cell.out \
	    || ! grep -q "^\.subckt $$cell " $$cell.spice || grep -q 'IS MISSING' $$cell.spice; then \
	    cat $$cell.out; rm -f $$cell.spice; \
	    echo "xschem failed on $$cell (exit $$status)"; exit 1; \
	fi
schematics:
	@[ -n "$(SCHEMATICS)" ] || { echo "blocks/structures.tcl names no schematic"; exit 1; }
	rm -rf build/xschem
	mkdir -p build/xschem/home/.xschem
	cd build/xschem && for cell in $(SCHEMATICS); do $(XSCHEM_NETLIST); done
	cd build/xschem && for cell in $(BLOCK_SCHEMATICS); do $(XSCHEM_NETLIST); done

# ----------------------------------------------------------------------------
# Generated sources, committed beside their generators
# ----------------------------------------------------------------------------

SYMBOLS := cap5p nmir12 ypair4 rmres rmres_r rmres_div rmres_sp rmres_sq rmres_sa rmres_sb rmres_nm rmres_st
generated:
	rm -rf build/generated
	tclsh xschem/make_symbols.tcl -out build/generated/xschem $(SYMBOLS)
	tclsh xschem/make_rmres.tcl build/generated/xschem
	tclsh xschem/make_fdccii.tcl build/generated/xschem
	tclsh xschem/make_symbols.tcl -out build/generated/xschem build/generated/xschem/fdccii.sch
	tclsh xschem/make_apf.tcl build/generated/xschem
	tclsh xschem/make_symbols.tcl -out build/generated/xschem \
	    build/generated/xschem/apf_inv.sch build/generated/xschem/apf_ninv.sch
	mkdir -p build/generated/study
	tclsh benches/study/gen_apf_ideal.tcl -out build/generated/study
	tclsh benches/study/gen_fdccii_headroom.tcl build/generated/study/fdccii_headroom.sp
	tclsh benches/study/gen_fdccii_loop.tcl build/generated/study/fdccii_loop.sp
	tclsh benches/study/gen_fdccii_loop.tcl build/generated/study/fdccii_loop_level.sp lcb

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

# ngspice exits 0 on some errors in a control block, so an error line fails too
NGSPICE_ERRORS := ^[[:space:]]*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|undefined parameter|could not find|unknown subckt

study-%: benches/study/%.sp
	mkdir -p build/study
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/study/
	cd build/study && { PDK=ihp-sg13g2 ngspice -b ../../$< > $*.log 2>&1 \
	    || { status=$$?; cat $*.log; echo "ngspice failed on $* (exit $$status)"; exit 1; }; }
	if grep -iE '$(NGSPICE_ERRORS)' build/study/$*.log; then \
	    echo "ngspice reported an error on $* (build/study/$*.log)"; exit 1; \
	fi
	grep -E '^\w+ = ' build/study/$*.log || { echo "ngspice printed no figure for $*"; exit 1; }
	if grep -E '^\w+ = *$$' build/study/$*.log; then echo "a figure of $* has no value"; exit 1; fi

# The same decks at every corner of signoff/apf_inv.limits.toml
STUDY_CORNERS := tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot
corners-%: benches/study/%.sp
	tclsh benches/study/study_corners.tcl $< $(STUDY_CORNERS)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: setup all
	bash tests/run.sh

clean:
	rm -rf build
