# ============================================================================
# Makefile
# Netlists, logic, tests and sign-off of the converter
# ============================================================================

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
LEAVES   := ota1 cmfb1 bootstrap strongarm compnet ota2 cmfb2 clockgen decode bias
CONFIG   := signoff/adc.toml

.PHONY: all netlists rtl layout test signoff clean code-seeds datasheet
.DELETE_ON_ERROR:

all: netlists rtl

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------

netlists: $(LEAVES:%=build/xschem/%.spice)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	$(XSCHEM) -o build/xschem $< > build/xschem/$*.log 2>&1 || (cat build/xschem/$*.log; exit 1)
	@! grep -i -E 'not found|error' build/xschem/$*.log || (echo "xschem: $* has errors"; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "xschem: no .subckt $* in $@"; exit 1)

# ----------------------------------------------------------------------------
# Correction logic for d_cosim
# ----------------------------------------------------------------------------

rtl: build/rtl/adc_correct.vvp

build/rtl/adc_correct.vvp: rtl/adc_correct.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# ----------------------------------------------------------------------------
# Layout of the first-stage MDAC core and its LVS schematic
# ----------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
MDAC1_LEAVES := ota1 cmfb1 bootstrap compnet

layout: build/layout/mdac1_core.gds build/lvs/mdac1_core.spice

# Magic leaves EXTBlock off its rppd resistors, so it is added afterwards
build/layout/mdac1_core.gds: layout/mdac1_core.tcl layout/add_extblock.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mdac1_core.tcl > build/layout/mdac1_core.log 2>&1 \
		|| (cat build/layout/mdac1_core.log; exit 1)
	@test -s $@ || (cat build/layout/mdac1_core.log; echo "magic: no $@"; exit 1)
	$(PYTHON_EXE) layout/add_extblock.py $@

build/lvs/mdac1_core.spice: spice/mdac1_core.spice $(MDAC1_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build/lvs
	cat $^ > $@

doc/mdac1_layout.png: build/layout/mdac1_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# ----------------------------------------------------------------------------
# Datasheet plots and table from the runs of one signoff run
# ----------------------------------------------------------------------------

# RUN names that run in words, for the table's comment line
SIGNOFF_OUT ?= build/signoff
RUN         ?= the last signoff run in $(SIGNOFF_OUT)
ADC_SPEC    := $(SIGNOFF_OUT)/adc/spec
MODEL_TT    := $(ADC_SPEC)/model/tt/model_parameters.json

datasheet:
	python3 scripts/plot_datasheet.py code $(ADC_SPEC)/code/tt/code.dat doc/code_tt.png \
		--title "code test at tt, extracted first stage"
	python3 scripts/plot_datasheet.py loop $(ADC_SPEC)/loop/tt/loop1fp.dat doc/loop_tt.png \
		--title "stage-1 loop gain in hold at tt, +0.5 V full-scale residue, extracted first stage"
	python3 scripts/plot_datasheet.py settle $(ADC_SPEC)/settle/tt/settle.dat doc/settle_tt.png \
		--title "first residue in the stretched hold at tt, extracted first stage"
	python3 scripts/plot_model.py spectrum $(MODEL_TT) doc/model_spectrum.png \
		--title "model with noise, tt parameters"
	python3 scripts/plot_model.py frequency $(MODEL_TT) doc/model_frequency.png \
		--title "model with noise, tt parameters"
	python3 scripts/plot_model.py amplitude $(MODEL_TT) doc/model_amplitude.png \
		--title "model with noise, tt parameters"
	python3 scripts/datasheet_table.py --run "$(RUN)" \
		--config signoff/adc.toml --values $(ADC_SPEC)/values.csv \
		--config signoff/mdac1.toml --values $(SIGNOFF_OUT)/mdac1/spec/values.csv \
		doc/characteristics.rst

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

sim-%: all
	signoff sim $(CONFIG) $* --corner tt

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Long runs outside CI, results recorded in doc/
# ----------------------------------------------------------------------------

# code test over 10 fixed mismatch seeds
code-seeds: all layout
	signoff sim $(CONFIG) code --corner tt --samples 10 | tee build/code-seeds.log
