// kvga_seq reset test

`timescale 1ns / 1ps

module kvga_seq_reset_tb;

  localparam real PERIOD = 5.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       frame;
  logic [4:0] code;
  logic [5:0] hold;
  logic [4:0] att;

  kvga_seq dut (
    .clk   (clk),
    .rst_n (rst_n),
    .en    (en),
    .frame (frame),
    .code  (code),
    .hold  (hold),
    .att   (att)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Count unknown output bits while reset is low and from the first edge after its release
  int  unknowns = 0;
  int  samples = 0;
  bit  released_edge_seen = 1'b0;
  string phase = "start";

  always @(posedge clk) if (rst_n === 1'b1) released_edge_seen = 1'b1;
  always @(negedge rst_n) released_edge_seen = 1'b0;

  task automatic check;
    if (rst_n === 1'b0 || released_edge_seen) begin
      samples++;
      for (int bit_index = 0; bit_index < 5; bit_index++)
        if (att[bit_index] !== 1'b0 && att[bit_index] !== 1'b1) begin
          unknowns++;
          $display("UNKNOWN at %0.3f ns in %s: att = %b", $realtime, phase, att);
        end
    end
  endtask

  always @(posedge clk) begin
    #(PERIOD / 5) check;
    #(PERIOD * 3 / 5) check;
  end

  always @(negedge rst_n) #(PERIOD / 50) check;

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic start(input string name);
    phase = name;
    $display("reset: %s at %0.1f ns", name, $realtime);
  endtask

  initial begin
    // Reset with every other input unknown
    start("reset_with_unknown_inputs");
    #(PERIOD / 5) rst_n = 1'b0;
    cycles(4);

    // The source leaves its own reset: en and frame low, code and hold still unknown
    en    = 1'b0;
    frame = 1'b0;
    cycles(1);
    start("release");
    rst_n = 1'b1;
    cycles(5);

    // Enable with no frame strobe while the code bus is still unknown
    start("enable_before_frame");
    hold = 6'd2;
    en = 1'b1;
    cycles(12);

    // A frame strobe, then the bus goes unknown again
    start("frame");
    code  = 5'd10;
    frame = 1'b1;
    cycles(1);
    frame = 1'b0;
    code  = 5'bx;
    cycles(5);

    // Reset while released, with en still high
    start("reset_while_released");
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(10);
    en = 1'b0;
    cycles(3);

    $display("reset: %0d samples", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
