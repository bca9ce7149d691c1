// ---------------------------------------------------------------------------
// model_fbdiv.sv   CML, TSPC and divide-by-4 chain to fb
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module model_fbdiv (
  input  logic rst_n,
  input  real  phase,
  input  real  freq,
  input  real  stamp,
  input  int   updates,
  output logic sample,
  output logic fb
);
  import model_pkg::*;

  // DILFD cycles per fb cycle: CML /2, TSPC /2, divide-by-4
  localparam real SPAN = 16.0;

  // a rising edge is placed once its phase is reached to within this time
  localparam real TOLERANCE_S = 10e-15;

  real  delay_s, target;
  bit   armed, rising;
  int   generation, wake;

  initial begin
    delay_s = scalar("fb_delay_s");
    assert (delay_s >= 0) else $fatal(1, "fb_delay_s must not be negative");
    fb         = 1'b0;
    sample     = 1'b0;
    armed      = 1'b0;
    rising     = 1'b1;
    generation = 0;
    wake       = 0;
  end

  function automatic real phase_now();
    return phase + freq * ($realtime - stamp);
  endfunction

  // Wakes where the present frequency would reach the next edge's phase.
  task automatic aim();
    real ahead;
    generation++;
    if (!armed || freq <= 0)
      return;
    ahead = (target - phase_now()) / freq;
    wake <= #(ahead > 0 ? ahead : 0.0) generation;
  endtask

  // An edge found already passed is dated back to its crossing.
  task automatic place();
    real late;
    late = (phase_now() - target) / freq;
    late = late > 0 ? late : 0.0;
    fb <= #(late < delay_s ? delay_s - late : 0.0) rising;
    rising = !rising;
    target += SPAN / 2;
  endtask

  // The CML and TSPC stages run free, so their phase is taken as zero; the
  // divide-by-4 leaves reset low and rises on the next TSPC rising edge.
  always @(rst_n)
    if (rst_n === 1'b1) begin
      target = 4.0 * ($floor(phase_now() / 4.0) + 1.0);
      rising = 1'b1;
      armed  = 1'b1;
      aim();
    end else begin
      armed = 1'b0;
      fb    = 1'b0;
      aim();
    end

  // A rising edge, which the PFD and fb2 use, asks the network for its state
  // at the predicted time and is placed once the exact phase has arrived, so
  // its time is exact to the tolerance. A falling edge is placed on the
  // prediction.
  always @(wake)
    if (wake == generation && armed) begin
      if (rising)
        sample = !sample;
      else begin
        place();
        aim();
      end
    end

  always @(updates) begin
    while (armed && freq > 0 && target - phase_now() <= freq * TOLERANCE_S)
      place();
    aim();
  end

endmodule
