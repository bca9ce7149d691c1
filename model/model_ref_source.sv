// ---------------------------------------------------------------------------
// model_ref_source.sv   Reference clock with phase and frequency step
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module model_ref_source (
  output logic ref_clk
);
  import model_pkg::*;

  real fref_hz, phase_s, step_at_s, step_s, step_hz;

  // Edges are placed from an absolute base so that rounding never accumulates.
  initial begin
    real    period, base, edge_time;
    longint k;
    bit     stepped;

    fref_hz   = scalar("fref_hz");
    phase_s   = scalar("ref_phase_s");
    step_at_s = scalar("ref_step_at_s");
    step_s    = scalar("ref_step_s");
    step_hz   = scalar("ref_step_hz");
    assert (fref_hz > 0 && phase_s >= 0)
      else $fatal(1, "reference needs fref_hz > 0 and ref_phase_s >= 0");

    ref_clk = 1'b0;
    period  = 1.0 / fref_hz;
    base    = phase_s;
    k       = 0;
    stepped = 1'b0;
    forever begin
      edge_time = base + k * period;
      if (!stepped && step_at_s > 0 && edge_time >= step_at_s) begin
        stepped   = 1'b1;
        base      = edge_time + step_s;
        period    = 1.0 / (fref_hz + step_hz);
        k         = 0;
        edge_time = base;
        assert (edge_time > $realtime && step_s < period / 2)
          else $fatal(1, "reference phase step of %g s does not fit the cycle", step_s);
      end
      #(edge_time - $realtime) ref_clk = 1'b1;
      #(edge_time + period / 2 - $realtime) ref_clk = 1'b0;
      k++;
    end
  end

endmodule
