// ---------------------------------------------------------------------------
// model_duty_comp.sv   Chopped duty comparator
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module model_duty_comp (
  input  logic clk,
  input  logic chop,
  input  real  difference,
  output logic q
);
  import model_pkg::*;

  real  offset_v, delay_s;
  bit   invert;
  logic hold;

  initial begin
    offset_v = scalar("duty_offset_v");
    invert   = scalar("duty_chop_invert") != 0.0;
    delay_s  = scalar("comp_delay_s");
    hold     = 1'b0;
  end

  // Chop swaps the inputs ahead of the pair, so the offset keeps its sign at
  // the pair while the input's sign turns over.
  always @(posedge clk)
    hold <= #(delay_s) (chop === 1'b1 ? -difference : difference) + offset_v > 0.0;

  // The built cell picks the inverted latch output while chop is high, and q
  // follows chop at once.
  assign q = invert && chop === 1'b1 ? !hold : hold;

endmodule
