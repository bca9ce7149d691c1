// ---------------------------------------------------------------------------
// lpf_tb.sv   Pump current and preset into the Vctrl network
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module lpf_tb;

  real  current, conductance, voltage, vctrl, vtune_vco, vtune_dil, mean_vco, mean_dil;
  real  every_s, stop_s, at_s, amps;
  int   updates, fd, out, setting;
  logic preset, sample;
  string path;

  model_vpreset u_vpreset (.preset(preset), .conductance(conductance), .voltage(voltage));
  model_lpf     u_lpf     (.current(current), .conductance(0.0), .valid_low_v(-1e3), .valid_high_v(1e3),
                           .preset_conductance(conductance), .preset_voltage(voltage),
                           .sample(sample), .vctrl(vctrl), .vtune_vco(vtune_vco), .vtune_dil(vtune_dil),
                           .mean_vco(mean_vco), .mean_dil(mean_dil), .updates(updates));

  // stimulus lines: seconds, pump current, preset
  initial begin
    current = 0.0;
    preset  = 1'b0;
    sample  = 1'b0;
    void'($value$plusargs("stimulus=%s", path));
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "no stimulus file");
    while ($fscanf(fd, "%f %f %d", at_s, amps, setting) == 3) begin
      #(at_s - $realtime);
      current = amps;
      preset  = setting[0];
    end
  end

  // samples: seconds, Vctrl, both tuning nodes
  initial begin
    void'($value$plusargs("every=%f", every_s));
    void'($value$plusargs("stop=%f", stop_s));
    void'($value$plusargs("out=%s", path));
    out = $fopen(path, "w");
    while ($realtime < stop_s) begin
      #(every_s);
      sample = !sample;
      #0 $fdisplay(out, "%.15e %.15e %.15e %.15e", $realtime, vctrl, vtune_vco, vtune_dil);
    end
    $fclose(out);
    $finish;
  end

endmodule
