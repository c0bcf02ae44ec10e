PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

CELLS := isowell_test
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

checks: $(LAYOUTS)
	$(PYTHON) -m obelo.checks.guard_ring $(LAYOUTS)

signoff: netlists gds checks
	signoff run signoff/pump.toml

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
