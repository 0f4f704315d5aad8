// kvga real-number model
`timescale 1ns / 1ps

module kvga_model #(parameter string PARAMETER_FILE = "kvga_model.txt") (
  input  logic       en,
  input  logic [4:0] att,
  input  real        frequency_hz,
  input  real        in_re, in_im,
  output real        out_re, out_im
);

  localparam int STATES = 32;
  localparam real STEP_NS = 0.05;
  localparam real SETTLED = 1e-6;
  localparam real F0 = 22.0e9, F1 = 22.8e9, F2 = 23.6e9;

  real wake_tau_ns, wake_delay_ns;
  real gain_re [STATES][3];
  real gain_im [STATES][3];
  real enabled_ns;
  logic was_enabled = 1'b0;
  logic from_operating_point = 1'b0;
  logic loaded = 1'b0;
  real wake;

  // Read the parameter file
  initial begin : read_parameters
    int file, code, count;
    real values [6];
    string extra;

    file = $fopen(PARAMETER_FILE, "r");
    if (file == 0)
      $fatal(1, "kvga_model: can't open %s", PARAMETER_FILE);
    if ($fscanf(file, "%f %f", wake_tau_ns, wake_delay_ns) != 2)
      $fatal(1, "kvga_model: %s line 1 is not wake_tau_ns wake_delay_ns", PARAMETER_FILE);
    // A file with a wake of 0 0 holds gains only, for runs that start enabled
    if (!(wake_tau_ns > 0.0) && !(wake_tau_ns == 0.0 && wake_delay_ns == 0.0))
      $fatal(1, "kvga_model: %s gives a wake time constant of %g ns", PARAMETER_FILE, wake_tau_ns);
    for (int state = 0; state < STATES; state++) begin
      count = $fscanf(file, "%d %f %f %f %f %f %f", code,
                      values[0], values[1], values[2], values[3], values[4], values[5]);
      if (count != 7)
        $fatal(1, "kvga_model: %s line %0d is short or holds a token that is not a number", PARAMETER_FILE, state + 2);
      if (code != state)
        $fatal(1, "kvga_model: %s line %0d gives code %0d in place of %0d", PARAMETER_FILE, state + 2, code, state);
      for (int point = 0; point < 3; point++) begin
        gain_re[state][point] = values[2 * point];
        gain_im[state][point] = values[2 * point + 1];
      end
    end
    if ($fscanf(file, "%s", extra) == 1)
      $fatal(1, "kvga_model: %s holds more than 33 lines (%s)", PARAMETER_FILE, extra);
    $fclose(file);
    loaded = 1'b1;
    update();
  end

  // Quadratic through the three held frequencies
  function automatic real interpolate(real at, real y0, real y1, real y2);
    return y0 * (at - F1) * (at - F2) / ((F0 - F1) * (F0 - F2))
         + y1 * (at - F0) * (at - F2) / ((F1 - F0) * (F1 - F2))
         + y2 * (at - F0) * (at - F1) / ((F2 - F0) * (F2 - F1));
  endfunction

  function automatic real wake_at(real now);
    real since;
    if (from_operating_point)
      return 1.0;
    since = now - enabled_ns - wake_delay_ns;
    return since > 0.0 ? 1.0 - $exp(-since / wake_tau_ns) : 0.0;
  endfunction

  // Output phasor from the inputs and the wake
  task automatic update();
    real g_re, g_im;
    // Take en high at time zero as the enabled operating point, already awake
    if (en === 1'b1 && was_enabled !== 1'b1) begin
      enabled_ns = $realtime;
      from_operating_point = $realtime == 0.0;
    end
    if (en !== 1'b1)
      from_operating_point = 1'b0;
    if (loaded && en === 1'b1 && !from_operating_point && wake_tau_ns == 0.0)
      $fatal(1, "kvga_model: %s holds no wake, but en rose at %.3f ns", PARAMETER_FILE, enabled_ns);
    was_enabled = en;
    if (!loaded || en !== 1'b1 || $isunknown(att)) begin
      wake = 0.0;
      out_re = 0.0;
      out_im = 0.0;
      return;
    end
    wake = wake_at($realtime);
    g_re = interpolate(frequency_hz, gain_re[att][0], gain_re[att][1], gain_re[att][2]);
    g_im = interpolate(frequency_hz, gain_im[att][0], gain_im[att][1], gain_im[att][2]);
    out_re = wake * (in_re * g_re - in_im * g_im);
    out_im = wake * (in_re * g_im + in_im * g_re);
  endtask

  always @(en, att, frequency_hz, in_re, in_im)
    update();

  // Step the wake every 50 ps until it has settled
  always @(posedge en) begin
    update();
    while (en === 1'b1 && wake < 1.0 - SETTLED) begin
      #(STEP_NS);
      update();
    end
  end

endmodule
