// MDAC stage logic

module mdac_logic (
  input  logic qhi,
  input  logic qhib,
  input  logic qlo,
  input  logic qlob,
  input  logic dhi,
  input  logic dlo,
  input  logic phi1e,
  input  logic phi2,
  input  logic rst_n,
  input  logic pd,
  output logic cclk,
  output logic d1,
  output logic d0,
  output logic selp,
  output logic selpb,
  output logic selz,
  output logic selzb,
  output logic seln,
  output logic selnb
);

  logic clear_n, run, up_hi, up_lo, down_hi, down_lo, phi2_pd, run_pd;

  // hold the register clear in reset and in power-down
  assign clear_n = rst_n & ~pd;

  // leave reset and power-down on a rising edge of phi1e
  // The first decision is then taken as phi1e falls. One register is enough. A release close to the
  // edge can leave run metastable, but cclk is held low by phi1e for the whole of phi1 (45 ns) after
  // that edge, which is far longer than run needs to settle. Assertion stays asynchronous.
  always_ff @(posedge phi1e or negedge clear_n)
    if (!clear_n)
      run <= 1'b0;
    else
      run <= 1'b1;

  // decode the comparator pair: both high is D = +1, both low is D = -1
  assign up_hi = qhi;
  assign up_lo = qlo;
  assign down_hi = qhib;
  assign down_lo = qlob;

  // comparators latch while phi1e is low, and stay in reset until run is set
  assign cclk = run & ~phi1e;

  // output code, D = 0 in reset
  assign d1 = run & up_hi & up_lo;
  assign d0 = ~run | (~(up_hi & up_lo) & ~(down_hi & down_lo));

  // reference selects, only in phi2 and only once both comparators have decided
  // Each select and each complement is its own cone of gates ending in its own driver, so that
  // neither waits on a buffer of the other before its 100 fF of switch gates.
  mdac_select #(.INVERT(1'b0)) u_selp (
    .phi2, .run, .dhi, .dlo, .qa(up_hi), .qb(up_lo), .sel(selp)
  );
  mdac_select #(.INVERT(1'b1)) u_selpb (
    .phi2, .run, .dhi, .dlo, .qa(up_hi), .qb(up_lo), .sel(selpb)
  );
  mdac_select #(.INVERT(1'b0)) u_seln (
    .phi2, .run, .dhi, .dlo, .qa(down_hi), .qb(down_lo), .sel(seln)
  );
  mdac_select #(.INVERT(1'b1)) u_selnb (
    .phi2, .run, .dhi, .dlo, .qa(down_hi), .qb(down_lo), .sel(selnb)
  );

  // vcm select, also closed in power-down
  // pd holds the cone's phi2 high and its run low rather than adding a gate after the cone, so
  // the paths from the decisions keep their depth. The result is pd | (phi2 & (~run | ...)).
  assign phi2_pd = phi2 | pd;
  assign run_pd = run & ~pd;
  mdac_zero_select #(.INVERT(1'b0)) u_selz (
    .phi2(phi2_pd), .run(run_pd), .dhi, .dlo, .up_hi, .up_lo, .down_hi, .down_lo, .sel(selz)
  );
  mdac_zero_select #(.INVERT(1'b1)) u_selzb (
    .phi2(phi2_pd), .run(run_pd), .dhi, .dlo, .up_hi, .up_lo, .down_hi, .down_lo, .sel(selzb)
  );

endmodule

// select a reference when both comparators decided on the pair in phi2, out of reset
(* keep_hierarchy *)
module mdac_select #(
  parameter bit INVERT = 1'b0
) (
  input  logic phi2,
  input  logic run,
  input  logic dhi,
  input  logic dlo,
  input  logic qa,
  input  logic qb,
  output logic sel
);

  assign sel = INVERT ^ (phi2 & dhi & dlo & run & qa & qb);

endmodule

// select vcm in phi2 during reset, or when both comparators decided on neither pair
(* keep_hierarchy *)
module mdac_zero_select #(
  parameter bit INVERT = 1'b0
) (
  input  logic phi2,
  input  logic run,
  input  logic dhi,
  input  logic dlo,
  input  logic up_hi,
  input  logic up_lo,
  input  logic down_hi,
  input  logic down_lo,
  output logic sel
);

  assign sel = INVERT ^ (phi2 & (~run | (dhi & dlo & ~(up_hi & up_lo) & ~(down_hi & down_lo))));

endmodule
