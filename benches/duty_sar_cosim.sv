// ---------------------------------------------------------------------------
// duty_sar_cosim.sv   Duty SAR with packed ports for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// q_duty passes through the logic's own two-flop synchroniser, as in
// txclk_logic, because the SAR's decision timing counts on it.
// dac[5] leaves inverted, because d_cosim's outputs start at 0 and the deck's
// bridge for it inverts it back, so that the DAC holds code 32 in the
// operating point.
module duty_sar_cosim (
  input  logic [2:0] inputs,    // clk_logic, rst_n, q_duty
  output logic [8:0] outputs    // ~dac[5], dac[4:0], chop, done, fail
);

  logic       q_duty_sync;
  logic [5:0] dac;

  assign outputs[8:3] = {~dac[5], dac[4:0]};

  txclk_sync u_sync (
    .clk(inputs[2]), .rst_n(inputs[1]), .d(inputs[0]), .q(q_duty_sync)
  );

  txclk_duty_sar u_sar (
    .clk(inputs[2]), .rst_n(inputs[1]), .restart(1'b0), .start(1'b1),
    .q_duty(q_duty_sync), .manual_duty(1'b0), .forced_duty(6'd0),
    .dac(dac), .chop(outputs[2]), .done(outputs[1]), .fail(outputs[0])
  );

endmodule
