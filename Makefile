# pudcyc build and run targets

CONFIG   := signoff/pudcyc.toml
CORNER   ?= tt
BUILD    := build
PYTHON   ?= python3

BENCHES  := dc_levels_1v dc_levels_250m ota_loop settling noise power phase_gen_timing comparator_char

.PHONY: all rtl netlist test signoff pending clean $(addprefix bench-,$(BENCHES))

all: rtl netlist

# sequencer for d_cosim
rtl: $(BUILD)/sequencer_cosim.vvp

$(BUILD)/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

# synthesised sequencer as kit cells, for the power bench
netlist: $(BUILD)/sequencer_hd.spice

$(BUILD)/sequencer_hd.json: rtl/sequencer.sv rtl/synth.tcl
	@mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl

$(BUILD)/sequencer_hd.spice: $(BUILD)/sequencer_hd.json scripts/seq_netlist.py
	$(PYTHON) scripts/seq_netlist.py $< $@

# project tests
test: all
	$(PYTHON) -m pytest -q tests

# one bench at one corner, on the schematic
$(addprefix bench-,$(BENCHES)): bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER) --schematic

# the whole sign-off
signoff: all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
