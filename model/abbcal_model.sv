// Real-number model of the abbcal_subdrive driver and its two window comparators.
//
// The source current at a code is the main source plus the selected bits, each measured at the
// corner and scaled by Iref, the load and the supply, less a loss for every pair of selected bits. Vod is that current in the load beside the
// sense pair. Each comparator compares Vod, as it stands at smp, with its window edge plus its
// offset, and the controller (rtl/abbcal_ctrl.sv, instantiated by the testbench) steps the code.
//
// Parameters, read at time zero from the file named by +params=FILE ("name value" lines), each
// from a block run of the model's own command bench at the corner (model/blocks.py):
//
//   vdd_corner           corner supply (V)                        the corner
//   i_main_48, _53       main source, code 0, at 48 and 53 ohm (A) driver op, Iref 100 uA
//   i_bit<k>_48, _53     bit k alone, less code 0 (A)               driver op, Iref 100 uA
//   s_main, s_bit<k>     supply slope of each share (1/V)           driver op at a second supply
//   g_main_90, _110,     each share at Iref 90 and 110 uA over     driver op at 90 and 110 uA,
//   g_bit<k>_90, _110      its value at 100 uA, 50 ohm               50 ohm
//   s_main_90, _110,     supply slope of each share at 90 and      driver op at 90 and 110 uA at
//   s_bit<k>_90, _110      110 uA (1/V)                              a second supply
//   k63_48, _53,         loss per product of two bits' currents    driver op at codes 63 and 127
//   k127_48, _53           (1/A), at codes 63 and 127
//   k63_90, _110,        the same at Iref 90 and 110 uA, 50 ohm    driver op at 90 and 110 uA
//   k127_90, _110
//   s_k63, s_k127        their supply slopes (1/A/V), at 90, 100   driver op at a second supply
//   (and _90, _110)        and 110 uA
//   r_sense              one sense resistor (ohm)                   sense_res op
//   os_hi, os_lo         comparator offsets from Vref+, Vref- (V)   comparator flip search
//   residue_up, _down    Vod at smp less settled, after a step (V)  driver transient, 63 to 64 and back
//   kick                 Vod at smp less before the CLK fall (V)    comparator charge into the driver
//
// Unit and offset draws of the yield run are set by the testbench (set_bit_errors, set_offsets).
`timescale 1ns / 1ps

module abbcal_model (
    input  logic       clk,
    input  logic       hold,
    input  logic [6:0] code,
    output logic       cmp_hi,
    output logic       cmp_lo
);

  localparam real VREF_HI = 0.503;
  localparam real VREF_LO = 0.497;
  localparam real IREF_NOMINAL = 100e-6;

  // measured at the corner
  real vdd_corner = 1.8;
  real i_main_48 = 0.0, i_main_53 = 0.0;
  real i_bit_48[7], i_bit_53[7];
  real s_main = 0.0, g_main_90 = 0.9, g_main_110 = 1.1, s_main_90 = 0.0, s_main_110 = 0.0;
  real s_bit[7], g_bit_90[7], g_bit_110[7], s_bit_90[7], s_bit_110[7];
  real k63_48 = 0.0, k63_53 = 0.0, k127_48 = 0.0, k127_53 = 0.0, s_k63 = 0.0, s_k127 = 0.0;
  real k63_90 = 0.0, k63_110 = 0.0, k127_90 = 0.0, k127_110 = 0.0;
  real s_k63_90 = 0.0, s_k63_110 = 0.0, s_k127_90 = 0.0, s_k127_110 = 0.0;
  real r_sense = 1e12;
  real os_hi = 0.0, os_lo = 0.0;
  real residue_up = 0.0, residue_down = 0.0;
  real kick = 0.0;

  // conditions and draws
  real iref = 100e-6, rload = 50.0, vdd = 1.8;
  real bit_error[7];

  // Vod as sampled at the last smp, for the testbench
  real vod_sampled = 0.0;

  // parameter file
  localparam int PARAMETERS = 77;

  initial begin
    string path, line, name;
    string loaded[$];
    int file;
    real value;

    for (int k = 0; k < 7; k++) begin
      i_bit_48[k] = 0.0;
      i_bit_53[k] = 0.0;
      s_bit[k] = 0.0;
      g_bit_90[k] = 0.9;
      g_bit_110[k] = 1.1;
      s_bit_90[k] = 0.0;
      s_bit_110[k] = 0.0;
      bit_error[k] = 1.0;
    end

    if (!$value$plusargs("params=%s", path)) $fatal(1, "abbcal_model: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "abbcal_model: cannot open %s", path);
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "abbcal_model: cannot read '%s'", line);
      foreach (loaded[i]) if (loaded[i] == name) $fatal(1, "abbcal_model: %s given twice", name);
      if (!set_parameter(name, value)) $fatal(1, "abbcal_model: unknown parameter %s", name);
      loaded.push_back(name);
    end
    $fclose(file);
    if (loaded.size() != PARAMETERS)
      $fatal(1, "abbcal_model: %0d parameters in %s, %0d expected", loaded.size(), path, PARAMETERS);
  end

  function automatic bit set_parameter(input string name, input real value);
    if (name == "vdd_corner") vdd_corner = value;
    else if (name == "i_main_48") i_main_48 = value;
    else if (name == "i_main_53") i_main_53 = value;
    else if (name == "s_main") s_main = value;
    else if (name == "g_main_90") g_main_90 = value;
    else if (name == "g_main_110") g_main_110 = value;
    else if (name == "s_main_90") s_main_90 = value;
    else if (name == "s_main_110") s_main_110 = value;
    else if (name == "r_sense") r_sense = value;
    else if (name == "k63_48") k63_48 = value;
    else if (name == "k63_53") k63_53 = value;
    else if (name == "k127_48") k127_48 = value;
    else if (name == "k127_53") k127_53 = value;
    else if (name == "s_k63") s_k63 = value;
    else if (name == "s_k127") s_k127 = value;
    else if (name == "k63_90") k63_90 = value;
    else if (name == "k63_110") k63_110 = value;
    else if (name == "k127_90") k127_90 = value;
    else if (name == "k127_110") k127_110 = value;
    else if (name == "s_k63_90") s_k63_90 = value;
    else if (name == "s_k63_110") s_k63_110 = value;
    else if (name == "s_k127_90") s_k127_90 = value;
    else if (name == "s_k127_110") s_k127_110 = value;
    else if (name == "os_hi") os_hi = value;
    else if (name == "os_lo") os_lo = value;
    else if (name == "residue_up") residue_up = value;
    else if (name == "residue_down") residue_down = value;
    else if (name == "kick") kick = value;
    else begin
      for (int k = 0; k < 7; k++) begin
        if (name == $sformatf("i_bit%0d_48", k)) i_bit_48[k] = value;
        else if (name == $sformatf("i_bit%0d_53", k)) i_bit_53[k] = value;
        else if (name == $sformatf("s_bit%0d", k)) s_bit[k] = value;
        else if (name == $sformatf("g_bit%0d_90", k)) g_bit_90[k] = value;
        else if (name == $sformatf("g_bit%0d_110", k)) g_bit_110[k] = value;
        else if (name == $sformatf("s_bit%0d_90", k)) s_bit_90[k] = value;
        else if (name == $sformatf("s_bit%0d_110", k)) s_bit_110[k] = value;
        else continue;
        return 1;
      end
      return 0;
    end
    return 1;
  endfunction

  // conditions and draws from the testbench
  task automatic set_conditions(input real iref_new, input real rload_new, input real vdd_new);
    iref = iref_new;
    rload = rload_new;
    vdd = vdd_new;
  endtask

  task automatic set_offsets(input real hi, input real lo);
    os_hi = hi;
    os_lo = lo;
  endtask

  task automatic set_bit_error(input int k, input real factor);
    bit_error[k] = factor;
  endtask

  // A figure read at Iref 90, 100 and 110 uA, taken at iref along straight lines through them.
  function automatic real along_iref(input real at_90, input real at_100, input real at_110);
    if (iref <= IREF_NOMINAL) return at_100 + (at_100 - at_90) * (iref - IREF_NOMINAL) / 10e-6;
    return at_100 + (at_110 - at_100) * (iref - IREF_NOMINAL) / 10e-6;
  endfunction

  // Source current and Vod. Each bit is measured alone, so the pairs of selected bits lose what
  // the higher vsrc takes from them when they are on together. The loss per pair is read at code
  // 63 and at code 127: it holds its code-63 value up to that share of the whole trim current and
  // rises in proportion to the share from there to code 127. Iref is not taken as a plain factor,
  // because at the low supply the units' headroom costs more current at a higher Iref.
  function automatic real current(input logic [6:0] at_code);
    real share, dv, main, bit_current, trim, squares, full, low_share, trim_share, k63, k127, k_pair;
    real k63_50, k127_50;
    share = (rload - 48.0) / 5.0;
    dv = vdd - vdd_corner;
    main = (i_main_48 + share * (i_main_53 - i_main_48)) * along_iref(g_main_90, 1.0, g_main_110)
           * (1.0 + along_iref(s_main_90, s_main, s_main_110) * dv);
    trim = 0.0;
    squares = 0.0;
    full = 0.0;
    for (int k = 0; k < 7; k++) begin
      bit_current = (i_bit_48[k] + share * (i_bit_53[k] - i_bit_48[k])) * bit_error[k]
                    * along_iref(g_bit_90[k], 1.0, g_bit_110[k])
                    * (1.0 + along_iref(s_bit_90[k], s_bit[k], s_bit_110[k]) * dv);
      full += bit_current;
      if (at_code[k]) begin
        trim += bit_current;
        squares += bit_current * bit_current;
      end
      if (k == 6) low_share = (full - bit_current) / full;
    end
    k63_50 = k63_48 + 0.4 * (k63_53 - k63_48);
    k127_50 = k127_48 + 0.4 * (k127_53 - k127_48);
    k63 = k63_48 + share * (k63_53 - k63_48) + along_iref(k63_90 - k63_50, 0.0, k63_110 - k63_50)
          + along_iref(s_k63_90, s_k63, s_k63_110) * dv;
    k127 = k127_48 + share * (k127_53 - k127_48) + along_iref(k127_90 - k127_50, 0.0, k127_110 - k127_50)
           + along_iref(s_k127_90, s_k127, s_k127_110) * dv;
    trim_share = trim / full;
    k_pair = trim_share <= low_share ? k63 : k63 + (k127 - k63) * (trim_share - low_share) / (1.0 - low_share);
    return main + trim - k_pair * (trim * trim - squares);
  endfunction

  function automatic real vod(input logic [6:0] at_code);
    return current(at_code) * rload * 2.0 * r_sense / (rload + 2.0 * r_sense);
  endfunction

  // Comparators. They resolve in phase II, well before smp, from Vod as it stands at smp: the
  // settled value plus what is left of the last code step and of the bottom-plate kick.
  logic [6:0] code_before = '0;

  always @(negedge clk) begin
    real residue;
    residue = code > code_before ? residue_up : code < code_before ? residue_down : 0.0;
    code_before = code;
    if (hold) begin
      vod_sampled = vod(code) + residue + kick;
      cmp_hi <= vod_sampled > VREF_HI + os_hi;
      cmp_lo <= vod_sampled > VREF_LO + os_lo;
    end else begin
      cmp_hi <= 1'b0;
      cmp_lo <= 1'b0;
    end
  end

  initial begin
    cmp_hi = 1'b0;
    cmp_lo = 1'b0;
  end

endmodule
