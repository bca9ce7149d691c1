// ---------------------------------------------------------------------------
// txclk_logic.sv   Transmit clock control logic, top level
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module txclk_logic (
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic       fb2,
  input  logic       q_hi,
  input  logic       q_lo,
  input  logic       q_duty,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       en,
  output logic       preset,
  output logic       pump_en,
  output logic       clk_win,
  output logic       chop,
  output logic       lock,
  output logic [2:0] band,
  output logic [1:0] icp,
  output logic [5:0] dac
);

  // fb2 runs within a few percent of clk_logic, so four-bit counters hold any step
  localparam int WIDTH = 4;

  logic           rst_sync_n;
  logic [WIDTH:0] edges;
  logic           q_hi_sync, q_lo_sync, q_duty_sync;
  logic           enable, manual_band, manual_duty, relock, resume;
  logic [2:0]     forced_band;
  logic [5:0]     forced_duty;
  logic           arm, starting, lost, loss;
  logic           cal_fail, search_done, duty_done, duty_fail;
  logic [7:0]     window_count;

  // ----------------------------------------------------------- reset
  txclk_reset_sync u_reset (
    .clk(clk_logic), .rst_n(rst_n), .rst_sync_n(rst_sync_n)
  );

  // ------------------------------------------------------ fb2 counting
  txclk_edge_count #(.WIDTH(WIDTH)) u_edges (
    .clk(clk_logic), .rst_n(rst_sync_n), .fb2(fb2), .edges(edges)
  );

  // ------------------------------------------------------- comparators
  txclk_sync #(.WIDTH(3)) u_sync_comp (
    .clk(clk_logic), .rst_n(rst_sync_n),
    .d({q_hi, q_lo, q_duty}), .q({q_hi_sync, q_lo_sync, q_duty_sync})
  );

  // ------------------------------------------------------------ blocks
  txclk_registers u_registers (
    .clk(clk_logic), .rst_n(rst_sync_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .lock(lock), .loss(loss), .cal_fail(cal_fail), .duty_fail(duty_fail), .duty_done(duty_done),
    .search_done(search_done), .band(band), .dac(dac), .window_count(window_count),
    .enable(enable), .manual_band(manual_band), .manual_duty(manual_duty), .relock(relock),
    .forced_band(forced_band), .icp(icp), .forced_duty(forced_duty), .resume(resume)
  );

  txclk_sequencer #(.WIDTH(WIDTH)) u_sequencer (
    .clk(clk_logic), .rst_n(rst_sync_n),
    .enable(enable), .manual_band(manual_band), .forced_band(forced_band), .relock(relock),
    .edges(edges), .q_hi(q_hi_sync), .q_lo(q_lo_sync), .lock(lock), .lost(lost),
    .en(en), .preset(preset), .pump_en(pump_en), .clk_win(clk_win), .band(band),
    .arm(arm), .starting(starting), .cal_fail(cal_fail), .search_done(search_done),
    .window_count(window_count)
  );

  txclk_lock_detect #(.WIDTH(WIDTH)) u_lock (
    .clk(clk_logic), .rst_n(rst_sync_n), .edges(edges), .arm(arm), .resume(resume),
    .lock(lock), .lost(lost), .loss(loss)
  );

  txclk_duty_sar u_duty (
    .clk(clk_logic), .rst_n(rst_sync_n), .restart(starting), .start(lock),
    .q_duty(q_duty_sync), .manual_duty(manual_duty), .forced_duty(forced_duty),
    .dac(dac), .chop(chop), .done(duty_done), .fail(duty_fail)
  );

endmodule
