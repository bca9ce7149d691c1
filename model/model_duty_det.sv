// ---------------------------------------------------------------------------
// model_duty_det.sv   Output buffer duty and RC duty detector
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module model_duty_det (
  input  logic [5:0] dac,
  output real        difference
);
  import model_pkg::*;

  localparam real QUIET_V = 1e-7;

  real duty_pct [0:63];
  real v_per_pct, tau_s, target, stamp;
  int  generation, wake;
  bit  configured;

  initial begin
    for (int code = 0; code < 64; code++)
      duty_pct[code] = entry("duty_pct", code);
    v_per_pct = scalar("det_v_per_pct");
    tau_s     = scalar("det_tau_s");
    assert (tau_s > 0) else $fatal(1, "det_tau_s must be positive");
    difference = 0.0;
    target     = 0.0;
    stamp      = 0.0;
    generation = 0;
    wake       = 0;
    configured = 1'b1;
    update();
  end

  // det_p - det_n settles exponentially on the duty's offset from 50%, and is
  // stepped at a twentieth of tau until it is there.
  task automatic update();
    difference = target + (difference - target) * $exp(-($realtime - stamp) / tau_s);
    stamp      = $realtime;
    target     = $isunknown(dac) ? 0.0 : v_per_pct * (duty_pct[dac] - 50.0);
    generation++;
    if ((difference > target ? difference - target : target - difference) > QUIET_V)
      wake <= #(tau_s / 20) generation;
  endtask

  always @(dac)
    if (configured)
      update();

  always @(wake)
    if (wake == generation)
      update();

endmodule
