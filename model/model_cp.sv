// ---------------------------------------------------------------------------
// model_cp.sv   Charge pump with trim and compliance
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module model_cp (
  input  logic       up,
  input  logic       dn,
  input  logic       pump_en,
  input  logic [1:0] icp,
  input  real        vctrl,
  output real        current,
  output real        conductance,
  output real        low_v,
  output real        high_v
);
  import model_pkg::*;

  localparam real FAR_V = 1e3;

  real vdd, lo_v, hi_v, up_knee, dn_knee;
  real up_a [0:3];
  real dn_a [0:3];

  // Each side is its full current up to a knee and then falls linearly to its
  // rail, 90% at its compliance edge as the edges are measured. Past the knee
  // a side is a conductance to its rail, so the pump is handed to the network
  // as a Norton source that holds between low_v and high_v.
  initial begin
    vdd  = scalar("vdd");
    lo_v = scalar("pump_lo_v");
    hi_v = scalar("pump_hi_v");
    for (int code = 0; code < 4; code++) begin
      up_a[code] = entry("icp_up_a", code);
      dn_a[code] = entry("icp_dn_a", code);
      assert (up_a[code] >= 0 && dn_a[code] >= 0) else $fatal(1, "pump currents must not be negative");
    end
    assert (0 < lo_v && lo_v < hi_v && hi_v < vdd)
      else $fatal(1, "pump compliance %g to %g V does not fit the supply", lo_v, hi_v);
    up_knee     = vdd - (vdd - hi_v) / 0.9;
    dn_knee     = lo_v / 0.9;
    current     = 0.0;
    conductance = 0.0;
    low_v       = -FAR_V;
    high_v      = FAR_V;
  end

  // pump_en gates up and dn in the pump's drivers, and the PFD runs on
  always @(up or dn or pump_en or icp or vctrl) begin : norton
    real source, load, low, high, g;
    source = 0.0;
    load   = 0.0;
    low    = -FAR_V;
    high   = FAR_V;
    if (up === 1'b1 && pump_en === 1'b1) begin
      if (vctrl < up_knee) begin
        source += up_a[icp];
        high    = up_knee;
      end else begin
        g       = up_a[icp] * 0.9 / (vdd - hi_v);
        source += g * vdd;
        load   += g;
        low     = up_knee;
      end
    end
    if (dn === 1'b1 && pump_en === 1'b1) begin
      if (vctrl > dn_knee) begin
        source -= dn_a[icp];
        low     = dn_knee > low ? dn_knee : low;
      end else begin
        load   += dn_a[icp] * 0.9 / lo_v;
        high    = dn_knee < high ? dn_knee : high;
      end
    end
    current     = source;
    conductance = load;
    low_v       = low;
    high_v      = high;
  end

endmodule
