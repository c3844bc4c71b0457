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

# main job: the steered beam at the typical corner
.PHONY: beam test signoff plots
beam: netlists
	signoff sim signoff/skamix.toml beam --corner tt

test:
	python3 -m pytest -q

signoff: netlists
	signoff run signoff/skamix.toml

# datasheet plots from the last signoff run
plots:
	python3 doc/plots.py build/signoff/skamix/spec doc
