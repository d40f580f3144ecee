// Stage model at a list of levels

`timescale 1ns/1ps

module agreement_tb;

  `include "stage_params.svh"
  `include "stage_harness.svh"

  localparam integer MOST_LEVELS = 256;

  real levels [0:MOST_LEVELS-1];
  integer count, index, file, status;
  string path;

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
