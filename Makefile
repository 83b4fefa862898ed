# Sulqa: netlists, layouts and checks of the biquad's cells
PYTHON ?= python3
BUILD ?= build
SIZES ?= design/biquad.toml
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = qunit funit

# every file made from the sizing file, which a failed build must not leave behind
VIEWS = $(foreach cell,$(CELLS),$(BUILD)/netlist/$(cell).spice $(BUILD)/tcl/$(cell).tcl $(BUILD)/mag/$(cell).mag \
	$(BUILD)/gds/$(cell).gds $(BUILD)/layout/$(cell).rings.json $(BUILD)/$(cell).magic.log)

.PHONY: all clean-views netlist layout ringcheck loadtime compression test unit signoff clean

all: netlist layout ringcheck

# Both generators start from an empty slate, so a netlist step that fails
# cannot leave an old GDS behind for signoff, nor the other way round.
clean-views:
	rm -f $(VIEWS)

netlist: clean-views
	$(PYTHON) -m sulqa.netlist --sizes $(SIZES) --out $(BUILD)/netlist

# Magic runs inside $(BUILD)/mag so that each saved cell keeps its bare name
layout: clean-views
	$(PYTHON) -m sulqa.layout --sizes $(SIZES) --out $(BUILD)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 2; }
	@test -f $(MAGICRC) || { echo "no Magic setup file $(MAGICRC); PDK_ROOT must hold sky130A" >&2; exit 2; }
	cd $(BUILD)/mag && for cell in $(CELLS); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../tcl/$$cell.tcl > ../$$cell.magic.log 2>&1 \
	    || { tail -n 20 ../$$cell.magic.log >&2; echo "magic failed on $$cell" >&2; rm -f $$cell.mag ../gds/$$cell.gds; exit 1; }; \
	  test -s ../gds/$$cell.gds \
	    || { tail -n 20 ../$$cell.magic.log >&2; echo "magic wrote no GDS for $$cell; the lines above end $(BUILD)/$$cell.magic.log" >&2; rm -f $$cell.mag ../gds/$$cell.gds; exit 1; }; \
	done

ringcheck: layout
	$(PYTHON) -m sulqa.checks.rings $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds $(BUILD)/layout/$(cell).rings.json)

# studies outside CI, each a minute or two of ngspice
loadtime: all
	$(PYTHON) -m sulqa.loadtime

compression:
	$(PYTHON) -m sulqa.compression

unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/biquad.toml

test: unit signoff

clean:
	rm -rf $(BUILD)
