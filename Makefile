# genkvga build and tests

BUILD := build
RTL := rtl/kvga_seq.sv rtl/kvga_seq_cosim.sv

.PHONY: all cosim layout plots test table logic flow crossings p1db-corners mismatch-yield signoff check clean

PYTHON_EXE ?= python3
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

$(BUILD)/layout/kvga_att_core.gds: layout/kvga_att_core.tcl layout/extblock.py
	mkdir -p $(BUILD)/layout
	rm -f $@
	$(MAGIC) layout/kvga_att_core.tcl > $(BUILD)/layout/magic.log 2>&1
	@if grep -i "error" $(BUILD)/layout/magic.log; then rm -f $@; exit 1; fi
	$(PYTHON_EXE) layout/extblock.py $@

# Extract the core with capacitance, and merge each transistor's fingers
$(BUILD)/layout/kvga_att_core.spice: $(BUILD)/layout/kvga_att_core.gds layout/extract.tcl layout/merge_fingers.py
	rm -rf $(BUILD)/layout/extract $@
	mkdir -p $(BUILD)/layout/extract
	CORE_GDS=$< EXTRACT_DIR=$(BUILD)/layout/extract $(MAGIC) layout/extract.tcl > $(BUILD)/layout/extract.log 2>&1
	@if grep -i "error" $(BUILD)/layout/extract.log; then exit 1; fi
	$(PYTHON_EXE) layout/merge_fingers.py $(BUILD)/layout/extract/kvga_att_core_flat.spice $@

# Draw a picture of the core for the documents
plots: doc/kvga_att_core_layout.png

doc/kvga_att_core_layout.png: $(BUILD)/layout/kvga_att_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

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
signoff: all
	@status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "make: signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "Pending (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# Build, test the measurement code, then sign off
check: all test signoff

clean:
	rm -rf $(BUILD)
