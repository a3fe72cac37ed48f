# pudcyc build and run targets

CONFIG   := signoff/pudcyc.toml
CORNER   ?= tt
BUILD    := build
PYTHON   ?= python3

LAYOUTS  := ota sc_network ref_ladder comparator phase_gen
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

VIN      ?= 0.8
RANGE    ?= 1v

BENCHES  := dc_levels_1v dc_levels_250m ota_loop settling noise power phase_gen_timing comparator_char \
            linearity dynamic trim seq_tb seq_reset seq_flow
DECKS    := dc_levels_1v_deck dc_levels_250m_deck residue decision_levels hold_trace power_sequencer

.PHONY: all rtl netlist layout plots convert check-vin crossed mim-check test signoff pending clean $(addprefix bench-,$(BENCHES)) \
        $(addprefix deck-,$(DECKS))

all: rtl netlist layout

# sequencer for d_cosim
rtl: $(BUILD)/sequencer_cosim.vvp

$(BUILD)/sequencer_cosim.vvp: rtl/sequencer.sv rtl/black_level.sv rtl/sequencer_cosim.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

# synthesised sequencer as kit cells, for the power bench
netlist: $(BUILD)/sequencer_hd.spice

$(BUILD)/sequencer_hd.json: rtl/sequencer.sv rtl/black_level.sv rtl/synth.tcl
	@mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl

$(BUILD)/sequencer_hd.spice: $(BUILD)/sequencer_hd.json scripts/seq_netlist.py
	$(PYTHON) scripts/seq_netlist.py $< $@

# drawn blocks, written to build/layout by each block's Magic script
layout: $(addprefix $(BUILD)/layout/,$(addsuffix .gds,$(LAYOUTS)))

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && $(MAGIC) ../../layout/$*.tcl </dev/null > $*.log 2>&1 || (tail -20 $*.log; exit 1)
	@test -s $@ || (echo "layout: $@ was not written" >&2; exit 1)

# pictures for the documents: the layouts, and the datasheet's curves from
# the run folders of the last sign-off (RUN)
RUN ?= $(BUILD)/signoff/pudcyc

plots: layout
	for cell in $(LAYOUTS); do $${PYTHON_EXE:-python3} scripts/layout_png.py $(BUILD)/layout/$$cell.gds doc/$${cell}_layout.png --size 900 || exit 1; done
	$(PYTHON) scripts/plots.py --run $(RUN) $(if $(LABEL),--label "$(LABEL)")

# project tests
test: all
	$(PYTHON) -m pytest -q tests

# one conversion of VIN in RANGE (1v or 250m) at CORNER
convert: check-vin all
	$(if $(filter 1v 250m,$(RANGE)),,$(error RANGE must be 1v or 250m))
	signoff sim benches/convert.toml convert --corner $(CORNER) --at vin=$(VIN) --at low_range=$(if $(filter 250m,$(RANGE)),1,0)

# VIN must be a plain number of volts, checked before anything is built or run
check-vin:
	@$(PYTHON) -c 'import math, sys; v = float(sys.argv[1]); sys.exit(not (math.isfinite(v) and 0 <= v <= 1.98))' \
	    '$(VIN)' 2>/dev/null || { echo "make convert: VIN must be a voltage in volts from 0 to 1.98, such as VIN=0.9, not '$(VIN)'" >&2; exit 1; }

# each block's shortest bench at the crossed corners of benches/crossed.toml
CROSSED := ss_hot,ff_cold,ff_low_supply,ss_low_rc,ff_high_rc,sf,fs

crossed: all
	signoff sim benches/crossed.toml ota_loop settling phase_gen_timing comparator_char linearity --corner $(CROSSED) --samples 0 --out build/crossed

# the OTA's loops at ff, 85 C with the MIM plates' coupling, which Magic
# counts besides each device, taken out of the extracted netlists
MIM_CELLS := ota sc_network ref_ladder comparator

mim-check: all
	for cell in $(MIM_CELLS); do \
	    signoff extract signoff/$$cell.toml $$cell && \
	    $(PYTHON) scripts/mim_uncount.py build/extracted/$$cell.spice build/mim/$$cell.spice || exit 1; \
	done
	signoff extract signoff/phase_gen.toml phase_gen
	signoff sim benches/mim_uncounted.toml ota_follower ota_loop --corner ff --out build/mim/sim

# one bench at one corner, on the schematic
$(addprefix bench-,$(BENCHES)): bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER) --schematic

# a plain deck alone at one corner, with the drawn blocks extracted
$(addprefix deck-,$(DECKS)): deck-%: all
	signoff sim benches/convert.toml $* --corner $(CORNER) --samples 0

# the whole sign-off
signoff: all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
