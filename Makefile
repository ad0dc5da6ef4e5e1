CARGO ?= cargo
PYTHON_EXE ?= /opt/eda/bin/python3
STUDY_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
BIN := target/release/wacstriptile

SOURCES := $(shell find src -name '*.rs') Cargo.toml Cargo.lock

# the specification's corners and mismatch samples, read from the locked limits
SPEC_CORNERS := $(shell awk '/^\[\[corner\]\]/{c=1; next} c && /^name/{gsub(/"/, "", $$3); printf "%s ", $$3; c=0}' signoff/prims.limits.toml)
SPEC_MC := $(shell grep -h '^samples' signoff/*.limits.toml | awk '{print $$3}' | sort -u)
CORNERS ?= $(SPEC_CORNERS)
MC ?= $(SPEC_MC)

CONFIGS := prims csa
CELLS := mir114 pmir114 pmir_wide mir_wide rarray_xhigh_12_ab carray_mim_4 mir114_ring mir114_nwring mir114_dnwring rarray_xhigh_12_ab_ring carray_mim_4_ring

# each cell with the ring and the dummies it was drawn with; carray_mim_4 has neither
LAYOUT_CHECKS := \
	build/mir114.gds --dummies 1 \
	build/pmir114.gds --dummies 1 \
	build/pmir_wide.gds --dummies 1 \
	build/mir_wide.gds --dummies 1 \
	build/rarray_xhigh_12_ab.gds --dummies 1 \
	build/mir114_ring.gds --ring ptap --dummies 1 \
	build/mir114_nwring.gds --ring ntap --dummies 1 \
	build/mir114_dnwring.gds --ring dnwell --dummies 1 \
	build/rarray_xhigh_12_ab_ring.gds --ring ptap --dummies 1 \
	build/carray_mim_4_ring.gds --ring ptap

.PHONY: all prims csa tables tables-check test implant-check layout-check signoff signoff-area spec-settings area clean

all: prims csa

include tb/corners.mk
include tb/char/tables.mk
include tb/study/study.mk
include tb/study/stages.mk
include tb/study/channel.mk
include tb/csa/crossings.mk
include tb/csa/steps.mk

$(BIN): $(SOURCES)
	$(CARGO) build --release --locked

prims: $(BIN)
	$(BIN) prim mirror --dev nfet_g5v0d10v5 --ratio 1:1:4 --w 4 --l 1 --pattern ABBA --dummies 1 -o build/mir114 --gradient-view build/mir114_gradient.spice
	$(BIN) prim mirror --dev pfet_g5v0d10v5 --ratio 1:1:4 --w 4 --l 1 --pattern ABBA --dummies 1 -o build/pmir114 --gradient-view build/pmir114_gradient.spice
	$(BIN) prim mirror --dev pfet_g5v0d10v5 --ratio 1:4 --w 25 --l 0.5 --pattern ABBA --dummies 1 --whole-units -o build/pmir_wide
	$(BIN) prim mirror --dev nfet_g5v0d10v5 --ratio 1:4 --w 20 --l 8 --pattern ABBA --dummies 1 --whole-units --no-diode -o build/mir_wide
	$(BIN) prim rarray --dev res_xhigh_po --units 12 --interleave AB -o build/rarray_xhigh_12_ab
	$(BIN) prim carray --dev cap_mim_m3_1 --units 4 -o build/carray_mim_4
	$(BIN) prim ring --kind ptap --around build/mir114
	$(BIN) prim ring --kind ntap --around build/mir114 -o build/mir114_nwring
	$(BIN) prim ring --kind dnwell --around build/mir114 -o build/mir114_dnwring
	$(BIN) prim ring --kind ptap --around build/rarray_xhigh_12_ab
	$(BIN) prim ring --kind ptap --around build/carray_mim_4

# the channel in the specification's call; 200 input fingers, not the 300 of least ENC, keep the
# benches' cost down
CSA_CALL := --cdet 50p --tp 100n --ibias 2m --fingers 200

# The benches start their operating point from the cell's own at tt, as nodesets: the kit's
# xhigh_po model gives the cell spurious operating points far outside the supply, which gmin and
# source stepping each reached in some mismatch samples. The point is checked before it is used, and
# the nodesets name nets alone, since the extracted view keeps the schematic's nets (x1/n as x1_n)
# but no node inside a kit device.
csa: $(BIN) build/corners/tt.spice
	$(BIN) block csa $(CSA_CALL) -o build/csa --noise-view build/csa_resistor_noise.spice
	@rm -rf build/csa_operating_point && mkdir -p build/csa_operating_point
	@{ sed -n 1p tb/csa/nodeset.sp; echo ".include $(CURDIR)/build/corners/tt.spice"; \
	   echo ".include $(CURDIR)/build/csa.spice"; sed 1d tb/csa/nodeset.sp; } > build/csa_operating_point/run.sp
	@cd build/csa_operating_point && ngspice -b run.sp > run.log 2>&1 \
	  || { echo "ngspice failed on the operating point; see build/csa_operating_point/run.log"; exit 1; }
	@$(PYTHON_EXE) tb/csa/nodesets.py build/csa_operating_point/operating_point.txt \
	  --deck build/csa_operating_point/run.sp --netlist build/csa.spice -o build/csa_nodeset.spice

test: prims csa signoff-area build/corners/tt.spice
	$(CARGO) test --release --locked
	IMPLANT_CLEAN_GDS=build/mir114.gds $(PYTHON_EXE) -m unittest discover -s tests/implant
	LAYOUT_CLEAN_GDS=build/mir114.gds $(PYTHON_EXE) -m unittest discover -s tests/layout
	$(PYTHON_EXE) -m unittest discover -s tests/study
	$(PYTHON_EXE) -m unittest discover -s tests/loop
	$(PYTHON_EXE) -m unittest discover -s tests/csa

# the committed tables are rewritten from their decks and must come out unchanged
tables-check:
	rm -rf build/char
	$(MAKE) --no-print-directory -j3 tables
	git diff --exit-code --stat -- data || { echo "make tables changed data/; commit the tables with their decks"; exit 1; }

implant-check: prims
	$(PYTHON_EXE) scripts/implant_check.py $(CELLS:%=build/%.gds)

layout-check: prims
	$(PYTHON_EXE) scripts/layout_check.py $(LAYOUT_CHECKS)

# the area figure that the command's own area is compared with
signoff-area: prims
	$(SIGNOFF) run signoff/prims.toml --only lvs

spec-settings:
	@if [ -z "$(strip $(SPEC_CORNERS))" ] || [ -z "$(strip $(SPEC_MC))" ]; then \
	  echo "the specification's corners or mismatch samples can't be read from signoff/*.limits.toml"; exit 2; \
	fi
	@if [ "$(sort $(CORNERS))" != "$(sort $(SPEC_CORNERS))" ] || [ "$(strip $(MC))" != "$(strip $(SPEC_MC))" ]; then \
	  echo "make signoff runs the specification's corners ($(strip $(SPEC_CORNERS))) and $(strip $(SPEC_MC)) mismatch samples;" \
	       "CORNERS=\"$(strip $(CORNERS))\" MC=$(strip $(MC)) differ, so nothing is run"; \
	  exit 2; \
	fi

signoff: spec-settings prims csa
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  $(SIGNOFF) run signoff/$$config.toml || exit 1; \
	  echo "== signoff $$config took $$(( $$(date +%s) - start )) s"; \
	done
	$(MAKE) --no-print-directory implant-check
	$(MAKE) --no-print-directory layout-check

area:
	$(CARGO) run --release --locked --quiet --example area_table > doc/area.md

clean:
	rm -rf build
