`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD    = 125.0;
  localparam int  MAX_EDGES = 2000;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp   = 1'b0;
  logic       track, rst_top, en_n, search, ready, done;
  logic [9:0] bitp, bitn, dout;
  logic [5:0] trim;

  sar_logic dut (
    .clk(clk), .rst_n(rst_n), .cmp(cmp),
    .track(track), .rst_top(rst_top), .en_n(en_n), .bitp(bitp), .bitn(bitn),
    .trim(trim), .search(search), .ready(ready), .done(done), .dout(dout)
  );

  always #(PERIOD / 2) clk = ~clk;

  // comparator stand-in, a fixed-seed LFSR decided while clk is low
  logic [15:0] lfsr = 16'hace1;
  always @(negedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    if (en_n === 1'b0)
      cmp <= lfsr[0];
  end

  // sticky unknown flags, one per output bit
  logic       judging = 1'b0;
  logic       unknown_track = 1'b0, unknown_rst_top = 1'b0, unknown_en_n = 1'b0;
  logic       unknown_search = 1'b0, unknown_ready = 1'b0, unknown_done = 1'b0;
  logic [9:0] unknown_bitp = '0, unknown_bitn = '0, unknown_dout = '0;
  logic [5:0] unknown_trim = '0;

  function automatic logic unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  // each port and each bit on its own, because $isunknown misreads concatenated nets in Icarus 13
  task automatic judge;
    if (unknown(track))   unknown_track   = 1'b1;
    if (unknown(rst_top)) unknown_rst_top = 1'b1;
    if (unknown(en_n))    unknown_en_n    = 1'b1;
    if (unknown(search))  unknown_search  = 1'b1;
    if (unknown(ready))   unknown_ready   = 1'b1;
    if (unknown(done))    unknown_done    = 1'b1;
    for (int i = 0; i < 10; i++) begin
      if (unknown(bitp[i])) unknown_bitp[i] = 1'b1;
      if (unknown(bitn[i])) unknown_bitn[i] = 1'b1;
      if (unknown(dout[i])) unknown_dout[i] = 1'b1;
    end
    for (int i = 0; i < 6; i++)
      if (unknown(trim[i])) unknown_trim[i] = 1'b1;
  endtask

  // the logic has no delays, so every output is settled 1 ps after a clock or reset edge
  always @(clk or rst_n)
    if (judging) begin
      #0.001;
      judge();
    end

  // coverage
  int edges = 0, assertions = 0, releases = 0, ready_rises = 0, done_pulses = 0;
  always @(posedge clk) edges++;
  always @(posedge ready) ready_rises++;
  always @(posedge done) done_pulses++;

  // asserted `delay` ns after the falling edge of the cycle that rising edge `cycles` starts,
  // counted from the last release, and released `width` ns later; no rst_n edge comes
  // within 1 ns of a rising clock edge
  task automatic assert_after(input int cycles, input real delay, input real width);
    repeat (cycles) @(posedge clk);
    @(negedge clk);
    #(delay);
    rst_n = 1'b0;
    judging = 1'b1;
    assertions++;
    #(width);
    rst_n = 1'b1;
    releases++;
  endtask

  initial begin
    #30;
    rst_n = 1'b0;
    judging = 1'b1;
    assertions++;
    repeat (3) @(negedge clk);
    #20;
    rst_n = 1'b1;
    releases++;

    assert_after(55 + 5 * 16 + 3, 20.0, 300.0);
    assert_after(1, 10.0, 10.0);
    assert_after(2, 40.0, 125.0);
    assert_after(4, 55.0, 30.0);
    assert_after(20, 20.0, 200.0);
    assert_after(45, 5.0, 40.0);
    assert_after(54, 30.0, 20.0);
    assert_after(55 + 16 + 1, 20.0, 60.0);
    assert_after(55 + 32 + 6, 45.0, 500.0);
    assert_after(55 + 48 + 12, 20.0, 20.0);
    assert_after(55 + 64 + 13, 8.0, 125.0);
    assert_after(55 + 80 + 14, 20.0, 1250.0);
    assert_after(55 + 96 + 15, 33.0, 70.0);

    repeat (55 + 4 * 16) @(posedge clk);
    write_results();
  end


  initial begin
    wait (edges >= MAX_EDGES);
    $display("reset_test: stopped at %0d clock edges", edges);
    $fatal(1);
  end

  task automatic write_results;
    int file;
    string path;
    if (!$value$plusargs("results=%s", path))
      path = "reset_test.txt";
    file = $fopen(path, "w");
    $fdisplay(file, "port track 1 %0d", $countones(unknown_track));
    $fdisplay(file, "port rst_top 1 %0d", $countones(unknown_rst_top));
    $fdisplay(file, "port en_n 1 %0d", $countones(unknown_en_n));
    $fdisplay(file, "port bitp 10 %0d", $countones(unknown_bitp));
    $fdisplay(file, "port bitn 10 %0d", $countones(unknown_bitn));
    $fdisplay(file, "port trim 6 %0d", $countones(unknown_trim));
    $fdisplay(file, "port search 1 %0d", $countones(unknown_search));
    $fdisplay(file, "port ready 1 %0d", $countones(unknown_ready));
    $fdisplay(file, "port done 1 %0d", $countones(unknown_done));
    $fdisplay(file, "port dout 10 %0d", $countones(unknown_dout));
    $fdisplay(file, "coverage %0d %0d %0d %0d %0d", edges, assertions, releases, ready_rises, done_pulses);
    $fdisplay(file, "end");
    $fclose(file);
    $finish;
  endtask

endmodule
