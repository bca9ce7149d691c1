// ---------------------------------------------------------------------------
// txclk_lock_detect.sv   Lock and loss of lock from a running count
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module txclk_lock_detect #(
  parameter int WIDTH       = 4,
  parameter int LOCK_CYCLES = 128,
  parameter int LOSS_DRIFT  = 3
) (
  input  logic           clk,
  input  logic           rst_n,
  input  logic [WIDTH:0] edges,
  input  logic           arm,
  input  logic           resume,
  output logic           lock,
  output logic           lost,
  output logic           loss
);

  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] SEEK   = 2'd1;
  localparam logic [1:0] LOCKED = 2'd2;
  localparam logic [1:0] LOST   = 2'd3;

  logic [1:0] state;
  logic [7:0] running, base, drift;
  logic [7:0] stable;
  logic       within_one, drifted;

  // fb2 edges less two per clk_logic cycle, modulo 256. Only differences
  // over a few hundred cycles are used, so the wrap never matters.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) running <= '0;
    else        running <= running + 8'(edges) - 8'd2;

  assign drift      = running - base;
  assign within_one = drift == 8'd0 || drift == 8'd1 || drift == 8'hff;
  assign drifted    = drift >= 8'(LOSS_DRIFT) && drift <= 8'(256 - LOSS_DRIFT);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state  <= IDLE;
      base   <= '0;
      stable <= '0;
      lock   <= 1'b0;
      lost   <= 1'b0;
      loss   <= 1'b0;
    end else begin
      loss <= 1'b0;

      if (!arm) begin
        state  <= IDLE;
        lock   <= 1'b0;
        lost   <= 1'b0;
      end else begin
        case (state)
          IDLE, SEEK: begin
            state <= SEEK;
            if (state == SEEK && within_one) begin
              stable <= stable + 1'b1;
              if (stable == 8'(LOCK_CYCLES - 1)) begin
                state <= LOCKED;
                lock  <= 1'b1;
              end
            end else begin
              base   <= running;
              stable <= '0;
            end
          end

          // base stays where lock was found, so a slow drift adds up
          LOCKED:
            if (drifted) begin
              state <= LOST;
              lock  <= 1'b0;
              lost  <= 1'b1;
              loss  <= 1'b1;
            end

          default:
            if (resume) begin
              state  <= SEEK;
              lost   <= 1'b0;
              base   <= running;
              stable <= '0;
            end
        endcase
      end
    end

endmodule
