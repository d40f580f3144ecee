// Stage logic truth table
`timescale 1ns / 1ps

module logic_truth_tb;

  localparam int STATES = 512;

  logic qhi, qhib, qlo, qlob, dhi, dlo, phi1e, phi2, rst_n;
  logic cclk, d1, d0, selp, selpb, selz, selzb, seln, selnb;
  logic plus, minus, zero, decided;
  logic e_cclk, e_d1, e_d0, e_selp, e_selz, e_seln;
  logic [8:0] expected, observed;
  int failures, wrong;

  mdac_logic dut (.*);

  initial begin
    failures = 0;
    for (int state = 0; state < STATES; state++) begin

      // count as the transistor bench does, phi2 fastest and rst_n slowest
      phi2 = state[0];
      dhi = state[1];
      dlo = state[2];
      qhi = state[3];
      qlo = state[4];
      phi1e = state[5];
      rst_n = state[6];

      // The upper two bits break the complement rails, so the last 384 states are ones that a
      // comparator in transition can present.
      qhib = ~qhi ^ state[7];
      qlob = ~qlo ^ state[8];
      #4;

      // expected levels, the equations of the transistor bench
      plus = qhi & qlo;
      minus = qhib & qlob;
      zero = ~plus & ~minus;
      decided = dhi & dlo;
      e_cclk = rst_n & ~phi1e;
      e_d1 = rst_n & plus;
      e_d0 = ~(rst_n & ~zero);
      e_selp = phi2 & decided & rst_n & plus;
      e_seln = phi2 & decided & rst_n & minus;
      e_selz = phi2 & ~(rst_n & ~(decided & zero));
      expected = {e_cclk, e_d1, e_d0, e_selp, ~e_selp, e_selz, ~e_selz, e_seln, ~e_seln};

      // compare, an unknown output counting as wrong
      observed = {cclk, d1, d0, selp, selpb, selz, selzb, seln, selnb};
      wrong = 0;
      for (int i = 0; i < 9; i++)
        if (observed[i] !== expected[i])
          wrong++;
      $display("vector %0d %b %b", state, {qhi, qhib, qlo, qlob, dhi, dlo, phi1e, phi2, rst_n}, observed);
      if (wrong > 0)
        $display("state %0d: %0d wrong outputs", state, wrong);
      failures += wrong;
    end

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
