// Real-number model of the analog core: trim DAC, unit sources, the two npn13G2 sides and the chopper.
module wastro_model #(
    // A file of "NAME value" lines that replaces any of the values below; empty keeps them.
    parameter PARAMETER_FILE = "",

    // Defaults are the fit at tt without mismatch: model_parameters.txt of
    // signoff sim signoff/wastro.toml model --corner tt --samples 0 (segment and binary weights averaged).
    parameter real K0             = 0.52049,
    parameter real SEGMENT_WEIGHT = 0.0875611,    // every unary segment
    parameter real BINARY_LSB     = 0.00273643,   // binary line j weighs 2**j of this
    parameter real I_PTAT         = 1.00226e-06,  // unit current at k = 1 and 27 C, A
    parameter real I_TC1          = -1.64e-07,    // beyond PTAT, 1/K
    parameter real I_TC2          = -3.49e-07,    // 1/K^2
    parameter real NF             = 1.02337,
    parameter real TNF            = 0.0001686,    // 1/K
    parameter real IS_X           = 9.7023e-17,   // side X, eight devices, A
    parameter real IS_Y           = 9.7022e-17,
    parameter real XTI            = 2.2845,
    parameter real EG             = 1.0623,       // V
    parameter real RSIL_X         = 2437.18,      // four rsil strips at 27 C, Ohm
    parameter real RSIL_Y         = 2437.18,
    parameter real RSIL_TC1       = 0.0031,
    parameter real RSIL_TC2       = 3.02e-07,
    parameter real RPPD_X         = 358.47,       // rppd and the side's own series resistance
    parameter real RPPD_Y         = 358.46,
    parameter real RPPD_TC1       = 8.9e-05,
    parameter real RPPD_TC2       = 9.89e-07
) (
    input  real         temp_c,   // die temperature, Celsius
    input  logic [5:0]  unit_x,   // bit i steers unit i to side X (vdda-level line as the array sees it)
    input  logic        side_x,   // side X carries the single unit; the chopper follows it
    input  logic [14:0] seg,      // trim DAC unary segments (thermometer)
    input  logic [4:0]  bin,      // trim DAC binary lines 1, 2, 4, 8, 16 LSB
    output real         vbe,      // volts against vss_sense
    output real         vbe5
);

  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;  // V/K
  localparam real KELVIN = 273.15;
  localparam real T_NOMINAL = 27.0 + KELVIN;

  // VALUES IN USE
  real k0, i_ptat, i_tc1, i_tc2, nf, tnf, xti, eg;
  real is_x, is_y, rsil_x, rsil_y, rsil_tc1, rsil_tc2, rppd_x, rppd_y, rppd_tc1, rppd_tc2;
  real segment_weight[15];
  real binary_weight[5];
  real unit_mismatch[6];     // relative error of each unit at 27 C
  real unit_mismatch_vt[6];  // its threshold part, which scales as 1/T
  bit  loaded = 1'b0;  // the file is read at time 0, maybe after a first evaluation, so loading evaluates again

  // Icarus mishandles case on a string, so the names are compared one by one.
  function automatic bit assign_value(string name, real value);
    if (name == "K0") k0 = value;
    else if (name == "I_PTAT") i_ptat = value;
    else if (name == "I_TC1") i_tc1 = value;
    else if (name == "I_TC2") i_tc2 = value;
    else if (name == "NF") nf = value;
    else if (name == "TNF") tnf = value;
    else if (name == "IS_X") is_x = value;
    else if (name == "IS_Y") is_y = value;
    else if (name == "XTI") xti = value;
    else if (name == "EG") eg = value;
    else if (name == "RSIL_X") rsil_x = value;
    else if (name == "RSIL_Y") rsil_y = value;
    else if (name == "RSIL_TC1") rsil_tc1 = value;
    else if (name == "RSIL_TC2") rsil_tc2 = value;
    else if (name == "RPPD_X") rppd_x = value;
    else if (name == "RPPD_Y") rppd_y = value;
    else if (name == "RPPD_TC1") rppd_tc1 = value;
    else if (name == "RPPD_TC2") rppd_tc2 = value;
    else begin
      for (int i = 0; i < 15; i++)
        if (name == $sformatf("SEGMENT_WEIGHT_%0d", i)) begin
          segment_weight[i] = value;
          return 1'b1;
        end
      for (int j = 0; j < 5; j++)
        if (name == $sformatf("BINARY_WEIGHT_%0d", j)) begin
          binary_weight[j] = value;
          return 1'b1;
        end
      for (int i = 0; i < 6; i++)
        if (name == $sformatf("UNIT_MISMATCH_%0d", i)) begin
          unit_mismatch[i] = value;
          return 1'b1;
        end else if (name == $sformatf("UNIT_MISMATCH_VT_%0d", i)) begin
          unit_mismatch_vt[i] = value;
          return 1'b1;
        end
      return 1'b0;
    end
    return 1'b1;
  endfunction

  // DEFAULTS, THEN THE FILE
  initial begin
    int    fd, count, line, entries;
    string name;
    real   value;

    k0 = K0;
    i_ptat = I_PTAT;
    i_tc1 = I_TC1;
    i_tc2 = I_TC2;
    nf = NF;
    tnf = TNF;
    is_x = IS_X;
    is_y = IS_Y;
    xti = XTI;
    eg = EG;
    rsil_x = RSIL_X;
    rsil_y = RSIL_Y;
    rsil_tc1 = RSIL_TC1;
    rsil_tc2 = RSIL_TC2;
    rppd_x = RPPD_X;
    rppd_y = RPPD_Y;
    rppd_tc1 = RPPD_TC1;
    rppd_tc2 = RPPD_TC2;
    foreach (segment_weight[i]) segment_weight[i] = SEGMENT_WEIGHT;
    foreach (binary_weight[j]) binary_weight[j] = BINARY_LSB * (1 << j);
    foreach (unit_mismatch[i]) begin
      unit_mismatch[i] = 0.0;
      unit_mismatch_vt[i] = 0.0;
    end

    if (PARAMETER_FILE != "") begin
      fd = $fopen(PARAMETER_FILE, "r");
      if (fd == 0) $fatal(1, "wastro_model: cannot open %s", PARAMETER_FILE);
      line = 0;
      entries = 0;
      while (!$feof(fd)) begin
        line++;
        count = $fscanf(fd, "%s %f\n", name, value);
        if (count == -1) break;
        if (count != 2) $fatal(1, "wastro_model: %s line %0d is no NAME value pair", PARAMETER_FILE, line);
        if (!assign_value(name, value)) $fatal(1, "wastro_model: %s line %0d names no parameter (%s)", PARAMETER_FILE, line, name);
        entries++;
      end
      $fclose(fd);
      if (entries == 0) $fatal(1, "wastro_model: %s sets nothing", PARAMETER_FILE);
    end
    loaded = 1'b1;
  end

  // DIODE SIDE
  // The tap above both resistors carries I*(Rsil + Rppd), the tap between them I*Rppd.
  function automatic real junction(real current, real saturation, real kelvin);
    real ratio, thermal, ideality, is_t;
    if (current <= 0.0) return 0.0;  // a side with no unit steered to it
    ratio    = kelvin / T_NOMINAL;
    thermal  = BOLTZMANN_OVER_Q * kelvin;
    ideality = nf * (1.0 + tnf * (kelvin - T_NOMINAL));
    is_t     = saturation * $pow($pow(ratio, xti) * $exp(-eg / thermal * (1.0 - ratio)), 1.0 / nf);
    return ideality * thermal * $ln(current / is_t);
  endfunction

  function automatic real resistance(real at_nominal, real tc1, real tc2, real delta);
    return at_nominal * (1.0 + tc1 * delta + tc2 * delta * delta);
  endfunction

  // EQUATIONS
  real k, unit_current, current_x, current_y, tap_x, tap_xm, tap_y, tap_ym;

  always @(temp_c, unit_x, side_x, seg, bin, loaded) begin
    real kelvin, delta, share;
    kelvin = temp_c + KELVIN;
    delta  = kelvin - T_NOMINAL;

    k = k0;
    for (int i = 0; i < 15; i++) if (seg[i] === 1'b1) k += segment_weight[i];
    for (int j = 0; j < 5; j++) if (bin[j] === 1'b1) k += binary_weight[j];

    unit_current = k * i_ptat * (kelvin / T_NOMINAL) * (1.0 + i_tc1 * delta + i_tc2 * delta * delta);

    current_x = 0.0;
    current_y = 0.0;
    for (int i = 0; i < 6; i++) begin
      share = 1.0 + unit_mismatch[i] + unit_mismatch_vt[i] * (T_NOMINAL / kelvin - 1.0);
      if (unit_x[i] === 1'b1) current_x += unit_current * share;
      else                    current_y += unit_current * share;
    end

    tap_xm = junction(current_x, is_x, kelvin) + current_x * resistance(rppd_x, rppd_tc1, rppd_tc2, delta);
    tap_x  = tap_xm + current_x * resistance(rsil_x, rsil_tc1, rsil_tc2, delta);
    tap_ym = junction(current_y, is_y, kelvin) + current_y * resistance(rppd_y, rppd_tc1, rppd_tc2, delta);
    tap_y  = tap_ym + current_y * resistance(rsil_y, rsil_tc1, rsil_tc2, delta);

    // CHOPPER
    vbe  = side_x === 1'b1 ? tap_x : tap_y;
    vbe5 = side_x === 1'b1 ? tap_ym : tap_xm;
  end

endmodule
