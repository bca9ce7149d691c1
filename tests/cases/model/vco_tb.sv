// ---------------------------------------------------------------------------
// vco_tb.sv   VCO, DILFD and divider chain at a held tuning voltage
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module vco_tb;

  real        vtune, mean_vtune, vco_phase, vco_freq, vco_stamp, dil_phase, dil_freq, dil_stamp;
  real        at_s, volts, stop_s;
  int         net_updates, vco_updates, dil_updates, leaves, fd, out, code;
  logic       ready, rst_n, sample, fb_sample, fb, locked;
  logic [2:0] band;
  string      path;

  model_vco   u_vco   (.ready(ready), .band(band), .vtune(vtune), .mean_vtune(mean_vtune),
                       .net_updates(net_updates), .sample(sample), .phase(vco_phase), .freq(vco_freq),
                       .stamp(vco_stamp), .updates(vco_updates));
  model_dilfd u_dilfd (.ready(ready), .band(band), .vtune(vtune), .mean_vtune(mean_vtune),
                       .vco_phase(vco_phase), .vco_freq(vco_freq), .vco_stamp(vco_stamp),
                       .vco_updates(vco_updates), .phase(dil_phase), .freq(dil_freq),
                       .stamp(dil_stamp), .updates(dil_updates), .locked(locked), .leaves(leaves));
  model_fbdiv u_fbdiv (.rst_n(rst_n), .phase(dil_phase), .freq(dil_freq), .stamp(dil_stamp),
                       .updates(dil_updates), .sample(fb_sample), .fb(fb));

  // The network's part: each sample request or stimulus step is one update,
  // with the tuning node held over the step.
  always @(sample or fb_sample)
    net_updates++;

  // stimulus lines: seconds, tuning voltage, band
  initial begin
    net_updates = 0;
    vtune       = 0.0;
    mean_vtune  = 0.0;
    band        = 3'd0;
    ready       = 1'b0;
    rst_n       = 1'b0;
    void'($value$plusargs("stimulus=%s", path));
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "no stimulus file");
    void'($value$plusargs("stop=%f", stop_s));
    void'($value$plusargs("out=%s", path));
    out = $fopen(path, "w");
    while ($fscanf(fd, "%f %f %d", at_s, volts, code) == 3) begin
      #(at_s - $realtime);
      net_updates++;
      #0;
      mean_vtune = volts;
      vtune      = volts;
      band       = 3'(code);
      ready      = 1'b1;
      rst_n      = 1'b1;
      net_updates++;
    end
    #(stop_s - $realtime);
    net_updates++;
    #0 $fdisplay(out, "end %.15e %.15e %0d", vco_phase, dil_phase, leaves);
    $fclose(out);
    $finish;
  end

  always @(posedge fb)
    $fdisplay(out, "fb %.15e", $realtime);

endmodule
