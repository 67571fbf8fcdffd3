# ---------------------------------------------------------------------------
# Makefile    kasgyr build, main job and tests
# ---------------------------------------------------------------------------
PDK_ROOT    ?= /opt/pdk
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CORNERS     := tt ss_cold ss_hot ff_hot
CONFIGS     := $(wildcard signoff/*.toml)
CONFIGS     := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build tables test pytest signoff results plots clean mismatch

# Main job: the whole circuit at the typical corner
all: build
	signoff sim signoff/kasgyr.toml wakeup --corner tt

build: build/ctrl.vvp

# The kit's cell models compile in Icarus only as functional, zero-delay views
build/ctrl.vvp: rtl/kasgyr_ctrl.sv
	mkdir -p build
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s kasgyr_ctrl -o $@ $< \
	    -l $(KIT_VERILOG)/primitives.v -l $(KIT_VERILOG)/sky130_fd_sc_hd.v

# gm/ID and delay tables for sizing
tables:
	for corner in $(CORNERS); do python3 tools/gmid.py build/tables --corner $$corner || exit 1; done

test: build pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: build
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

# README and datasheet tables from the last sign-off run
results:
	python3 tools/results.py build/signoff/kasgyr/spec/values.csv README.md \
	    signoff/kasgyr.limits.toml signoff/kasgyr.toml --rst doc/results.inc

# Datasheet curves from the last sign-off run (needs matplotlib)
plots:
	python3 tools/plots.py build/signoff/kasgyr/spec doc

# Trimmed-offset distribution over 30 mismatch seeds at the two extreme
# corners, outside CI (about 60 whole-circuit runs)
MISMATCH_RUN := signoff sim signoff/kasgyr.toml trim --corner ss_cold,ff_hot --samples 30
mismatch: build
	$(MISMATCH_RUN) -j $(shell nproc) --out build/signoff/mismatch
	python3 tools/mismatch.py build/signoff/mismatch/spec/values.csv \
	    "make mismatch, which runs $(MISMATCH_RUN)" > build/mismatch.rst
	mv build/mismatch.rst doc/mismatch.rst
