// kvga_seq self-checking testbench

`timescale 1ns / 1ps

// Icarus can't pass a string parameter on by name, so the model's parameter
// file comes in as a macro (-DMODEL_PARAMETERS=...).
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS "kvga_model_nominal.txt"
`endif

module kvga_seq_tb;

  localparam real        PERIOD      = 5.0;
  localparam logic [4:0] FULL        = 5'b11111;
  localparam int         SYNC_EDGES  = 2;
  localparam real        CARRIER_HZ  = 22.8e9;
  localparam real        NUDGE_NS    = 0.001;
  localparam real        RELATIVE    = 1e-6;
  localparam real        ABSOLUTE_V  = 1e-12;
  localparam real        END_NS      = 100000.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en = 1'b0;
  logic       frame = 1'b0;
  logic [4:0] code = 5'b00000;
  logic [5:0] hold = 6'd0;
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

  // Reference model of the ports
  logic [4:0] expected = FULL;
  logic [4:0] latched = FULL;
  logic       released = 1'b0;
  int         high_edges = 0;

  always @(negedge rst_n) begin
    expected   = FULL;
    latched    = FULL;
    released   = 1'b0;
    high_edges = 0;
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      if (frame) latched = code;
      high_edges = en ? high_edges + 1 : 0;

      // en is seen at SYNC_EDGES edges, then hold edges pass, then att follows at the next
      released = high_edges > SYNC_EDGES + hold;
      expected = released ? latched : FULL;
    end
  end

  // Model instances: the sequencer's output, the latched code and full attenuation
  real frequency_hz = CARRIER_HZ;
  real drive_re = 0.01;
  real drive_im = 0.0;
  real output_re, output_im, latched_re, latched_im, full_re, full_im;
  logic [4:0] full_code = FULL;

  kvga_model #(.PARAMETER_FILE(`MODEL_PARAMETERS)) output_model (
    .en(en), .att(att), .frequency_hz(frequency_hz), .in_re(drive_re), .in_im(drive_im),
    .out_re(output_re), .out_im(output_im));

  kvga_model #(.PARAMETER_FILE(`MODEL_PARAMETERS)) latched_model (
    .en(en), .att(latched), .frequency_hz(frequency_hz), .in_re(drive_re), .in_im(drive_im),
    .out_re(latched_re), .out_im(latched_im));

  kvga_model #(.PARAMETER_FILE(`MODEL_PARAMETERS)) full_model (
    .en(en), .att(full_code), .frequency_hz(frequency_hz), .in_re(drive_re), .in_im(drive_im),
    .out_re(full_re), .out_im(full_im));

  // Checks
  string test_case = "start";
  int    failures = 0;
  int    samples = 0;
  int    awake_samples = 0;

  function automatic real level(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  function automatic bit above(input real value, input real limit);
    return value > limit * (1.0 + RELATIVE) + ABSOLUTE_V;
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns in %s: %s", $realtime, test_case, message);
  endtask

  task automatic check;
    real output_level, latched_level, full_level;
    samples++;
    if (att !== expected)
      fail($sformatf("att = %b, expected %b", att, expected));

    output_level  = level(output_re, output_im);
    latched_level = level(latched_re, latched_im);
    full_level    = level(full_re, full_im);
    if (output_level != output_level || latched_level != latched_level || full_level != full_level)
      fail($sformatf("model level is not a number (att = %b)", att));
    else begin
      if (above(output_level, latched_level))
        fail($sformatf("output %.4g mV above the latched code %0d at %.4g mV",
                       1e3 * output_level, latched, 1e3 * latched_level));
      if (!released && above(output_level, full_level))
        fail($sformatf("output %.4g mV above 31 dB at %.4g mV during the hold",
                       1e3 * output_level, 1e3 * full_level));
      if (output_level > 0.0) awake_samples++;
    end
  endtask

  // Move the carrier by 1 Hz before each check, so every model instance updates at
  // the same instant. Between inputs each one wakes on its own 50 ps steps.
  task automatic nudge_and_check;
    frequency_hz = frequency_hz == CARRIER_HZ ? CARRIER_HZ + 1.0 : CARRIER_HZ;
    #(NUDGE_NS) check;
  endtask

  // Sample twice a cycle, clear of the edges and of the input changes at the falling edge
  always @(posedge clk) begin
    #(PERIOD / 5) nudge_and_check;
    #(PERIOD * 3 / 5) nudge_and_check;
  end

  // Stimulus, driven at the falling edge as a synchronous source would
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic start(input string name);
    test_case = name;
    $display("logic: case %s at %0.1f ns", name, $realtime);
  endtask

  task automatic reset(input int length);
    @(negedge clk);
    rst_n = 1'b0;
    en    = 1'b0;
    frame = 1'b0;
    cycles(length);
    rst_n = 1'b1;
  endtask

  // Strobe a frame at the next rising edge, then put a different word on the bus
  task automatic strobe(input logic [4:0] value);
    @(negedge clk);
    code  = value;
    frame = 1'b1;
    @(negedge clk);
    frame = 1'b0;
    code  = ~value;
  endtask

  // Raise en with a hold, strobe frames before, during and after it, then drop en
  task automatic enable_with_hold(input int cycles_held, input logic [4:0] first_code,
                                  input logic [4:0] held_code, input logic [4:0] later_code);
    int release_edge;
    release_edge = SYNC_EDGES + cycles_held + 1;
    strobe(first_code);
    cycles(2);
    hold = cycles_held;
    @(negedge clk);
    en = 1'b1;

    // Edge n after en rises is sampled with the inputs set n - 1 cycles from now
    cycles(release_edge / 2 - 1);
    strobe(held_code);
    cycles(release_edge - release_edge / 2 - 1 + 3);
    strobe(later_code);
    strobe(~later_code);
    cycles(4);
    strobe(later_code ^ 5'b01010);
    cycles(3);
    en = 1'b0;
    cycles(3);
  endtask

  initial begin
    // Reset, with the bus busy and a reset again while released
    start("reset");
    #(PERIOD / 5) rst_n = 1'b0;
    reset(4);
    cycles(3);
    strobe(5'd3);
    hold = 6'd2;
    en = 1'b1;
    cycles(10);
    @(negedge clk);
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(10);
    en = 1'b0;
    cycles(3);

    // Enable after reset with no frame strobe: att must stay at full attenuation
    start("enable_before_frame");
    reset(3);
    code = 5'b00000;
    hold = 6'd0;
    cycles(2);
    en = 1'b1;
    cycles(20);
    strobe(5'd6);
    cycles(3);
    en = 1'b0;
    cycles(3);

    start("hold_0");
    reset(2);
    enable_with_hold(0, 5'd0, 5'd21, 5'd10);

    start("hold_1");
    reset(2);
    enable_with_hold(1, 5'd17, 5'd0, 5'd30);

    start("hold_24");
    reset(2);
    enable_with_hold(24, 5'd12, 5'd1, 5'd16);

    start("hold_63");
    reset(2);
    enable_with_hold(63, 5'd1, 5'd20, 5'd7);

    // A frame on the same edge as the release, and en dropped and raised again
    start("frame_at_release");
    reset(2);
    strobe(5'd9);
    hold = 6'd5;
    @(negedge clk);
    en = 1'b1;
    cycles(SYNC_EDGES + 5);
    code  = 5'd22;
    frame = 1'b1;
    @(negedge clk);
    frame = 1'b0;
    code  = 5'd0;
    cycles(4);
    en = 1'b0;
    cycles(3);

    // en falls during the hold, then rises again: the hold starts over
    start("en_falls_during_hold");
    reset(2);
    strobe(5'd4);
    hold = 6'd24;
    @(negedge clk);
    en = 1'b1;
    cycles(12);
    strobe(5'd2);
    en = 1'b0;
    cycles(4);
    en = 1'b1;
    cycles(SYNC_EDGES + 24 + 6);
    en = 1'b0;
    cycles(2);

    // en falls after the release, and the latched code is kept for the next enable
    start("en_falls_after_release");
    reset(2);
    strobe(5'd27);
    hold = 6'd3;
    @(negedge clk);
    en = 1'b1;
    cycles(12);
    en = 1'b0;
    cycles(5);
    en = 1'b1;
    cycles(12);
    en = 1'b0;
    cycles(3);

    // Confirm the model woke, so the level checks were not all on a silent output
    start("end");
    if (awake_samples == 0) fail("the model's output never left zero");
    $display("logic: %0d samples, %0d with the model awake", samples, awake_samples);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(END_NS);
    $display("logic: the stimulus did not end by %0.0f ns", END_NS);
    $fatal(1);
  end

endmodule
