# genkvga build and tests

BUILD := build
RTL := rtl/kvga_seq.sv rtl/kvga_seq_cosim.sv

.PHONY: all cosim layout plots test table logic flow crossings signoff check clean \
	touchstone datasheet-plots datasheet-table noise iref switch p1db-corners mismatch-yield \
	resistance pi-section switch-layout device-capacitance

PYTHON_EXE ?= python3
RUN ?= $(BUILD)/signoff/genkvga
WAKE_RUN ?= $(RUN)
RECORDS := $(BUILD)/records
RECORDS_CONFIG := $(RECORDS)/genkvga_records.toml
comma := ,
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

all: cosim layout

# Compile the sequencer for ngspice d_cosim
cosim: $(BUILD)/kvga_seq_cosim.vvp

$(BUILD)/kvga_seq_cosim.vvp: $(RTL) | $(BUILD)
	iverilog -g2012 -Wall -s kvga_seq_cosim -o $@ $(RTL)

$(BUILD):
	mkdir -p $@

# Draw the attenuator core, then add the EXTBlock that Magic leaves off rppd
layout: $(BUILD)/layout/kvga_att_core.gds $(BUILD)/layout/kvga_att_core.spice

$(BUILD)/layout/kvga_att_core.gds: layout/kvga_att_core.tcl layout/kvga_layout.tcl layout/extblock.py
	mkdir -p $(BUILD)/layout
	rm -f $@
	$(MAGIC) layout/kvga_att_core.tcl > $(BUILD)/layout/magic.log 2>&1
	@if grep -i "error" $(BUILD)/layout/magic.log; then rm -f $@; exit 1; fi
	$(PYTHON_EXE) layout/extblock.py $@

# Extract the core with capacitance, and merge each transistor's fingers
# The devices keep the kit's overlap and fringe estimate (pre_layout=1), because Magic's
# rules ignore the device types and find almost none of the gate-to-contact capacitance.
$(BUILD)/layout/kvga_att_core.spice: $(BUILD)/layout/kvga_att_core.gds layout/extract.tcl layout/merge_fingers.py
	rm -rf $(BUILD)/layout/extract $@
	mkdir -p $(BUILD)/layout/extract
	EXTRACT_GDS=$< EXTRACT_DIR=$(BUILD)/layout/extract $(MAGIC) layout/extract.tcl > $(BUILD)/layout/extract.log 2>&1
	@if grep -i "error" $(BUILD)/layout/extract.log; then exit 1; fi
	$(PYTHON_EXE) layout/merge_fingers.py $(BUILD)/layout/extract/kvga_att_core_flat.spice $@ --pre-layout 1

# Draw one line-leg switch with the core's procedures, and extract it as the core is
SWITCH_LAYOUT := $(BUILD)/layout/switch
switch-layout: $(SWITCH_LAYOUT)/kvga_switch.spice $(SWITCH_LAYOUT)/kvga_switch_pre_layout.spice

$(SWITCH_LAYOUT)/kvga_switch.gds: layout/switch.tcl layout/kvga_layout.tcl
	mkdir -p $(SWITCH_LAYOUT)
	rm -f $@
	$(MAGIC) layout/switch.tcl > $(SWITCH_LAYOUT)/magic.log 2>&1
	@if grep -i "error" $(SWITCH_LAYOUT)/magic.log; then rm -f $@; exit 1; fi

$(SWITCH_LAYOUT)/kvga_switch.spice: $(SWITCH_LAYOUT)/kvga_switch.gds layout/extract.tcl layout/merge_fingers.py
	rm -rf $(SWITCH_LAYOUT)/extract $@
	mkdir -p $(SWITCH_LAYOUT)/extract
	EXTRACT_GDS=$< EXTRACT_CELL=kvga_switch EXTRACT_DIR=$(SWITCH_LAYOUT)/extract \
		$(MAGIC) layout/extract.tcl > $(SWITCH_LAYOUT)/extract.log 2>&1
	@if grep -i "error" $(SWITCH_LAYOUT)/extract.log; then exit 1; fi
	$(PYTHON_EXE) layout/merge_fingers.py $(SWITCH_LAYOUT)/extract/kvga_switch_flat.spice $@ \
		--cell kvga_switch --ports "D G S B" --ground B

