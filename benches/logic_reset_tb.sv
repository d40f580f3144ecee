// Stage logic reset test
`timescale 1ns / 1ps

module logic_reset_tb;

  logic qhi, qhib, qlo, qlob, dhi, dlo, phi1e, phi2, rst_n, pd;
  logic cclk, d1, d0, selp, selpb, selz, selzb, seln, selnb;
  logic [8:0] observed;
  logic decided_since_release;
  int level, unknown_outputs, in_reset, in_power_down, after_decision, count;

  mdac_logic dut (.*);

  // phases at 10 MS/s, phi1e high 0 to 45 ns and phi2 high 50 to 96 ns
  initial begin
    phi1e = 1'b0;
    phi2 = 1'b0;
    forever begin
      phi1e = 1'b1;
      #45 phi1e = 1'b0;
      #5 phi2 = 1'b1;
      #46 phi2 = 1'b0;
      #4;
    end
  end

  // comparator pair, deciding 1 ns after its clock rises and cycling through D = +1, 0, -1
  always @(posedge cclk) begin
    #1;
    if (rst_n && !pd) begin
      qhi = (level == 0);
      qlo = (level != 2);
      qhib = ~qhi;
      qlob = ~qlo;
      dhi = 1'b1;
      dlo = 1'b1;
      decided_since_release = 1'b1;
      level = (level + 1) % 3;
    end
  end

  always @(negedge cclk)
    if (rst_n && !pd) begin
      dhi = 1'b0;
      dlo = 1'b0;
    end

  // Reset from power-up, released in phi1, then asserted in phi2 of a running stage and released
  // in a later phi2. Power-down is then asserted while cclk is high, with the clocks left running,
  // and released as phi2 rises, as the clock drivers release their held power-down.
  initial begin
    level = 0;
    decided_since_release = 1'b0;
    {qhi, qhib, qlo, qlob, dhi, dlo} = 'x;
    pd = 1'b0;
    rst_n = 1'b0;
    #310 rst_n = 1'b1;
    #470 rst_n = 1'b0;
    {qhi, qhib, qlo, qlob, dhi, dlo} = 'x;
    decided_since_release = 1'b0;
    #280 rst_n = 1'b1;
    #288 pd = 1'b1;
    {qhi, qhib, qlo, qlob, dhi, dlo} = 'x;
    decided_since_release = 1'b0;
    #302 pd = 1'b0;
    #340 $display("checked %0d samples in reset", in_reset);
    $display("checked %0d samples in power-down", in_power_down);
    $display("checked %0d samples after the first decision", after_decision);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // Sample every nanosecond between edges. From a release to the first decision, d1 and d0 carry
  // the comparators' unknown state, so that window is left out.
  initial begin
    unknown_outputs = 0;
    in_reset = 0;
    in_power_down = 0;
    after_decision = 0;
    #0.5;
    forever begin
      if (!rst_n || pd || decided_since_release) begin
        observed = {cclk, d1, d0, selp, selpb, selz, selzb, seln, selnb};
        count = 0;
        for (int i = 0; i < 9; i++)
          if (observed[i] !== 1'b0 && observed[i] !== 1'b1)
            count++;
        if (count > 0)
          $display("%.1f ns: %0d unknown outputs, %b", $realtime, count, observed);
        unknown_outputs += count;
        if (!rst_n)
          in_reset++;
        else if (pd)
          in_power_down++;
        else
          after_decision++;
      end
      #1;
    end
  end

endmodule
