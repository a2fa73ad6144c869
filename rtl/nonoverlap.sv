// Break-before-make stage of kit cells that turns the sequencer requests into gapped switch phases.

// The RC delays are in spice/drivers.spice: each request arrives as a long inverted copy (late_n,
// about 8 ns) and, for a normal phase, a short one (soon_n, about 1.5 ns). A phase rises only after
// the long copy and falls with the short one; an early copy falls with the request itself.

// Normal phase with its complement, both one cell deep.
module gap_pair (
  input  logic late_n,
  input  logic soon_n,
  output logic phase,
  output logic phase_n
);

  logic late, soon;

  sg13g2_inv_1   late_restore (.A(late_n), .Y(late));
  sg13g2_inv_1   soon_restore (.A(soon_n), .Y(soon));
  sg13g2_and2_1  on_gate      (.A(soon), .B(late), .X(phase));
  sg13g2_nand2_1 off_gate     (.A(soon), .B(late), .Y(phase_n));

endmodule

// Normal phase alone.
module gap_single (
  input  logic late_n,
  input  logic soon_n,
  output logic phase
);

  logic late, soon;

  sg13g2_inv_1  late_restore (.A(late_n), .Y(late));
  sg13g2_inv_1  soon_restore (.A(soon_n), .Y(soon));
  sg13g2_and2_1 on_gate      (.A(soon), .B(late), .X(phase));

endmodule

// Normal phase and early copy of one request.
module gap_single_early (
  input  logic request,
  input  logic late_n,
  input  logic soon_n,
  output logic phase,
  output logic early
);

  logic late, soon;

  sg13g2_inv_1  late_restore (.A(late_n), .Y(late));
  sg13g2_inv_1  soon_restore (.A(soon_n), .Y(soon));
  sg13g2_and2_1 on_gate      (.A(soon), .B(late), .X(phase));
  sg13g2_and2_1 early_gate   (.A(request), .B(late), .X(early));

endmodule

// Early copy alone.
module gap_early (
  input  logic request,
  input  logic late_n,
  output logic early
);

  logic late;

  sg13g2_inv_1  late_restore (.A(late_n), .Y(late));
  sg13g2_and2_1 early_gate   (.A(request), .B(late), .X(early));

endmodule

// Early copy with its complement.
module gap_early_pair (
  input  logic request,
  input  logic late_n,
  output logic early,
  output logic early_n
);

  logic late;

  sg13g2_inv_1   late_restore (.A(late_n), .Y(late));
  sg13g2_and2_1  early_gate   (.A(request), .B(late), .X(early));
  sg13g2_nand2_1 early_off    (.A(request), .B(late), .Y(early_n));

endmodule

module nonoverlap (
  input  logic smp_late_n,  input  logic smp_soon_n,
  input  logic bjn_req,     input  logic bjn_late_n,
  input  logic bot_req,     input  logic bot_late_n,
  input  logic rst_req,     input  logic rst_late_n,
  input  logic az_late_n,   input  logic az_soon_n,
  input  logic zero_late_n, input  logic zero_soon_n,
  input  logic clr_late_n,  input  logic clr_soon_n,
  input  logic shr_req,     input  logic shr_late_n,  input  logic shr_soon_n,
  input  logic str_req,     input  logic str_late_n,
  input  logic crs_req,     input  logic crs_late_n,
  input  logic avc_late_n,  input  logic avc_soon_n,
  input  logic cma_late_n,  input  logic cma_soon_n,
  input  logic cmb_late_n,  input  logic cmb_soon_n,
  output logic smp_gate,
  output logic smp_gate_n,
  output logic bjn_early,
  output logic bjn_early_n,
  output logic bot_early,
  output logic rst_early,
  output logic az_gate,
  output logic az_gate_n,
  output logic zero_gate,
  output logic zero_gate_n,
  output logic clr_gate,
  output logic clr_gate_n,
  output logic shr_gate,
  output logic shr_early,
  output logic str_early,
  output logic crs_early,
  output logic avc_gate,
  output logic cma_gate,
  output logic cma_gate_n,
  output logic cmb_gate,
  output logic cmb_gate_n
);

  // TRANSMISSION GATE PHASES

  gap_pair smp_pair  (.late_n(smp_late_n),  .soon_n(smp_soon_n),  .phase(smp_gate),  .phase_n(smp_gate_n));
  gap_pair az_pair   (.late_n(az_late_n),   .soon_n(az_soon_n),   .phase(az_gate),   .phase_n(az_gate_n));
  gap_pair zero_pair (.late_n(zero_late_n), .soon_n(zero_soon_n), .phase(zero_gate), .phase_n(zero_gate_n));
  gap_pair clr_pair  (.late_n(clr_late_n),  .soon_n(clr_soon_n),  .phase(clr_gate),  .phase_n(clr_gate_n));
  gap_pair cma_pair  (.late_n(cma_late_n),  .soon_n(cma_soon_n),  .phase(cma_gate),  .phase_n(cma_gate_n));
  gap_pair cmb_pair  (.late_n(cmb_late_n),  .soon_n(cmb_soon_n),  .phase(cmb_gate),  .phase_n(cmb_gate_n));

  // SINGLE DEVICE PHASES

  gap_single avc_phase (.late_n(avc_late_n), .soon_n(avc_soon_n), .phase(avc_gate));

  // EARLY COPIES

  gap_single_early shr_phase (.request(shr_req), .late_n(shr_late_n), .soon_n(shr_soon_n), .phase(shr_gate), .early(shr_early));
  gap_early_pair   bjn_phase (.request(bjn_req), .late_n(bjn_late_n), .early(bjn_early), .early_n(bjn_early_n));
  gap_early        bot_phase (.request(bot_req), .late_n(bot_late_n), .early(bot_early));
  gap_early        rst_phase (.request(rst_req), .late_n(rst_late_n), .early(rst_early));
  gap_early        str_phase (.request(str_req), .late_n(str_late_n), .early(str_early));
  gap_early        crs_phase (.request(crs_req), .late_n(crs_late_n), .early(crs_early));

endmodule