# The same netlist with the kit's overlap and fringe estimate added back
$(SWITCH_LAYOUT)/kvga_switch_pre_layout.spice: $(SWITCH_LAYOUT)/kvga_switch.spice
	$(PYTHON_EXE) layout/merge_fingers.py $(SWITCH_LAYOUT)/extract/kvga_switch_flat.spice $@ \
		--cell kvga_switch_pre_layout --ports "D G S B" --ground B --pre-layout 1

# Print the extracted switch's two-port Y against the kit's device at 22.8 GHz (outside CI)
DEVCAP_CONFIG := $(BUILD)/devcap/genkvga_device_capacitance.toml
device-capacitance: all switch-layout
	python3 scripts/device_capacitance.py config $(DEVCAP_CONFIG)
	signoff sim $(DEVCAP_CONFIG) devcap --samples 0 --corner tt --out $(BUILD)/devcap/run \
		> $(BUILD)/devcap/sim.log 2>&1 || { tail -20 $(BUILD)/devcap/sim.log; exit 1; }
	python3 scripts/device_capacitance.py table $(BUILD)/devcap/run

# Print the core's ground resistance to its nearest pin and the replica's source line
resistance: layout
	python3 scripts/ground_resistance.py

# Draw a picture of the core for the documents
plots: doc/kvga_att_core_layout.png

doc/kvga_att_core_layout.png: $(BUILD)/layout/kvga_att_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# Write each corner's 32 states of an ac run as Touchstone files
touchstone:
	rm -rf $(BUILD)/touchstone
	python3 scripts/touchstone.py $(RUN) $(BUILD)/touchstone

# Draw the datasheet's error and wake plots from the runs
datasheet-plots: touchstone
	python3 scripts/datasheet_plots.py $(BUILD)/touchstone $(WAKE_RUN) doc

# Run the main configuration with the records' benches and corners added (outside CI)
define record
	python3 scripts/records.py config $(RECORDS_CONFIG)
	signoff sim $(RECORDS_CONFIG) $(1) --samples 0 -j 2 --corner $(2) --out $(RECORDS)/$(3) \
		> $(RECORDS)/$(3).log 2>&1 || { tail -20 $(RECORDS)/$(3).log; exit 1; }
endef

# Print the noise figure at codes 0 and 31 at every corner
noise: all
	$(call record,noise,tt$(comma)ss_hot$(comma)ss_cold$(comma)ff_cold,noise)
	python3 scripts/noise_figure.py table $(RECORDS)/noise

# Print the replica on-resistance and ac figures with IREF 1% high and low
iref: all
	$(call record,ac op,tt$(comma)tt_iref_high$(comma)tt_iref_low,iref)
	python3 scripts/records.py iref $(RECORDS)/iref

# Print the unit switch's figures of merit at every corner
switch: all
	$(call record,switch,tt$(comma)ss_hot$(comma)ss_cold$(comma)ff_cold,switch)
	python3 scripts/switch_figures.py table $(RECORDS)/switch

# Print the pi sections alone, then the pi bits in the chain, over cap_cmim and process (outside CI)
# The chain runs without the package's supply inductance until VCC has its bypass.
SECTION_CORNERS := tt,tt_cap_bcs,tt_cap_wcs,ss_process,ff_process,ss_hot,ss_cold,ff_cold
PI_BITS_AT ?=
pi-section: all
	mkdir -p $(RECORDS)
	python3 scripts/records.py config $(RECORDS_CONFIG)
	@status=0; \
	signoff sim $(RECORDS_CONFIG) section --samples 0 -j 2 --corner $(SECTION_CORNERS) \
		--out $(RECORDS)/section > $(RECORDS)/section.log 2>&1 || status=1; \
	signoff sim $(RECORDS_CONFIG) ac $(PI_BITS_AT) --samples 0 -j 2 --corner tt,tt_cap_bcs,tt_cap_wcs \
		--out $(RECORDS)/pi_bits > $(RECORDS)/pi_bits.log 2>&1 || status=1; \
	grep -E '^ac ' $(RECORDS)/pi_bits.log; \
	python3 scripts/pi_section.py table $(RECORDS)/section || status=1; \
	python3 scripts/pi_section.py bits $(RECORDS)/pi_bits || status=1; \
	exit $$status

# Run the measurement tests
test:
	python3 -m pytest -v tests

