PDK_ROOT ?= /opt/pdk
KIT ?= $(PDK_ROOT)/ihp-sg13g2
BUILD ?= build

SEQUENCER_LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQUENCER_KIT_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQUENCER_WORK := $(BUILD)/sequencer

.PHONY: sequencer
sequencer: $(BUILD)/netlist/novrix_sequencer.spice

$(BUILD)/netlist/novrix_sequencer.spice: rtl/novrix_sequencer.sv rtl/synth.tcl $(SEQUENCER_LIBERTY) $(SEQUENCER_KIT_SPICE)
	@mkdir -p $(@D) $(SEQUENCER_WORK)
	@rm -f $@
	TMPDIR=/tmp yosys -q -l $(SEQUENCER_WORK)/yosys.log -c rtl/synth.tcl -- \
	  $< $(SEQUENCER_LIBERTY) $(SEQUENCER_KIT_SPICE) $(SEQUENCER_WORK) $@.tmp
	mv $@.tmp $@
