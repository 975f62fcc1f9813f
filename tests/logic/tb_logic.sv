`timescale 1ns/1ps

module tb_logic #(
  parameter         PARAMS     = "gulsa_tt.params",
  parameter         CASES      = "cases.txt",
  parameter real    STEP_OUT_V = 1.0,
  parameter real    NOISE      = 0.0,
  parameter integer SEED       = 1
);

  localparam real    PERIOD      = 50.0;
  localparam real    READY_LIMIT = 64 * PERIOD;
  localparam real    CASE_LIMIT  = 400 * PERIOD;
  localparam integer SLOTS       = 4;
  localparam integer SAMPLES     = 20;

  localparam integer RESET  = 1;
  localparam integer GAIN   = 2;
  localparam integer GLITCH = 3;
  localparam integer BIAS   = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] gain_in = 4'b1111;
  logic       bias_hold = 1'b1;
  logic       bias_ok, model_bias_ok, cmp;
  logic [3:0] gain;
  logic [5:0] trim;
  logic       half, cal_en, cmp_clk, ready;
  real        inp = 1.0, inn = 1.0, vdd = 1.8, outp, outn;

  always #(PERIOD / 2.0) clk = ~clk;

  // bias_ok as the logic sees it, held low by a case that starts its bias late
  assign bias_ok = model_bias_ok & ~bias_hold;

  gulsa_cal cal (
    .clk, .rst_n, .bias_ok, .gain_in, .cmp,
    .gain, .trim, .half, .cal_en, .cmp_clk, .ready
  );

  gulsa_model #(.PARAMS(PARAMS), .NOISE(NOISE), .SEED(SEED)) model (
    .inp, .inn, .vdd, .gain, .trim, .half, .cal_en, .cmp_clk,
    .cmp, .bias_ok(model_bias_ok), .outp, .outn
  );

  // case under test
  string      name;
  integer     start_code, expect_trim, wants_residual, wants_steady, wants_idle, event_count;
  integer     case_noise;
  real        offset;
  integer     event_kind [0:SLOTS-1];
  integer     event_base [0:SLOTS-1];
  real        event_time [0:SLOTS-1];
  real        event_width[0:SLOTS-1];
  integer     event_value[0:SLOTS-1];

  // what the monitors saw
  logic       in_case = 1'b0;
  logic       aborted;
  logic [SLOTS-1:0] pending;
  logic [15:0] held_codes;
  logic [3:0] held_code, last_sample;
  logic       bias_seen, ready_seen;
  logic [2:0] overlaps;
  integer     ready_falls, comparisons;
  real        release_time, last_start, ready_rise, gain_change, events_done;
  string      problems;
  event       case_started;

  task automatic miss(input string text);
    if (problems == "")
      problems = text;
    else
      problems = $sformatf("%s; %s", problems, text);
  endtask

  // start of a search: reset release, bias_ok rising, a gain code held for a clock
  task automatic search_started(input real at);
    if (at > last_start)
      last_start = at;
  endtask

  always @(gain_in)
    gain_change = $realtime;

  always @(posedge clk) begin
    if (gain_in === last_sample) begin
      held_codes[gain_in] = 1'b1;
      if (gain_in !== held_code) begin
        held_code = gain_in;
        if (in_case)
          search_started(gain_change);
      end
    end
    last_sample = gain_in;
  end

  always @(posedge bias_ok)
    if (in_case) begin
      bias_seen = 1'b1;
      search_started($realtime);
    end

  always @(posedge ready)
    if (in_case) begin
      ready_seen = 1'b1;
      ready_rise = $realtime;
    end

  always @(negedge ready)
    if (in_case && rst_n)
      ready_falls = ready_falls + 1;

  always @(posedge cal_en) begin
    comparisons = 0;
    if (in_case && !bias_seen)
      miss("searched before bias_ok");
  end

  always @(gain) begin
    comparisons = 0;
    if (in_case && rst_n && !held_codes[gain])
      miss($sformatf("gain took %b, which gain_in never held for a clock", gain));
  end

  always @(posedge cmp_clk)
    comparisons = comparisons + 1;

  always @(negedge cal_en)
    if (in_case && rst_n && comparisons != 6)
      miss($sformatf("search ended after %0d comparisons", comparisons));

  // the search signals, sampled mid-cycle and each reported once a case
  always @(negedge clk)
    if (in_case) begin
      if (ready && cal_en && !overlaps[0])
        miss("ready and cal_en high together");
      if (half && !cal_en && !overlaps[1])
        miss("half high outside the search");
      if (cmp_clk && !cal_en && !overlaps[2])
        miss("cmp_clk high outside the search");
      overlaps = overlaps | {cmp_clk && !cal_en, half && !cal_en, ready && cal_en};
    end

  // event slots
  for (genvar slot = 0; slot < SLOTS; slot++) begin : slots
    logic [3:0] held_before;

    initial forever begin
      @(case_started);
      if (pending[slot]) begin
        if (event_base[slot] == 1)
          wait (ready_seen || aborted);
        if (!aborted && event_time[slot] >= 0.0) begin
          #(event_time[slot]);
          case (event_kind[slot])
            RESET: begin
              rst_n = 1'b0;
              #(event_width[slot]);
              if (gain !== 4'b0000 || trim !== 6'b100000 || half !== 1'b0 || cal_en !== 1'b0 ||
                  cmp_clk !== 1'b0 || ready !== 1'b0)
                miss($sformatf("in reset gain %b trim %b half %b cal_en %b cmp_clk %b ready %b",
                               gain, trim, half, cal_en, cmp_clk, ready));
              rst_n = 1'b1;
              search_started($realtime);
            end
            GAIN:
              gain_in = event_value[slot];
            GLITCH: begin
              held_before = gain_in;
              gain_in     = event_value[slot];
              #(event_width[slot]);
              gain_in     = held_before;
            end
            BIAS:
              bias_hold = 1'b0;
            default:
              miss($sformatf("unknown event kind %0d", event_kind[slot]));
          endcase
        end
        pending[slot] = 1'b0;
      end
    end
  end

  task automatic run_case(output real residual);
    real sum;

    problems    = "";
    aborted     = 1'b0;
    bias_seen   = 1'b1;
    ready_seen  = 1'b0;
    ready_falls = 0;
    ready_rise  = 0.0;
    held_codes  = '0;
    overlaps    = '0;
    residual    = 0.0;

    rst_n     = 1'b0;
    gain_in   = start_code;
    bias_hold = 1'b0;
    for (int slot = 0; slot < event_count; slot++)
      if (event_kind[slot] == BIAS)
        bias_hold = 1'b1;
    // The model read offset_v from PARAMS at time zero, and each case overwrites it.
    model.offset_v = offset;
    repeat (10) @(posedge clk);
    if (bias_hold)
      bias_seen = 1'b0;

    @(negedge clk);
    in_case      = 1'b1;
    release_time = $realtime;
    last_start   = release_time;
    rst_n        = 1'b1;
    pending      = (1 << event_count) - 1;
    -> case_started;

    while (pending != 0 && $realtime - release_time < CASE_LIMIT)
      @(negedge clk);
    if (pending != 0) begin
      aborted = 1'b1;
      miss("ready never rose for an event timed from it");
      wait (pending == 0);
    end
    events_done = $realtime;

    // A held gain change counts as a start only two edges after it, so the
    // end of the case is moved on every clock.
    while ($realtime < last_start + READY_LIMIT + 2 * PERIOD || $realtime < events_done + 20 * PERIOD)
      @(negedge clk);
    sum = 0.0;
    repeat (SAMPLES) begin
      #10.0;
      sum = sum + (outp - outn);
    end
    in_case = 1'b0;

    if (wants_idle) begin
      if (ready_seen || ready)
        miss("ready rose with bias_ok low");
    end else begin
      if (ready !== 1'b1)
        miss("ready low at the end");
      else if (ready_rise <= last_start)
        miss("ready did not fall for the last search");
      else if (ready_rise - last_start > READY_LIMIT)
        miss($sformatf("ready %.1f clocks after the last start", (ready_rise - last_start) / PERIOD));
      if (trim !== expect_trim[5:0])
        miss($sformatf("trim %0d, expected %0d", trim, expect_trim));
      if (gain !== gain_in)
        miss($sformatf("gain %b with gain_in %b", gain, gain_in));
      if (wants_steady && ready_falls > 0)
        miss("ready fell after it first rose");
      if (wants_residual) begin
        residual = sum / SAMPLES / STEP_OUT_V;
        if (gain !== 4'b1111)
          miss($sformatf("residual asked for at code %b", gain));
        else if (residual > 0.5 || residual < -0.5)
          miss($sformatf("residual %.3f steps", residual));
      end
    end
  endtask

  initial begin
    integer fd, fields, ran, failed;
    real    residual;

    #1;
    vdd = model.vdd_nominal;
    wait (model_bias_ok === 1'b1);

    fd = $fopen(CASES, "r");
    if (fd == 0)
      $fatal(1, "tb_logic: cannot open %s", CASES);
    ran    = 0;
    failed = 0;
    forever begin
      fields = $fscanf(fd, "%s %d %f %d %d %d %d %d %d", name, start_code, offset, case_noise,
                       expect_trim, wants_residual, wants_steady, wants_idle, event_count);
      if (fields <= 0)
        break;
      if (fields != 9)
        $fatal(1, "tb_logic: garbled case after %s", name);
      if (event_count < 0 || event_count > SLOTS)
        $fatal(1, "tb_logic: case %s has %0d events", name, event_count);
      for (int slot = 0; slot < event_count; slot++)
        if ($fscanf(fd, "%d %d %f %f %d", event_kind[slot], event_base[slot], event_time[slot],
                    event_width[slot], event_value[slot]) != 5)
          $fatal(1, "tb_logic: case %s has a garbled event", name);
      if ((case_noise != 0) != (NOISE != 0.0))
        continue;

      run_case(residual);
      ran = ran + 1;
      if (problems == "" && wants_idle) begin
        $display("pass %s ready low", name);
      end else if (problems == "" && wants_residual) begin
        $display("pass %s trim=%0d clocks=%.1f residual=%.3f", name, trim,
                 (ready_rise - last_start) / PERIOD, residual);
      end else if (problems == "") begin
        $display("pass %s trim=%0d clocks=%.1f", name, trim, (ready_rise - last_start) / PERIOD);
      end else begin
        failed = failed + 1;
        $display("miss %s: %s", name, problems);
      end
    end
    $fclose(fd);
    $display("cases = %0d", ran);
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
