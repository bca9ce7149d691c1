// ---------------------------------------------------------------------------
// model_dilfd.sv   Injection-locked divide-by-2 with locking range
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module model_dilfd (
  input  logic       ready,
  input  logic [2:0] band,
  input  real        vtune,
  input  real        mean_vtune,
  input  real        vco_phase,
  input  real        vco_freq,
  input  real        vco_stamp,
  input  int         vco_updates,
  output real        phase,
  output real        freq,
  output real        stamp,
  output int         updates,
  output logic       locked,
  output int         leaves
);
  import model_pkg::*;

  int         points, segment;
  real        grid [0:MAX_POINTS-1];
  real        table_hz [0:BANDS-1][0:MAX_POINTS-1];
  real        lo_pct, hi_pct;
  real        offset, free;
  logic [2:0] last_band;
  logic       last_ready;
  bit         configured;

  // free-running frequency by band and tuning-node voltage
  function automatic real tuned(logic [2:0] code, real v);
    if (v <= grid[0])
      return table_hz[code][0];
    if (v >= grid[points - 1])
      return table_hz[code][points - 1];
    while (grid[segment] > v)
      segment--;
    while (grid[segment + 1] < v)
      segment++;
    return between(v, grid[segment], grid[segment + 1], table_hz[code][segment], table_hz[code][segment + 1]);
  endfunction

  initial begin
    points = count_of("vtune_count", MAX_POINTS);
    lo_pct = scalar("dil_lock_lo_pct");
    hi_pct = scalar("dil_lock_hi_pct");
    for (int i = 0; i < points; i++)
      grid[i] = entry("vtune_v", i);
    for (int b = 0; b < BANDS; b++)
      for (int i = 0; i < points; i++)
        table_hz[b][i] = element("dil_hz", b, i);
    assert (points >= 2 && lo_pct > 0 && hi_pct > 0)
      else $fatal(1, "DILFD table or locking range is not usable");
    segment    = 0;
    phase      = 0.0;
    freq       = 0.0;
    free       = 0.0;
    stamp      = 0.0;
    offset     = 0.0;
    updates    = 0;
    leaves     = 0;
    locked     = 1'b0;
    last_band  = 3'd0;
    last_ready = 1'b0;
    configured = 1'b1;
  end

  // Locked, the output phase is half the VCO's plus the offset held since
  // lock. Outside the range the tank free-runs, fb still counts right for its
  // own frequency, and nothing in the logic can see it.
  always @(vco_updates)
    if (configured) begin : step
      real now, low_hz, high_hz;
      bit  in_range;

      now = $realtime;
      assert (vco_stamp == now) else $fatal(1, "DILFD read a stale VCO update");
      if (locked)
        phase = 0.5 * vco_phase + offset;
      else if (last_ready === 1'b1)
        phase += (now - stamp) * tuned(last_band, mean_vtune);

      free     = ready === 1'b1 ? tuned(band, vtune) : 0.0;
      low_hz   = 2.0 * free * (1.0 - lo_pct / 100.0);
      high_hz  = 2.0 * free * (1.0 + hi_pct / 100.0);
      in_range = free > 0 && vco_freq >= low_hz && vco_freq <= high_hz;

      if (in_range && !locked)
        offset = phase - 0.5 * vco_phase;
      if (!in_range && free > 0 && (locked || freq == 0)) begin
        leaves++;
        $error("DILFD out of lock at %0.3f us: VCO %0.4f GHz, locking range %0.4f to %0.4f GHz",
               now * 1e6, vco_freq * 1e-9, low_hz * 1e-9, high_hz * 1e-9);
      end
      locked     = in_range;
      freq       = locked ? 0.5 * vco_freq : free;
      stamp      = now;
      last_band  = band;
      last_ready = ready;
      updates++;
    end

endmodule
