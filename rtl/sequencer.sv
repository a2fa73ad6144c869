// Conversion sequencer that steps the 25-cycle frame, keeps the SAR bits and requests the switch phases.

module sequencer (
  input  logic       clk,
  input  logic       rst_n,     // asynchronous assert, release away from the rising edge
  input  logic       decision,  // 1 when the residue is positive
  output logic       smp,
  output logic       bjn,
  output logic       bot,
  output logic       rst,
  output logic       az,
  output logic       zero,
  output logic       clr,
  output logic       shr,
  output logic       str,
  output logic       crs,
  output logic       avc,
  output logic       cma,
  output logic       cmb,
  output logic       pre,
  output logic       strobe,
  output logic [8:0] code,
  output logic       valid
);

  localparam logic [4:0] LAST_CYCLE = 5'd24;
  localparam logic [4:0] FIRST_BIT_CYCLE = 5'd5;
  localparam logic [4:0] CODE_CYCLE = 5'd22;
  localparam logic [4:0] VALID_CYCLE = 5'd23;

  // FRAME COUNTER

  logic       running;
  logic [4:0] cycle;
  logic [4:0] next_cycle;

  // The first edge after reset enters cycle 0, so every request is low until then.
  always_comb begin
    if (!running || cycle == LAST_CYCLE)
      next_cycle = '0;
    else
      next_cycle = cycle + 5'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      cycle   <= '0;
    end else begin
      running <= 1'b1;
      cycle   <= next_cycle;
    end
  end

  // DECISIONS

  logic [7:0] bits;  // b1 ends up in bits[7]
  logic       transfer_bit;

  // The rising edge that ends a pre cycle reads a decision.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      bits <= '0;
    else if (pre && cycle != CODE_CYCLE)
      bits <= {bits[6:0], decision};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      code <= '0;
    else if (pre && cycle == CODE_CYCLE)
      code <= {bits, decision};
  end

  // Bit 1 is read two edges before its transfer and comes from the register, every later bit
  // is read at the edge that starts its transfer.
  assign transfer_bit = (next_cycle == 5'd7) ? bits[0] : decision;

  // REQUESTS

  logic in_sample;
  logic is_share;
  logic is_transfer;
  logic is_bit_cycle;

  assign in_sample    = next_cycle <= 5'd3;
  assign is_share     = !next_cycle[0] && next_cycle >= 5'd6 && next_cycle <= 5'd20;
  assign is_transfer  = next_cycle[0] && next_cycle >= 5'd7 && next_cycle <= 5'd21;
  assign is_bit_cycle = next_cycle == FIRST_BIT_CYCLE
                        || (!next_cycle[0] && next_cycle >= 5'd8 && next_cycle <= CODE_CYCLE);

  // The CMFB sets alternate every cycle, except that set A stays refreshed from cycle 24 to the
  // input transfer. Each swap kicks the outputs, and the auto-zero loop takes about 500 ns at
  // ss_cold to recover, so a swap inside the auto-zero left its mismatch on the storage.
  logic cmfb_set_a;
  assign cmfb_set_a = !next_cycle[0] || next_cycle <= 5'd4;

  // Every request is a flop loaded with the decode of the coming cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      smp      <= 1'b0;
      bjn      <= 1'b0;
      bot      <= 1'b0;
      rst      <= 1'b0;
      az       <= 1'b0;
      zero     <= 1'b0;
      clr      <= 1'b0;
      shr      <= 1'b0;
      str      <= 1'b0;
      crs      <= 1'b0;
      avc      <= 1'b0;
      cma      <= 1'b0;
      cmb      <= 1'b0;
      pre      <= 1'b0;
      valid    <= 1'b0;
    end else begin
      smp      <= in_sample;
      bjn      <= in_sample;
      bot      <= next_cycle == 5'd5 || is_share;
      rst      <= in_sample;
      az       <= next_cycle == 5'd1 || next_cycle == 5'd2;
      zero     <= next_cycle == 5'd0 || next_cycle == 5'd3;
      clr      <= next_cycle == 5'd5;
      shr      <= is_share;
      str      <= next_cycle == 5'd4 || (is_transfer && !transfer_bit);
      crs      <= is_transfer && transfer_bit;
      avc      <= next_cycle == 5'd4 || is_transfer;
      cma      <= cmfb_set_a;
      cmb      <= !cmfb_set_a;
      pre      <= is_bit_cycle;
      valid    <= next_cycle == VALID_CYCLE;
    end
  end

  // STROBE

  // Gated by the clock low phase, so the latch fires in the second half of a pre cycle.
  assign strobe = pre && !clk;

endmodule
