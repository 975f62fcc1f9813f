`timescale 1ns/1ps

// power-up calibrations of gulsa_cal against the model at code 1111, each with
// an input-referred offset drawn from a normal spread, written one line a draw
// plusargs: +draws=N +sigma=V +seed=N +file=NAME
module tb_calibration #(
  parameter PARAMETER_FILE = "gulsa_model.params",
  parameter NOISE = 1.0
);

  real        inp, inn, vdd, outp, outn;
  logic       clk, rst_n;
  logic [3:0] gain_in, gain;
  logic [5:0] trim;
  logic       half, cal_en, cmp_clk, cmp, bias_ok, ready;

  gulsa_model #(.PARAMS(PARAMETER_FILE), .STEP_NS(1.0), .NOISE(NOISE), .BIAS_OK_NS(0.0)) model (
    .inp(inp), .inn(inn), .vdd(vdd), .gain(gain), .trim(trim), .half(half), .cal_en(cal_en),
    .cmp_clk(cmp_clk), .cmp(cmp), .bias_ok(bias_ok), .outp(outp), .outn(outn));

  gulsa_cal logic_under_test (
    .clk(clk), .rst_n(rst_n), .bias_ok(bias_ok), .gain_in(gain_in), .cmp(cmp), .gain(gain),
    .trim(trim), .half(half), .cal_en(cal_en), .cmp_clk(cmp_clk), .ready(ready));

  initial clk = 1'b0;
  always #25 clk = ~clk;

  initial begin
    integer draws, seed, fd, clocks;
    real    sigma, offset, residual;
    string  name;
    if (!$value$plusargs("draws=%d", draws) || !$value$plusargs("sigma=%f", sigma) ||
        !$value$plusargs("seed=%d", seed) || !$value$plusargs("file=%s", name))
      $fatal(1, "tb_calibration: +draws, +sigma, +seed and +file are needed");
    fd = $fopen(name, "w");
    if (fd == 0)
      $fatal(1, "tb_calibration: cannot write %s", name);

    inp     = 1.0;
    inn     = 1.0;
    vdd     = 1.8;
    gain_in = 4'b1111;
    rst_n   = 1'b0;
    #1;
    vdd = model.vdd_nominal;

    for (int draw = 0; draw < draws; draw++) begin
      offset = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      rst_n = 1'b0;
      model.offset_v = offset;
      repeat (4) @(negedge clk);
      rst_n = 1'b1;
      clocks = 0;
      while (!ready && clocks < 200) begin
        @(posedge clk);
        clocks++;
      end
      // the residual is averaged over 1 us after ready, so the model's noise leaves it
      repeat (4) @(posedge clk);
      residual = 0.0;
      for (int sample = 0; sample < 1000; sample++) begin
        #1;
        residual = residual + (outp - outn) / 1000.0;
      end
      $fwrite(fd, "%0d %.6e %0d %0d %.6e\n", draw, offset, trim, clocks, residual);
    end
    $fclose(fd);
    $finish;
  end
endmodule
