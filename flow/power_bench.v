`timescale 1ns / 1ps

module power_bench;

  localparam real PERIOD = 125.0;
  localparam real RELEASE = 2030.0;
  localparam real FIRST_START = 8875.0;
  localparam real STOP = FIRST_START + 3 * 16 * PERIOD + 13 * PERIOD + 200.0;
  localparam real DECISION_DELAY = 10.0;
  localparam integer BALANCE_CODE = 44;
  localparam integer CONVERSIONS = 4;

  reg        clk = 1'b0;
  reg        rst_n = 1'b0;
  reg        cmp = 1'b0;
  wire       track;
  wire       rst_top;
  wire       en_n;
  wire [9:0] bitp;
  wire [9:0] bitn;
  wire [5:0] trim;
  wire       search;
  wire       ready;
  wire       done;
  wire [9:0] dout;

  integer codes [0:CONVERSIONS - 1];
  integer input_code;
  integer sampled_code;
  integer starts = 0;
  integer finished = 0;
  integer failures = 0;

  sar_logic core (
    .clk     (clk),
    .rst_n   (rst_n),
    .cmp     (cmp),
    .track   (track),
    .rst_top (rst_top),
    .en_n    (en_n),
    .bitp    (bitp),
    .bitn    (bitn),
    .trim    (trim),
    .search  (search),
    .ready   (ready),
    .done    (done),
    .dout    (dout)
  );

  // clock and reset as in the whole-circuit convert bench
  initial begin
    #1000.0;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial begin
    #RELEASE rst_n = 1'b1;
  end

  // inputs at code centres, each changed in the middle of the conversion before
  initial begin
    codes[0] = 51;
    codes[1] = 384;
    codes[2] = 639;
    codes[3] = 972;
    input_code = codes[0];
    #(FIRST_START + 8 * PERIOD) input_code = codes[1];
    #(16 * PERIOD) input_code = codes[2];
    #(16 * PERIOD) input_code = codes[3];
  end

  always @(negedge track)
    sampled_code = input_code;

  // comparator, enabled by en_n, strobed at the falling edge
  always @(negedge clk)
    if (!en_n)
      cmp <= #DECISION_DELAY search ? (trim > BALANCE_CODE) : (bitp > sampled_code);

  initial begin
    $dumpfile("power_bench.vcd");
    $dumpvars(0, core);
  end

  always @(posedge track) begin
    $display("conversion_start_ps = %0.0f", $realtime * 1000.0);
    starts = starts + 1;
  end

  always @(posedge done) begin
    #(PERIOD / 2);
    if (finished < CONVERSIONS && dout !== codes[finished]) begin
      $display("error: conversion %0d gave code %0d, %0d expected", finished + 1, dout, codes[finished]);
      failures = failures + 1;
    end
    finished = finished + 1;
  end

  initial begin
    #STOP;
    if (finished != CONVERSIONS) begin
      $display("error: %0d conversions finished, %0d expected", finished, CONVERSIONS);
      failures = failures + 1;
    end
    if (trim !== BALANCE_CODE) begin
      $display("error: trim code %0d at the end, %0d expected", trim, BALANCE_CODE);
      failures = failures + 1;
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
