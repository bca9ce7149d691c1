// ---------------------------------------------------------------------------
// cells_tb.sv   Pump compliance and comparator decisions
// ---------------------------------------------------------------------------

`timescale 1s / 1fs

module cells_tb;

  logic       up, dn, clk, chop, q_hi, q_lo, q_duty;
  logic [1:0] icp;
  real        vctrl, current, conductance, low_v, high_v, difference;
  real        pumped, drawn;
  int         out;
  string      path;

  model_cp          u_cp      (.up(up), .dn(dn), .pump_en(1'b1), .icp(icp), .vctrl(vctrl), .current(current),
                               .conductance(conductance), .low_v(low_v), .high_v(high_v));
  model_window_comp #(.NAME("comp_hi")) u_hi (.clk(clk), .vin(vctrl), .q(q_hi));
  model_window_comp #(.NAME("comp_lo")) u_lo (.clk(clk), .vin(vctrl), .q(q_lo));
  model_duty_comp   u_duty    (.clk(clk), .chop(chop), .difference(difference), .q(q_duty));

  initial begin
    void'($value$plusargs("out=%s", path));
    out  = $fopen(path, "w");
    up   = 1'b0;
    dn   = 1'b0;
    clk  = 1'b0;
    chop = 1'b0;
    icp  = 2'd2;
    difference = 0.0;

    // pump current by Vctrl, up and down, from its Norton form
    for (int k = 0; k <= 36; k++) begin
      vctrl = 0.05 * k;
      {up, dn} = 2'b10;
      #1e-9 pumped = current - conductance * vctrl;
      assert (low_v <= vctrl && vctrl <= high_v) else $error("Norton form used outside its range");
      {up, dn} = 2'b01;
      #1e-9 drawn = conductance * vctrl - current;
      assert (low_v <= vctrl && vctrl <= high_v) else $error("Norton form used outside its range");
      {up, dn} = 2'b00;
      #1e-9 $fdisplay(out, "cp %.6f %.9e %.9e", vctrl, pumped, drawn);
    end

    // window comparators, one decision a clock
    for (int k = 0; k <= 36; k++) begin
      vctrl = 0.05 * k;
      #1e-9 clk = 1'b1;
      #2e-9 $fdisplay(out, "win %.6f %0d %0d", vctrl, q_hi, q_lo);
      clk = 1'b0;
    end

    // duty comparator, direct and chopped
    for (int c = 0; c < 2; c++)
      for (int k = -8; k <= 8; k++) begin
        chop       = c[0];
        difference = 0.005 * k;
        #1e-9 clk = 1'b1;
        #2e-9 $fdisplay(out, "duty %.6f %0d %0d", difference, chop, q_duty);
        clk = 1'b0;
      end
    $fclose(out);
    $finish;
  end

endmodule
