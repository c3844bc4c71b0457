CELLS = commutator ota cmfb fbnet bias
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: netlists
.DELETE_ON_ERROR:

# schematic netlists
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem:
	mkdir -p $@

# xschem can exit without a netlist when its user folder is missing, so the
# folder is created first and the output is checked
build/xschem/%.spice: xschem/%.sch | build/xschem
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p "$(HOME)/.xschem"
	rm -f $@
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
		-o $(@D) -N $(@F) $<
	test -s $@
