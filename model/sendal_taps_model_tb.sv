// Testbench of the model: replays a stimulus file one clock per line and writes both outputs.
module sendal_taps_model_tb;

  logic clk = 1'b0;
  logic d = 1'b0;
  logic bias_en = 1'b0;
  logic range_b = 1'b0;
  real  i_test = 0.0;
  real  v_out, v_mean;

  sendal_taps_model dut (.*);

  // The first line holds 32 history bits, oldest first, so its last bit is stage 1.
  // Every further line is one clock: the bit taken at its rising edge and i_test in amperes.
  // The output has one line per clock, v_out and v_mean of the period after that edge.
  string stimulus_path, output_path;
  int stimulus, results, fields, setting;
  logic [32:1] history;
  logic bit_in;
  real current;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "no +stimulus=<file>");
    if (!$value$plusargs("output=%s", output_path))
      $fatal(1, "no +output=<file>");
    if ($value$plusargs("range_b=%d", setting))
      range_b = setting[0];
    setting = 1;
    void'($value$plusargs("bias_en=%d", setting));
    bias_en = setting[0];

    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0)
      $fatal(1, "cannot open %s", stimulus_path);
    results = $fopen(output_path, "w");
    if (results == 0)
      $fatal(1, "cannot open %s", output_path);

    #1;
    fields = $fscanf(stimulus, "%b\n", history);
    if (fields != 1)
      $fatal(1, "%s: no history line", stimulus_path);
    dut.preset(history);

    forever begin
      fields = $fscanf(stimulus, "%b %f\n", bit_in, current);
      if (fields != 2)
        break;
      d = bit_in;
      i_test = current;
      #10 clk = 1'b1;
      #10 clk = 1'b0;
      $fwrite(results, "%.17e %.17e\n", v_out, v_mean);
    end
    if (!$feof(stimulus))
      $fatal(1, "%s: unreadable clock line", stimulus_path);

    $fclose(results);
    $finish;
  end

endmodule
