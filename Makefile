# Sulqa: netlists, layouts and checks of the biquad's cells
PYTHON ?= python3
CELLS = qunit funit

# Taken from the command line only, never from the environment, because a
# stray BUILD in a shell would otherwise point `make clean` at it.
BUILD = build
SIZES = design/biquad.toml
ifeq ($(strip $(BUILD)),)
$(error BUILD is empty)
endif

# signoff and the studies read build/ made from design/biquad.toml. Passing
# BUILD or SIZES through to them would also reach signoff's own fault builds
# by way of MAKEFLAGS, so they are refused here.
DEFAULT_ONLY = test signoff loadtime compression tables char-cells char-transient
ifneq ($(filter $(DEFAULT_ONLY),$(MAKECMDGOALS)),)
ifneq ($(BUILD) $(SIZES),build design/biquad.toml)
$(error $(filter $(DEFAULT_ONLY),$(MAKECMDGOALS)) work from design/biquad.toml into build/ and the committed tables, so run them without BUILD or SIZES)
endif
endif

# every file made from the sizing file, which a failed build must not leave behind
VIEWS = $(BUILD)/netlist/biquad.spice $(foreach cell,$(CELLS),$(BUILD)/netlist/$(cell).spice $(BUILD)/tcl/$(cell).tcl $(BUILD)/mag/$(cell).mag \
	$(BUILD)/gds/$(cell).gds $(BUILD)/layout/$(cell).rings.json $(BUILD)/$(cell).magic.log)
MAGICRC = sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all clean-views netlist layout ringcheck loadtime compression tables analysis char-cells char-transient test unit signoff clean

all: netlist layout ringcheck

# The netlist step starts from an empty slate and the layout step follows it,
# so a failure in either leaves no old view behind for signoff to read.
clean-views:
	rm -f $(VIEWS)

netlist: clean-views
	$(PYTHON) -m sulqa.netlist --sizes $(SIZES) --out $(BUILD)/netlist

# Magic runs inside $(BUILD)/mag so that each saved cell keeps its bare name,
# which is why the kit path is made absolute first.
layout: netlist
	$(PYTHON) -m sulqa.layout --sizes $(SIZES) --out $(BUILD)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 2; }
	@test -f "$(PDK_ROOT)/$(MAGICRC)" || { echo "no Magic setup file $(PDK_ROOT)/$(MAGICRC); PDK_ROOT must hold sky130A" >&2; exit 2; }
	kit="$$(cd "$(PDK_ROOT)" && pwd)" && cd $(BUILD)/mag && for cell in $(CELLS); do \
	  { PDK_ROOT="$$kit" magic -dnull -noconsole -rcfile "$$kit/$(MAGICRC)" ../tcl/$$cell.tcl > ../$$cell.magic.log 2>&1 \
	    && test -s ../gds/$$cell.gds; } \
	    || { tail -n 20 ../$$cell.magic.log >&2; rm -f $$cell.mag ../gds/$$cell.gds; \
	         echo "magic wrote no GDS for $$cell or exited with an error; the lines above end $(BUILD)/$$cell.magic.log" >&2; exit 1; }; \
	done

ringcheck: layout
	$(PYTHON) -m sulqa.checks.rings $(foreach cell,$(CELLS),$(BUILD)/gds/$(cell).gds $(BUILD)/layout/$(cell).rings.json)

# studies outside CI, each a minute or two of ngspice
loadtime: all
	$(PYTHON) -m sulqa.loadtime

compression:
	$(PYTHON) -m sulqa.compression

# The hand analysis reads tables swept in ngspice at the fifteen corners, which
# are committed beside it; `make tables` sweeps them again after a size change.
WORKERS = 2
tables:
	$(PYTHON) -m sulqa.analysis.gmid --sizes $(SIZES) --workers $(WORKERS) --runs $(BUILD)/run/gmid
	$(PYTHON) -m sulqa.compression --sizes $(SIZES) --workers $(WORKERS) --runs $(BUILD)/run/compression
	$(PYTHON) -m sulqa.analysis.stacks --sizes $(SIZES) --workers $(WORKERS) --runs $(BUILD)/run/stacks

analysis:
	$(PYTHON) -m sulqa.analysis --sizes $(SIZES)

# The cells from their templates at the fifteen corners, and the counted shift
# from them with 30 mismatch samples at tt; both write committed tables. The
# shift's cell tables go first, because the hand analysis that picks the cells'
# Q codes takes gm and input capacitance from them.
char-cells:
	$(PYTHON) -m sulqa.char.supply --workers $(WORKERS) --runs $(BUILD)/run/char/supply
	$(PYTHON) -m sulqa.char.shift --workers $(WORKERS) --runs $(BUILD)/run/char/shift
	$(PYTHON) -m sulqa.char.cells --workers $(WORKERS) --runs $(BUILD)/run/char/cells

# one counted transient of the integrator loop at tt, against the estimate
char-transient:
	$(PYTHON) -m sulqa.char.transient --runs $(BUILD)/run/char/transient

unit: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/biquad.toml

test: unit signoff

clean:
	rm -rf $(BUILD)
