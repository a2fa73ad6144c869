// Self-checking testbench of the sequencer around the real-number model.

`timescale 1ns / 1ps

module logic_tb;

  localparam real CYCLE = 800.0;  // ns, 1.25 MHz
  localparam int  FRAME = 25;
  localparam real LSB = 1.0 / 512.0;
  localparam int  SHOWN = 20;     // failures printed in full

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

  // REQUESTS, ONE BIT EACH
  localparam int REQUESTS = 15;
  string names [REQUESTS] = '{
    "smp", "bjn", "bot", "rst", "az", "zero", "clr", "shr", "str", "crs", "avc", "cma", "cmb",
    "pre", "valid"
  };

  function automatic logic [REQUESTS-1:0] requests();
    return {smp, bjn, bot, rst, az, zero, clr, shr, str, crs, avc, cma, cmb, pre, valid};
  endfunction

  // Phase table of doc/switch_phases.rst, for cycle c of the frame. The bit of a transfer is the
  // decision of the pre cycle before it.
  function automatic logic [REQUESTS-1:0] expected_requests(int c, logic bit_value);
    logic sample, share, transfer, bit_cycle;
    sample    = c <= 3;
    share     = c % 2 == 0 && c >= 6 && c <= 20;
    transfer  = c % 2 == 1 && c >= 7 && c <= 21;
    bit_cycle = c == 5 || (c % 2 == 0 && c >= 8 && c <= 22);
    return {
      sample,                                // smp
      sample,                                // bjn
      c == 5 || share,                       // bot
      sample,                                // rst
      c == 1 || c == 2,                      // az
      c == 0 || c == 3,                      // zero
      c == 5,                                // clr
      share,                                 // shr
      c == 4 || (transfer && !bit_value),    // str
      transfer && bit_value,                 // crs
      c == 4 || transfer,                    // avc
      c % 2 == 0 || c <= 4,                  // cma
      c % 2 == 1 && c >= 5,                  // cmb
      bit_cycle,                             // pre
      c == 23                                // valid
    };
  endfunction

  function automatic int bit_index(int c);
    return c == 5 ? 0 : (c - 6) / 2;
  endfunction

  // At 0 V the first residue is exactly zero, and a zero residue is decided as 0 (the decision is 1
  // only when the residue is positive), so the code is the one below the transition.
  function automatic int ideal_code(real level);
    real scaled;
    if (level == 0.0) return 255;
    scaled = (level + 0.5) * 512.0;
    if (scaled < 0.0) return 0;
    if (scaled >= 511.0) return 511;
    return int'($floor(scaled));
  endfunction

  // FAILURES
  integer failures = 0;
  integer unknowns = 0;
  integer conversions = 0;

  task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= SHOWN)
      $display("logic_tb: FAIL at %0.1f ns, %s", $realtime, message);
  endtask

  // Icarus reads $isunknown of a concatenation as unknown, so the outputs are gathered first.
  task automatic check_known(input string where);
    logic [REQUESTS+10:0] outputs;
    outputs = {requests(), strobe, code, decision};
    if ($isunknown(outputs)) begin
      unknowns = unknowns + 1;
      fail($sformatf("%s: unknown output, requests %b strobe %b code %b decision %b",
                     where, requests(), strobe, code, decision));
    end
  endtask

  // BENCH FRAME COUNT
  // The first rising edge after the release enters cycle 0.
  integer frame_cycle = -1;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      frame_cycle = -1;
    else
      frame_cycle = (frame_cycle + 1) % FRAME;

  // EDGES AWAY FROM THE CLOCK
  realtime last_rise = -1.0;

  always @(posedge clk) last_rise = $realtime;

  always @(smp, bjn, bot, rst, az, zero, clr, shr, str, crs, avc, cma, cmb, pre, valid)
    if (rst_n && $realtime != last_rise)
      fail($sformatf("a request changed away from a rising edge, %b", requests()));

  always @(code)
    if (rst_n && frame_cycle != 23)
      fail($sformatf("code changed to %0d on entering cycle %0d, not 23", code, frame_cycle));

  always @(posedge strobe)
    if (clk !== 1'b0
        || !(frame_cycle == 5 || (frame_cycle % 2 == 0 && frame_cycle >= 8 && frame_cycle <= 22)))
      fail($sformatf("strobe rose in cycle %0d with clk %b", frame_cycle, clk));

  // INPUTS
  real levels [$];

  initial begin
    levels = '{0.0, 1e-6, -1e-6, -0.5, 0.5 - 1e-6, 0.5, -0.5 - LSB, 0.5 + LSB, -0.6, 0.6, -1.0, 1.0};

    // Centre and quarter points of every code, at least a quarter LSB from any transition, because
    // the model's finite loop gain moves the transitions by up to 0.07 LSB.
    for (int k = 0; k < 512; k++) begin
      levels.push_back(-0.5 + (k + 0.25) * LSB);
      levels.push_back(-0.5 + (k + 0.5) * LSB);
      levels.push_back(-0.5 + (k + 0.75) * LSB);
    end
  end

  // Full scale of +/-0.5 V, so that one LSB is 1/512 V. The precharge is set on the model directly,
  // so that the bench needs no parameter file, and every other parameter keeps its nominal value.
  initial #1 model.precharge = 0.5;

  // CONVERSIONS
  logic [REQUESTS-1:0] seen, wanted;
  logic [8:0]          residue_signs, decided;
  logic                transfer_bit;
  integer              expected;

  initial begin
    // reset asserted and released between clock edges, requests low throughout
    #(CYCLE / 8) rst_n = 1'b0;
    repeat (4) begin
      #(CYCLE / 4);
      check_known("reset");
      if (requests() !== '0 || strobe !== 1'b0 || code !== '0)
        fail($sformatf("outputs not low in reset, requests %b strobe %b code %b",
                       requests(), strobe, code));
    end
    #(CYCLE) rst_n = 1'b1;

    foreach (levels[n]) begin
      vin = levels[n];
      residue_signs = 'x;
      decided = 'x;
      transfer_bit = 1'bx;

      for (int c = 0; c < FRAME; c++) begin
        @(posedge clk);

        // first half, strobe low
        #(CYCLE / 4);
        if (frame_cycle != c) fail($sformatf("bench count %0d in cycle %0d", frame_cycle, c));
        check_known($sformatf("cycle %0d", c));
        seen = requests();
        wanted = expected_requests(c, transfer_bit);
        for (int r = 0; r < REQUESTS; r++)
          if (seen[REQUESTS-1-r] !== wanted[REQUESTS-1-r])
            fail($sformatf("input %0d, cycle %0d: %s is %b, table %b",
                           n, c, names[r], seen[REQUESTS-1-r], wanted[REQUESTS-1-r]));
        if (str && crs) fail($sformatf("input %0d, cycle %0d: str and crs both high", n, c));
        if (strobe !== 1'b0) fail($sformatf("input %0d, cycle %0d: strobe high in the first half", n, c));

        // second half, strobe with pre, requests unchanged
        #(CYCLE / 2);
        check_known($sformatf("cycle %0d", c));
        if (requests() !== seen)
          fail($sformatf("input %0d, cycle %0d: requests moved within the cycle", n, c));
        if (strobe !== wanted[1])
          fail($sformatf("input %0d, cycle %0d: strobe %b in the second half, pre %b", n, c, strobe, wanted[1]));
        if (wanted[1]) begin
          residue_signs[8 - bit_index(c)] = model.v_out > 0.0;
          decided[8 - bit_index(c)] = decision;
          transfer_bit = decision;
        end

        // code loaded at the end of cycle 22
        if (c == 23) begin
          if (code !== decided)
            fail($sformatf("input %0d: code %b, decisions %b", n, code, decided));
          if (code !== residue_signs)
            fail($sformatf("input %0d: code %b, residue signs at the strobes %b", n, code, residue_signs));
          expected = ideal_code(vin);
          if (code !== expected)
            fail($sformatf("input %0d, %0.7f V: code %0d, ideal %0d", n, vin, code, expected));
          conversions = conversions + 1;
        end
      end
    end

    // SUMMARY
    if (model.precharge != 0.5) $fatal(1, "logic_tb: model precharge %g V, not 0.5 V", model.precharge);
    if (failures > SHOWN) $display("logic_tb: %0d more failures not shown", failures - SHOWN);
    $display("logic_tb: %0d conversions checked", conversions);
    $display("failures = %0d", failures);
    if (conversions == 0) $fatal(1, "logic_tb: no conversion completed");
    if (unknowns > 0) $fatal(1, "logic_tb: unknown outputs at %0d checks", unknowns);
    $display("logic_tb: done");
    $finish(0);
  end

  // A frame is 20 us, so the input list ends well inside 100 ms.
  initial begin
    #100ms;
    $fatal(1, "logic_tb: stopped at %0.1f ns, %0d conversions checked", $realtime, conversions);
  end

endmodule
