// ---------------------------------------------------------------------------
// model_div2.sv   Static divide-by-2 with asynchronous reset
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module model_div2 (
  input  logic ck,
  input  logic rst_n,
  output logic q
);
  import model_pkg::*;

  real  delay_s;
  logic state;

  initial begin
    delay_s = scalar("clk_delay_s");
    assert (delay_s >= 0) else $fatal(1, "clk_delay_s must not be negative");
    state = 1'b0;
    q     = 1'b0;
  end

  always @(posedge ck or negedge rst_n)
    if (!rst_n)
      state = 1'b0;
    else
      state = !state;

  always @(state)
    q <= #(delay_s) state;

endmodule
