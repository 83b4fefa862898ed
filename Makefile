# Sulqa: netlists, layouts and checks of the biquad's cells
PYTHON ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = qunit funit

.PHONY: all netlist layout ringcheck loadtime compression test unit signoff clean

all: netlist layout ringcheck

netlist:
	$(PYTHON) -m sulqa.netlist --out build/netlist

# Magic runs inside build/mag so that each saved cell keeps its bare name
layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 2; }
	$(PYTHON) -m sulqa.layout --out build
	rm -f $(CELLS:%=build/gds/%.gds)
	cd build/mag && for cell in $(CELLS); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../tcl/$$cell.tcl > ../$$cell.magic.log 2>&1 || { cat ../$$cell.magic.log; exit 1; }; \
	  test -s ../gds/$$cell.gds || { echo "magic wrote no GDS for $$cell" >&2; exit 1; }; \
	done

ringcheck:
	$(PYTHON) -m sulqa.checks.rings $(foreach cell,$(CELLS),build/gds/$(cell).gds build/layout/$(cell).rings.json)

# studies outside CI, each a minute or two of ngspice
loadtime: all
	$(PYTHON) -m sulqa.loadtime

compression:
	$(PYTHON) -m sulqa.compression

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/biquad.toml

test: all unit signoff

clean:
	rm -rf build
