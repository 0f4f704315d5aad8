// kvga model bench
`timescale 1ns / 1ps

`ifndef KVGA_MODEL_PARAMETERS
`define KVGA_MODEL_PARAMETERS "kvga_model.txt"
`endif

module kvga_model_bench;

  logic en = 1'b0;
  logic [4:0] att = 5'd0;
  real frequency_hz = 22.8e9;
  real in_re = 0.0, in_im = 0.0;
  real out_re, out_im;

  // Icarus overrides a string parameter only with a literal, so the file name comes in a macro
  kvga_model #(.PARAMETER_FILE(`KVGA_MODEL_PARAMETERS)) model (.*);

  real enable_ns;
  real change_ns [$];
  int change_code [$];
  real sample_ns [$];
  int results;

  function automatic void read_stimulus(string name);
    int file, count;
    real time_ns, last_ns;
    int code;

    file = $fopen(name, "r");
    if (file == 0)
      $fatal(1, "kvga_model_bench: can't open %s", name);
    if ($fscanf(file, "%f %f %f", frequency_hz, in_re, enable_ns) != 3)
      $fatal(1, "kvga_model_bench: %s does not begin with frequency, amplitude and enable time", name);

    // Code changes, in time order
    if ($fscanf(file, "%d", count) != 1 || count < 1)
      $fatal(1, "kvga_model_bench: %s gives no count of code changes", name);
    last_ns = 0.0;
    for (int index = 0; index < count; index++) begin
      if ($fscanf(file, "%f %d", time_ns, code) != 2 || time_ns < last_ns || code < 0 || code > 31)
        $fatal(1, "kvga_model_bench: %s code change %0d is garbled or out of order", name, index);
      change_ns.push_back(time_ns);
      change_code.push_back(code);
      last_ns = time_ns;
    end

    // Sample times, in time order
    if ($fscanf(file, "%d", count) != 1 || count < 1)
      $fatal(1, "kvga_model_bench: %s gives no count of samples", name);
    last_ns = 0.0;
    for (int index = 0; index < count; index++) begin
      if ($fscanf(file, "%f", time_ns) != 1 || time_ns < last_ns)
        $fatal(1, "kvga_model_bench: %s sample %0d is garbled or out of order", name, index);
      sample_ns.push_back(time_ns);
      last_ns = time_ns;
    end
    $fclose(file);
  endfunction

  initial begin
    string stimulus, output_name;

    if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("output=%s", output_name))
      $fatal(1, "kvga_model_bench: give +stimulus=FILE and +output=FILE");
    read_stimulus(stimulus);
    results = $fopen(output_name, "w");
    if (results == 0)
      $fatal(1, "kvga_model_bench: can't write %s", output_name);
    $display("kvga_model_bench: %0d code changes, %0d samples, enable at %.3f ns (negative: from the start)",
             change_ns.size(), sample_ns.size(), enable_ns);

    // A negative enable time starts the model enabled, from its operating point
    fork
      begin
        if (enable_ns > 0.0)
          #(enable_ns);
        en = 1'b1;
      end
      for (int index = 0; index < change_ns.size(); index++) begin
        #(change_ns[index] - $realtime);
        att = change_code[index];
      end

      // Sample after the model's own update at the same time
      for (int index = 0; index < sample_ns.size(); index++) begin
        #(sample_ns[index] - $realtime);
        #0;
        $fdisplay(results, "%.6f %.9e", $realtime, $sqrt(out_re * out_re + out_im * out_im));
      end
    join

    $fclose(results);
    $display("kvga_model_bench: done at %.3f ns", $realtime);
    $finish;
  end

endmodule
