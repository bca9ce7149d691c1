// ---------------------------------------------------------------------------
// txclk_sequencer.sv   Start-up, band search and Vctrl window check
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module txclk_sequencer #(
  parameter int WIDTH = 4
) (
  input  logic           clk,
  input  logic           rst_n,
  input  logic           enable,
  input  logic           manual_band,
  input  logic [2:0]     forced_band,
  input  logic           relock,
  input  logic [WIDTH:0] edges,
  input  logic           q_hi,
  input  logic           q_lo,
  input  logic           lock,
  input  logic           lost,
  output logic           en,
  output logic           preset,
  output logic           pump_en,
  output logic           clk_win,
  output logic [2:0]     band,
  output logic           arm,
  output logic           starting,
  output logic           cal_fail,
  output logic           search_done,
  output logic [7:0]     window_count
);

  // ------------------------------------------------------------ timing
  localparam int START_CYCLES   = 32;
  localparam int SETTLE_CYCLES  = 16;
  localparam int WINDOW_CYCLES  = 64;
  localparam int TARGET_COUNT   = 128;   // both fb2 edges over 64 cycles
  localparam int KEEP_COUNT     = TARGET_COUNT - 1;   // 0.8% slow, a third of a band step
  localparam int ACQUIRE_CYCLES = 118;   // 1.5 us at 78.125 MHz, 1.57 us at 75 MHz
  localparam int CHECK_CYCLES   = 7;
  localparam int LOCK_WAIT      = 256;   // keeps a dead fb2 under 1024 cycles to cal_fail
  localparam int MAX_STEPS      = 2;

  localparam logic [2:0] OFF     = 3'd0;
  localparam logic [2:0] START   = 3'd1;
  localparam logic [2:0] SETTLE  = 3'd2;
  localparam logic [2:0] WINDOW  = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] CHECK   = 3'd5;
  localparam logic [2:0] TRACK   = 3'd6;

  logic [2:0]  state;
  logic [9:0]  timer;
  logic [10:0] count, total;
  logic [2:0]  code, trial;
  logic [1:0]  bit_index;
  logic [1:0]  steps;
  logic        keep;
  logic        too_high, too_low;

  assign trial = code | (3'd1 << bit_index);
  assign total = count + 11'(edges);

  // A set bank bit adds MIM and lowers the frequency (vco.spice), so a count near target keeps
  // it. Keeping it down to a third of a step slow centres the lock points on the preset, away
  // from both ends of the window, where Kvco falls to 120 to 145 MHz/V at ff.
  assign keep = total >= 11'(KEEP_COUNT);

  // q_hi is high above vdd - 0.45 V (comp on Vctrl at in_p), where the band is too slow
  assign too_high = q_hi;

  // q_lo is low below 0.45 V (comp_lo on Vctrl at in_p), where the band is too fast
  assign too_low  = !q_lo;

  assign arm      = state == TRACK;
  assign starting = state == START;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      timer        <= '0;
      count        <= '0;
      code         <= '0;
      bit_index    <= 2'd2;
      steps        <= '0;
      en           <= 1'b0;
      preset       <= 1'b1;
      pump_en      <= 1'b0;
      clk_win      <= 1'b0;
      band         <= 3'd4;
      cal_fail     <= 1'b0;
      search_done  <= 1'b0;
      window_count <= '0;
    end else begin
      timer   <= timer + 1'b1;
      clk_win <= 1'b0;

      if (!enable) begin
        state   <= OFF;
        en      <= 1'b0;
        preset  <= 1'b1;
        pump_en <= 1'b0;
      end else begin
        case (state)
          OFF: begin
            state       <= START;
            timer       <= '0;
            en          <= 1'b1;
            cal_fail    <= 1'b0;
            search_done <= 1'b0;
          end

          // bias and oscillators start on the first trial band, with Vctrl
          // already held at vdd/2 so that C1 is charged by the first window
          START:
            if (timer == 10'(START_CYCLES - 1)) begin
              if (manual_band) begin
                state   <= TRACK;
                timer   <= 10'(LOCK_WAIT);
                steps   <= '0;
                band    <= forced_band;
                preset  <= 1'b0;
                pump_en <= 1'b1;
              end else begin
                state     <= SETTLE;
                code      <= '0;
                bit_index <= 2'd2;
                band      <= 3'd4;
                timer     <= '0;
              end
            end

          SETTLE:
            if (timer == 10'(SETTLE_CYCLES - 1)) begin
              state <= WINDOW;
              timer <= '0;
              count <= '0;
            end

          WINDOW: begin
            count <= total;
            if (timer == 10'(WINDOW_CYCLES - 1)) begin
              window_count <= total > 11'd255 ? 8'hff : total[7:0];
              timer        <= '0;
              if (keep)
                code <= trial;
              if (bit_index == 2'd0) begin
                state   <= ACQUIRE;
                band    <= keep ? trial : code;
                preset  <= 1'b0;
                pump_en <= 1'b1;
                steps   <= '0;
              end else begin
                state     <= SETTLE;
                bit_index <= bit_index - 1'b1;
                band      <= (keep ? trial : code) | (3'd1 << (bit_index - 1'b1));
              end
            end
          end

          // The pump is held off through the check, so the comparators see
          // C1's voltage rather than the pump's pulses across R.
          ACQUIRE:
            if (timer == 10'(ACQUIRE_CYCLES - 1)) begin
              state   <= CHECK;
              timer   <= '0;
              pump_en <= 1'b0;
            end

          // clk_win rises once, four cycles into the quiet pump, and its
          // decision arrives through the synchronisers three cycles later
          CHECK: begin
            clk_win <= timer == 10'd3;
            if (timer == 10'(CHECK_CYCLES - 1)) begin
              state   <= TRACK;
              timer   <= '0;
              pump_en <= 1'b1;
              if (too_high && too_low)
                cal_fail <= 1'b1;
              else if (too_high || too_low) begin
                if ((too_high && band == 3'd0) || (too_low && band == 3'd7) || steps == 2'(MAX_STEPS))
                  cal_fail <= 1'b1;
                else begin
                  // code 0 is the fastest band, so Vctrl too high steps the code down
                  state <= ACQUIRE;
                  band  <= too_high ? band - 1'b1 : band + 1'b1;
                  steps <= steps + 1'b1;
                end
              end
            end
          end

          TRACK: begin
            search_done <= 1'b1;
            if (manual_band)
              band <= forced_band;

            // Lock must follow a passing check within LOCK_WAIT cycles, or the
            // loop has no usable fb2. The timer stops at LOCK_WAIT once lock has
            // been seen, so a later loss of lock is not a calibration failure.
            if (timer == 10'(LOCK_WAIT))
              timer <= timer;
            else if (lock)
              timer <= 10'(LOCK_WAIT);
            if (timer == 10'(LOCK_WAIT - 1) && !lock)
              cal_fail <= 1'b1;

            // a new search starts from START, so C1 settles as at power-up
            if (lost && relock && !manual_band) begin
              state       <= START;
              timer       <= '0;
              band        <= 3'd4;
              preset      <= 1'b1;
              pump_en     <= 1'b0;
              cal_fail    <= 1'b0;
              search_done <= 1'b0;
            end
          end

          default: state <= OFF;
        endcase
      end
    end

endmodule
