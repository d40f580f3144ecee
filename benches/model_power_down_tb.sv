// Stage model through a power-down pulse

`timescale 1ns/1ps

module model_power_down_tb;

  `include "stage_params.svh"
  `include "stage_harness.svh"

  localparam integer PERIODS = 12;

  real pd_rise, pd_fall, level;

  initial begin
    if (!$value$plusargs("pd_rise=%f", pd_rise) || !$value$plusargs("pd_fall=%f", pd_fall)
        || !$value$plusargs("level=%f", level)) begin
      $display("error: give +pd_rise=NS +pd_fall=NS +level=V");
      $fatal(1);
    end

    // hold one level, pulse pd, and read every period 0.5 ns before phi2 falls
    vin = level;
    fork
      #98 rst_n = 1;
      begin
        #(pd_rise) pd = 1;
        #(pd_fall - pd_rise) pd = 0;
      end
      for (int k = 0; k < PERIODS; k++) begin
        #(100.0 * k + 95.501 - $realtime);
        $display("period %0d pd %0d vres %.9f code %0d%0d", k, pdh, vres, d1, d0);
      end
    join
    $finish;
  end

endmodule
