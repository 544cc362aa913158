# keiband

PYTHON ?= python3
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/keiband.toml

schematics := $(wildcard xschem/*.sch)
netlists := $(patsubst xschem/%.sch,build/xschem/%.spice,$(schematics))

.PHONY: all netlist size sim test layout model datasheet clean

all: netlist

netlist: $(netlists)

# Parallel xschem runs need their own undo store and an existing ~/.xschem, or some exit 1 with no netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

size: netlist
	signoff sim $(CONFIG) size --corner $(CORNER)

sim: netlist
	signoff sim $(CONFIG) modulator --corner $(CORNER)

configs := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlist
	$(PYTHON) -m pytest -q tests
	@for config in $(configs); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

layout model datasheet:
	@echo "make $@: not built yet; signoff/pending lists it" >&2
	@exit 1

clean:
	rm -rf build
