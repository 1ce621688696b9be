#==============================================================================
# Makefile   Builds, simulates and tests phasetia
#==============================================================================

CELLS      := rgc vga ssf agc bias clkbuf
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM     := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS   := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists model ctrl logicbench flow sim crossings datasheet plots defaults biasspread test tcltest signoff resonator clean

all: netlists model ctrl layout

#------------------------------------------------------------------------------
# Generated views
#------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/xschem -N $*.spice $*.sch > ../build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

model: $(if $(wildcard model/lame_resonator.va),build/lame_resonator.osdi)

build/lame_resonator.osdi: model/lame_resonator.va
	@mkdir -p $(@D)
	openvaf $< -o $@

#------------------------------------------------------------------------------
# Ready logic
#------------------------------------------------------------------------------

# The whole-circuit decks run this image through d_cosim
ctrl: build/ctrl/phasetia_ctrl.vvp

build/ctrl/phasetia_ctrl.vvp: rtl/phasetia_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s phasetia_ctrl -o $@ $<

logicbench:
	tclsh scripts/logicbench.tcl

flow:
	tclsh flow/flow.tcl

#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := rgc vga

.PHONY: layout images $(LAYOUTS:%=layout-%)

layout: $(LAYOUTS:%=layout-%)

# Magic goes on past an error in its script, so a missing GDS is the failure
$(LAYOUTS:%=layout-%): layout-%:
	@mkdir -p build/layout
	rm -f build/layout/$*.mag build/layout/$*_*.mag build/layout/$*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@test -s build/layout/$*.gds || { tail -20 build/layout/$*.log; exit 1; }

images: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: layout-% scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py build/layout/$*.gds $@

#------------------------------------------------------------------------------
# Simulation and tests
#------------------------------------------------------------------------------

sim: all
	signoff sim signoff/phasetia.toml osc --corner tt --at rm=8800,35000 --samples 0

# short benches at the crossings of the corners, outside CI
crossings: all
	tclsh scripts/crossings.tcl

# datasheet tables from a sign-off run (RUN: the folder that holds its build/)
RUN ?= .
datasheet:
	tclsh scripts/datasheet.tcl $(RUN)

plots: all
	tclsh scripts/plots.tcl $(RUN)

# bias current over every process, passives, supply and temperature
# combination, written to doc/bias_spread.rst (outside CI)
biasspread: all
	tclsh scripts/biasspread.tcl

# built-in parameters of the model, from the model bench at tt on 35 kOhm
defaults: all
	signoff sim signoff/phasetia.toml model --corner tt --at rm=35000 --out build/defaults
	tclsh scripts/modeldefaults.tcl build/defaults/spec/model/tt_rm_35000.0/model_params.txt \
	    the model bench at tt on the 35 kOhm branch

test: tcltest resonator signoff

# the loops test runs the loops bench, which loads the resonator
tcltest: model
	tclsh tests/all.tcl

# The deck counts its own misses, so a run without that line is a failure
resonator: model
	ngspice -b benches/resonator.sp > build/resonator.log 2>&1 || { tail -20 build/resonator.log; exit 1; }
	@grep ' = ' build/resonator.log | grep -v '^[a-z_]* *= .*\(targ\|from\|at\)=' || true
	@grep -Eq '^failed_checks = 0(\.0+e\+00)?$$' build/resonator.log || { echo "resonator bench: misses or no failed_checks line"; exit 1; }

signoff: all
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
