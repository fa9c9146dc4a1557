# Oveline build, benches and tests
CELLS := gain_stage out_buffer bias_cgm offset_integrator offset_aux
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/oveline.toml
SIM := build/signoff/oveline.sim
SIGNOFF_RUN := build/signoff/oveline
CORNERS := tt ss_cold ss_hot ff_cold ss_hot_lowr
DATASHEET_PLOTS := ac pam4 offset startup loop

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout layout-png ac thd pam4 plots test signoff pattern budget setup crossings mismatch clean \
  model model-parameters datasheet $(DATASHEET_PLOTS:%=ds-%) long-pam4 linearity
all: plots

# SET-UP
setup:
	@command -v gnuplot >/dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/netlist \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@

# LAYOUT
# A Tcl error stops the script before the GDS is written while Magic still exits 0, so the
# old GDS is removed first.
layout: build/layout/gain_stage.gds

build/layout/gain_stage.gds: layout/gain_stage.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gain_stage.tcl </dev/null
	@test -s $@

# Generated: doc/gain_stage_layout.png comes from layout/gain_stage_png.py
layout-png: build/layout/gain_stage.gds
	$(PYTHON_EXE) layout/gain_stage_png.py $< doc/gain_stage_layout.png

# MAIN BENCHES AT TYPICAL
ac thd pam4: netlist
	signoff sim $(CONFIG) $@ --corner tt

plots: setup ac thd pam4
	gnuplot -e "run='$(SIM).ac/spec/ac/tt'" plots/ac.gp
	gnuplot -e "run='$(SIM).pam4/spec/pam4/tt'" plots/pam4.gp

# SIGN-OFF AND TESTS
signoff: netlist
	signoff run $(CONFIG)

test:
	tclsh tests/all.tcl

# REAL-NUMBER MODEL
# The model bench fits the model at tt. model-parameters copies the parameter files that the
# last whole sign-off run fitted at every corner into model/corners/.
model: netlist layout
	signoff sim $(CONFIG) model --corner tt

model-parameters:
	for corner in $(CORNERS); do \
	  cp $(SIGNOFF_RUN)/spec/model/$$corner/oveline_$$corner.par model/corners/$$corner.par || exit 1; \
	done

# DATASHEET
# Curves and tables from the last whole sign-off run
datasheet: $(DATASHEET_PLOTS:%=ds-%)
	tclsh doc/datasheet.tcl $(SIGNOFF_RUN)

$(DATASHEET_PLOTS:%=ds-%): ds-%: setup
	gnuplot -e "run='$(SIGNOFF_RUN)'" plots/ds_$*.gp

budget:
	tclsh budget/budget.tcl

# GENERATED PATTERN
pattern:
	tclsh benches/pam4_pattern.tcl

clean:
	rm -rf build

# CROSSINGS AND MISMATCH, OUTSIDE CI
crossings: netlist
	signoff sim crossings/crossings.toml ac thd pam4 startup loop --corner ff_cold_highr,ff_hot_lowv

mismatch: netlist
	signoff sim $(CONFIG) offset --corner ss_hot_lowr,ff_cold --samples 30 --out build/signoff/mismatch

# LONG RECORDS ON THE MODEL, OUTSIDE CI
# Records too long for the transistor benches, on the model at every corner, into build/long/
long-pam4:
	tclsh model/long_pam4.tcl -corners "$(CORNERS)"

linearity: setup
	tclsh model/linearity.tcl -corners "$(CORNERS)"
	gnuplot plots/ds_linearity.gp
