# enngmc channel filter

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := lpf_ota lpf_bias lpf_cbank_c1 lpf_cbank_cl lpf_cbank_c2
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt_1v20_27C

.PHONY: all netlist model budget ladders ac ota crossings plots area layout extract balance layout-png test script-test signoff clean
.PHONY: model-card sweep-codes
all: netlist model budget ladders layout extract ac

netlist: $(NETLISTS)

# Netlist one leaf schematic. HOME needs a .xschem folder, or xschem exits without a netlist.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

# Behavioural OTA for the model and ideal ladders
model: build/model/lpf_ota.osdi

build/model/lpf_ota.osdi: model/lpf_ota.va
	@mkdir -p build/model
	openvaf $< -o $@

# Prototype values and error budget; signoff checks that the committed copy is current
build/doc/budget.rst: model/ladder.tcl
	@mkdir -p build/doc
	tclsh model/ladder.tcl $@

budget: build/doc/budget.rst
	cp build/doc/budget.rst doc/budget.rst

# Ideal Gm-C ladder and its RLC prototype, from the same values; signoff checks that the committed copies are current
LADDERS := build/ladder/lpf_ideal.spice build/ladder/lpf_rlc.spice

build/ladder/lpf_%.spice: model/ladder.tcl
	@mkdir -p build/ladder
	tclsh model/ladder.tcl $* $@

ladders: $(LADDERS)
	cp $(LADDERS) netlist/

# Drawn OTA from its Magic script. Magic exits with 0 after a Tcl error, so
# the old GDS is removed first and a missing one fails the build.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/lpf_ota.gds

build/layout/lpf_ota.gds: layout/lpf_ota.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lpf_ota.tcl $@ </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Extracted OTA with its parallel fingers merged into multi-finger devices. Magic
# writes every finger as a device of its own, which slows the filter benches and
# stops the operating point converging at ss_1v08_m40C.
extract: build/merged/lpf_ota.spice

build/merged/lpf_ota.spice: build/layout/lpf_ota.gds build/netlist/lpf_ota.spice layout/merge_fingers.tcl
	@mkdir -p build/merged
	signoff extract layout/extract.toml lpf_ota
	tclsh layout/merge_fingers.tcl build/extracted/lpf_ota.spice $@

# Wiring capacitance of each p net against its n net in the merged netlist
balance: build/merged/lpf_ota.spice layout/balance.tcl
	tclsh layout/balance.tcl build/merged/lpf_ota.spice

# Datasheet plots of the trimmed response and the output noise at the four corners, outside CI
CORNERS := tt_1v20_27C ss_1v08_m40C ss_1v08_105C ff_1v32_105C
comma := ,
empty :=
space := $(empty) $(empty)
plots: netlist model layout extract
	signoff sim signoff/lpf.toml ac noise --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j $(JOBS) --out build/plots
	tclsh benches/plot.tcl build/plots doc $(CORNERS)

# Area of the filter: the drawn OTA from signoff's figure, the other blocks from their devices
OTA_AREA ?= 80991
area: netlist
	tclsh layout/area.tcl $(OTA_AREA) $(NETLISTS) netlist/lpf_core.spice

# Picture of the drawn OTA
layout-png: doc/lpf_ota_layout.png

doc/lpf_ota_layout.png: build/layout/lpf_ota.gds layout/png.py
	GDS=$< PNG=$@ WIDTH=600 klayout -zz -r layout/png.py

# AC response at one corner
ac: netlist layout extract
	signoff sim signoff/lpf.toml ac --corner $(CORNER) --samples 0

# Block testbenches of one OTA at one corner: net figures, then device margins
ota: netlist layout extract
	signoff sim signoff/lpf.toml ota --corner $(CORNER)
	signoff sim signoff/lpf.toml ota_sat --corner $(CORNER) --schematic

# Shortest bench of each block at the crossings of the corner ranges, outside CI
CROSSINGS := ff_1v08_m40C_wcs ff_1v08_105C_bcs ss_1v08_m40C_bcs ss_1v08_105C_wcs tt_1v08_105C_wcs ss_1v20_105C_wcs ff_1v32_m40C_bcs
JOBS ?= $(shell nproc)
crossings: netlist layout extract
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	    echo "crossing $$corner"; \
	    signoff sim crossings/crossings.toml ota startup bank ac cmfb --corner $$corner --samples 0 -j $(JOBS) \
	        --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || echo "crossing $$corner: a bench failed"; \
	done
	tclsh crossings/record.tcl doc/crossings.rst $$(git rev-parse --short HEAD) $(CROSSINGS)

# Model card at one corner from the model bench, and the model ladder at every trim code
# at the four corners (CORNERS above), outside CI
MODEL_SOURCES := model/card.tcl model/characterise.tcl model/ota_card.sp benches/ota.sp \
	benches/measure.tcl benches/trim.inc benches/ac.sp benches/fixture.inc benches/filter.inc \
	netlist/lpf_core.spice netlist/lpf_top.spice

