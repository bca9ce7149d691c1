// ---------------------------------------------------------------------------
// model_lpf.sv   Loop filter and Vctrl network as state equations
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module model_lpf (
  input  real  current,
  input  real  conductance,
  input  real  valid_low_v,
  input  real  valid_high_v,
  input  real  preset_conductance,
  input  real  preset_voltage,
  input  logic sample,
  output real  vctrl,
  output real  vtune_vco,
  output real  vtune_dil,
  output real  mean_vco,
  output real  mean_dil,
  output int   updates
);
  import model_pkg::*;

  localparam int  N           = MAX_BRANCHES + 2;
  localparam int  SETS        = 8;
  localparam real MIN_STEP_S  = 10e-12;
  localparam real MAX_STEP_S  = 50e-9;

  // ------------------------------------------------------------- network
  // State 0 is Vctrl on net_c0_f, state 1 is C1 behind r_ohm, and state 2 + k
  // is branch k's capacitor behind its resistor, all from Vctrl to ground.
  // The pump and the preset tap are Norton sources at Vctrl:
  //   C dx/dt = -(G + g e0 e0') x + e0 j
  int  n, vco_state, dil_state;
  real cap [0:N-1];
  real root [0:N-1];
  real cond [0:N-1];

  // For each shunt g in use, C^-1/2 (G + g e0 e0') C^-1/2 = Q diag(lambda) Q',
  // with modal state z = Q' C^1/2 x and the rows of C^-1/2 Q that give Vctrl
  // and the two tuning nodes. The pump switches between a few shunts, so
  // each decomposition is kept.
  real shunt [0:SETS-1];
  real q [0:SETS-1][0:N-1][0:N-1];
  real lambda [0:SETS-1][0:N-1];
  real to_vctrl [0:SETS-1][0:N-1];
  real to_vco [0:SETS-1][0:N-1];
  real to_dil [0:SETS-1][0:N-1];
  int  sets, active, oldest;

  real z [0:N-1];
  real x [0:N-1];
  real s [0:N-1][0:N-1];
  real drive, stamp;
  int  generation, tick;
  bit  configured;

  // ------------------------------------------------------------ algebra
  task automatic decompose(int k, real g);
    real off, scale, theta, t, c, sn, a, b;
    for (int i = 0; i < n; i++)
      for (int j = 0; j < n; j++) begin
        s[i][j]    = 0.0;
        q[k][i][j] = i == j ? 1.0 : 0.0;
      end
    s[0][0] = g / cap[0];
    for (int m = 1; m < n; m++) begin
      s[0][0] += cond[m] / cap[0];
      s[m][m]  = cond[m] / cap[m];
      s[0][m]  = -cond[m] / (root[0] * root[m]);
      s[m][0]  = s[0][m];
    end

    // cyclic Jacobi rotations
    for (int sweep = 0; sweep < 100; sweep++) begin
      off   = 0.0;
      scale = 0.0;
      for (int i = 0; i < n; i++) begin
        scale += s[i][i] * s[i][i];
        for (int j = i + 1; j < n; j++)
          off += s[i][j] * s[i][j];
      end
      if (off <= 1e-30 * scale)
        break;
      for (int p = 0; p < n - 1; p++)
        for (int r = p + 1; r < n; r++)
          if (s[p][r] != 0.0) begin
            theta = (s[r][r] - s[p][p]) / (2.0 * s[p][r]);
            t     = (theta >= 0.0 ? 1.0 : -1.0) / ((theta >= 0.0 ? theta : -theta) + $sqrt(theta * theta + 1.0));
            c     = 1.0 / $sqrt(t * t + 1.0);
            sn    = t * c;
            for (int m = 0; m < n; m++) begin
              a = s[m][p];
              b = s[m][r];
              s[m][p] = c * a - sn * b;
              s[m][r] = sn * a + c * b;
            end
            for (int m = 0; m < n; m++) begin
              a = s[p][m];
              b = s[r][m];
              s[p][m] = c * a - sn * b;
              s[r][m] = sn * a + c * b;
            end
            for (int m = 0; m < n; m++) begin
              a = q[k][m][p];
              b = q[k][m][r];
              q[k][m][p] = c * a - sn * b;
              q[k][m][r] = sn * a + c * b;
            end
          end
    end

    // Without a shunt the charge mode comes out at rounding level; it is set
    // to exactly zero so that it integrates.
    scale = 0.0;
    for (int j = 0; j < n; j++)
      scale = s[j][j] > scale ? s[j][j] : scale;
    for (int j = 0; j < n; j++) begin
      lambda[k][j]   = s[j][j] < 1e-9 * scale ? 0.0 : s[j][j];
      to_vctrl[k][j] = q[k][0][j] / root[0];
      to_vco[k][j]   = q[k][vco_state][j] / root[vco_state];
      to_dil[k][j]   = q[k][dil_state][j] / root[dil_state];
    end
    shunt[k] = g;
  endtask

  // moves the state onto the modes of shunt g, decomposing once for each g
  task automatic select(real g);
    int found;
    if (g == shunt[active])
      return;
    for (int i = 0; i < n; i++) begin
      x[i] = 0.0;
      for (int j = 0; j < n; j++)
        x[i] += q[active][i][j] * z[j];
      x[i] = x[i] / root[i];
    end
    found = -1;
    for (int k = 0; k < sets; k++)
      if (shunt[k] == g)
        found = k;
    if (found < 0) begin
      if (sets < SETS) begin
        found = sets;
        sets++;
      end else begin
        found  = oldest;
        oldest = (oldest + 1) % SETS;
        if (found == active) begin
          found  = oldest;
          oldest = (oldest + 1) % SETS;
        end
      end
      decompose(found, g);
    end
    active = found;
    for (int j = 0; j < n; j++) begin
      z[j] = 0.0;
      for (int i = 0; i < n; i++)
        z[j] += q[active][i][j] * root[i] * x[i];
    end
  endtask

  // Exact for a drive held over the step; one pass also sums the outputs
  // and the tuning nodes' integrals over the step.
  task automatic advance(real h);
    real decay, gain, area, beta, rate;
    vctrl     = 0.0;
    vtune_vco = 0.0;
    vtune_dil = 0.0;
    mean_vco  = 0.0;
    mean_dil  = 0.0;
    for (int j = 0; j < n; j++) begin
      beta = to_vctrl[active][j] * drive;
      if (lambda[active][j] == 0.0) begin
        gain = h;
        area = z[j] * h + 0.5 * beta * h * h;
      end else begin
        decay = $exp(-lambda[active][j] * h);
        gain  = (1.0 - decay) / lambda[active][j];
        area  = z[j] * gain + beta * (h - gain) / lambda[active][j];
      end
      z[j]       = z[j] - gain * (lambda[active][j] * z[j] - beta);
      vctrl     += to_vctrl[active][j] * z[j];
      vtune_vco += to_vco[active][j] * z[j];
      vtune_dil += to_dil[active][j] * z[j];
      mean_vco  += to_vco[active][j] * area;
      mean_dil  += to_dil[active][j] * area;
    end
    if (h > 0) begin
      mean_vco = mean_vco / h;
      mean_dil = mean_dil / h;
    end else begin
      mean_vco = vtune_vco;
      mean_dil = vtune_dil;
    end
  endtask

  // Longest step over which Vctrl cannot reach either edge. Each decaying
  // mode can move Vctrl by at most its whole excursion, and no faster than
  // its initial rate, and the charge mode moves it at a constant rate.
  function automatic real horizon(real down_room, real up_room);
    real excursion, down_total, up_total, down_rate, up_rate, drift, reach_down, reach_up;
    down_total = 0.0;
    up_total   = 0.0;
    down_rate  = 0.0;
    up_rate    = 0.0;
    drift      = 0.0;
    for (int j = 0; j < n; j++)
      if (lambda[active][j] == 0.0)
        drift += to_vctrl[active][j] * to_vctrl[active][j] * drive;
      else begin
        excursion = to_vctrl[active][j] * (to_vctrl[active][j] * drive / lambda[active][j] - z[j]);
        if (excursion > 0) begin
          up_total += excursion;
          up_rate  += excursion * lambda[active][j];
        end else begin
          down_total -= excursion;
          down_rate  -= excursion * lambda[active][j];
        end
      end
    reach_down = reach(down_room, down_total, down_rate, drift < 0 ? -drift : 0.0);
    reach_up   = reach(up_room, up_total, up_rate, drift > 0 ? drift : 0.0);
    return reach_down < reach_up ? reach_down : reach_up;
  endfunction

  function automatic real reach(real room, real total, real rate, real drift);
    real by_total, by_rate;
    by_total = total >= room ? 0.0 : drift > 0 ? (room - total) / drift : MAX_STEP_S;
    by_rate  = rate + drift > 0 ? room / (rate + drift) : MAX_STEP_S;
    return by_total > by_rate ? by_total : by_rate;
  endfunction

  // ------------------------------------------------------------- set-up
  initial begin
    real start_v;
    int  branches;

    branches  = count_of("net_branch_count", MAX_BRANCHES);
    n         = branches + 2;
    vco_state = 2 + $rtoi(scalar("net_vco_branch"));
    dil_state = 2 + $rtoi(scalar("net_dil_branch"));
    cap[0]    = scalar("net_c0_f");
    cap[1]    = scalar("c1_f");
    cond[0]   = 0.0;
    cond[1]   = 1.0 / scalar("r_ohm");
    for (int k = 0; k < branches; k++) begin
      cond[2 + k] = 1.0 / element("net_branches", k, 0);
      cap[2 + k]  = element("net_branches", k, 1);
    end
    start_v = scalar("vctrl_init_v");
    assert (vco_state < n && dil_state < n && vco_state >= 2 && dil_state >= 2)
      else $fatal(1, "net_vco_branch or net_dil_branch names no branch");
    for (int i = 0; i < n; i++) begin
      assert (cap[i] > 0 && cap[i] < 1e-6 && (i == 0 || (cond[i] > 0 && cond[i] < 1e6)))
        else $fatal(1, "Vctrl network element %0d is not a resistor and capacitor", i);
      root[i] = $sqrt(cap[i]);
    end

    drive      = 0.0;
    stamp      = 0.0;
    generation = 0;
    tick       = 0;
    updates    = 0;
    sets       = 1;
    active     = 0;
    oldest     = 1;
    decompose(0, 0.0);
    for (int i = 0; i < n; i++)
      x[i] = start_v;
    for (int j = 0; j < n; j++) begin
      z[j] = 0.0;
      for (int i = 0; i < n; i++)
        z[j] += q[0][i][j] * root[i] * x[i];
    end
    advance(0.0);
    configured = 1'b1;
    update(1'b0);
  end

  // ------------------------------------------------------------- update
  // The pump's Norton form holds only between valid_low_v and valid_high_v,
  // so while it drives, the next step ends before Vctrl can cover half the
  // way to either edge.
  task automatic update(bit asked);
    real h;
    h = $realtime - stamp;
    if (h > 0)
      advance(h);
    if (h > 0 || asked)
      updates++;
    stamp = $realtime;
    select(conductance + preset_conductance);
    drive = current + preset_conductance * preset_voltage;

    generation++;
    if (current != 0.0 || conductance != 0.0) begin
      h = horizon(0.5 * (vctrl - valid_low_v), 0.5 * (valid_high_v - vctrl));
      tick <= #(h < MIN_STEP_S ? MIN_STEP_S : h > MAX_STEP_S ? MAX_STEP_S : h) generation;
    end
  endtask

  always @(current or conductance or valid_low_v or valid_high_v or preset_conductance or preset_voltage)
    if (configured)
      update(1'b0);

  always @(sample)
    if (configured)
      update(1'b1);

  always @(tick)
    if (tick == generation)
      update(1'b0);

endmodule
