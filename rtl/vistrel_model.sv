// Real-number model of the converter's analog part, driven by the sequencer's phase requests.

module vistrel_model (
  input  real  vin,       // differential input, V
  input  logic smp,
  input  logic rst,
  input  logic zero,
  input  logic clr,
  input  logic shr,
  input  logic str,
  input  logic crs,
  input  logic avc,
  input  logic strobe,
  output logic decision   // 1 when the residue is positive
);

  timeunit 1ns;
  timeprecision 1ps;

  // PARAMETERS, nominal design values until load() reads a fitted set
  real precharge          = 0.52;      // differential voltage on the C_DAC pair after precharge, V
  real share1_ratio       = 0.5;       // share 1 against the precharge, a gain term
  real step_ratio         = 0.5;       // capacitive step ratio of shares 2 to 8, C_DAC/(C_DAC + C_IN)
  real ratio_error        = 0.0;       // relative error of the capacitor ratio
  real injection [2:8];                 // share-switch charge as a ratio, each share
  real gain               = 0.5;       // C_IN/C_OUT
  real loop_gain          = 3000.0;    // OTA gain times the feedback factor in phi2
  real settling_tau       = 60e-9;     // closed-loop time constant in phi2, s
  real transfer_time      = 795e-9;    // phi2 less the non-overlap gap, s
  real ota_offset         = 0.0;       // OTA offset left after auto-zero, input-referred, V
  real pedestal           = 0.0;       // switch pedestal of one transfer, input-referred, V
  real sample_offset      = 0.0;       // pedestal of the sample's own switches, input-referred, V
  real comparator_offset  = 0.0;       // at the comparator input, V
  real comparator_noise   = 0.0;       // rms at the comparator input, V
  real ota_noise          = 0.0;       // rms on the OTA output at a strobe, V
  real dac_leakage        = 0.0;       // differential current off the C_DAC top plates, A
  real input_leakage      = 0.0;       // differential current into the C_IN input plates, A
  real c_in               = 1e-12;     // F, each side
  real c_dac              = 1e-12;
  real c_out              = 2e-12;
  real temperature        = 300.15;    // K
  integer noise           = 0;         // 1 draws kT/C and circuit noise
  integer seed            = 1;

  localparam real BOLTZMANN = 1.380649e-23;

  // STATE
  real    v_cin;       // differential voltage held on the C_IN pair
  real    v_dac;       // differential voltage held on the C_DAC pair
  real    v_out;       // differential OTA output, the residue times the gain
  real    v_target;
  real    t_held;      // last time that C_DAC was refreshed
  real    t_shared;    // last time that C_IN was loaded
  integer share;       // shares since the precharge
  integer sign;        // +1 straight, -1 crossed

  // NOISE
  function automatic real gauss(input real sigma);
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return noise ? sigma * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2) : 0.0;
  endfunction

  // Both plates of a differential pair each take kT/C, so a differential voltage takes 2kT/C.
  function automatic real ktc(input real capacitance);
    return gauss($sqrt(2.0 * BOLTZMANN * temperature / capacitance));
  endfunction

  // SAMPLE, C_OUT RESET AND PRECHARGE
  always @(negedge smp) begin
    v_cin    = vin + sample_offset + ktc(c_in);
    t_shared = $realtime * 1e-9;
  end

  always @(negedge zero) v_out = ktc(c_out);

  always @(negedge rst) begin
    v_dac  = precharge + ktc(c_dac);
    t_held = $realtime * 1e-9;
    share  = 0;
  end

  always @(negedge clr) v_cin = ktc(c_in);

  // SHARE
  // C_IN still holds what the last transfer left on it (the virtual ground's offset and the
  // output over the loop gain), and that charge joins the share.
  always @(negedge shr) begin
    share = share + 1;
    v_dac = v_dac + dac_leakage / c_dac * ($realtime * 1e-9 - t_held);
    if (share == 1)
      v_dac = share1_ratio * v_dac + (1.0 - share1_ratio) * v_cin;
    else
      v_dac = step_ratio * (1.0 + ratio_error) * v_dac
              + (1.0 - step_ratio * (1.0 + ratio_error)) * v_cin;
    if (share >= 2 && share <= 8)
      v_dac = v_dac * (1.0 + injection[share]);
    v_dac    = v_dac + ktc(c_dac + c_in);
    v_cin    = v_dac;
    t_held   = $realtime * 1e-9;
    t_shared = t_held;
  end

  // TRANSFER
  // Straight or crossed, the OTA offset and the pedestal enter with the same sign.
  always @(negedge avc) begin
    if (sign != 0) begin
      v_cin    = v_cin + input_leakage / c_in * ($realtime * 1e-9 - t_shared);
      v_target = v_out + sign * gain * v_cin / (1.0 + 1.0 / loop_gain);
      v_target = v_target + gain * (ota_offset + pedestal);
      v_out    = v_target - (v_target - v_out) * $exp(-transfer_time / settling_tau);
      v_out    = v_out + gain * ktc(c_in);
      v_cin    = -sign * (ota_offset - v_out / (gain * loop_gain));
    end
  end

  // Neither or both transfer gates closed moves no differential charge.
  always @(posedge avc) sign = int'(str) - int'(crs);

  // STROBE
  always @(posedge strobe)
    decision = v_out + comparator_offset + gauss(comparator_noise) + gauss(ota_noise) > 0.0;

  // PARAMETER FILE, one "name value" a line
  task automatic load(input string path);
    integer file, count, index;
    string  name, suffix;
    real    value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "vistrel_model: cannot open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      // Names are matched by == because Icarus compares strings wrongly in a case statement.
      if (count == 2) begin
        if (name == "precharge") precharge = value;
        else if (name == "share1_ratio") share1_ratio = value;
        else if (name == "step_ratio") step_ratio = value;
        else if (name == "ratio_error") ratio_error = value;
        else if (name == "gain") gain = value;
        else if (name == "loop_gain") loop_gain = value;
        else if (name == "settling_tau") settling_tau = value;
        else if (name == "transfer_time") transfer_time = value;
        else if (name == "ota_offset") ota_offset = value;
        else if (name == "pedestal") pedestal = value;
        else if (name == "sample_offset") sample_offset = value;
        else if (name == "comparator_offset") comparator_offset = value;
        else if (name == "comparator_noise") comparator_noise = value;
        else if (name == "ota_noise") ota_noise = value;
        else if (name == "dac_leakage") dac_leakage = value;
        else if (name == "input_leakage") input_leakage = value;
        else if (name == "c_in") c_in = value;
        else if (name == "c_dac") c_dac = value;
        else if (name == "c_out") c_out = value;
        else if (name == "temperature") temperature = value;
        else if (name == "noise") noise = $rtoi(value);
        else if (name == "seed") seed = $rtoi(value);
        else if (name.len() > 10 && name.substr(0, 9) == "injection_") begin
          suffix = name.substr(10, name.len() - 1);
          index = suffix.atoi();
          if (index < 2 || index > 8) $fatal(1, "vistrel_model: no share %s", name);
          injection[index] = value;
        end else
          $fatal(1, "vistrel_model: unknown parameter %s in %s", name, path);
      end else if (count != -1)
        $fatal(1, "vistrel_model: unreadable line in %s", path);
    end
    $fclose(file);
  endtask

  initial begin
    string path;
    v_cin    = 0.0;
    v_dac    = 0.0;
    v_out    = 0.0;
    t_held   = 0.0;
    t_shared = 0.0;
    share    = 0;
    sign     = 1;
    decision = 1'b0;
    for (int k = 2; k <= 8; k++) injection[k] = 0.0;
    if ($value$plusargs("model_parameters=%s", path))
      load(path);
  end

endmodule
