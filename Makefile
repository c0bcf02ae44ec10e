PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

CELLS := isowell_test xpair_test caparray_test moscap_test pump_stage load_switch pump_fbb pump_twin
# cells whose cross-coupled pairs the drain check holds to their finger geometry
PAIR_CELLS := xpair_test pump_stage pump_fbb pump_twin
# cells whose switches the body-map check holds to design/body_map.txt
PUMP_CELLS := pump_fbb pump_twin
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LIBRARY := $(wildcard obelo/*.py)
BENCHES := load gain startup phase phase_hot switch_ramp restart restart_long
# well bipolars of each pump, a subcircuit under the pump's own ports
BIPOLARS := $(PUMP_CELLS:%=build/bench/%_wells.spice)
BENCH_DECKS := $(BENCHES:%=build/bench/%.spice)

.PHONY: all install netlists gds benches checks signoff test clean
.DELETE_ON_ERROR:

all: install signoff

# The Python packages that the library, the checks and the tests import
install: build/installed
build/installed: pyproject.toml
	$(PYTHON) -m pip install -q --disable-pip-version-check ".[test]"
	@mkdir -p $(@D)
	@touch $@

netlists: $(NETLISTS)

gds: $(LAYOUTS)

benches: $(BENCH_DECKS) $(BIPOLARS)

include design/netlist.mk

build/bench/%_wells.spice: build/netlist/%.spice design/body_map.txt obelo/junctions.py
	@mkdir -p $(@D)
	$(PYTHON) -m obelo.junctions $< --bipolars $@

build/gds/%.gds: layout/%.py build/netlist/%.spice $(LIBRARY)
	@mkdir -p $(@D)
	$(PYTHON) layout/$*.py build/netlist/$*.spice $@

checks: $(LAYOUTS) $(NETLISTS)
	$(PYTHON) -m obelo.checks.guard_ring $(LAYOUTS)
	$(PYTHON) -m obelo.checks.dummy_ring $(LAYOUTS)
	$(PYTHON) -m obelo.checks.body_map $(PUMP_CELLS:%=build/netlist/%.spice) build/netlist/load_switch.spice
	signoff extract signoff/pump.toml $(PAIR_CELLS)
	for cell in $(PAIR_CELLS); do \
		$(PYTHON) -m obelo.checks.drains build/netlist/$$cell.spice build/extracted/$$cell.spice --cell $$cell || exit 1; \
	done
	for cell in $(PUMP_CELLS); do \
		$(PYTHON) characterise/floorplan/node_capacitance.py build/extracted/$$cell.spice --cell $$cell --max-difference 2 || exit 1; \
	done

signoff: netlists gds benches checks
	signoff run signoff/pump.toml

test: build/installed
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
