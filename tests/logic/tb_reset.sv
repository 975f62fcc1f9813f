`timescale 1ns/1ps

module tb_reset;

  localparam real PERIOD = 50.0;

  logic       clk = 1'b0;
  logic       rst_n, bias_ok, cmp;
  logic [3:0] gain_in;
  logic [3:0] gain;
  logic [5:0] trim;
  logic       half, cal_en, cmp_clk, ready;

  always #(PERIOD / 2.0) clk = ~clk;

  gulsa_cal cal (.*);

  logic [13:0] unknown = '0;
  logic        checking = 1'b0;
  integer      seed = 7;

  function automatic logic [13:0] outputs();
    return {gain, trim, half, cal_en, cmp_clk, ready};
  endfunction

  task automatic check();
    logic [13:0] bits;
    bits = outputs();
    for (int bit_index = 0; bit_index < 14; bit_index++)
      if ($isunknown(bits[bit_index]) && !unknown[bit_index]) begin
        unknown[bit_index] = 1'b1;
        $display("unknown output bit %0d at %.1f ns: gain %b trim %b half %b cal_en %b cmp_clk %b ready %b",
                 bit_index, $realtime, gain, trim, half, cal_en, cmp_clk, ready);
      end
  endtask

  always @(negedge clk)
    if (checking)
      check();

  always @(posedge clk)
    if (checking)
      #1 check();

  // comparator: unknown while cmp_clk is low, a random decision shortly after it rises
  always @(cmp_clk)
    if (cmp_clk === 1'b1)
      #2 cmp = $random(seed);
    else
      cmp = 1'bx;

  // data inputs unknown from power-up through reset
  task automatic reset_with_unknown_inputs(input integer clocks);
    rst_n   = 1'b0;
    #1;
    checking = 1'b1;
    check();
    repeat (clocks) begin
      @(negedge clk);
      gain_in = $random(seed);
      gain_in[{$random(seed)} % 4] = 1'bx;
      gain_in[{$random(seed)} % 4] = 1'bz;
      bias_ok = ($random(seed) & 1) ? 1'bx : 1'bz;
    end
    @(negedge clk);
    gain_in = 4'b1111;
    bias_ok = 1'b1;
    #10;
    rst_n = 1'b1;
  endtask

  // A logic that never finishes is the logic bench's to report, so the wait is bounded.
  task automatic wait_for_ready();
    real released;
    released = $realtime;
    fork
      wait (ready === 1'b1);
      #(100 * PERIOD);
    join_any
    disable fork;
    if (ready === 1'b1)
      $display("ready %.1f clocks after release", ($realtime - released) / PERIOD);
    else
      $display("ready still low 100 clocks after release");
    repeat (10) @(posedge clk);
  endtask

  initial begin
    integer count;

    rst_n   = 1'bx;
    bias_ok = 1'bx;
    gain_in = 4'bxxxx;
    cmp     = 1'bx;
    #(3 * PERIOD + 10.0);

    reset_with_unknown_inputs(10);
    wait_for_ready();

    // again in the middle of a search
    gain_in = 4'b0011;
    repeat (30) @(posedge clk);
    #5;
    reset_with_unknown_inputs(4);
    wait_for_ready();

    count = 0;
    for (int bit_index = 0; bit_index < 14; bit_index++)
      count = count + unknown[bit_index];
    $display("unknowns = %0d", count);
    $finish;
  end

endmodule
