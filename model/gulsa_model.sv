`timescale 1ns/1ps

// gulsa_analog in equations, with the parameters that model/fit.tcl fits at
// one corner, read from PARAMS at time zero
//
//   units  = 1 + gain[0] + 2 gain[1] + 4 gain[2] + 8 gain[3]
//   x      = k vin + vos + vtrim + en w[n]        (input-referred)
//   k      = 1, or rshort / (rshort + SOURCE_OHM) while cal_en is high
//   vtrim  = step (trim - 32) + hstep half
//   target = g(units) (x - a3(units) x^3) + asup (vdd - vdd_nominal)
//   vd[n]  = vd[n-1] + (1 - exp(-2 pi fp(units) dt)) (target - vd[n-1])
//   vcm    = vocm_ratio vdd + kick, where each code change adds
//            cm_kick (units_new - units_old) / 15, decaying with cm_tau
//   outp, outn = vcm +- vd / 2
//   cmp    = vd > 0, taken on the rising edge of cmp_clk
//
// g, fp and a3 are fitted at the thermometer codes (1, 2, 4, 8 and 16 units)
// and interpolated linearly in units for the other codes. w[n] is a seeded
// unit normal sequence, and en is the amplifier's own density spread over
// the Nyquist band of the time step.

module gulsa_model #(
  parameter         PARAMS     = "gulsa_model.params",
  parameter real    STEP_NS    = 0.25,
  parameter integer SEED       = 1,
  parameter real    SOURCE_OHM = 100.0,
  parameter real    NOISE      = 1.0,
  parameter real    BIAS_OK_NS = 1400.0
) (
  input  real        inp,
  input  real        inn,
  input  real        vdd,
  input  logic [3:0] gain,
  input  logic [5:0] trim,
  input  logic       half,
  input  logic       cal_en,
  input  logic       cmp_clk,
  output logic       cmp,
  output logic       bias_ok,
  output real        outp,
  output real        outn
);

  localparam integer POINTS = 5;
  localparam real    PI     = 3.14159265358979;

  real gain_fit  [0:POINTS-1];
  real pole_fit  [0:POINTS-1];
  real a3_fit    [0:POINTS-1];
  // testbenches may write offset_v after time zero to set another offset
  real offset_v, trim_step_v, half_step_v, short_ohm, noise_v_rthz;
  real supply_gain, vdd_nominal, vocm_ratio, cm_kick_v, cm_tau_s;

  real    vd, kick, units, units_before;
  integer seed;

  // parameter file
  function automatic real field(input string name);
    integer fd, found;
    string  line, key;
    real    value;
    fd = $fopen(PARAMS, "r");
    if (fd == 0)
      $fatal(1, "gulsa_model: cannot open %s", PARAMS);
    found = 0;
    while (!$feof(fd) && !found) begin
      if ($fgets(line, fd))
        if ($sscanf(line, "%s %f", key, value) == 2 && key == name)
          found = 1;
    end
    $fclose(fd);
    if (!found)
      $fatal(1, "gulsa_model: %s has no %s", PARAMS, name);
    return value;
  endfunction

  initial begin
    for (int point = 0; point < POINTS; point++) begin
      gain_fit[point] = field($sformatf("gain_c%0d", point));
      pole_fit[point] = field($sformatf("pole_c%0d_hz", point));
      a3_fit[point]   = field($sformatf("a3_c%0d", point));
    end
    offset_v     = field("offset_v");
    trim_step_v  = field("trim_step_v");
    half_step_v  = field("half_step_v");
    short_ohm    = field("short_ohm");
    noise_v_rthz = field("noise_v_rthz");
    supply_gain  = field("supply_gain");
    vdd_nominal  = field("vdd_v");
    vocm_ratio   = field("vocm_ratio");
    cm_kick_v    = field("cm_kick_v");
    cm_tau_s     = field("cm_tau_s");
  end

  // fitted figures at any number of steering units
  function automatic real at_units(input real at1, at2, at4, at8, at16, input real count);
    if (count <= 2.0)
      return at1 + (at2 - at1) * (count - 1.0);
    else if (count <= 4.0)
      return at2 + (at4 - at2) * (count - 2.0) / 2.0;
    else if (count <= 8.0)
      return at4 + (at8 - at4) * (count - 4.0) / 4.0;
    else
      return at8 + (at16 - at8) * (count - 8.0) / 8.0;
  endfunction

  function automatic real steering_units(input logic [3:0] code);
    return 1.0 + code[0] + 2.0 * code[1] + 4.0 * code[2] + 8.0 * code[3];
  endfunction

  // bias
  initial begin
    bias_ok = 1'b0;
    #(BIAS_OK_NS) bias_ok = 1'b1;
  end

  // signal path
  initial begin
    seed         = SEED;
    vd           = 0.0;
    kick         = 0.0;
    units_before = 1.0;
    outp         = 0.0;
    outn         = 0.0;
    #0;
    forever begin
      real dt, k, x, target, alpha, white;
      dt    = STEP_NS * 1e-9;
      units = steering_units(gain);
      if (units != units_before) begin
        kick = kick + cm_kick_v * (units - units_before) / 15.0;
        units_before = units;
      end

      k = cal_en ? short_ohm / (short_ohm + SOURCE_OHM) : 1.0;
      white = $dist_normal(seed, 0, 1000000) / 1.0e6;
      x = k * (inp - inn) + offset_v + trim_step_v * (trim - 32.0) + half_step_v * half
          + NOISE * noise_v_rthz * $sqrt(1.0 / (2.0 * dt)) * white;
      target = at_units(gain_fit[0], gain_fit[1], gain_fit[2], gain_fit[3], gain_fit[4], units) * (x - at_units(a3_fit[0], a3_fit[1], a3_fit[2], a3_fit[3], a3_fit[4], units) * x * x * x)
               + supply_gain * (vdd - vdd_nominal);
      alpha = 1.0 - $exp(-2.0 * PI * at_units(pole_fit[0], pole_fit[1], pole_fit[2], pole_fit[3], pole_fit[4], units) * dt);
      vd = vd + alpha * (target - vd);
      kick = kick * $exp(-dt / cm_tau_s);

      outp = vocm_ratio * vdd + kick + vd / 2.0;
      outn = vocm_ratio * vdd + kick - vd / 2.0;
      #(STEP_NS);
    end
  end

  // comparator
  initial cmp = 1'b0;
  always @(posedge cmp_clk)
    cmp <= (vd > 0.0);

endmodule
