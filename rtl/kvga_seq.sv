// kvga_seq wake sequencer

`timescale 1ns / 1ps

module kvga_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       frame,
  input  logic [4:0] code,
  input  logic [5:0] hold,
  output logic [4:0] att
);

  localparam logic [4:0] FULL_ATTENUATION = 5'b11111;

  logic [1:0] en_sync;
  logic       en_clear_n;
  logic       enabled;
  logic       released;
  logic [5:0] count;
  logic [4:0] code_latched;
  logic [4:0] code_next;

  // Clear the synchroniser as soon as en falls, so att is forced on the next
  // edge. Only the rising edge of en passes through both flops.
  assign en_clear_n = rst_n & en;
  assign enabled    = en_sync[1];

  always_ff @(posedge clk or negedge en_clear_n) begin
    if (!en_clear_n) en_sync <= 2'b00;
    else             en_sync <= {en_sync[0], 1'b1};
  end

  // Latch code on every frame strobe
  assign code_next = frame ? code : code_latched;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code_latched <= FULL_ATTENUATION;
    else        code_latched <= code_next;
  end

  // Hold full attenuation, then release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count    <= '0;
      released <= 1'b0;
      att      <= FULL_ATTENUATION;
    end else if (!enabled) begin
      count    <= '0;
      released <= 1'b0;
      att      <= FULL_ATTENUATION;
    end else if (released || count >= hold) begin
      released <= 1'b1;
      att      <= code_next;
    end else begin
      count    <= count + 6'd1;
    end
  end

endmodule
