// ---------------------------------------------------------------------------
// model_pfd.sv   Tristate PFD with reset pulse
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module model_pfd (
  input  logic ref_in,
  input  logic fb,
  output logic up,
  output logic dn
);
  import model_pkg::*;

  real reset_s;
  real clear_at;

  initial begin
    reset_s = scalar("pfd_reset_s");
    assert (reset_s > 0) else $fatal(1, "pfd_reset_s must be positive");
    up       = 1'b0;
    dn       = 1'b0;
    clear_at = -1.0;
  end

  // set on rising edges, unless clearing
  always @(posedge ref_in)
    if ($realtime > clear_at)
      up = 1'b1;

  always @(posedge fb)
    if ($realtime > clear_at)
      dn = 1'b1;

  // both set: both clear after the reset pulse, which is the overlap time
  always @(up or dn)
    if (up && dn && $realtime > clear_at) begin
      clear_at = $realtime + reset_s;
      up <= #(reset_s) 1'b0;
      dn <= #(reset_s) 1'b0;
    end

endmodule
