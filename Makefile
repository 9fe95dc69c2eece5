PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(CELLS)))

export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/cells

.PHONY: all netlists test plots crossings decks sequences layout flow reset-test
all: netlists sequencer layout

include rtl/sequencer.mk

netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: cells/%.sch cells/nfet.sym cells/pfet.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $< </dev/null >$@.log 2>&1
	@! grep -q "IS MISSING" $@ || { echo "$@: missing symbol"; rm -f $@; exit 1; }
	@test -s $@

# the drawn column and its cells, checked and extracted by signoff/novrix_column.toml and simulated by signoff/novrix.toml
layout:
	@mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/*.gds
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc layout/novrix_column.tcl </dev/null >$(BUILD)/layout/magic.log 2>&1
	@for cell in novrix_bitcell novrix_bitcell_array novrix_sense novrix_precharge novrix_latch novrix_write_driver novrix_column; do test -s $(BUILD)/layout/$$cell.gds || { echo "layout: no $$cell.gds, see $(BUILD)/layout/magic.log"; exit 1; }; done

test: all
	python3 -m pytest -q tests

# the sequencer through the stock OpenROAD flow, into build/flow
flow:
	python3 flow/run.py --build $(BUILD)/flow

# the sequencer from power-up through reset in Icarus, also run as the reset bench of signoff/novrix.toml
reset-test:
	python3 benches/reset_test.py

plots:
	python3 doc/plots/trim_plot.py build/signoff/novrix/spec doc/trim.png
	python3 doc/plots/layout_plot.py build/layout doc/layout.png
	python3 doc/plots/bitline_plot.py build/signoff/novrix_column doc/bitline.png tt

decks: benches/standby.sp

benches/standby.sp: benches/standby_deck.py
	python3 benches/standby_deck.py --output $@

CROSSING_BENCHES ?= write_trip sense decoder wordline_driver sleep_switch delay_line history trim
CROSSING_JOBS ?= 3

crossings: netlists
	signoff sim benches/crossings/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_JOBS) --out $(BUILD)/signoff/crossings

SEQUENCE_SEEDS ?= 7 11
SEQUENCE_CORNERS ?= tt ss_cold ff_hot sf_cold fs_hot
SEQUENCES := $(BUILD)/sequences
SEQUENCE_RESULTS := $(foreach seed,$(SEQUENCE_SEEDS),$(foreach corner,$(SEQUENCE_CORNERS),$(SEQUENCES)/$(seed)/$(corner).txt))
SEQUENCE_INPUTS := $(NETLISTS) $(BUILD)/netlist/novrix_sequencer.spice $(wildcard netlist/*.spice) benches/macro.py \
	benches/trim_column.inc benches/trim_search.inc benches/sequences.toml signoff/novrix.toml signoff/novrix.limits.toml

sequences: $(SEQUENCE_RESULTS)
	cat $^ >$(SEQUENCES)/summary.txt
	@cat $(SEQUENCES)/summary.txt
	@if grep -qv '; errors 0, stored errors 0, no stop, cpu ' $(SEQUENCES)/summary.txt; then \
	  echo "sequences: wrong bits or a stop, see $(SEQUENCES)/summary.txt"; exit 1; fi

# The bench exits non-zero on a stop after recording it, so signoff's status is ignored here and a missing
# record fails instead. CPU is the operating system's, for the whole signoff run of one seed at one corner.
$(SEQUENCES)/%.txt: $(SEQUENCE_INPUTS)
	@mkdir -p $(@D)
	@rm -f $@ $(SEQUENCES)/$*.time
	-/usr/bin/time -f '%U %S' -o $(SEQUENCES)/$*.time signoff sim benches/sequences.toml sequences \
	  -D seed=$(patsubst %/,%,$(dir $*)) --corner $(notdir $*) -j 1 --out $(SEQUENCES)/$*
	@test -s $(SEQUENCES)/$*/spec/sequences/$(notdir $*)/sequence.txt || { echo "$@: the bench recorded no result"; exit 1; }
	@echo "$$(cat $(SEQUENCES)/$*/spec/sequences/$(notdir $*)/sequence.txt), cpu $$(tail -n 1 $(SEQUENCES)/$*.time | awk '{ printf "%.0f", $$1 + $$2 }') s" >$@

# real-number model, its logic testbench and its agreement with the transistors
MODEL_CORNERS ?= tt ss_cold ff_hot sf_cold fs_hot

.PHONY: model-test logic model
model-test:
	python3 -m pytest -q tests/test_model.py

logic: all
	signoff sim signoff/novrix.toml logic -j 1

model: all
	@for corner in $(MODEL_CORNERS); do signoff sim signoff/novrix.toml model --corner $$corner -j 1 || exit 1; done
