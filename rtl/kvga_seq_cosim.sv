// kvga_seq co-simulation wrapper

`timescale 1ns / 1ps

// ngspice loads one Icarus simulation per session and can't rerun it, so a
// bench that compares two channels in one transient uses both sequencers here.
module kvga_seq_cosim (
  input  logic [27:0] pins_in,
  output logic [9:0]  pins_out
);

  // Bits from 27 down: clk, rst_n, then en, frame, code[4:0], hold[5:0] of
  // channel 0 and of channel 1
  kvga_seq channel0 (
    .clk   (pins_in[27]),
    .rst_n (pins_in[26]),
    .en    (pins_in[25]),
    .frame (pins_in[24]),
    .code  (pins_in[23:19]),
    .hold  (pins_in[18:13]),
    .att   (pins_out[9:5])
  );

  kvga_seq channel1 (
    .clk   (pins_in[27]),
    .rst_n (pins_in[26]),
    .en    (pins_in[12]),
    .frame (pins_in[11]),
    .code  (pins_in[10:6]),
    .hold  (pins_in[5:0]),
    .att   (pins_out[4:0])
  );

endmodule
