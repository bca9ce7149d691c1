// ---------------------------------------------------------------------------
// model_refbuf.sv   Reference receiver, a measured delay
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module model_refbuf (
  input  logic ref_clk,
  output logic ref_out
);
  import model_pkg::*;

  real delay_s;

  initial begin
    delay_s = scalar("ref_delay_s");
    assert (delay_s >= 0) else $fatal(1, "ref_delay_s must not be negative");
    ref_out = 1'b0;
  end

  always @(ref_clk)
    ref_out <= #(delay_s) ref_clk;

endmodule
