PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
PDK     ?= sky130A
XSCHEMRC = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

BLOCKS = bias inswitch preamp trimdac clksel strongarm srlatch
NETLISTS = $(BLOCKS:%=build/xschem/%.spice)
DRAWN = preamp strongarm srlatch
LAYOUTS = $(DRAWN:%=build/layout/%.gds)
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all netlists schematics layout layout-png cosim test signoff check demo clean ripple-sweep crossings \
  logic flow datasheet-plots drift

all: netlists layout cosim

# The trim DAC's unit arrays are typed out by schgen.py; every other leaf is drawn.
schematics: xschem/trimdac.sch

xschem/trimdac.sch xschem/trimdac.sym &: xschem/src/trimdac.cir xschem/schgen.py
	$(PYTHON) xschem/schgen.py $< xschem

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and runs started together want the undo
# buffer in memory
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem $*.sch > $(CURDIR)/build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# drawn cells, each one Magic Tcl script run in build/layout
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
	  < /dev/null > $*.log 2>&1
	@test -s $@ || { cat build/layout/$*.log; echo "magic wrote no GDS for $*"; exit 1; }

# pictures of the drawn cells for the docs (committed)
PYTHON_EXE ?= python3
layout-png: $(LAYOUTS)
	$(PYTHON_EXE) doc/plots/layout_png.py $(DRAWN)

# Calibration logic for d_cosim. The benches that start from a settled operating point
# run a build with a wake-up wait of one clock (logic_settled.inc), the mode benches the
# product's.
cosim: build/cosim/slicer_cal.vvp build/cosim/slicer_cal_settled.vvp

build/cosim/slicer_cal.vvp: rtl/slicer_cal.sv rtl/slicer_cal_clock_gate.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s slicer_cal -o $@ $^

build/cosim/slicer_cal_settled.vvp: rtl/slicer_cal.sv rtl/slicer_cal_clock_gate.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s slicer_cal -P slicer_cal.WAKE_CLOCKS=1 -o $@ $^

# logic bench and reset test in Icarus, and the stock OpenROAD flow of the logic
logic:
	sh model/logic_bench.sh

flow:
	sh flow/run.sh

test: all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the open items are printed whatever the verdicts were
check: test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

# calibrate and slice at the typical corner
demo: all
	signoff sim signoff/slicer.toml calibrate slice --corner tt --samples 0

clean:
	rm -rf build

# Ripple edge swept over a whole 2.5 ns clock period, 0.25 ns apart, and then 50 ps
# apart on both sides of the sampling edge (long; not in CI). The supply bench's own
# ripple_lead is the worst lead that these sweeps found; run them again after a change
# to the decision path or the supply network.
CORNER ?= tt
JOBS ?= 2
RIPPLE_LEADS ?= 0,0.25e-9,0.5e-9,0.75e-9,1e-9,1.25e-9,1.5e-9,1.75e-9,2e-9,2.25e-9
RIPPLE_LEADS_FINE ?= 0.05e-9,0.1e-9,0.15e-9,0.2e-9,2.3e-9,2.35e-9,2.4e-9,2.45e-9

ripple-sweep: all
	@mkdir -p build/sweep
	signoff sim signoff/slicer.toml supply --corner $(CORNER) --samples 0 -j $(JOBS) \
	  --out build/sweep/ripple_$(CORNER) --at ripple_lead=$(RIPPLE_LEADS) \
	  > build/sweep/ripple_$(CORNER).txt; status=$$?; cat build/sweep/ripple_$(CORNER).txt; exit $$status
	signoff sim signoff/slicer.toml supply --corner $(CORNER) --samples 0 -j $(JOBS) \
	  --out build/sweep/fine_$(CORNER) --at ripple_lead=$(RIPPLE_LEADS_FINE) \
	  > build/sweep/fine_$(CORNER).txt; status=$$?; cat build/sweep/fine_$(CORNER).txt; exit $$status

# Each block's shortest bench at the crossings of the specification's ranges that the
# locked corners do not pair (crossings/slicer.toml), without mismatch (long; not in CI).
CROSSINGS ?= ss_hot ff_cold ff_hot_low_vdd ss_cold_low_rc ff_hot_high_rc sf fs
CROSSING_BENCHES ?= inswitch preamp_ac preamp_dc trim decision
crossings: all
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do \
	  signoff sim crossings/slicer.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
	    --out build/crossings/$$corner > build/crossings/$$corner.txt 2>&1 || status=1; \
	  cat build/crossings/$$corner.txt; done; exit $$status

# Drift of the threshold after calibration (long; not in CI): calibrate at -20, 27 and
# 85 C on six mismatch samples at tt, read the threshold at every code held by sources
# at the same temperatures on the same samples, and tabulate the drift against the trim
# that the frozen code applies, with thr at 0 and plus and minus 16.
DRIFT_TEMPS ?= -20,27,85
DRIFT_SAMPLES ?= 6
drift: all
	@mkdir -p build/drift
	signoff sim signoff/slicer.toml calibrate --corner tt --samples $(DRIFT_SAMPLES) --at temp=$(DRIFT_TEMPS) \
	  -j $(JOBS) --out build/drift/calibrate > build/drift/calibrate.txt; status=$$?; cat build/drift/calibrate.txt; exit $$status
	signoff sim signoff/slicer.toml drift --corner tt --samples $(DRIFT_SAMPLES) --at temp=$(DRIFT_TEMPS) \
	  -j $(JOBS) --out build/drift/held > build/drift/held.txt; status=$$?; cat build/drift/held.txt; exit $$status
	$(PYTHON) benches/drift_table.py build/drift > build/drift/drift.md; status=$$?; cat build/drift/drift.md; exit $$status

# plots of the datasheet, from the out folder of a whole sign-off run of the slicer
RUN ?= build/signoff/slicer
datasheet-plots:
	build/venv/bin/python doc/plots/datasheet_plots.py $(RUN)
