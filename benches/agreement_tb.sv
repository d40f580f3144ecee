// Stage model at a list of levels

`timescale 1ns/1ps

module agreement_tb;

  `include "stage_params.svh"

  localparam real VREF = 1.0;
  localparam integer MOST_LEVELS = 256;

  logic phi1 = 0, phi1e = 0, phi2 = 0, rst_n = 0;
  real vin = 0.0;
  real vres;
  real levels [0:MOST_LEVELS-1];
  logic qhi, qhib, qlo, qlob, dhi, dlo;
  logic cclk, d1, d0, selp, selpb, selz, selzb, seln, selnb;
  integer count, index, file, status;
  string path;

  mdac_stage #(
    .GAIN(STAGE_GAIN), .DAC_GAIN(STAGE_DAC_GAIN), .OFFSET(STAGE_OFFSET), .TAU_NS(STAGE_TAU_NS),
    .THRESHOLD_HI(STAGE_THRESHOLD_HI), .THRESHOLD_LO(STAGE_THRESHOLD_LO), .VREF(VREF)
  ) stage (
    .vin(vin), .phi1(phi1), .phi1e(phi1e), .phi2(phi2), .cclk(cclk),
    .selp(selp), .selz(selz), .seln(seln),
    .qhi(qhi), .qhib(qhib), .qlo(qlo), .qlob(qlob), .dhi(dhi), .dlo(dlo), .vres(vres)
  );

  mdac_logic logic_block (
    .qhi(qhi), .qhib(qhib), .qlo(qlo), .qlob(qlob), .dhi(dhi), .dlo(dlo),
    .phi1e(phi1e), .phi2(phi2), .rst_n(rst_n),
    .cclk(cclk), .d1(d1), .d0(d0), .selp(selp), .selpb(selpb), .selz(selz), .selzb(selzb),
    .seln(seln), .selnb(selnb)
  );

  // phases at 10 MS/s: phi1 0 to 46 ns, phi1e 0 to 45 ns, phi2 50 to 96 ns
  always begin
    phi1 = 1; phi1e = 1;
    #45 phi1e = 0;
    #1 phi1 = 0;
    #4 phi2 = 1;
    #46 phi2 = 0;
    #4;
  end

  initial begin
    if (!$value$plusargs("levels=%s", path) || !$value$plusargs("count=%d", count)) begin
      $display("error: give +levels=FILE and +count=N");
      $fatal(1);
    end
    if (count < 1 || count > MOST_LEVELS) begin
      $display("error: %0d levels, at most %0d", count, MOST_LEVELS);
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot read %s", path);
      $fatal(1);
    end
    for (index = 0; index < count; index++) begin
      status = $fscanf(file, "%f", levels[index]);
      if (status != 1) begin
        $display("error: level %0d of %s is not a number", index, path);
        $fatal(1);
      end
    end
    $fclose(file);

    // one period in reset, then level k applied in the phi2 of period k and read in period k + 1,
    // 0.5 ns before phi2 falls, as the transistor bench reads it
    // The read is 1 ps late, so the model's update due at that instant has been made.
    fork
      #98 rst_n = 1;
      for (int k = 0; k < count; k++) begin
        #(100.0 * k + 71.0 - $realtime);
        vin = levels[k];
      end
      for (int k = 0; k < count; k++) begin
        #(100.0 * (k + 1) + 95.501 - $realtime);
        $display("level %0d vin %.9f vres %.9f", k, levels[k], vres);
      end
    join
    $finish;
  end

endmodule
