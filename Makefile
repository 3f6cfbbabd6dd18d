# ---------------------------------------------------------------------------
# Makefile  Netlists, layouts, tests and sign-off of the cochlea
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
ROOT     := $(CURDIR)
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS    := ota mimpair section cres biasseg
SPICE    := $(CELLS) stage cascade16
TARGETS  := design/cochlea.tcl
SIZING   := build/sizing/cochlea.tcl
FIT_TT   := tests/cases/fit/nfet_01v8_tt.tcl tests/cases/fit/pfet_01v8_tt.tcl
MODELS   := tests/cases/characterise/tt.tcl tests/cases/parasitics/section.tcl
WRANEL   := bin/wranel $(wildcard lib/wranel/*.tcl)
NETLISTS := $(SPICE:%=build/spice/%.spice) build/spice/cascade16_bias.spice build/spice/cres_bias.spice \
            build/spice/section_bias.spice
LAYOUTS  := $(CELLS:%=build/gds/%.gds)

.PHONY: all sizing netlists layout extracted test agreement signoff mc fit characterise \
        parasitics clean

all: sizing netlists layout

# ---------------------------------------------------------------------------
# Sizing and netlists
# ---------------------------------------------------------------------------

sizing: $(SIZING)

$(SIZING): $(TARGETS) $(FIT_TT) $(MODELS) $(WRANEL)
	bin/wranel size --targets $(TARGETS) --out $@

netlists: $(NETLISTS)

$(NETLISTS) &: $(SIZING) $(WRANEL)
	bin/wranel netlist --sizing $(SIZING) --out build/spice

# ---------------------------------------------------------------------------
# Layouts
# ---------------------------------------------------------------------------

layout: $(LAYOUTS)

LAYOUT_SOURCES := $(SIZING) lib/wranel/sizing.tcl layout/build.tcl layout/common.tcl

build/gds/ota.gds: layout/ota.tcl $(LAYOUT_SOURCES)
build/gds/mimpair.gds: layout/mimpair.tcl $(LAYOUT_SOURCES)
build/gds/section.gds: layout/section.tcl layout/ota.tcl layout/mimpair.tcl $(LAYOUT_SOURCES)
build/gds/cres.gds: layout/cres.tcl $(LAYOUT_SOURCES)
build/gds/biasseg.gds: layout/biasseg.tcl $(LAYOUT_SOURCES)

# Magic leaves its own files in the cell's run folder
build/gds/%.gds:
	rm -rf $@ build/magic/$* && mkdir -p build/magic/$* build/gds
	cd build/magic/$* && CELL=$* ROOT=$(ROOT) $(MAGIC) $(ROOT)/layout/build.tcl > magic.log 2>&1 \
	    || { tail -n 20 magic.log; exit 1; }
	test -s $@ || { tail -n 20 build/magic/$*/magic.log; exit 1; }

# Extracted leaves for the tests that simulate them against their schematics
EXTRACTED := build/extracted/cres.spice build/extracted/biasseg.spice build/extracted/section.spice

extracted: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds build/spice/%.spice signoff/cochlea.toml
	signoff extract signoff/cochlea.toml $*
	test -s $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

# Sign-off runs first so the test count is the last line
test: all extracted
	@status=0; \
	signoff run signoff/cochlea.toml || status=1; \
	tclsh checks/agreement.tcl || status=1; \
	tclsh tests/all.tcl || status=1; \
	exit $$status

# wranel's predictions against ngspice on the netlists of the sizing
agreement: sizing netlists
	tclsh checks/agreement.tcl

signoff: all
	signoff run signoff/cochlea.toml

# ---------------------------------------------------------------------------
# Device fits
# ---------------------------------------------------------------------------

# Rewrites the committed fits in tests/cases/fit, which CI regenerates and
# compares
FITS := $(foreach device,nfet_01v8 pfet_01v8,$(foreach corner,tt ss ff,$(device)_$(corner)))

fit: $(FITS:%=fit-%)

fit-%:
	bin/wranel fit --device $(patsubst %_$(lastword $(subst _, ,$*)),%,$*) \
	    --corner $(lastword $(subst _, ,$*))

# ---------------------------------------------------------------------------
# Characterised models
# ---------------------------------------------------------------------------

# Rewrite the committed characterisations of the ota and the fluid resistor
# at every corner and the section's wiring capacitance, which CI regenerates
# and compares. The characterisation writes the two cells from the unit
# counts of the targets, which do not depend on it.
characterise:
	for corner in tt ss ff; do bin/wranel characterise --corner $$corner || exit 1; done

parasitics: build/extracted/section.spice
	bin/wranel parasitics

# ---------------------------------------------------------------------------
# Monte Carlo outside CI
# ---------------------------------------------------------------------------

# 300 fixed-seed samples of each bench at tt, on the extracted cells where
# they are drawn and on the schematics elsewhere, with the rows of
# signoff/mc.toml that CI leaves out. A run of the cascade holds up to
# 3.6 GB during .noise, so the runs at once are capped.
MC_BENCHES := hd3 ac supply cres dr
MC_JOBS    ?= 4

mc: all
	mkdir -p build/mc
	for bench in $(MC_BENCHES); do \
	    signoff sim signoff/mc.toml $$bench --corner tt --samples 300 -j $(MC_JOBS) \
	        > build/mc/$$bench.txt 2>&1 || exit 1; \
	    tail -n 4 build/mc/$$bench.txt; \
	done

clean:
	rm -rf build
