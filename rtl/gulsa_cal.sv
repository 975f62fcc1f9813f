`timescale 1ns/1ps

module gulsa_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bias_ok,
  input  logic [3:0] gain_in,
  input  logic       cmp,
  output logic [3:0] gain,
  output logic [5:0] trim,
  output logic       half,
  output logic       cal_en,
  output logic       cmp_clk,
  output logic       ready
);

  localparam logic [3:0] SETTLE_LAST = 4'd15;
  localparam logic [3:0] SYNC_CLOCKS = 4'd2;
  localparam logic [3:0] FINISH_LAST = 4'd7;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    SEARCH,
    FINISH,
    DONE
  } state_t;

  state_t     state;
  logic [1:0] reset_sync;
  logic [1:0] bias_sync;
  logic [3:0] gain_meta;
  logic [3:0] gain_sync;
  logic       gain_held;
  logic       run;
  logic [3:0] count;
  logic [2:0] bit_index;
  logic [1:0] phase;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign run = reset_sync[1];

  // bias_ok synchroniser
  // It is cleared by rst_n rather than by run, so that it fills alongside the
  // reset synchroniser and calibration starts two clocks sooner.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      bias_sync <= 2'b00;
    else
      bias_sync <= {bias_sync[0], bias_ok};

  // gain_in synchroniser
  // A code is acted on only once both stages agree, so a sample taken while
  // the bits of one change arrive is dropped. Like bias_sync it fills during
  // the reset synchroniser's two clocks.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gain_meta <= 4'b0000;
      gain_sync <= 4'b0000;
    end else begin
      gain_meta <= gain_in;
      gain_sync <= gain_meta;
    end

  assign gain_held = (gain_sync == gain_meta);

  // sequencer
  // Each bit takes four clocks. The trial value is set at phase 0, cmp_clk is
  // high from phase 3 to the next phase 0, and cmp is sampled on the edge that
  // ends it, so the trim DAC has three clocks to settle before the comparator
  // fires.
  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      state     <= IDLE;
      gain      <= 4'b0000;
      trim      <= 6'b100000;
      half      <= 1'b0;
      cal_en    <= 1'b0;
      cmp_clk   <= 1'b0;
      ready     <= 1'b0;
      count     <= 4'd0;
      bit_index <= 3'd5;
      phase     <= 2'd0;
    end else if (gain_held &&
                 ((state == IDLE && bias_sync[1]) ||
                  (state != IDLE && gain_sync != gain))) begin
      state     <= SETTLE;
      gain      <= gain_sync;
      trim      <= 6'b100000;
      half      <= 1'b0;
      cal_en    <= 1'b1;
      cmp_clk   <= 1'b0;
      ready     <= 1'b0;
      // A new code has already waited two clocks in the synchroniser, which
      // count towards its settle time.
      count     <= (state == IDLE) ? 4'd0 : SYNC_CLOCKS;
      bit_index <= 3'd5;
      phase     <= 2'd0;
    end else begin
      case (state)
        SETTLE:
          if (count == SETTLE_LAST) begin
            state <= SEARCH;
            half  <= 1'b1;
          end else begin
            count <= count + 4'd1;
          end

        SEARCH: begin
          phase   <= phase + 2'd1;
          cmp_clk <= (phase == 2'd2);
          if (phase == 2'd3) begin
            if (cmp)
              trim[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              state  <= FINISH;
              half   <= 1'b0;
              cal_en <= 1'b0;
              count  <= 4'd0;
            end else begin
              trim[bit_index - 3'd1] <= 1'b1;
              bit_index <= bit_index - 3'd1;
            end
          end
        end

        FINISH:
          if (count == FINISH_LAST) begin
            state <= DONE;
            ready <= 1'b1;
          end else begin
            count <= count + 4'd1;
          end

        default: ;
      endcase
    end
  end

endmodule
