`timescale 1ns/1ps

// a tone into the model at one gain code, written as t vin t vout
// plusargs: +code=N +freq=HZ +amp=V (peak, differential) +stop=S +file=NAME
module tb_tone #(
  parameter PARAMETER_FILE = "gulsa_model.params"
);

  real        inp, inn, vdd, outp, outn;
  logic [3:0] gain;
  logic [5:0] trim;
  logic       half, cal_en, cmp_clk, cmp, bias_ok;

  gulsa_model #(.PARAMS(PARAMETER_FILE), .NOISE(0.0)) dut (.*);

  initial begin
    integer code, fd;
    real    freq, amplitude, stop, t, phase;
    string  name;
    if (!$value$plusargs("code=%d", code) || !$value$plusargs("freq=%f", freq) ||
        !$value$plusargs("amp=%f", amplitude) || !$value$plusargs("stop=%f", stop) ||
        !$value$plusargs("file=%s", name))
      $fatal(1, "tb_tone: +code, +freq, +amp, +stop and +file are needed");
    fd = $fopen(name, "w");
    if (fd == 0)
      $fatal(1, "tb_tone: cannot write %s", name);

    gain    = code[3:0];
    trim    = 6'd32;
    half    = 1'b0;
    cal_en  = 1'b0;
    cmp_clk = 1'b0;
    inp     = 1.0;
    inn     = 1.0;
    vdd     = 1.8;
    #0.01;
    vdd = dut.vdd_nominal;

    // the model steps every STEP_NS, so the tone is set and sampled on its grid
    for (t = 0.0; t <= stop; t = t + dut.STEP_NS * 1e-9) begin
      phase = 2.0 * 3.14159265358979 * freq * t;
      inp = 1.0 + amplitude / 2.0 * $sin(phase);
      inn = 1.0 - amplitude / 2.0 * $sin(phase);
      #(dut.STEP_NS);
      $fwrite(fd, "%.9e %.9e %.9e %.9e\n", t, inp - inn, t, outp - outn);
    end
    $fclose(fd);
    $finish;
  end
endmodule
