// Converts a list of differential inputs through the sequencer and the real-number model.

`timescale 1ns / 1ps

module model_tb;

  localparam real CYCLE = 800.0;  // ns, 1.25 MHz

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       decision;
  logic       smp, bjn, bot, rst, az, zero, clr, shr, str, crs, avc, cma, cmb, pre, strobe, valid;
  logic [8:0] code;
  real        vin = 0.0;

  sequencer sequencer (.*);

  vistrel_model model (
    .vin, .smp, .rst, .zero, .clr, .shr, .str, .crs, .avc, .strobe, .decision
  );

  always #(CYCLE / 2) clk = ~clk;

  // INPUTS AND CODES
  // Each input is applied when the previous code is valid, which is before the next sample ends.
  string  input_path, code_path;
  integer input_file, code_file, count, conversions;
  real    level;

  initial begin
    if (!$value$plusargs("inputs=%s", input_path)) $fatal(1, "model_tb: no +inputs=FILE");
    if (!$value$plusargs("codes=%s", code_path)) $fatal(1, "model_tb: no +codes=FILE");
    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "model_tb: cannot open %s", input_path);
    code_file = $fopen(code_path, "w");
    if (code_file == 0) $fatal(1, "model_tb: cannot write %s", code_path);

    conversions = 0;
    count = $fscanf(input_file, "%f\n", vin);
    if (count != 1) $fatal(1, "model_tb: %s holds no input", input_path);

    // reset asserted and released between clock edges
    #(CYCLE / 8) rst_n = 1'b0;
    #(CYCLE) rst_n = 1'b1;
    forever begin
      @(posedge valid);
      $fdisplay(code_file, "%0d", code);
      conversions = conversions + 1;
      if ($feof(input_file)) begin
        $fclose(code_file);
        $display("model_tb: %0d conversions", conversions);
        $finish;
      end
      count = $fscanf(input_file, "%f\n", level);
      if (count != 1) $fatal(1, "model_tb: unreadable input after %0d in %s", conversions, input_path);
      vin = level;
    end
  end

endmodule
