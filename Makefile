PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

CELLS := isowell_test xpair_test caparray_test pump_stage pump_fbb pump_twin
# cells whose cross-coupled pairs the drain check holds to their finger geometry
PAIR_CELLS := xpair_test pump_stage pump_fbb pump_twin
# cells whose switches the body-map check holds to design/body_map.txt
PUMP_CELLS := pump_fbb pump_twin
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LIBRARY := $(wildcard obelo/*.py)

.PHONY: all netlists gds checks signoff test clean
.DELETE_ON_ERROR:

all: signoff

netlists: $(NETLISTS)

gds: $(LAYOUTS)

include design/netlist.mk

build/gds/%.gds: layout/%.py build/netlist/%.spice $(LIBRARY)
	@mkdir -p $(@D)
	$(PYTHON) layout/$*.py build/netlist/$*.spice $@

checks: $(LAYOUTS) $(NETLISTS)
	$(PYTHON) -m obelo.checks.guard_ring $(LAYOUTS)
	$(PYTHON) -m obelo.checks.body_map $(PUMP_CELLS:%=build/netlist/%.spice)
	signoff extract signoff/pump.toml $(PAIR_CELLS)
	for cell in $(PAIR_CELLS); do \
		$(PYTHON) -m obelo.checks.drains build/netlist/$$cell.spice build/extracted/$$cell.spice --cell $$cell || exit 1; \
	done

signoff: netlists gds checks
	signoff run signoff/pump.toml

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
