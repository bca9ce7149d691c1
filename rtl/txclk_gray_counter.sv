// ---------------------------------------------------------------------------
// txclk_gray_counter.sv   Free-running Gray counter on one clock edge
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module txclk_gray_counter #(
  parameter int WIDTH   = 4,
  parameter bit FALLING = 1'b0
) (
  input  logic             clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] next;

  assign next = count + 1'b1;

  // rst_n comes from the clk_logic domain and is released here without
  // synchronising. From zero the first step moves bit 0 alone, so a late
  // release costs at most one count, and a dead clock leaves the counter at
  // zero.
  generate
    if (FALLING) begin : g_falling
      always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
          count <= '0;
          gray  <= '0;
        end else begin
          count <= next;
          gray  <= next ^ (next >> 1);
        end
    end else begin : g_rising
      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
          count <= '0;
          gray  <= '0;
        end else begin
          count <= next;
          gray  <= next ^ (next >> 1);
        end
    end
  endgenerate

endmodule
