// ---------------------------------------------------------------------------
// model_vco.sv   VCO as a phase integrator over its tuning table
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module model_vco (
  input  logic       ready,
  input  logic [2:0] band,
  input  real        vtune,
  input  real        mean_vtune,
  input  int         net_updates,
  output logic       sample,
  output real        phase,
  output real        freq,
  output real        stamp,
  output int         updates
);
  import model_pkg::*;

  int         points, segment;
  real        grid [0:MAX_POINTS-1];
  real        table_hz [0:BANDS-1][0:MAX_POINTS-1];
  logic [2:0] last_band;
  logic       last_ready;
  bit         configured;

  // frequency by band and tuning-node voltage, linear between grid points
  // and held beyond them; the search starts from the last segment used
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
    assert (points >= 2) else $fatal(1, "the tuning table needs two points");
    for (int i = 0; i < points; i++) begin
      grid[i] = entry("vtune_v", i);
      assert (i == 0 || grid[i] > grid[i - 1]) else $fatal(1, "vtune_v must rise");
    end
    for (int b = 0; b < BANDS; b++)
      for (int i = 0; i < points; i++) begin
        table_hz[b][i] = element("vco_hz", b, i);
        assert (table_hz[b][i] >= 0) else $fatal(1, "vco_hz[%0d][%0d] is negative", b, i);
      end
    segment    = 0;
    phase      = 0.0;
    freq       = 0.0;
    stamp      = 0.0;
    updates    = 0;
    sample     = 1'b0;
    last_band  = 3'd0;
    last_ready = 1'b0;
    configured = 1'b1;
  end

  // A band or enable change first asks the network for its state, so the
  // step that ends there is integrated on the old band.
  always @(band or ready)
    if (configured)
      sample = !sample;

  // Phase in cycles. The network steps together with this integrator and
  // gives the tuning node's exact mean over each step, which is exact for a
  // table linear across the node's excursion.
  always @(net_updates)
    if (configured) begin
      if (last_ready === 1'b1)
        phase += ($realtime - stamp) * tuned(last_band, mean_vtune);
      freq = ready === 1'b1 ? tuned(band, vtune) : 0.0;
      assert (ready !== 1'b1 || !$isunknown(band)) else $error("VCO band is unknown while running");
      stamp      = $realtime;
      last_band  = band;
      last_ready = ready;
      updates++;
    end

endmodule
