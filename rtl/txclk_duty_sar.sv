// ---------------------------------------------------------------------------
// txclk_duty_sar.sv   Chopped double SAR of the duty DAC
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module txclk_duty_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       start,
  input  logic       q_duty,
  input  logic       manual_duty,
  input  logic [5:0] forced_duty,
  output logic [5:0] dac,
  output logic       chop,
  output logic       done,
  output logic       fail
);

  // Each decision uses the comparator edge four cycles after the code is
  // set; q_duty then takes two more cycles through its synchroniser.
  localparam int         DECIDE_CYCLES = 6;
  localparam logic [5:0] MID_CODE      = 6'd32;

  logic       running;
  logic [2:0] bit_index;
  logic [2:0] timer;
  logic [5:0] code, trial, decided, first_code, mean;

  assign trial   = code | (6'd1 << bit_index);

  // a set DAC bit raises the duty (outbuf.spice) and high q_duty means det_p > det_n, so it clears the bit
  // comp re-inverts its own decision while chop is high, so q_duty is read alike in both passes
  assign decided = q_duty ? code : trial;
  assign mean    = 6'((7'(first_code) + 7'(decided) + 7'd1) >> 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running    <= 1'b0;
      bit_index  <= 3'd5;
      timer      <= '0;
      code       <= '0;
      first_code <= '0;
      dac        <= MID_CODE;
      chop       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else if (restart) begin
      running <= 1'b0;
      chop    <= 1'b0;
      done    <= 1'b0;
      fail    <= 1'b0;
    end else if (manual_duty) begin
      running <= 1'b0;
      chop    <= 1'b0;
      dac     <= forced_duty;
    end else if (!running) begin
      if (start && !done) begin
        running   <= 1'b1;
        chop      <= 1'b0;
        bit_index <= 3'd5;
        timer     <= '0;
        code      <= '0;
        dac       <= MID_CODE;
      end
    end else begin
      timer <= timer + 1'b1;

      if (timer == 3'(DECIDE_CYCLES)) begin
        timer <= '0;
        if (bit_index != 3'd0) begin
          code      <= decided;
          bit_index <= bit_index - 1'b1;
          dac       <= decided | (6'd1 << (bit_index - 1'b1));
        end else if (!chop) begin
          first_code <= decided;
          chop       <= 1'b1;
          bit_index  <= 3'd5;
          code       <= '0;
          dac        <= MID_CODE;
        end else begin
          running <= 1'b0;
          done    <= 1'b1;
          chop    <= 1'b0;
          dac     <= mean;
          fail    <= first_code == 6'd0 || first_code == 6'd63 || decided == 6'd0 || decided == 6'd63;
        end
      end
    end

endmodule
