# teawake build and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/teawake.toml
CORNER ?= typical
JOBS ?= $(shell nproc)
PYTHON ?= python3
SAMPLES ?= 0

CELLS := tw_bias tw_det tw_ota tw_fb tw_latch tw_clkgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all build netlists rtl bench chain test ci clean

all: build

build: netlists rtl

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(dir $@)) -N $(notdir $@) $< >$@.log 2>&1
	@test -s $@ || { cat $@.log; echo "xschem wrote no netlist for $<"; exit 1; }

rtl: build/rtl/qualifier.vvp

build/rtl/qualifier.vvp: rtl/qualifier.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# one bench at one corner, while designing; SAMPLES=30 adds mismatch
bench: build
	@test -n "$(BENCH)" || { echo "give BENCH=name"; exit 1; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES) --out build/signoff/sim-$(BENCH)

# the whole chain at typical, with its figures
chain: build
	signoff sim $(CONFIG) detect --corner typical --out build/signoff/sim-detect

test:
	$(PYTHON) -m pytest -q tests

ci: build
	signoff run $(CONFIG) -j $(JOBS); echo "signoff exit $$?" >build/signoff.exit
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	$(PYTHON) -m pytest -q tests
	@grep -qx "signoff exit 0" build/signoff.exit

clean:
	rm -rf build
