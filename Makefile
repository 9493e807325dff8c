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

.PHONY: all build netlists rtl extracted bench chain crossings schematic-column threshold-mismatch offset-without-fb false-wake figures test ci clean

all: build

build: netlists rtl layout extracted

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(dir $@)) -N $(notdir $@) $< >$@.log 2>&1
	@test -s $@ || { cat $@.log; echo "xschem wrote no netlist for $<"; exit 1; }

# drawn blocks; Magic waits at a prompt after a script error, hence /dev/null and the check
LAYOUTS := tw_ota tw_bias tw_det tw_latch
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout
layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
	  rm -f build/layout/$$cell.gds; \
	  echo "magic layout/$$cell.tcl"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null >build/layout/$$cell.log 2>&1; \
	  test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; echo "magic wrote no layout for $$cell"; exit 1; }; \
	done

# The offset bench loads the amplifier with the drawn latch, under another name so that the
# chain's other benches keep simulating the latch's schematic.
extracted: layout
	signoff extract signoff/tw_latch.toml tw_latch
	sed -e 's/^\.subckt tw_latch /.subckt tw_latch_drawn /' -e 's/^\.ends.*/.ends tw_latch_drawn/' build/extracted/tw_latch.spice >build/extracted/tw_latch_drawn.spice
	@grep -q '^\.subckt tw_latch_drawn ' build/extracted/tw_latch_drawn.spice || { echo "no tw_latch_drawn in build/extracted"; exit 1; }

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

# each block's shortest bench at the crossings of the ranges, outside CI; rows go to build/crossings/rows.txt
CROSSING_BENCHES := startup detector offset loop latch clkgen
CROSSING_CORNERS := slow fast_low_supply slow_high_supply slow_low_passives fast_high_passives
crossings: build
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P 4 -n 2 sh -c 'signoff sim crossings/crossings.toml $$0 --corner $$1 --samples 0 --out build/crossings/$$0-$$1 >build/crossings/$$0-$$1.log 2>&1; grep "^row" build/crossings/$$0-$$1.log || echo "row $$0 at $$1: no figure, see build/crossings/$$0-$$1.log"' >build/crossings/rows.txt
	sort build/crossings/rows.txt

# every bench of the sign-off on the schematics alone, outside CI, for the README's schematic column
BENCHES = $(shell $(PYTHON) -c "import glob, tomllib; print(*(b['name'] for f in sorted(glob.glob('signoff/benches/*.toml')) for b in tomllib.load(open(f, 'rb')).get('bench', [])))")
schematic-column: build
	signoff sim $(CONFIG) $(BENCHES) --schematic -j $(JOBS) --out build/schematic-column >build/schematic-column.log 2>&1; tail -3 build/schematic-column.log
	{ echo "# Figures on the schematics"; echo; \
	  echo "Written by make schematic-column on the tree of $$(git rev-parse --short HEAD) on $$(date -u +%F), every block on its schematic. The table is the one that signoff sim wrote."; \
	  echo; cat build/schematic-column/spec/table.md; } >doc/schematic_column.md

# the threshold's 30 mismatch samples at typical and fast too, on the wide ramp, outside CI (CI runs slow)
threshold-mismatch: build
	for corner in typical fast; do \
	  signoff sim $(CONFIG) threshold -D threshold_deck=threshold_wide --corner $$corner --samples 30 -j $(JOBS) --out build/threshold-$$corner | grep -v "^ *$$"; \
	  signoff sim $(CONFIG) detector --corner $$corner --out build/threshold-$$corner-detector | grep "^detector\|^row"; \
	done

# the offset deck's 30 samples with and without the fb capacitance at the three corners, outside CI
offset-without-fb: build
	for corner in slow typical fast; do for deck in offset offset_without_fb; do \
	  signoff sim $(CONFIG) offset -D offset_deck=$$deck --corner $$corner -j $(JOBS) --out build/$$deck-$$corner | grep "^row"; \
	done; done

# the model's long noisy records at typical, outside CI: parameters from a model bench run, then 10^6 decisions a point
DECISIONS ?= 1000000
false-wake: build
	@mkdir -p build/false-wake
	signoff sim $(CONFIG) model --corner typical --out build/false-wake-parameters | grep "^model\|^row"
	$(PYTHON) tools/false_wake.py build/false-wake-parameters/spec/model/typical build/false-wake $(DECISIONS) $(JOBS) | tee build/false-wake/records.txt

# the datasheet's schematic figures, outside CI; needs rsvg-convert (apt librsvg2-bin)
figures:
	$(PYTHON) tools/schematic_figures.py

test:
	$(PYTHON) -m pytest -q tests

# the drawn blocks' own configurations, then the macro's
BLOCK_CONFIGS := $(LAYOUTS:%=signoff/%.toml)
ci: build
	for config in $(BLOCK_CONFIGS); do signoff run $$config -j $(JOBS); echo "signoff exit $$?" >build/$$(basename $$config .toml).exit; done
	signoff run $(CONFIG) -j $(JOBS); echo "signoff exit $$?" >build/signoff.exit
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending
	$(PYTHON) -m pytest -q tests
	@for config in $(BLOCK_CONFIGS); do grep -qx "signoff exit 0" build/$$(basename $$config .toml).exit || { echo "$$config did not sign off"; exit 1; }; done
	@grep -qx "signoff exit 0" build/signoff.exit

clean:
	rm -rf build
