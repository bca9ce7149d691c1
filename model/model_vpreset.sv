// ---------------------------------------------------------------------------
// model_vpreset.sv   Vctrl preset tap
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module model_vpreset (
  input  logic preset,
  output real  conductance,
  output real  voltage
);
  import model_pkg::*;

  real r_ohm;

  initial begin
    r_ohm   = scalar("preset_r_ohm");
    voltage = scalar("preset_v");
    assert (r_ohm > 0) else $fatal(1, "preset_r_ohm must be positive");
    conductance = 0.0;
  end

  always @(preset)
    conductance = preset === 1'b1 ? 1.0 / r_ohm : 0.0;

endmodule
