// ---------------------------------------------------------------------------
// pump_tb.sv   Pump into the Vctrl network through its compliance
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module pump_tb;

  logic       up, dn, sample;
  logic [1:0] icp;
  real        current, conductance, low_v, high_v, vctrl, vtune_vco, vtune_dil, mean_vco, mean_dil;
  real        every_s, stop_s, at_s;
  int         updates, fd, out, setting;
  string      path;

  model_cp  u_cp  (.up(up), .dn(dn), .pump_en(1'b1), .icp(icp), .vctrl(vctrl), .current(current),
                   .conductance(conductance), .low_v(low_v), .high_v(high_v));
  model_lpf u_lpf (.current(current), .conductance(conductance), .valid_low_v(low_v),
                   .valid_high_v(high_v), .preset_conductance(0.0), .preset_voltage(0.0),
                   .sample(sample), .vctrl(vctrl), .vtune_vco(vtune_vco), .vtune_dil(vtune_dil),
                   .mean_vco(mean_vco), .mean_dil(mean_dil), .updates(updates));

  // stimulus lines: seconds, up, dn
  initial begin
    up     = 1'b0;
    dn     = 1'b0;
    icp    = 2'd2;
    sample = 1'b0;
    void'($value$plusargs("stimulus=%s", path));
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "no stimulus file");
    while ($fscanf(fd, "%f %d", at_s, setting) == 2) begin
      #(at_s - $realtime);
      {up, dn} = 2'(setting);
    end
  end

  // samples: seconds, Vctrl, both tuning nodes, network updates so far
  initial begin
    void'($value$plusargs("every=%f", every_s));
    void'($value$plusargs("stop=%f", stop_s));
    void'($value$plusargs("out=%s", path));
    out = $fopen(path, "w");
    while ($realtime < stop_s) begin
      #(every_s);
      sample = !sample;
      #0 $fdisplay(out, "%.15e %.15e %.15e %.15e %0d", $realtime, vctrl, vtune_vco, vtune_dil, updates);
    end
    $fclose(out);
    $finish;
  end

endmodule
