// ---------------------------------------------------------------------------
// model_bias.sv   Bias and oscillator start after enable
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module model_bias (
  input  logic en,
  output logic ready
);
  import model_pkg::*;

  real start_s;
  int  generation;
  int  wake;

  initial begin
    start_s = scalar("bias_start_s");
    assert (start_s >= 0) else $fatal(1, "bias_start_s must not be negative");
    ready      = 1'b0;
    generation = 0;
    wake       = 0;
  end

  always @(en) begin
    generation++;
    if (en === 1'b1)
      wake <= #(start_s) generation;
    else
      ready = 1'b0;
  end

  always @(wake)
    if (wake == generation && en === 1'b1)
      ready = 1'b1;

endmodule
