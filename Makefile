PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(CELLS)))

export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/cells

.PHONY: all netlists test plots crossings decks
all: netlists sequencer

include rtl/sequencer.mk

netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: cells/%.sch cells/nfet.sym cells/pfet.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $< </dev/null >$@.log 2>&1
	@! grep -q "IS MISSING" $@ || { echo "$@: missing symbol"; rm -f $@; exit 1; }
	@test -s $@

test: all
	python3 -m pytest -q tests

plots:
	python3 doc/plots/trim_plot.py build/signoff/novrix/spec doc/trim.png

decks: benches/standby.sp

benches/standby.sp: benches/standby_deck.py
	python3 benches/standby_deck.py --output $@

CROSSING_BENCHES ?= write_trip sense decoder wordline_driver sleep_switch delay_line history trim
CROSSING_JOBS ?= 3

crossings: netlists
	signoff sim benches/crossings/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_JOBS) --out $(BUILD)/signoff/crossings
