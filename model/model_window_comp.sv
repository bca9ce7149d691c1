// ---------------------------------------------------------------------------
// model_window_comp.sv   Clocked Vctrl window comparator
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module model_window_comp #(
  parameter string NAME = "comp_hi"
) (
  input  logic clk,
  input  real  vin,
  output logic q
);
  import model_pkg::*;

  real trip_v, sign, delay_s;

  initial begin
    trip_v  = scalar({NAME, "_trip_v"});
    sign    = scalar({NAME, "_sign"});
    delay_s = scalar("comp_delay_s");
    assert (sign == 1.0 || sign == -1.0) else $fatal(1, "%s_sign must be 1 or -1", NAME);
    q = 1'b0;
  end

  // Decides on the rising clock edge and holds q in its set-reset latch
  // through the precharge phase.
  always @(posedge clk)
    q <= #(delay_s) sign * (vin - trip_v) > 0.0;

endmodule
