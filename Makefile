# ---------------------------------------------------------------------------
# Makefile    kasgyr build, main job and tests
# ---------------------------------------------------------------------------
PDK_ROOT    ?= /opt/pdk
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CORNERS     := tt ss_cold ss_hot ff_hot
CONFIGS     := $(wildcard signoff/*.toml)
CONFIGS     := $(filter-out %.limits.toml,$(CONFIGS))

LYP         := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: all build gds extract png tables test pytest signoff results plots user-figures eye crossings
.PHONY: characteristics clean mismatch

# Main job: the whole circuit at the typical corner
all: build extract
	signoff sim signoff/kasgyr.toml wakeup --corner tt

build: build/ctrl.vvp build/kasgyr.osdi

# The kit's cell models compile in Icarus only as functional, zero-delay views
build/ctrl.vvp: rtl/kasgyr_ctrl.sv
	mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s kasgyr_ctrl -o $@ $< \
	    -l $(KIT_VERILOG)/primitives.v -l $(KIT_VERILOG)/sky130_fd_sc_hd.v

# Read path model for ngspice's OSDI
build/kasgyr.osdi: model/kasgyr.va
	mkdir -p build
	openvaf $< -o $@

# Core layout, drawn afresh on every call since it takes a second
gds:
	python3 layout/kasgyr_core.py build/gds/kasgyr_core.gds

# Core netlist for the whole-circuit benches: Magic's extraction, matched to
# the schematic, with parallel fingers merged so that ngspice evaluates each
# device once
extract: gds
	signoff extract signoff/kasgyr_core.toml kasgyr_core
	python3 tools/merge_fingers.py build/extracted/kasgyr_core.spice \
	    build/extracted/kasgyr_core_merged.spice

# Picture of the core layout for the documents
png: gds
	klayout -zz -rd gds=build/gds/kasgyr_core.gds -rd png=doc/core_layout.png \
	    -rd lyp=$(LYP) -r tools/layout_png.py

# gm/ID and delay tables for sizing
tables:
	for corner in $(CORNERS); do python3 tools/gmid.py build/tables --corner $$corner || exit 1; done

test: build pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: build extract
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# README and datasheet tables from the last sign-off run
results:
	python3 tools/results.py build/signoff/kasgyr/spec/values.csv README.md \
	    signoff/kasgyr.limits.toml signoff/kasgyr.toml --rst doc/results.inc
	python3 tools/model_table.py build/signoff/kasgyr/spec doc/model.inc \
	    --run "signoff run signoff/kasgyr.toml, in make test"

# Datasheet curves from the last sign-off run (needs matplotlib)
plots:
	python3 tools/plots.py build/signoff/kasgyr/spec doc

# Supply rejection and head current tables for the datasheet. signoff run
# leaves out benches that no row names, so these run on their own.
JOBS         ?= $(shell nproc)
FIGURES_RUN  := signoff sim signoff/kasgyr.toml psrr head_codes --corner tt,ss_cold,ss_hot,ff_hot
SEEDS_RUN    := signoff sim signoff/kasgyr.toml psrr --corner tt --samples 10
user-figures: build extract
	$(FIGURES_RUN) -j $(JOBS) --out build/signoff/user_figures
	$(SEEDS_RUN) -j $(JOBS) --out build/signoff/user_figures_seeds
	python3 tools/user_figures.py build/signoff/user_figures/spec \
	    build/signoff/user_figures_seeds/spec doc/user_figures.inc \
	    --command "make user-figures" --run "$(FIGURES_RUN)" --run "$(SEEDS_RUN)"

# Eye and baseline wander of the model over PRBS-15 NRZ, fitted at every
# corner (needs matplotlib)
EYE_RUN := signoff sim signoff/kasgyr.toml model --corner tt,ss_cold,ss_hot,ff_hot
eye: build extract
	$(EYE_RUN) -j 4 --out build/signoff/eye
	python3 tools/eye.py build/signoff/eye/spec doc --command "make eye" --run "$(EYE_RUN)"

# Every corner-free row's bench once at the four supply and passive
# crossings, for the datasheet's minimum and maximum columns
CROSSINGS_RUN := signoff sim benches/crossings.toml ac noise gyrator cmloop dac startup cmrr pd model
CROSSINGS_RUN += psrr por por_hold wakeup trim --corner ff_lowv,ss_highv,ff_rhigh,ss_rlow --samples 0
crossings: build extract
	$(CROSSINGS_RUN) -j $(JOBS) --out build/signoff/crossings

# Electrical characteristics from the last sign-off run and make crossings
characteristics:
	python3 tools/characteristics.py build/signoff/kasgyr/spec/values.csv \
	    build/signoff/crossings/spec/values.csv doc/characteristics.inc \
	    signoff/kasgyr.limits.toml signoff/kasgyr.toml \
	    --signoff-run "signoff run signoff/kasgyr.toml, in make test" \
	    --crossings-run "$(CROSSINGS_RUN), in make crossings"

# Trimmed-offset distribution over 30 mismatch seeds at the two extreme
# corners, outside CI. The trim rows of both gain settings and of the fast
# clock run there, about 120 whole-circuit runs.
MISMATCH_RUN := signoff sim signoff/kasgyr.toml trim --corner ss_cold,ff_hot --samples 30
mismatch: build extract
	$(MISMATCH_RUN) -j $(shell nproc) --out build/signoff/mismatch
	python3 tools/mismatch.py build/signoff/mismatch/spec/values.csv \
	    "make mismatch, which runs $(MISMATCH_RUN)" > build/mismatch.rst
	mv build/mismatch.rst doc/mismatch.rst

# Supply dips that the power-on reset catches, for the datasheet, outside CI.
# The cell alone runs at tt and ss_cold, each from the low end of the supply.
.PHONY: dips
DIPS_RUN := signoff sim benches/por_dips.toml por_dips --corner tt,ss_cold --at vdd=1.62
dips:
	$(DIPS_RUN) -j 2 --out build/signoff/dips
	python3 tools/dips.py build/signoff/dips/spec doc/dips.inc \
	    --command "make dips" --run "$(DIPS_RUN)"
