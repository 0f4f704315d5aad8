# genkvga build and tests

BUILD := build
RTL := rtl/kvga_seq.sv rtl/kvga_seq_cosim.sv

.PHONY: all cosim test clean

all: cosim

# Compile the sequencer for ngspice d_cosim
cosim: $(BUILD)/kvga_seq_cosim.vvp

$(BUILD)/kvga_seq_cosim.vvp: $(RTL) | $(BUILD)
	iverilog -g2012 -Wall -s kvga_seq_cosim -o $@ $(RTL)

$(BUILD):
	mkdir -p $@

# Run the measurement tests
test:
	python3 -m pytest -v tests

clean:
	rm -rf $(BUILD)
