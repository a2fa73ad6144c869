// Sequencer behind one input vector and one output vector, for ngspice d_cosim.

module sequencer_cosim (
  input  logic [2:0]  in_vec,   // clk rst_n decision
  output logic [24:0] out_vec   // requests, strobe, code[8:0], valid
);

  logic       smp, bjn, bot, rst, az, zero, clr, shr, str, crs, avc, cma, cmb, pre, strobe;
  logic [8:0] code;
  logic       valid;

  sequencer core (
    .clk      (in_vec[2]),
    .rst_n    (in_vec[1]),
    .decision (in_vec[0]),
    .smp      (smp),
    .bjn      (bjn),
    .bot      (bot),
    .rst      (rst),
    .az       (az),
    .zero     (zero),
    .clr      (clr),
    .shr      (shr),
    .str      (str),
    .crs      (crs),
    .avc      (avc),
    .cma      (cma),
    .cmb      (cmb),
    .pre      (pre),
    .strobe   (strobe),
    .code     (code),
    .valid    (valid)
  );

  // d_cosim lists a vector from its most significant bit, so smp is the first output node.
  assign out_vec = {smp, bjn, bot, rst, az, zero, clr, shr, str, crs, avc, cma, cmb, pre,
                    strobe, code, valid};

endmodule
