# Cobtrel build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := xo_core xo_bias xo_aac xo_clkbuf xo_clampleaf xo_entimer
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/xo_*.tcl))
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist osdi rtl layout pex plots sim ramp smallstart settle settled settled-high settled-low crossings seqbench flow test test-own signoff clean \
	datasheet-runs datasheet-runs-transistor datasheet-runs-model datasheet datasheet-transistor datasheet-model
.DELETE_ON_ERROR:

all: netlist osdi rtl layout pex

# Netlist the leaves
netlist: $(NETLISTS)

# Turn xschem's commented top .subckt into a real one, so ngspice and signoff read it alike
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	@rm -f $(@D)/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# Draw the leaves in Magic, then add the resistor layers that Magic leaves out
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/procs.tcl layout/fix_resistors.py
	@mkdir -p $(@D)
	@rm -f $(@D)/$*.raw.gds
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.magic.log 2>&1
	@grep -i -E '^error|Error while|invalid command' $(@D)/$*.magic.log && { echo "Magic failed on $<"; exit 1; } || true
	$(PYTHON) layout/fix_resistors.py $(@D)/$*.raw.gds $@

# Extract each drawn leaf against its own configuration, then join its
# fingers into the devices of the schematic, since every finger simulated
# apart costs a whole-circuit transient about half again its CPU time
pex: $(DRAWN:%=build/pex/%.spice) build/pex/xo_clampleaf_scr.spice

# A configuration that simulates the joined netlist names it through its
# pex entry, which is set empty here so that Magic extracts the layout
EXTRACT_VARS_xo_aac := -D pex=

build/pex/%.spice: build/layout/%.gds build/netlist/%.spice layout/merge_fingers.py signoff/%.toml
	@mkdir -p $(@D)
	signoff extract $(EXTRACT_VARS_$*) signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice build/netlist/$*.spice $@

# The clamp leaf's SCRs are no kit device, so neither Magic nor signoff's
# netlist holds them: write the schematic's SCRs at the sizes measured in
# the GDS, for spice/xo_clamp.spice to place beside the extracted leaf
build/pex/xo_clampleaf_scr.spice: build/layout/xo_clampleaf.gds build/netlist/xo_clampleaf.spice layout/scr_sizes.py
	@mkdir -p $(@D)
	$(PYTHON) layout/scr_sizes.py build/layout/xo_clampleaf.gds build/netlist/xo_clampleaf.spice $@ Nscr=scr_forward Nrev=scr_reverse

# Compile the SCR model
osdi: build/scr.osdi

build/scr.osdi: veriloga/scr.va
	@mkdir -p $(@D)
	openvaf -o $@ $<

# Compile the sequencer for d_cosim
rtl: build/xo_seq.vvp

build/xo_seq.vvp: rtl/xo_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Run the sequencer's testbench and reset test in Icarus
seqbench:
	bash tests/seq/seqbench.sh

# Run the sequencer through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) flow/run_flow.py

# Run the main bench at typical
sim: all
	signoff sim signoff/cobtrel.toml hold --corner tt

# Draw the layout views of the datasheet; the PNG files are generated
plots: layout
	@mkdir -p doc/layout
	for cell in $(DRAWN); do $(PYTHON) layout/plot.py build/layout/$$cell.gds doc/layout/$$cell.png; done

# Recorded runs outside CI, from configurations that CI does not read
ramp: all
	signoff sim runs/cobtrel_runs.toml ramp --corner tt -j 1

smallstart: all
	signoff sim runs/cobtrel_runs.toml smallstart --corner ss_cold -j 1

settle: all
	signoff sim runs/cobtrel_runs.toml settle -j 5

# The two bracket runs of signoff/cobtrel.toml carried on for 300 us, about
# four of the loop's time constants, each into its own folder
SETTLED_RUN := 300u
SETTLED_HIGH := --corner ff_cold --at kick=8.2m
SETTLED_LOW := --corner ss_hot --at kick=6.6m

settled: settled-high settled-low

