// Reset test of the sequencer with the clock running and an unknown decision.

`timescale 1ns / 1ps

module reset_tb;

  localparam real CYCLE = 800.0;  // ns, 1.25 MHz
  localparam int  WIDTH = 25;     // output bits

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       decision = 1'bx;
  logic       smp, bjn, bot, rst, az, zero, clr, shr, str, crs, avc, cma, cmb, pre, strobe, valid;
  logic [8:0] code;

  sequencer sequencer (.*);

  always #(CYCLE / 2) clk = ~clk;

  // UNKNOWN OUTPUT BITS
  // Each output bit is counted once, at the first check that finds it unknown.
  string names [WIDTH] = '{
    "smp", "bjn", "bot", "rst", "az", "zero", "clr", "shr", "str", "crs", "avc", "cma", "cmb",
    "pre", "strobe", "valid", "code[8]", "code[7]", "code[6]", "code[5]", "code[4]", "code[3]",
    "code[2]", "code[1]", "code[0]"
  };
  logic   [WIDTH-1:0] found = '0;
  integer             checks = 0;

  task automatic check(input string where);
    logic [WIDTH-1:0] outputs;
    outputs = {smp, bjn, bot, rst, az, zero, clr, shr, str, crs, avc, cma, cmb, pre, strobe,
               valid, code};
    checks = checks + 1;
    for (int b = 0; b < WIDTH; b++)
      if ((outputs[WIDTH-1-b] !== 1'b0 && outputs[WIDTH-1-b] !== 1'b1) && !found[WIDTH-1-b]) begin
        found[WIDTH-1-b] = 1'b1;
        $display("reset_tb: %s is %b %s, at %0.1f ns", names[b], outputs[WIDTH-1-b], where, $realtime);
      end
  endtask

  // Checks every quarter cycle, so both clock phases and the rising edges are covered.
  task automatic check_cycles(input int count, input string where);
    repeat (4 * count) begin
      #(CYCLE / 4);
      check(where);
    end
  endtask

  // SEQUENCE
  integer unknown_outputs;

  initial begin
    // From power-up, no reset yet and the outputs unknown. The assertion falls mid-cycle, away
    // from either clock edge.
    #(3 * CYCLE + 0.37 * CYCLE) rst_n = 1'b0;
    #1 check("1 ns into the reset");
    check_cycles(3, "in reset");

    // release away from the rising edge, decision unknown until the sequencer first reads it
    @(posedge clk) #(0.6 * CYCLE) rst_n = 1'b1;
    @(posedge clk) #1;
    check("on entering cycle 0");
    check_cycles(5, "in cycles 0 to 4 after the release");

    // A known decision from cycle 5, where the first strobe falls. It alternates at every strobe.
    decision = 1'b1;
    fork
      begin
        check_cycles(2 * 25, "in the first two frames");
      end
      forever @(negedge strobe) decision = ~decision;
    join_any
    disable fork;

    // second assertion in the second half of a pre cycle, while the strobe is high
    decision = 1'bx;
    @(posedge strobe) #(CYCLE / 8) rst_n = 1'b0;
    #1 check("1 ns into the second reset");
    check_cycles(2, "in the second reset");
    @(posedge clk) #(0.6 * CYCLE) rst_n = 1'b1;
    check_cycles(5, "in cycles 0 to 4 after the second release");

    // SUMMARY
    unknown_outputs = 0;
    for (int b = 0; b < WIDTH; b++) unknown_outputs = unknown_outputs + found[b];
    $display("reset_tb: %0d checks", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs > 0) $fatal(1, "reset_tb: %0d output bits unknown", unknown_outputs);
    $display("reset_tb: done");
    $finish(0);
  end

  initial begin
    #1ms;
    $fatal(1, "reset_tb: stopped at %0.1f ns", $realtime);
  end

endmodule
