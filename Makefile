# keiband

PYTHON ?= python3
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/keiband.toml

schematics := $(wildcard xschem/*.sch)
netlists := $(patsubst xschem/%.sch,build/xschem/%.spice,$(schematics))

.PHONY: all setup netlist size sim test loop layout crossings model model-binary logic flow datasheet clean

all: netlist

# The Python packages that the benches and tests import; pip runs only where one is missing
PACKAGES := numpy scipy matplotlib pytest

setup:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)

netlist: $(netlists)

# Parallel xschem runs need their own undo store and an existing ~/.xschem, or some exit 1 with no netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

size: netlist setup build/layout/core.gds
	signoff sim $(CONFIG) size --corner $(CORNER)

# Longer records and other tones: make sim CYCLES=4096 TONE=432.25e6; SCHEMATIC=1 simulates the core from
# its schematic, which a 4096-cycle record needs to end inside the bench's 120 minutes
CYCLES ?= 256
TONE ?= 433e6
SIM_OUT = build/sim_$(CORNER)_$(CYCLES)_$(TONE)$(if $(SCHEMATIC),_schematic)

# signoff sim judges every row of the bench at the corner asked for, the power row too, which holds at tt alone;
# make sim shows that verdict and fails only where the bench itself did not finish
sim: netlist setup build/layout/core.gds
	KEIBAND_CYCLES=$(CYCLES) KEIBAND_TONE_HZ=$(TONE) signoff sim $(CONFIG) modulator --corner $(CORNER) $(if $(SCHEMATIC),--schematic) --out $(SIM_OUT) || \
		{ test -s $(SIM_OUT)/spec/modulator/$(CORNER)/figures.txt && echo "make sim: a row above is missed at $(CORNER); the bench's figures are in $(SIM_OUT)/spec/modulator/$(CORNER)/figures.txt"; }

configs := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlist setup build/layout/core.gds
	$(PYTHON) -m pytest -q tests
	@for config in $(configs); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

loop: setup
	$(PYTHON) -m keiband.idealloop --sweep
	$(PYTHON) -m keiband.idealloop --sweep --gdrop 1
	$(PYTHON) -m keiband.idealloop --corners
	$(PYTHON) -m keiband.idealloop --qstep
	$(PYTHON) -m keiband.idealloop --small-inputs --lever none,lowpass,gauss0.2,binary0.1,strong,chosen

# The drawn core: Magic builds the GDS, signoff checks it, KLayout plots it
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	@test -s $@

layout: netlist build/layout/core.gds
	signoff run signoff/core.toml
	klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

# Block benches at the crossed supply and temperature corners, outside CI: make crossings JOBS=5 LOCKED=1
crossings: netlist setup build/layout/core.gds
	$(PYTHON) crossings/run.py --jobs $(or $(JOBS),5) $(if $(LOCKED),--locked)

# The real-number model and its runner, verilated into MODEL_BUILD/obj
MODEL_BUILD ?= build/model
VERILATOR_FLAGS := --binary --timing -O3 -Wno-fatal --top-module keiband_tb

model-binary:
	@mkdir -p $(MODEL_BUILD)
	verilator $(VERILATOR_FLAGS) -Mdir $(MODEL_BUILD)/obj -o keiband_tb model/keiband.sv model/keiband_tb.sv >$(MODEL_BUILD)/verilator.log 2>&1 || { cat $(MODEL_BUILD)/verilator.log >&2; exit 1; }

# Fits the model at CORNER and runs its eight tones, then the worst tone's spectrum and SNDR against input
# level, written to build/model_CORNER_*
model: netlist setup build/layout/core.gds
	rm -rf build/sim_model_$(CORNER)
	KEIBAND_MODEL_CURVE=1 signoff sim $(CONFIG) model --corner $(CORNER) --out build/sim_model_$(CORNER)

# The deserializer's bench behind the model (Verilator) and its reset test (Icarus), logs in build/logic
logic:
	$(PYTHON) -m keiband.logic

# The deserializer through the stock OpenROAD flow, results in build/flow
flow:
	$(PYTHON) flow/flow.py

# The datasheet's AC curves (f0 against f_trim, Q against q_trim, the DAC's Rout against frequency) at the
# three corners, outside CI: two signoff sim runs at a time, tables in build/curves_*.txt, plots in doc/
.PHONY: curves
CURVE_TABLES := build/curves_f0_ftrim.txt build/curves_q_qtrim.txt build/curves_rout.txt build/curves_cpu.txt

curves: netlist setup build/layout/core.gds
	$(PYTHON) -m keiband.curves run --jobs 2

$(CURVE_TABLES) &:
	$(MAKE) curves

# doc/datasheet.md from the last signoff run of signoff/keiband.toml, make model's curves at the three corners
# and make curves; each is made first where it is missing
build/signoff/keiband/spec/values.csv:
	$(MAKE) netlist build/layout/core.gds
	signoff run $(CONFIG)

DATASHEET_CORNERS := tt ss_1v71_m40 ff_1v89_105
MODEL_CURVES := $(foreach corner,$(DATASHEET_CORNERS),build/model_$(corner)_levels.txt build/model_$(corner)_tones.txt build/model_$(corner)_spectrum.png)

build/model_%_levels.txt build/model_%_tones.txt build/model_%_spectrum.png &:
	$(MAKE) model CORNER=$*

datasheet: setup build/signoff/keiband/spec/values.csv $(MODEL_CURVES) $(CURVE_TABLES)
	$(PYTHON) -m keiband.datasheet

clean:
	rm -rf build
