# Oveline build, benches and tests
CELLS := gain_stage out_buffer bias_cgm offset_integrator offset_aux
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUT := build/layout/gain_stage.gds
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/oveline.toml
SIM := build/signoff/oveline.sim
SIGNOFF_RUN := build/signoff/oveline
CORNERS := tt ss_cold ss_hot ff_cold ss_hot_lowr
comma := ,
CORNER_LIST := $(subst $() ,$(comma),$(CORNERS))
SIM_CORES ?=
SIM_JOBS := $(if $(SIM_CORES),-j $(SIM_CORES))
# The gain stages of mismatch, sensitivity and budget-inputs: extracted, or schematic while the
# layout lags the schematic
SIM_STAGES ?= extracted
SIM_NETLIST := $(if $(filter schematic,$(SIM_STAGES)),--schematic)
ifneq ($(filter-out extracted schematic,$(SIM_STAGES)),)
$(error SIM_STAGES is extracted or schematic, not "$(SIM_STAGES)")
endif
DATASHEET_PLOTS := ac pam4 offset startup loop wake

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout layout-png ac thd pam4 ac-plot pam4-plot plots test signoff pattern budget budget-inputs setup \
  crossings crossings-pd mismatch sensitivity clean model model-parameters datasheet $(DATASHEET_PLOTS:%=ds-%) long-pam4 linearity
all: netlist layout ac-plot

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
layout: $(LAYOUT)

$(LAYOUT): layout/gain_stage.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gain_stage.tcl </dev/null
	@test -s $@

# Generated: doc/gain_stage_layout.png comes from layout/gain_stage_png.py
layout-png: $(LAYOUT)
	$(PYTHON_EXE) layout/gain_stage_png.py $< doc/gain_stage_layout.png

# MAIN BENCHES AT TYPICAL
# Every bench of the amplifier simulates the extracted gain stage, so each needs the layout.
ac thd pam4: $(NETLISTS) $(LAYOUT)
	signoff sim $(CONFIG) $@ --corner tt

ac-plot: setup ac
	gnuplot -e "run='$(SIM).ac/spec/ac/tt'" plots/ac.gp

pam4-plot: setup pam4
	gnuplot -e "run='$(SIM).pam4/spec/pam4/tt'" plots/pam4.gp

plots: ac-plot thd pam4-plot

# SIGN-OFF AND TESTS
signoff: $(NETLISTS) $(LAYOUT)
	signoff run $(CONFIG)

test:
	tclsh tests/all.tcl

# REAL-NUMBER MODEL
# The model bench fits the model at tt in both gain modes. model-parameters copies the
# parameter files that the last whole sign-off run fitted at every corner into model/corners/,
# CORNER.par at high gain (row model_bw) and CORNER_low.par at low gain (row model_bw_low, run
# in the folder CORNER_gsel_0).
model: netlist layout
	signoff sim $(CONFIG) model --corner tt

model-parameters:
	for corner in $(CORNERS); do \
	  cp $(SIGNOFF_RUN)/spec/model/$$corner/oveline_$$corner.par model/corners/$$corner.par || exit 1; \
	  cp $(SIGNOFF_RUN)/spec/model/$${corner}_gsel_0/oveline_$${corner}_low.par \
	    model/corners/$${corner}_low.par || exit 1; \
	done

# DATASHEET
# Curves and tables from the last whole sign-off run
datasheet: $(DATASHEET_PLOTS:%=ds-%)
	tclsh doc/datasheet.tcl $(SIGNOFF_RUN)

$(DATASHEET_PLOTS:%=ds-%): ds-%: setup
	gnuplot -e "run='$(SIGNOFF_RUN)'" plots/ds_$*.gp

# BUDGET
# make budget reads budget/corners.tcl. budget-inputs remakes that file from the budget's two
# benches at every corner and both gain settings: budget/pair.sp on the schematic and
# budget/node.sp on the gain stages of SIM_STAGES.
BUDGET_RUN := build/budget

budget:
	tclsh budget/budget.tcl

budget-inputs: $(NETLISTS) $(LAYOUT)
	signoff sim budget/inputs.toml budget_pair $(SIM_JOBS) --schematic --corner $(CORNER_LIST) --out $(BUDGET_RUN)/pair
	signoff sim budget/inputs.toml budget_node $(SIM_JOBS) $(SIM_NETLIST) --corner $(CORNER_LIST) --at gsel=1 \
	  --out $(BUDGET_RUN)/high
	signoff sim budget/inputs.toml budget_node $(SIM_JOBS) $(SIM_NETLIST) --corner $(CORNER_LIST) --at gsel=0 \
	  --out $(BUDGET_RUN)/low
	tclsh budget/collect.tcl $(BUDGET_RUN) "$(CORNERS)" $(SIM_STAGES) > $(BUDGET_RUN)/corners.tcl
	cp $(BUDGET_RUN)/corners.tcl budget/corners.tcl