# The card's revision and bench run are written beside it, for the sweep records. The card is
# written before the ladder comparisons, so a missed model_thd row still leaves a good card.
build/model/cards/%.spice: $(NETLISTS) build/merged/lpf_ota.spice build/model/lpf_ota.osdi $(MODEL_SOURCES)
	@rm -f $@ build/model/cards/$*.run
	@revision=$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain --untracked-files=no -- . ':(exclude)doc')" || echo -dirty); \
	    echo "signoff sim signoff/lpf.toml model --corner $* --samples 0 --out build/model/runs/$*"; \
	    signoff sim signoff/lpf.toml model --corner $* --samples 0 --out build/model/runs/$*; status=$$?; \
	    test -s $@ || { echo "the model bench wrote no $@"; exit 1; }; \
	    test $$status -eq 0 || echo "the model bench missed a row or failed after it wrote the card; its runs are in build/model/runs/$*"; \
	    printf 'revision %s\ncorner %s\ncommand make model-card CORNER=%s\nrun build/model/runs/%s\n' $$revision $* $* $* > build/model/cards/$*.run

model-card:
	@rm -f build/model/cards/$(CORNER).spice
	$(MAKE) build/model/cards/$(CORNER).spice

CARDS := $(CORNERS:%=build/model/cards/%.spice)

sweep-codes: $(CARDS) sweeps/sweep_codes.tcl sweeps/sweep.toml
	@for corner in $(CORNERS); do \
	    rm -f build/sweeps/codes/$$corner.txt; \
	    signoff sim sweeps/sweep.toml sweep_codes --corner $$corner --samples 0 --out build/sweeps/codes/runs/$$corner || exit 1; \
	done
	tclsh sweeps/sweep_codes.tcl report doc/sweep_codes.rst doc/sweep_codes.png $(CORNERS)

# Long sweeps on the model ladder at the four corners, two corners at a time, outside CI.
# Each corner takes its card from build/model/cards. Every run is recorded in doc/sweeps.rst,
# a failed one too, and a target with a failed corner fails after the record is written.
# Run these without -j, because each already runs two simulations at once.
SWEEP_JOBS := 2
SWEEP_RUN = printf '%s\n' $(CORNERS) | xargs -P $(SWEEP_JOBS) -I @ sh -c \
	'signoff sim sweeps/sweeps.toml sweep_$(1) --corner @ --samples 0 --out build/sweeps/$(1)/@ \
	    > build/sweeps/$(1)/@.log 2>&1 && echo "sweep $(1) at @: done" \
	    || { echo "sweep $(1) at @: failed, see build/sweeps/$(1)/@.log"; exit 1; }'

.PHONY: sweeps sweep-thd sweep-im3 sweep-blockers sweep-speed
sweeps: sweep-thd sweep-im3 sweep-blockers sweep-speed

sweep-thd sweep-im3 sweep-blockers: sweep-%: netlist model $(CARDS)
	@rm -rf build/sweeps/$*
	@mkdir -p build/sweeps/$*
	@echo "sweep $* at $(CORNERS)"
	@status=0; $(call SWEEP_RUN,$*) || status=1; \
	    tclsh sweeps/sweeps.tcl record doc/sweeps.rst $(CORNERS) && exit $$status

sweep-speed: netlist model layout extract $(CARDS)
	@rm -rf build/sweeps/speed_model build/sweeps/speed_transistor
	@mkdir -p build/sweeps/speed_model build/sweeps/speed_transistor
	@echo "two-tone record at $(CORNERS) on the model ladder, then on the transistor ladder"
	@status=0; \
	    $(call SWEEP_RUN,speed_model) || status=1; \
	    $(call SWEEP_RUN,speed_transistor) || status=1; \
	    tclsh sweeps/sweeps.tcl record doc/sweeps.rst $(CORNERS) && exit $$status

script-test:
	tclsh tests/all.tcl

# Every configuration, then the open items
# The filter's run leaves most cores idle while its faults run, so the other configurations
# run beside it and their output follows the filter's.
OTHER_CONFIGS := $(filter-out signoff/lpf.toml,$(CONFIGS))
signoff: netlist model layout extract
	@mkdir -p build/logs; status=0; \
	for config in $(OTHER_CONFIGS); do \
	    name=$$(basename $$config .toml); rm -f build/logs/$$name.rc; \
	    { signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc; } & \
	done; \
	signoff run signoff/lpf.toml || status=1; \
	wait; \
	for config in $(OTHER_CONFIGS); do \
	    name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	    test "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 || { echo "signoff run $$config failed"; status=1; }; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: netlist model layout extract balance build/doc/budget.rst $(LADDERS) script-test signoff

clean:
	rm -rf build
