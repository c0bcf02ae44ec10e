XSCHEM_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_FLAGS = -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 1; set undo_type memory'

# Give each run a home of its own with an empty .xschem. xschem netlists nothing without that
# folder, and parallel runs sharing one would rewrite its recent_files under each other.
# Set PDK, because the kit's xschemrc takes the kit name from it and stops halfway on any other.
# Read stdin from /dev/null, or xschem prints its start-up lines in parallel builds.
build/netlist/%.spice: design/%.sch
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@rm -f $@
	@rm -rf build/xschem/$*
	@mkdir -p $(@D) build/xschem/$*/.xschem
	HOME=$(abspath build/xschem/$*) PDK=ihp-sg13g2 xschem $(XSCHEM_FLAGS) -o $(@D) $< </dev/null \
		|| { rm -f $@; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ >&2 || { echo "$< places a symbol xschem cannot find" >&2; rm -f $@; exit 1; }
	@grep -q '^\.subckt $*\( \|$$\)' $@ || { echo "$@ does not define .subckt $*" >&2; rm -f $@; exit 1; }

# Benches are top levels, and find the pumps' symbols in design/ and the well bipolars' in benches/.
build/bench/%.spice: benches/%.sch $(wildcard design/*.sym design/*.sch benches/*.sym)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@rm -f $@
	@rm -rf build/xschem/bench_$*
	@mkdir -p $(@D) build/xschem/bench_$*/.xschem
	HOME=$(abspath build/xschem/bench_$*) PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/design:$(CURDIR)/benches \
		xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 0; set undo_type memory' -o $(@D) $< </dev/null \
		|| { rm -f $@; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ >&2 || { echo "$< places a symbol xschem cannot find" >&2; rm -f $@; exit 1; }
