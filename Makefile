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
OTA_AREA ?= 77025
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
CROSSINGS := ff_1v08_m40C_wcs ff_1v08_105C_bcs ss_1v08_m40C_bcs
JOBS ?= $(shell nproc)
crossings: netlist layout extract
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	    echo "crossing $$corner"; \
	    signoff sim crossings/crossings.toml ota startup bank ac cmfb --corner $$corner --samples 0 -j $(JOBS) \
	        --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || echo "crossing $$corner: a bench failed"; \
	done
	tclsh crossings/record.tcl doc/crossings.rst $$(git rev-parse --short HEAD)

# Model card at one corner from the model bench, and the model ladder at every trim code
# at the four corners (CORNERS above), outside CI
MODEL_SOURCES := model/card.tcl model/characterise.tcl model/ota_card.sp benches/ota.sp \
	benches/measure.tcl benches/trim.inc benches/ac.sp benches/fixture.inc benches/filter.inc \
	netlist/lpf_core.spice netlist/lpf_top.spice

build/model/cards/%.spice: $(NETLISTS) build/merged/lpf_ota.spice build/model/lpf_ota.osdi $(MODEL_SOURCES)
	signoff sim signoff/lpf.toml model --corner $* --out build/model/runs/$* || { rm -f $@; exit 1; }
	@test -s $@ || { echo "the model bench wrote no $@"; exit 1; }

model-card:
	@rm -f build/model/cards/$(CORNER).spice
	$(MAKE) build/model/cards/$(CORNER).spice

sweep-codes: $(CORNERS:%=build/model/cards/%.spice) model/sweep_codes.tcl model/sweep.toml
	@for corner in $(CORNERS); do \
	    rm -f build/model/sweep/$$corner.txt; \
	    signoff sim model/sweep.toml sweep_codes --corner $$corner --out build/model/sweep/runs/$$corner || exit 1; \
	done
	tclsh model/sweep_codes.tcl report doc/sweep_codes.rst doc/sweep_codes.png $(CORNERS)

# Long sweeps on the model ladder at one corner, outside CI. Each records its result in
# doc/sweeps.rst, a failure too, and then fails.
CARD ?= build/model/cards/$(CORNER).spice
SWEEP_RUN = SWEEP_CARD=$(CARD) signoff sim model/sweeps.toml sweep_$(1) --corner $(CORNER) --samples 0 \
	--out build/sweeps/$(CORNER)/$(1) > build/sweeps/$(CORNER)/$(1).log 2>&1

.PHONY: sweeps sweep-thd sweep-im3 sweep-blockers sweep-speed sweep-card
sweeps: sweep-thd sweep-im3 sweep-blockers sweep-speed

sweep-card:
	@test -s $(CARD) || { echo "no model card $(CARD); pass CARD=FILE"; exit 1; }

sweep-thd sweep-im3 sweep-blockers: sweep-%: netlist model sweep-card
	@mkdir -p build/sweeps/$(CORNER)
	@rm -rf build/sweeps/$(CORNER)/$*
	@echo "sweep $* at $(CORNER) with $(CARD)"
	@$(call SWEEP_RUN,$*); status=$$?; cat build/sweeps/$(CORNER)/$*.log; \
	    tclsh model/sweeps.tcl record doc/sweeps.rst && exit $$status

sweep-speed: netlist model layout extract sweep-card
	@mkdir -p build/sweeps/$(CORNER)
	@rm -rf build/sweeps/$(CORNER)/speed_model build/sweeps/$(CORNER)/speed_transistor
	@echo "two-tone record at $(CORNER) on the model ladder with $(CARD), then on the transistor ladder"
	@status=0; \
	    $(call SWEEP_RUN,speed_model) || status=1; cat build/sweeps/$(CORNER)/speed_model.log; \
	    $(call SWEEP_RUN,speed_transistor) || status=1; cat build/sweeps/$(CORNER)/speed_transistor.log; \
	    tclsh model/sweeps.tcl record doc/sweeps.rst && exit $$status

script-test:
	tclsh tests/all.tcl

# Every configuration, then the open items
signoff: netlist model layout extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: netlist model layout extract balance build/doc/budget.rst $(LADDERS) script-test signoff

clean:
	rm -rf build