# Print the 32-state table at the typical corner
table: all
	signoff sim signoff/genkvga.toml ac --corner tt
	python3 scripts/sparams.py table $(BUILD)/signoff/genkvga.sim.ac/spec/ac/tt

# Run the sequencer's logic bench and reset test, and its routed flow (outside signoff)
logic: | $(BUILD)
	mkdir -p $(BUILD)/logic
	python3 scripts/logic_bench.py $(BUILD)/logic

flow: | $(BUILD)
	flow/run.sh $(BUILD)/flow

# Run the shortest bench of each block at all 128 crossings (outside CI)
crossings: all
	mkdir -p $(BUILD)/crossings
	python3 scripts/crossings.py $(BUILD)/crossings/genkvga_full.toml > $(BUILD)/crossings/names.txt
	signoff sim $(BUILD)/crossings/genkvga_full.toml ac ron op --samples 0 \
		--corner $$(cat $(BUILD)/crossings/names.txt) > $(BUILD)/crossings/sim.log \
		|| { tail -20 $(BUILD)/crossings/sim.log; exit 1; }
	grep -E '^(ac|ron|op) ' $(BUILD)/crossings/sim.log

# Run the p1db bench at the four corners of the locked limits (outside CI)
p1db-corners: all
	mkdir -p $(BUILD)/records
	@status=0; \
	signoff sim signoff/genkvga.toml p1db --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 \
		--out $(BUILD)/records/p1db > $(BUILD)/records/p1db.log || status=1; \
	tail -5 $(BUILD)/records/p1db.log; \
	python3 scripts/p1db_corners.py $(BUILD)/records/p1db tt,ss_hot,ss_cold,ff_cold || status=1; \
	exit $$status

# Run the ac bench on 300 mismatch samples at tt and count those that meet every ac row (outside CI)
mismatch-yield: all
	mkdir -p $(BUILD)/records
	@status=0; \
	signoff sim signoff/genkvga.toml ac --corner tt --samples 300 -j 2 \
		--out $(BUILD)/records/mismatch > $(BUILD)/records/mismatch.log || status=1; \
	tail -5 $(BUILD)/records/mismatch.log; \
	python3 scripts/mismatch_yield.py $(BUILD)/records/mismatch 300 || status=1; \
	exit $$status

# Run every sign-off configuration, then print what is still open
# The drawn core's and the crossings' configurations run side by side, and then the
# chain's, whose long transients take every core. TESTS names a command that runs
# beside the short configurations.
CHAIN_CONFIG := signoff/genkvga.toml
SHORT_CONFIGS = $(filter-out $(CHAIN_CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
TESTS ?= true
signoff: all
	@status=0; mkdir -p $(BUILD)/logs; \
	$(TESTS) > $(BUILD)/logs/tests.log 2>&1 & tests=$$!; \
	pids=""; \
	for config in $(SHORT_CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config -j 3 > $(BUILD)/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
		wait $${entry%%:*} || status=1; \
		echo "make: signoff run signoff/$${entry#*:}.toml"; \
		cat $(BUILD)/logs/$${entry#*:}.log; \
	done; \
	wait $$tests || status=1; \
	echo "make: signoff run $(CHAIN_CONFIG)"; \
	signoff run $(CHAIN_CONFIG) || status=1; \
	echo "Pending (signoff/pending):"; \
	cat signoff/pending || status=1; \
	echo "make: $(TESTS)"; \
	cat $(BUILD)/logs/tests.log; \
	exit $$status

# Write the datasheet's results table from the last `make signoff`
SIGNOFF_RUNS ?= $(BUILD)/signoff
datasheet-table:
	python3 scripts/datasheet_table.py \
		signoff/genkvga.toml $(SIGNOFF_RUNS)/genkvga/spec/values.csv \
		signoff/genkvga_crossings.toml $(SIGNOFF_RUNS)/genkvga_crossings/spec/values.csv \
		signoff/kvga_att_core.toml $(SIGNOFF_RUNS)/kvga_att_core/spec/values.csv \
		> $(BUILD)/datasheet_results.rst
	mv $(BUILD)/datasheet_results.rst doc/datasheet_results.rst

# Build, then test the measurement code and sign off
check: all
	@$(MAKE) --no-print-directory signoff TESTS="python3 -m pytest -v tests"

clean:
	rm -rf $(BUILD)