# GENERATED PATTERN
pattern:
	tclsh benches/pam4_pattern.tcl

clean:
	rm -rf build

# CROSSINGS, MISMATCH AND WIRE LOAD, OUTSIDE CI
# Both gain settings; ss_cold_lowr holds the low setting's most slow-corner lead against a low R.
CROSSINGS := ff_cold_highr,ff_hot_lowv,ss_cold_lowr

crossings: $(NETLISTS) $(LAYOUT)
	signoff sim crossings/crossings.toml ac thd pam4 startup loop $(SIM_JOBS) --corner $(CROSSINGS) \
	  --out build/signoff/crossings_high
	signoff sim crossings/crossings.toml ac thd pam4 loop $(SIM_JOBS) --corner $(CROSSINGS) --at gsel=0 \
	  --out build/signoff/crossings_low

# Power-down at the crossings and at ff, 100 C and 1.98 V, the corner of most leakage
crossings-pd: $(NETLISTS) $(LAYOUT)
	signoff sim crossings/crossings.toml power $(SIM_JOBS) --corner $(CROSSINGS),ff_hot_highv --at pd=1 \
	  --out build/signoff/crossings_pd
	for case in 0 1 2; do \
	  signoff sim crossings/crossings.toml wake $(SIM_JOBS) --corner $(CROSSINGS),ff_hot_highv \
	    --at wake_case=$$case --out build/signoff/crossings_wake_$$case || exit 1; \
	done

mismatch: $(NETLISTS) $(LAYOUT)
	signoff sim $(CONFIG) offset $(SIM_JOBS) $(SIM_NETLIST) --corner ss_cold,ss_hot_lowr,ff_cold --samples 30 \
	  --out build/signoff/mismatch

# The ac bench at every corner with 0, 20 and 40 fF added to the wire loads of o1, o2, l1 and l2
# on both sides. --at overrides c_stage and c_coil of spice/coil.spice for the run, so no file is
# edited, and the rows of gsel low run the bench again with gsel = 0. Each case has its own
# folder and log under build/sensitivity/. A row missed there is a finding and is listed; a case
# without its figures fails the target.
SENSITIVITY_ADDED_FF := 0 20 40

sensitivity: $(NETLISTS) $(LAYOUT)
	@stage=$$(sed -n 's/^\.param.* c_stage=\([0-9.]*\)f\( .*\)*$$/\1/p' spice/coil.spice); \
	coil=$$(sed -n 's/^\.param.* c_coil=\([0-9.]*\)f\( .*\)*$$/\1/p' spice/coil.spice); \
	if [ -z "$$stage" ] || [ -z "$$coil" ]; then \
	  echo "sensitivity: no c_stage or c_coil in fF in spice/coil.spice" >&2; exit 1; \
	fi; \
	mkdir -p build/sensitivity; \
	failed=""; \
	for added in $(SENSITIVITY_ADDED_FF); do \
	  name=plus$${added}ff; \
	  at_stage=$$(awk "BEGIN { print $$stage + $$added }")f; \
	  at_coil=$$(awk "BEGIN { print $$coil + $$added }")f; \
	  echo "signoff sim $(CONFIG) ac $(SIM_JOBS) $(SIM_NETLIST) --corner $(CORNER_LIST) --at c_stage=$$at_stage --at c_coil=$$at_coil --out build/sensitivity/$$name"; \
	  signoff sim $(CONFIG) ac $(SIM_JOBS) $(SIM_NETLIST) --corner $(CORNER_LIST) --at c_stage=$$at_stage \
	    --at c_coil=$$at_coil --out build/sensitivity/$$name > build/sensitivity/$$name.log 2>&1; \
	  grep '^row .*, missed' build/sensitivity/$$name.log; \
	  if grep -Eq 'not measured|SIGNOFF ERROR' build/sensitivity/$$name.log || \
	     [ ! -s build/sensitivity/$$name/spec/values.csv ]; then \
	    failed="$$failed $$name"; \
	  fi; \
	done; \
	if [ -n "$$failed" ]; then echo "sensitivity: no figures from:$$failed, see build/sensitivity/" >&2; exit 1; fi

# LONG RECORDS ON THE MODEL, OUTSIDE CI
# Records too long for the transistor benches, on the model at every corner, into build/long/
long-pam4:
	tclsh model/long_pam4.tcl -corners "$(CORNERS)"

linearity: setup
	tclsh model/linearity.tcl -corners "$(CORNERS)"
	gnuplot plots/ds_linearity.gp
