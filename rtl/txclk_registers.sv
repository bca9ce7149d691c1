// ---------------------------------------------------------------------------
// txclk_registers.sv   Control and status registers
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module txclk_registers (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic       lock,
  input  logic       loss,
  input  logic       cal_fail,
  input  logic       duty_fail,
  input  logic       duty_done,
  input  logic       search_done,
  input  logic [2:0] band,
  input  logic [5:0] dac,
  input  logic [7:0] window_count,
  output logic       enable,
  output logic       manual_band,
  output logic       manual_duty,
  output logic       relock,
  output logic [2:0] forced_band,
  output logic [1:0] icp,
  output logic [5:0] forced_duty,
  output logic       resume
);

  // --------------------------------------------------------------- map
  localparam logic [3:0] CTRL   = 4'd0;
  localparam logic [3:0] BAND   = 4'd1;
  localparam logic [3:0] ICP    = 4'd2;
  localparam logic [3:0] DUTY   = 4'd3;
  localparam logic [3:0] STATUS = 4'd4;
  localparam logic [3:0] COUNT  = 4'd5;

  logic loss_sticky;
  logic clear_loss;
  logic unused_wdata;

  assign clear_loss   = reg_we && reg_addr == STATUS && reg_wdata[1];
  assign unused_wdata = ^reg_wdata[7:6];

  // ------------------------------------------------------------ writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable      <= 1'b1;
      manual_band <= 1'b0;
      manual_duty <= 1'b0;
      relock      <= 1'b0;
      forced_band <= 3'd4;
      icp         <= 2'd2;      // 214 uA, the designed pump current
      forced_duty <= 6'd32;
    end else if (reg_we)
      case (reg_addr)
        CTRL:    {relock, manual_duty, manual_band, enable} <= reg_wdata[3:0];
        BAND:    forced_band <= reg_wdata[2:0];
        ICP:     icp         <= reg_wdata[1:0];
        DUTY:    forced_duty <= reg_wdata[5:0];
        default: ;
      endcase

  // Loss of lock stays set until a 1 is written to its bit; a new loss in the
  // same cycle wins.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      loss_sticky <= 1'b0;
      resume      <= 1'b0;
    end else begin
      loss_sticky <= loss || (loss_sticky && !clear_loss);
      resume      <= clear_loss;
    end

  // ------------------------------------------------------------- reads
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= '0;
    else
      case (reg_addr)
        CTRL:    reg_rdata <= {4'd0, relock, manual_duty, manual_band, enable};
        BAND:    reg_rdata <= {5'd0, band};
        ICP:     reg_rdata <= {6'd0, icp};
        DUTY:    reg_rdata <= {2'd0, dac};
        STATUS:  reg_rdata <= {2'd0, duty_done, search_done, duty_fail, cal_fail, loss_sticky, lock};
        COUNT:   reg_rdata <= window_count;
        default: reg_rdata <= '0;
      endcase

endmodule
