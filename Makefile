# gossamer-tiles: layouts from Tcl, sign-off and tests

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH ?= tclsh

CASES := $(basename $(notdir $(wildcard tests/cases/*.dict)))
CONFIGS := prims nanoref
SOURCES := $(wildcard tcl/gossamer/*.tcl) tcl/build.tcl

export PDK_ROOT

.PHONY: all layouts check signoff test lef sizing netlist drift stress schematic mc startup_mc clean
.DELETE_ON_ERROR:

all: check signoff

layouts: $(CASES:%=build/mag/%.mag)

build/mag/%.mag: tests/cases/%.dict $(SOURCES)
	@mkdir -p build/log
	GOSSAMER_CASE=$< GOSSAMER_BUILD=build $(MAGIC) tcl/build.tcl > build/log/$*.log 2>&1 \
		|| { cat build/log/$*.log; exit 1; }

# the layout check of every case: one line per group, non-zero on any failure
check: layouts
	$(TCLSH) tcl/check.tcl -work build/check $(CASES:%=build/mag/%.mag)

# each configuration's run is judged by its exit status and its last line
signoff: layouts
	@mkdir -p build/verdict
	@for config in $(CONFIGS); do \
		echo "signoff run signoff/$$config.toml"; \
		signoff run signoff/$$config.toml > build/verdict/$$config.txt 2>&1; \
		status=$$?; \
		cat build/verdict/$$config.txt; \
		$(TCLSH) .ci/verdict.tcl build/verdict/$$config.txt $$status || exit 1; \
	done

# copies the rebuilt LEF views over the committed ones after a deliberate layout change
lef: layouts
	cp $(CASES:%=build/lef/%.lef) tests/cases/lef/

test:
	$(TCLSH) tests/all.tcl

# the reference's hand analysis: prints every budget and writes blocks/nanoref/sizing.tcl
sizing:
	$(TCLSH) analysis/nanoref_sizing.tcl

# the reference's schematic and its benches' tables, typed from the sizing dict
netlist:
	$(TCLSH) blocks/nanoref/netlist.tcl
	$(TCLSH) benches/nanoref/tables.tcl

# the reference's temp and line benches at every corner with the resistor drift restored, beside the signed-off figures
drift:
	$(TCLSH) analysis/nanoref_drift.tcl

# the stress study: each mirror and self-cascode case's bench with and without
# the drawn fingers' sa and sb, at tt and -40, 27 and 125 C (build/stress)
stress: layouts
	$(TCLSH) analysis/stress.tcl

# the reference's schematic at every corner, held to its rows with our own check
schematic:
	$(TCLSH) analysis/nanoref_schematic.tcl

# more mismatch samples of the reference's op bench (build/mc: statistics and histogram)
N ?= 400
mc:
	$(TCLSH) analysis/nanoref_mc.tcl $(N)

# start-up over more mismatch samples at sf, -40 C than the row's 30
# (signoff sim of startup_mc on the schematic; figures per sample in its runs)
SAMPLES ?= 100
startup_mc:
	signoff sim signoff/nanoref.toml startup_mc --schematic --corner sf_cold --samples $(SAMPLES)

clean:
	rm -rf build
