# enngmc channel filter

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := lpf_ota lpf_bias lpf_cbank_c1 lpf_cbank_cl lpf_cbank_c2
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt_1v20_27C

.PHONY: all netlist budget ac ota test script-test signoff clean
all: netlist budget ac

netlist: $(NETLISTS)

# Netlist one leaf schematic. HOME needs a .xschem folder, or xschem exits without a netlist.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

# Prototype values and error budget; signoff checks that the committed copy is current
build/doc/budget.rst: model/ladder.tcl
	@mkdir -p build/doc
	tclsh model/ladder.tcl $@

budget: build/doc/budget.rst
	cp build/doc/budget.rst doc/budget.rst

# AC response at one corner
ac: netlist
	signoff sim signoff/lpf.toml ac --corner $(CORNER) --samples 0

# Block testbenches of one OTA at one corner: net figures, then device margins
ota: netlist
	signoff sim signoff/lpf.toml ota --corner $(CORNER)
	signoff sim signoff/lpf.toml ota_sat --corner $(CORNER) --schematic

script-test:
	tclsh tests/all.tcl

# Every configuration, then the open items
signoff: netlist
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: netlist build/doc/budget.rst script-test signoff

clean:
	rm -rf build
