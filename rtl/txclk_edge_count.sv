// ---------------------------------------------------------------------------
// txclk_edge_count.sv   fb2 edges seen in each clk_logic cycle
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module txclk_edge_count #(
  parameter int WIDTH = 4
) (
  input  logic           clk,
  input  logic           rst_n,
  input  logic           fb2,
  output logic [WIDTH:0] edges
);

  logic [WIDTH-1:0] rise_gray, fall_gray;
  logic [WIDTH-1:0] rise_sampled, fall_sampled;
  logic [WIDTH-1:0] rise_count, fall_count;
  logic [WIDTH-1:0] rise_last, fall_last;
  logic [WIDTH-1:0] rise_step, fall_step;

  // ---------------------------------------------------------- fb2 domain
  txclk_gray_counter #(.WIDTH(WIDTH), .FALLING(1'b0)) u_rise (
    .clk(fb2), .rst_n(rst_n), .gray(rise_gray)
  );

  txclk_gray_counter #(.WIDTH(WIDTH), .FALLING(1'b1)) u_fall (
    .clk(fb2), .rst_n(rst_n), .gray(fall_gray)
  );

  // ----------------------------------------------------- clk_logic domain
  txclk_sync #(.WIDTH(WIDTH)) u_sync_rise (
    .clk(clk), .rst_n(rst_n), .d(rise_gray), .q(rise_sampled)
  );

  txclk_sync #(.WIDTH(WIDTH)) u_sync_fall (
    .clk(clk), .rst_n(rst_n), .d(fall_gray), .q(fall_sampled)
  );

  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] gray);
    logic [WIDTH-1:0] binary;
    binary[WIDTH-1] = gray[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  assign rise_count = to_binary(rise_sampled);
  assign fall_count = to_binary(fall_sampled);
  assign rise_step  = rise_count - rise_last;
  assign fall_step  = fall_count - fall_last;

  // difference of samples, modulo the counter length
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rise_last <= '0;
      fall_last <= '0;
      edges     <= '0;
    end else begin
      rise_last <= rise_count;
      fall_last <= fall_count;
      edges     <= {1'b0, rise_step} + {1'b0, fall_step};
    end

endmodule
