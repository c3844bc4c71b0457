CELLS = commutator ota cmfb fbnet bias
DRAWN = ota cmfb
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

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

# layouts: each script draws its cell and writes CELL.gds into its working folder
.PHONY: layout
layout: $(DRAWN:%=build/layout/%.gds)

build/layout:
	mkdir -p $@

build/layout/%.gds: layout/%.tcl | build/layout
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.log 2>&1 \
		|| { tail -20 $*.log >&2; exit 1; }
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
