CELLS = commutators commutators_iq ota cmfb fbnet bias
DRAWN = ota cmfb commutators commutators_iq bias fbnet
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: netlists kit
.DELETE_ON_ERROR:

# kit files that the builds and benches read; xschem and Magic say nothing useful when one is missing
KIT_FILES = $(XSCHEMRC) $(MAGICRC) \
	$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib \
	$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi \
	$(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/sg13g2_pr/sg13_lv_nmos.sym

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@for file in $(KIT_FILES); do \
		test -f "$$file" || { echo "kit file missing: $$file (PDK_ROOT=$(PDK_ROOT))" >&2; exit 1; }; \
	done

# schematic netlists
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem:
	mkdir -p $@

# xschem can exit without a netlist when its user folder is missing, so the
# folder is created first and the output is checked. The kit's xschemrc takes its
# library paths from PDK when that is set, so it is pinned to this kit.
build/xschem/%.spice: xschem/%.sch | build/xschem kit
	mkdir -p "$(HOME)/.xschem"
	rm -f $@
	PDK=ihp-sg13g2 xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
		-o $(@D) -N $(@F) $<
	test -s $@

# the arrays place the channel's own symbol, which xschem finds on the user library path
COMMUTATOR_UNIT = xschem/commutator.sch xschem/commutator.sym
build/xschem/commutators.spice build/xschem/commutators_iq.spice: $(COMMUTATOR_UNIT)
build/xschem/commutators.spice build/xschem/commutators_iq.spice: export XSCHEM_USER_LIBRARY_PATH = $(CURDIR)/xschem

# layouts: each script draws its cell and writes CELL.gds into its working folder
.PHONY: layout
layout: $(DRAWN:%=build/layout/%.gds)

build/layout:
	mkdir -p $@

build/layout/%.gds: layout/%.tcl | build/layout kit
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.log 2>&1 \
		|| { tail -20 $*.log >&2; exit 1; }
	@! grep -n '^Error' build/layout/$*.log >&2
	test -s $@

build/layout/commutators_iq.gds: layout/commutators.tcl

# simulated views of the drawn cells: Magic's flat extraction, through signoff's own match,
# with parallel fingers merged into m-multiplied devices (see layout/merge_fingers.py)
.PHONY: extracted
extracted: $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice layout/merge_fingers.py
	rm -f $@
	signoff extract layout/magic.toml $* --to build/extracted/magic --out build/extracted/log/$*
	python3 layout/merge_fingers.py build/extracted/magic/$*.spice $@

# behavioural model
.PHONY: model
model: build/model/skamix.osdi

build/model/skamix.osdi: model/skamix.va
	mkdir -p $(@D)
	openvaf $< -o $@

# sequence generator for the co-simulated benches; the wrapper comes first so that its timescale
# also covers seqgen, which has none, and without which the co-simulation's time never advances
.PHONY: cosim
cosim: build/cosim/seqgen.vvp

build/cosim/seqgen.vvp: benches/seqgen_cosim.sv rtl/seqgen.sv
	mkdir -p $(@D)
	iverilog -g2012 -s seqgen_cosim -o $@ $^

SWEEP_DIR = build/sweeps

# main job: the steered beam at the typical corner
.PHONY: beam test signoff plots
beam: netlists extracted model
	signoff sim signoff/skamix.toml beam --corner tt

test:
	python3 -m pytest -q

signoff: netlists extracted model cosim
	signoff run signoff/skamix.toml

# datasheet plots from the last signoff run
plots:
	python3 doc/plots.py build/signoff/skamix/spec doc

# datasheet tables and plots from the last signoff run, which RUN names,
# e.g. RUN="signoff run signoff/skamix.toml (commit abc1234, 2026-12-20)"
.PHONY: datasheet
datasheet: plots
	@test -n "$(RUN)" || { echo "RUN is not set" >&2; exit 1; }
	python3 doc/tables.py build/signoff/skamix/spec/values.csv "$(RUN)"
	python3 doc/model_table.py build/signoff/skamix/spec "$(RUN)"

# long sweep on the model: the beam pattern over every steering step, both modes, parameters fitted at tt
.PHONY: sweep
sweep: netlists extracted model
	-signoff sim signoff/skamix.toml model --corner tt --out $(SWEEP_DIR)/model
	python3 doc/beam_pattern.py $(SWEEP_DIR)/model/spec/model/tt --command "make sweep"

# sweeps outside CI: the crossings of the specification's ranges, and mismatch at the locked extremes
SWEEP_BENCHES = headroom response noise thd_1m thd_250k loop_1m loop_250k startup summation
CROSSINGS = ff_low_hot_bcs ff_low_hot_wcs ff_high_hot_bcs ff_high_cold_wcs ss_low_hot_bcs ss_cold_bcs \
	fs_low_hot sf_low_cold tt_low_hot tt_high_cold
MISMATCH_CORNERS = tt ss_cold ff_cold
empty :=
comma := ,
commas = $(subst $(empty) $(empty),$(comma),$(strip $(1)))

# signoff sim exits 1 on a missed row as well as on a failed run, so its status is ignored
# and the generator records both, then fails the target if anything missed
.PHONY: crossings mismatch
crossings: netlists extracted model
	-signoff sim sweeps/crossings.toml $(SWEEP_BENCHES) --corner $(call commas,$(CROSSINGS)) -j 4 --out $(SWEEP_DIR)/crossings
	python3 doc/crossings.py sweeps/crossings.toml $(SWEEP_DIR)/crossings/spec/values.csv \
		--corners $(call commas,$(CROSSINGS)) --benches $(call commas,$(SWEEP_BENCHES))

mismatch: netlists extracted model
	-signoff sim signoff/skamix.toml offset --corner $(call commas,$(MISMATCH_CORNERS)) --samples 30 -j 4 \
		--out $(SWEEP_DIR)/offset
	-signoff sim signoff/skamix.toml matching --corner tt --samples 30 -j 4 --out $(SWEEP_DIR)/matching
	python3 doc/mismatch.py signoff/skamix.toml --offset $(SWEEP_DIR)/offset/spec/values.csv \
		--matching $(SWEEP_DIR)/matching/spec/values.csv --corners $(call commas,$(MISMATCH_CORNERS)) \
		--view "every leaf extracted from its layout"
