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

  logic plus, minus, zero, decided;

  // decode the comparator pair
  assign plus = qhi & qlo;
  assign minus = qhib & qlob;
  assign zero = ~plus & ~minus;
  assign decided = dhi & dlo;

  // comparators latch while phi1e is low, and stay in reset with rst_n
  assign cclk = rst_n & ~phi1e;

  // output code, D = 0 in reset
  assign d1 = rst_n & plus;
  assign d0 = ~rst_n | zero;

  // reference selects, only in phi2 and only once both comparators have decided
  assign selp = phi2 & decided & rst_n & plus;
  assign seln = phi2 & decided & rst_n & minus;
  assign selz = phi2 & (~rst_n | (decided & zero));
  assign selpb = ~selp;
  assign selnb = ~seln;
  assign selzb = ~selz;

endmodule
