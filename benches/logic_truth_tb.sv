// Stage logic truth table
`timescale 1ns / 1ps

module logic_truth_tb;

  localparam int SEGMENTS = 12;
  localparam int INNER = 128;

  // phi1e, rst_n and pd of each segment, the first in bit 0
  // Reset with phi1e low, released, run set by phi1e rising, phi1e low, pd asserted, phi1e rising
  // in power-down, pd released with phi1e high, phi1e low, run set by the next rise, reset asserted
  // with phi1e high, pd asserted in reset, and phi1e falling in both. Each state with run clear
  // and each with run set appears at least once, and only the running segments repeat.
  localparam logic [SEGMENTS-1:0] SEGMENT_PHI1E = 12'b011101100100;
  localparam logic [SEGMENTS-1:0] SEGMENT_RST_N = 12'b000111111110;
  localparam logic [SEGMENTS-1:0] SEGMENT_PD = 12'b110000110000;

  logic qhi, qhib, qlo, qlob, dhi, dlo, phi1e, phi2, rst_n, pd;
  logic cclk, d1, d0, selp, selpb, selz, selzb, seln, selnb;
  logic run, phi1e_before;
  logic plus, minus, zero, decided;
  logic e_cclk, e_d1, e_d0, e_selp, e_selz, e_seln;
  logic [8:0] expected, observed;
  int failures, wrong, step;

  mdac_logic dut (.*);

  initial begin
    failures = 0;
    run = 1'b0;
    phi1e_before = 1'b1;
    step = 0;
    for (int segment = 0; segment < SEGMENTS; segment++)
      for (int inner = 0; inner < INNER; inner++) begin

        // count as the transistor bench does, phi2 fastest, one segment after another
        phi2 = inner[0];
        dhi = inner[1];
        dlo = inner[2];
        qhi = inner[3];
        qlo = inner[4];
        phi1e = SEGMENT_PHI1E[segment];
        rst_n = SEGMENT_RST_N[segment];
        pd = SEGMENT_PD[segment];

        // The upper two bits break the complement rails, so the last 96 states of each segment are
        // ones that a comparator in transition can present.
        qhib = ~qhi ^ inner[5];
        qlob = ~qlo ^ inner[6];
        #4;

        // expected register, cleared while rst_n is low or pd high and set as phi1e rises
        if (!rst_n || pd)
          run = 1'b0;
        else if (phi1e && !phi1e_before)
          run = 1'b1;
        phi1e_before = phi1e;

        // expected levels, the equations of the transistor bench
        plus = qhi & qlo;
        minus = qhib & qlob;
        zero = ~plus & ~minus;
        decided = dhi & dlo;
        e_cclk = run & ~phi1e;
        e_d1 = run & plus;
        e_d0 = ~(run & ~zero);
        e_selp = phi2 & decided & run & plus;
        e_seln = phi2 & decided & run & minus;
        e_selz = pd | (phi2 & ~(run & ~(decided & zero)));
        expected = {e_cclk, e_d1, e_d0, e_selp, ~e_selp, e_selz, ~e_selz, e_seln, ~e_seln};

        // compare, an unknown output counting as wrong
        observed = {cclk, d1, d0, selp, selpb, selz, selzb, seln, selnb};
        wrong = 0;
        for (int i = 0; i < 9; i++)
          if (observed[i] !== expected[i])
            wrong++;
        $display("vector %0d %b %b %b", step, {qhi, qhib, qlo, qlob, dhi, dlo, phi1e, phi2, rst_n, pd},
                 run, observed);
        if (wrong > 0)
          $display("state %0d: %0d wrong outputs", step, wrong);
        failures += wrong;
        step++;
      end

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
