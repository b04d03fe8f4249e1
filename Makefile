# budpadguard: simulation and sign-off

CONFIG  := signoff/budpadguard.toml
CORNER  ?= tt
TEMP    ?= 27
# iverilog takes TEMP from the environment as its scratch folder
unexport TEMP
MODE    ?= PS
SIGNOFF ?= signoff
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# every configuration in signoff/ but the included fragments
CONFIGS := $(filter-out signoff/corners.toml signoff/%.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
LEAVES  := diode_up diode_down secondary sense_tap force_tap rail_clamp
LAYOUT  := build/layout

hbm_bench = hbm_$(shell echo $(MODE) | tr 'A-Z' 'a-z')
COSIM   := build/logic/select_cosim.vvp

.PHONY: sim hbm bench unit layout extracted signoff pending test model-check model-decay crossings plots clean

sim: layout extracted $(COSIM)
	$(SIGNOFF) sim $(CONFIG) mux --corner $(CORNER) --at temp=$(TEMP)

hbm: layout extracted
	$(SIGNOFF) sim $(CONFIG) $(hbm_bench) --corner $(CORNER)

bench: layout extracted $(COSIM)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

# Leaves first, each GDS given the resistor markers Magic leaves out, then the assembly
# from those GDS, then the path resistances and forward-model areas for pad_core.
layout: $(LAYOUT)/pad_core_drawn.spice

$(LAYOUT)/pad_core_drawn.spice: layout/*.tcl scripts/gds_markers.py scripts/layout_figures.py
	mkdir -p $(LAYOUT)
	$(MAGIC) layout/build.tcl > $(LAYOUT).leaves.log 2>&1 || { tail -20 $(LAYOUT).leaves.log; exit 1; }
	$(PYTHON) scripts/gds_markers.py $(LEAVES:%=$(LAYOUT)/%.gds)
	$(MAGIC) layout/assemble.tcl > $(LAYOUT).assembly.log 2>&1 || { tail -20 $(LAYOUT).assembly.log; exit 1; }
	$(PYTHON) scripts/layout_figures.py --out $@

# The leaves' configurations run at low priority beside the macro's, whose longest benches
# leave cores idle towards its end; their reports are printed after it.
LEAF_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

signoff: layout extracted $(COSIM)
	@mkdir -p build/logs; \
	( for config in $(LEAF_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    nice -n 10 $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	  done ) & leaves=$$!; \
	echo "== $(CONFIG)"; $(SIGNOFF) run $(CONFIG); status=$$?; \
	wait $$leaves; \
	for config in $(LEAF_CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit schematics
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# the model against the transistors at one corner
model-check: layout extracted
	$(SIGNOFF) sim $(CONFIG) model_check --corner $(CORNER)

# the model's 10 us decay of every mode at both polarities, at tt, into the model notes
model-decay: layout extracted
	$(SIGNOFF) sim $(CONFIG) model_fit --corner tt
	$(PYTHON) scripts/model_decay.py --params build/model/tt/params.sv --doc doc/notes/model.md

crossings: layout
	scripts/crossings.sh

plots: layout
	$(SIGNOFF) sim $(CONFIG) hbm_ps hbm_nd --corner ss,ff --out build/plots
	$(PYTHON) scripts/plot_discharge.py --output doc/plots/hbm_ps.png \
	  "ss 125 C=build/plots/spec/hbm_ps/ss_temp_125/discharge.raw" \
	  "ff -40 C=build/plots/spec/hbm_ps/ff_temp_-40/discharge.raw"
	$(PYTHON) scripts/plot_discharge.py --output doc/plots/hbm_nd.png \
	  "ss 125 C=build/plots/spec/hbm_nd/ss_temp_125/discharge.raw" \
	  "ff -40 C=build/plots/spec/hbm_nd/ff_temp_-40/discharge.raw"
	$(PYTHON) scripts/layout_png.py $(LAYOUT)/pad_cell.gds --output doc/plots/pad_cell.png

# the datasheet's curves at tt, outside CI (needs matplotlib)
datasheet-plots: layout extracted
	$(SIGNOFF) sim $(CONFIG) switch_rv thd --corner tt --out build/datasheet/signoff
	$(SIGNOFF) sim sweeps/datasheet.toml pad_cv --corner tt --out build/datasheet/sweeps
	$(SIGNOFF) sim $(CONFIG) model_check --corner tt --out build/datasheet/model
	$(PYTHON) scripts/datasheet_plots.py --label "tt, $$(git rev-parse --short HEAD)" --out doc/plots \
	  --switch-rv build/datasheet/signoff/spec/switch_rv/tt/switch_rv.txt \
	  --pad-cv build/datasheet/sweeps/spec/pad_cv/tt/run.log \
	  --thd build/datasheet/signoff/spec/thd/tt/thd_wave.txt \
	  --model-nd build/datasheet/model/spec/model_check/tt

clean:
	rm -rf build

# Cells whose primaries have source and drain on one net: Magic's extraction, then each
# finger given its drawn junction area. signoff extracts from a copy of the cell's
# configuration without the extracted key, since it refuses a missing netlist.
JUNCTION_CELLS := diode_up diode_down secondary sense_tap force_tap

extracted: $(JUNCTION_CELLS:%=$(LAYOUT)/%.extracted.spice) $(LAYOUT)/rail_clamp.extracted.spice \
  $(LAYOUT)/pad_wiring.spice $(LAYOUT)/pad_cell.extracted.spice

$(LAYOUT)/%.extracted.spice: $(LAYOUT)/pad_core_drawn.spice cells/%.spice signoff/%.toml scripts/junction_areas.py
	grep -v '^extracted = ' signoff/$*.toml > $(LAYOUT)/extract_$*.toml
	$(SIGNOFF) extract $(LAYOUT)/extract_$*.toml $* --out $(LAYOUT)/extract_$* --to $(LAYOUT)/magic \
	  > $(LAYOUT)/extract_$*.log 2>&1 || { cat $(LAYOUT)/extract_$*.log; exit 1; }
	$(PYTHON) scripts/junction_areas.py $(LAYOUT)/magic/$*.spice --schematic cells/$*.spice $* --out $@

# The rail clamp: Magic's extraction with its parallel fingers merged into kit devices
# with m, so that the four clamps are 40 devices in the macro's powered benches, not 970.
$(LAYOUT)/rail_clamp.extracted.spice: $(LAYOUT)/pad_core_drawn.spice cells/rail_clamp.spice signoff/rail_clamp.toml scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/rail_clamp.toml rail_clamp --out $(LAYOUT)/extract_rail_clamp --to $(LAYOUT)/magic \
	  > $(LAYOUT)/extract_rail_clamp.log 2>&1 || { cat $(LAYOUT)/extract_rail_clamp.log; exit 1; }
	$(PYTHON) scripts/merge_fingers.py $(LAYOUT)/magic/rail_clamp.spice --out $@

# the assembly: its own wiring on PAD for pad_core in place of an estimate, and its
# extraction with the drawn junction areas for its own configuration
$(LAYOUT)/magic/pad_cell.spice: $(JUNCTION_CELLS:%=$(LAYOUT)/%.extracted.spice)
	grep -v '^extracted = ' signoff/pad_cell.toml > $(LAYOUT)/extract_pad_cell.toml
	$(SIGNOFF) extract $(LAYOUT)/extract_pad_cell.toml pad_cell --out $(LAYOUT)/extract_pad_cell --to $(LAYOUT)/magic \
	  > $(LAYOUT)/extract_pad_cell.log 2>&1 || { cat $(LAYOUT)/extract_pad_cell.log; exit 1; }

$(LAYOUT)/pad_wiring.spice: $(LAYOUT)/magic/pad_cell.spice scripts/pad_wiring.py
	$(PYTHON) scripts/pad_wiring.py $< $(JUNCTION_CELLS:%=$(LAYOUT)/magic/%.spice) --out $@

$(LAYOUT)/pad_cell.extracted.spice: $(LAYOUT)/magic/pad_cell.spice scripts/junction_areas.py
	$(PYTHON) scripts/junction_areas.py $< $(foreach cell,$(JUNCTION_CELLS),--schematic cells/$(cell).spice $(cell)) \
	  --instance diode_up=xup --instance diode_down=xdown --instance secondary=xsecondary \
	  --instance sense_tap=xsense --instance force_tap=xforce --out $@

# each cell's xschem schematic netlisted into build/xschem and compared with its SPICE cell
.PHONY: schematics datasheet-plots logic-cosim logic-bench logic-reset flow
schematics:
	$(PYTHON) scripts/xschem_check.py

# the select logic: its cosimulation object for the mux bench, its benches and its flow
logic-cosim: $(COSIM)

$(COSIM): rtl/select_control.sv benches/logic/select_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

logic-bench:
	scripts/logic_sim.sh logic_bench

logic-reset:
	scripts/logic_sim.sh logic_reset

flow:
	flow/run.sh
