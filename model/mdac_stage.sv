// MDAC stage model

`timescale 1ns/1ps

module mdac_stage #(
  parameter real GAIN = 2.0,           // residue per volt of input, 1 + Cs/Cf less the loop's error
  parameter real DAC_GAIN = 1.0,       // residue per volt of reference, Cs/Cf less the loop's error
  parameter real OFFSET = 0.0,         // residue at vin = 0 with D = 0, in volts at the output
  parameter real TAU_NS = 2.0,         // settling time constant of the amplification phase
  parameter real THRESHOLD_HI = 0.25,  // input at which the upper comparator flips, in volts
  parameter real THRESHOLD_LO = -0.25, // input at which the lower comparator flips, in volts
  parameter real SWING = 1.8,          // largest residue of either sign, in volts at the output
  parameter real VREF = 1.0,
  parameter real DECISION_NS = 1.0,
  parameter real STEP_NS = 0.5
) (
  input  real  vin,
  input  logic phi1,
  input  logic phi1e,
  input  logic phi2,
  input  logic rst_n,
  input  logic pd,
  input  logic cclk,
  input  logic selp,
  input  logic selz,
  input  logic seln,
  output logic qhi,
  output logic qhib,
  output logic qlo,
  output logic qlob,
  output logic dhi,
  output logic dlo,
  output logic pdh,
  output logic p1e,
  output logic p2,
  output real  vres
);

  real held;
  real start_ns;
  logic p1;

  initial begin
    vres = 0.0;
    pdh = 1'b0;
  end

  // power-down, held from pd's rise to the first rise of phi2 after its fall, or to a low rst_n,
  // as the clock drivers hold it
  always @(pd or phi2 or rst_n)
    if (pd)
      pdh = 1'b1;
    else if (phi2 || !rst_n)
      pdh = 1'b0;

  // phases as the clock drivers give them, all low in power-down
  assign p1 = phi1 & ~pdh;
  assign p1e = phi1e & ~pdh;
  assign p2 = phi2 & ~pdh;

  // both outputs sit at VDD in power-down, a residue of zero, and the sampled charge is lost
  always @(posedge pdh) begin
    held = 0.0;
    vres = 0.0;
  end

  // sample on Cs and Cf as p1e opens the top plates
  always @(negedge p1e) if (!pdh) held = vin;

  // comparators: reset while cclk is low, latch on its rise
  always @(negedge cclk) begin
    dhi <= 1'b0;
    dlo <= 1'b0;
  end

  always @(posedge cclk) begin : decide
    real level;
    level = vin;
    #(DECISION_NS);
    if (cclk) begin
      qhi = level > THRESHOLD_HI;
      qlo = level > THRESHOLD_LO;
      qhib = ~qhi;
      qlob = ~qlo;
      dhi = 1'b1;
      dlo = 1'b1;
    end
  end

  // residue: G vin - Gd D Vref + Vos within +-SWING, reached as 1 - exp(-t/tau) from the rise of phi2
  function automatic real target();
    integer d;
    real line;
    d = selp ? 1 : (seln ? -1 : 0);
    line = GAIN * held - DAC_GAIN * d * VREF + OFFSET;
    return line > SWING ? SWING : (line < -SWING ? -SWING : line);
  endfunction

  function automatic real settled(input real elapsed_ns);
    return target() * (1.0 - $exp(-elapsed_ns / TAU_NS));
  endfunction

  always @(posedge p2) begin
    start_ns = $realtime;
    while (p2) begin
      vres = settled($realtime - start_ns);
      #(STEP_NS);
    end
  end

  // hold through the gap, then the outputs are shorted in phi1
  always @(negedge p2) if (!pdh) vres = settled($realtime - start_ns);

  always @(posedge p1) vres = 0.0;

endmodule
