// 10-bit pipeline around the stage model

`timescale 1ns/1ps

module pipeline_tb;

  `include "stage_params.svh"
  `include "stage_harness.svh"

  localparam real PERIOD_NS = 100.0;
  localparam integer CODES = 1024;
  localparam integer BACK_END_STAGES = 7;

  // full scale and a little beyond, 32 hits a code for 1/32 LSB of resolution
  localparam real RAMP_LOW = -1.02;
  localparam real RAMP_HIGH = 1.02;
  localparam integer SAMPLES = 33424;

  // a list of inputs, converted one a period in place of the ramp
  localparam integer MOST_INPUTS = 8192;

  integer hits [0:CODES-1];
  real inputs [0:MOST_INPUTS-1];
  integer sample, samples, code, file, status;
  bit listing;
  string path;

  // ideal 1.5-bit stages, each giving its d1 d0 (2 d1 + d0 = D + 1), then a 2-bit flash
  function automatic logic [2 * BACK_END_STAGES + 1:0] back_end(input real residue);
    logic [2 * BACK_END_STAGES + 1:0] digits;
    real level;
    integer stage_index, d;
    level = residue;
    for (stage_index = 0; stage_index < BACK_END_STAGES; stage_index++) begin
      d = level > VREF / 4 ? 1 : (level < -VREF / 4 ? -1 : 0);
      digits[2 * stage_index +: 2] = d + 1;
      level = 2.0 * level - d * VREF;
    end
    digits[2 * BACK_END_STAGES +: 2] = level >= VREF / 2 ? 3 : (level >= 0.0 ? 2 : (level >= -VREF / 2 ? 1 : 0));
    return digits;
  endfunction

  // overlap and add: the first stage's digit weighs 256, back-end stage i's 2^(7 - i), the flash's 1
  function automatic integer corrected(input logic [1:0] first, input logic [2 * BACK_END_STAGES + 1:0] digits);
    integer sum, stage_index;
    sum = first << 8;
    for (stage_index = 0; stage_index < BACK_END_STAGES; stage_index++)
      sum += digits[2 * stage_index +: 2] << (7 - stage_index);
    sum += digits[2 * BACK_END_STAGES +: 2];
    return sum < 0 ? 0 : (sum > CODES - 1 ? CODES - 1 : sum);
  endfunction

  // read the list of inputs
  task automatic read_inputs();
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot read %s", path);
      $fatal(1);
    end
    for (int index = 0; index < samples; index++) begin
      status = $fscanf(file, "%f", inputs[index]);
      if (status != 1) begin
        $display("error: input %0d of %s is not a number", index, path);
        $fatal(1);
      end
    end
    $fclose(file);
  endtask

  // read the stage's code and the next stage's sample as phi2 falls
  always @(negedge phi2) begin : read
    #0.01;
    if (rst_n && sample >= 0) begin
      if ((^{d1, d0}) === 1'bx || {d1, d0} == 2'b11) begin
        $display("error: stage code d1 d0 = %b%b at sample %0d", d1, d0, sample);
        $fatal(1);
      end
      code = corrected({d1, d0}, back_end(vres));
      if (listing)
        $display("input %0d vin %.9f code %0d", sample, vin, code);
      else
        hits[code] += 1;
    end
  end

  initial begin
    listing = $value$plusargs("inputs=%s", path);
    if (listing) begin
      if (!$value$plusargs("count=%d", samples) || samples < 1 || samples > MOST_INPUTS) begin
        $display("error: give +count=N with +inputs=FILE, N from 1 to %0d", MOST_INPUTS);
        $fatal(1);
      end
      read_inputs();
    end else if ($value$plusargs("hits=%s", path)) begin
      samples = SAMPLES;
    end else begin
      $display("error: give +hits=FILE for the code histogram or +inputs=FILE +count=N for a list");
      $fatal(1);
    end
    for (code = 0; code < CODES; code++) hits[code] = 0;

    // one period in reset, then one input a period, stepping in phi2
    sample = -1;
    #98 rst_n = 1;
    for (sample = 0; sample < samples; sample++) begin
      vin = listing ? inputs[sample] : RAMP_LOW + (RAMP_HIGH - RAMP_LOW) * (sample + 0.5) / SAMPLES;
      #(PERIOD_NS);
      if (sample % 8192 == 0) $display("sample %0d of %0d", sample, samples);
    end
    if (listing) $finish;

    file = $fopen(path, "w");
    if (file == 0) begin
      $display("error: cannot write %s", path);
      $fatal(1);
    end
    for (code = 0; code < CODES; code++) $fdisplay(file, "%0d %0d", code, hits[code]);
    $fclose(file);
    $display("samples = %0d", SAMPLES);
    $finish;
  end

endmodule
