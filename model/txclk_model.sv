// ---------------------------------------------------------------------------
// txclk_model.sv   Real-number transmit clock with the logic RTL
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module txclk_model (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       reg_clk,
  output logic       lock
);

  logic       ref_out, clk_logic, fb, fb2, up, dn;
  logic       en, ready, preset, pump_en, clk_win, chop;
  logic       q_hi, q_lo, q_duty, dil_locked, vco_sample, fb_sample;
  logic [2:0] band;
  logic [1:0] icp;
  logic [5:0] dac;
  real        pump_a, pump_s, pump_low_v, pump_high_v, preset_s, preset_v;
  real        vctrl, vtune_vco, vtune_dil, mean_vco, mean_dil, det_v;
  real        vco_phase, vco_freq, vco_stamp, dil_phase, dil_freq, dil_stamp;
  int         net_updates, vco_updates, dil_updates, dil_leaves;

  assign reg_clk = clk_logic;

  // ------------------------------------------------------- reference path
  model_refbuf u_refbuf (.ref_clk(ref_clk), .ref_out(ref_out));
  model_div2   u_divref (.ck(ref_out), .rst_n(rst_n), .q(clk_logic));

  // -------------------------------------------------- detector, pump, filter
  model_pfd     u_pfd     (.ref_in(ref_out), .fb(fb), .up(up), .dn(dn));
  model_cp      u_cp      (.up(up), .dn(dn), .pump_en(pump_en), .icp(icp), .vctrl(vctrl), .current(pump_a),
                           .conductance(pump_s), .low_v(pump_low_v), .high_v(pump_high_v));
  model_vpreset u_vpreset (.preset(preset), .conductance(preset_s), .voltage(preset_v));
  model_lpf     u_lpf     (.current(pump_a), .conductance(pump_s), .valid_low_v(pump_low_v),
                           .valid_high_v(pump_high_v), .preset_conductance(preset_s), .preset_voltage(preset_v),
                           .sample(vco_sample ^ fb_sample), .vctrl(vctrl), .vtune_vco(vtune_vco),
                           .vtune_dil(vtune_dil), .mean_vco(mean_vco), .mean_dil(mean_dil),
                           .updates(net_updates));

  // ------------------------------------------------------- window check
  model_window_comp #(.NAME("comp_hi")) u_comp_hi (.clk(clk_win), .vin(vctrl), .q(q_hi));
  model_window_comp #(.NAME("comp_lo")) u_comp_lo (.clk(clk_win), .vin(vctrl), .q(q_lo));

  // ------------------------------------------------ oscillators and chain
  model_bias  u_bias  (.en(en), .ready(ready));
  model_vco   u_vco   (.ready(ready), .band(band), .vtune(vtune_vco), .mean_vtune(mean_vco),
                       .net_updates(net_updates), .sample(vco_sample), .phase(vco_phase), .freq(vco_freq), .stamp(vco_stamp), .updates(vco_updates));
  model_dilfd u_dilfd (.ready(ready), .band(band), .vtune(vtune_dil), .mean_vtune(mean_dil),
                       .vco_phase(vco_phase), .vco_freq(vco_freq), .vco_stamp(vco_stamp),
                       .vco_updates(vco_updates), .phase(dil_phase), .freq(dil_freq),
                       .stamp(dil_stamp), .updates(dil_updates), .locked(dil_locked),
                       .leaves(dil_leaves));
  model_fbdiv u_fbdiv (.rst_n(rst_n), .phase(dil_phase), .freq(dil_freq), .stamp(dil_stamp),
                       .updates(dil_updates), .sample(fb_sample), .fb(fb));
  model_div2  u_divfb (.ck(fb), .rst_n(rst_n), .q(fb2));

  // ---------------------------------------------------------- duty path
  model_duty_det  u_duty_det  (.dac(dac), .difference(det_v));
  model_duty_comp u_duty_comp (.clk(clk_logic), .chop(chop), .difference(det_v), .q(q_duty));

  // -------------------------------------------------------------- logic
  txclk_logic u_logic (
    .clk_logic(clk_logic), .rst_n(rst_n), .fb2(fb2), .q_hi(q_hi), .q_lo(q_lo), .q_duty(q_duty),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .en(en), .preset(preset), .pump_en(pump_en), .clk_win(clk_win), .chop(chop), .lock(lock),
    .band(band), .icp(icp), .dac(dac)
  );

endmodule
