// Reset and power-down release at eight phases of the period
`timescale 1ns / 1ps

module reset_release_tb;

  localparam int RELEASES = 8;
  localparam real SLOT_NS = 200.0;
  localparam real ASSERT_NS = 70.0;
  localparam real FIRST_RELEASE_NS = 110.0;
  localparam real RELEASE_STEP_NS = 12.5;
  localparam real END_NS = 3300.0;

  logic qhi, qhib, qlo, qlob, dhi, dlo, phi1e, phi2, rst_n, pd;
  logic cclk, d1, d0, selp, selpb, selz, selzb, seln, selnb;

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

  // comparator pair at mid-scale, deciding D = 0 1 ns after its clock rises
  initial begin
    {qhi, qhib, qlo, qlob} = 'x;
    {dhi, dlo} = 2'b00;
  end

  always @(posedge cclk) begin
    #1;
    if (cclk) begin
      {qhi, qhib, qlo, qlob} = 4'b0110;
      {dhi, dlo} = 2'b11;
    end
  end

  always @(negedge cclk)
    {dhi, dlo} = 2'b00;

  // Hold rst_n from power-up, then in each slot of two periods assert it in phi2 of the first
  // period and release it in the second, 12.5 ns later in the period than in the slot before, from
  // 10 ns to 97.5 ns. Eight slots of pd follow at the same phases, with rst_n high.
  initial begin
    pd = 1'b0;
    for (int slot = 0; slot < RELEASES; slot++) begin
      #(slot * SLOT_NS + (slot > 0 ? ASSERT_NS : 0.0) - $realtime);
      rst_n = 1'b0;
      $display("rst_n falls at %.3f", $realtime);
      #(slot * SLOT_NS + FIRST_RELEASE_NS + slot * RELEASE_STEP_NS - $realtime);
      rst_n = 1'b1;
      $display("rst_n rises at %.3f", $realtime);
    end
    for (int slot = 0; slot < RELEASES; slot++) begin
      #((RELEASES + slot) * SLOT_NS + ASSERT_NS - $realtime);
      pd = 1'b1;
      $display("pd rises at %.3f", $realtime);
      #((RELEASES + slot) * SLOT_NS + FIRST_RELEASE_NS + slot * RELEASE_STEP_NS - $realtime);
      pd = 1'b0;
      $display("pd falls at %.3f", $realtime);
    end
    #(END_NS - $realtime);
    $display("end at %.3f", $realtime);
    $finish(0);
  end

  // report every edge that the count needs
  always @(negedge phi1e) $display("phi1e falls at %.3f", $realtime);
  always @(posedge cclk) $display("cclk rises at %.3f", $realtime);
  always @(posedge dhi) $display("dhi rises at %.3f", $realtime);
  always @(posedge dlo) $display("dlo rises at %.3f", $realtime);

endmodule