settled-high: all
	signoff sim runs/cobtrel_runs.toml settled $(SETTLED_HIGH) --at tstop=$(SETTLED_RUN) -j 1 --out build/settled/high

settled-low: all
	signoff sim runs/cobtrel_runs.toml settled $(SETTLED_LOW) --at tstop=$(SETTLED_RUN) -j 1 --out build/settled/low

crossings: all
	signoff run runs/crossings.toml -j 8

# Datasheet runs outside CI, each into a named folder with a stamp of the
# revision and the command that made it
DATASHEET := build/datasheet
SETTLE_RUN ?= build/signoff/cobtrel_runs.sim.settle
CLAMP_VZAP := 0.6,0.8,1,1.2,1.5,1.8,2,2.1,2.2,2.3,2.4,2.6,3,4,6,10,15,20,30,40,50,57.5,-0.6,-1,-1.5,-2,-2.2,-2.4,-2.6,-2.8,-3,-3.5,-4,-6,-10,-15,-20,-30,-40,-50,-57.5
DIODE_VZAP := 1,2,2.5,3,3.5,4,6,10,15,20,30,40,50,57.5,-0.6,-1,-1.5,-2,-3,-4,-6,-10,-15,-20,-30,-40,-50,-57.5
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold

stamp = { echo "revision = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo -dirty)"; \
	  echo "command = $$command"; } > $(1)/stamp.txt

datasheet-runs: datasheet-runs-transistor datasheet-runs-model

datasheet-runs-transistor: all
	command="signoff sim runs/datasheet.toml ds_negres --corner tt --at temp=0,27,100 --at icore=10e-6,20e-6,30e-6,40e-6,50e-6,60e-6,70e-6,80e-6 -j 1 --out $(DATASHEET)/negres"; \
	  $$command && $(call stamp,$(DATASHEET)/negres)
	command="signoff sim runs/datasheet.toml ds_clampiv --corner tt --at vdd=1.32 --at powered=1,0 --at vzap=$(CLAMP_VZAP) -j 1 --out $(DATASHEET)/clampiv"; \
	  $$command && $(call stamp,$(DATASHEET)/clampiv)
	command="signoff sim runs/datasheet.toml ds_clampdc --corner tt --at vdd=1.32 --at powered=1,0 -j 1 --out $(DATASHEET)/clampdc"; \
	  $$command && $(call stamp,$(DATASHEET)/clampdc)
	command="signoff sim runs/datasheet.toml ds_diodeiv --corner tt --at vdd=1.32 --at pairs=5,6,7 --at vzap=$(DIODE_VZAP) -j 1 --out $(DATASHEET)/diodeiv"; \
	  $$command && $(call stamp,$(DATASHEET)/diodeiv)

datasheet-runs-model: all
	command="signoff sim signoff/cobtrel.toml model --corner $(MODEL_CORNERS) -j 1 --out $(DATASHEET)/model"; \
	  $$command && $(call stamp,$(DATASHEET)/model)

# Datasheet curves from those folders; SETTLE_RUN may name its revision as FOLDER@REVISION
datasheet: datasheet-transistor datasheet-model

datasheet-transistor:
	$(PYTHON) doc/datasheet/plot.py negres $(DATASHEET)/negres doc/datasheet/negres.png
	$(PYTHON) doc/datasheet/plot.py clamp $(DATASHEET)/clampiv $(DATASHEET)/diodeiv $(DATASHEET)/clampdc doc/datasheet/clamp.png
	$(PYTHON) doc/datasheet/plot.py hold $(SETTLE_RUN) doc/datasheet/hold.png

datasheet-model:
	$(PYTHON) doc/datasheet/plot.py startup $(DATASHEET)/model doc/datasheet/startup.png --hold $(SETTLE_RUN)
	$(PYTHON) doc/datasheet/plot.py pulling $(DATASHEET)/model doc/datasheet/pulling.png
	$(PYTHON) doc/datasheet/plot.py phase-noise $(DATASHEET)/model doc/datasheet/phase_noise.png

# Test the own measurement code
test-own:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; code=$$?; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	  last=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: all test-own signoff

clean:
	rm -rf build
