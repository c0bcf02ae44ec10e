XSCHEM_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Netlist $< into $(@D). $(1) is 1 for a cell and 0 for a bench, and $(2) names the run's home.
# Give each run a home of its own with an empty .xschem. xschem netlists nothing without that
# folder, and parallel runs sharing one would rewrite its recent_files under each other.
# Set PDK, because the kit's xschemrc takes the kit name from it and stops halfway on any other.
# Read stdin from /dev/null, or xschem prints its start-up lines in parallel builds.
# The library path lets the benches find the pumps' symbols in design/ and the well bipolars' in benches/.
define xschem_netlist
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@rm -f $@
	@rm -rf build/xschem/$(2)
	@mkdir -p $(@D) build/xschem/$(2)/.xschem
	HOME=$(abspath build/xschem/$(2)) PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/design:$(CURDIR)/benches \
		xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt $(1); set undo_type memory' -o $(@D) $< \
		</dev/null || { rm -f $@; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ >&2 || { echo "$< places a symbol xschem cannot find" >&2; rm -f $@; exit 1; }
endef

build/netlist/%.spice: design/%.sch
	$(call xschem_netlist,1,$*)
	@grep -q '^\.subckt $*\( \|$$\)' $@ || { echo "$@ does not define .subckt $*" >&2; rm -f $@; exit 1; }

build/bench/%.spice: benches/%.sch $(wildcard design/*.sym design/*.sch benches/*.sym)
	$(call xschem_netlist,0,bench_$*)

# The 100 us restart deck is the 40 us deck with a longer outage, so that both start from the same state.
build/bench/restart_long.spice: build/bench/restart.spice
	sed 's/^\.param down=5u up=45u stop=75u$$/.param down=5u up=105u stop=135u/' $< > $@
	@grep -q '^\.param down=5u up=105u stop=135u$$' $@ || { echo "$< has no 40 us outage to lengthen" >&2; rm -f $@; exit 1; }

# The fast_hot phase deck is the typical one with its own initial voltages, mirror current and steps.
build/bench/phase_hot.spice: build/bench/phase.spice
	sed 's/^\.param hot=0$$/.param hot=1/' $< > $@
	@grep -q '^\.param hot=1$$' $@ || { echo "$< has no hot=0 to set" >&2; rm -f $@; exit 1; }

# pump_fbb places the load switch, whose schematic and symbol it netlists too
build/netlist/pump_fbb.spice: design/load_switch.sch design/load_switch.sym
