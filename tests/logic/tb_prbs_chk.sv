// tb_prbs_chk: feeds vupe_prbs_chk a stream of received words from a file and prints its error count.
//
// Usage:   iverilog -g2012 [-P tb_prbs_chk.CNTBITS=6] (rtl files) this file; vvp a.out +vec=FILE +n=N
// Purpose: the checker's exact error count for a stream with known injected errors (tests/test_rtl.py
//          writes the stream: PRBS7 words, bit 0 first, with bits flipped at chosen places).
// Stimulus: word 0 of FILE (hex, one word a line) is presented with sync_i = 1 (the checker seeds
//          itself from it); words 1..N-1 follow, one a clock; then three idle clocks with the last
//          word held and the checker re-seeded, so nothing more is counted.
// Prints:  "errors = N" (cnt_o after the stream), "checked = N" (words with chk_o = 1).
`timescale 1ns / 1ps
module tb_prbs_chk;
  parameter int CNTBITS = 24;

  logic               clk = 1'b0;
  logic               rst_n;
  logic [15:0]        word = '0;
  logic               sync = 1'b0;
  logic               clr = 1'b0;
  logic [4:0]         err;
  logic               chk;
  logic [CNTBITS-1:0] cnt;
  logic [15:0]        mem [0:65535];
  int                 n, checked;
  string              vec;

  vupe_prbs_chk #(.CntBits(CNTBITS)) dut (
    .clk(clk), .rst_n(rst_n), .word_i(word), .sync_i(sync), .clr_i(clr),
    .err_o(err), .chk_o(chk), .cnt_o(cnt)
  );

  always #4 clk = ~clk;

  always @(posedge clk) if (chk) checked <= checked + 1;

  initial begin
    checked = 0;
    if (!$value$plusargs("vec=%s", vec) || !$value$plusargs("n=%d", n)) begin
      $display("tb_prbs_chk: +vec=FILE and +n=N are required");
      $fatal(1);
    end
    $readmemh(vec, mem, 0, n - 1);
    #0.5 rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    for (int i = 0; i < n; i++) begin
      @(negedge clk);
      word = mem[i];
      sync = (i == 0);
    end
    @(negedge clk) sync = 1'b1;  // stop checking: the checker re-seeds and drops its outputs
    repeat (3) @(negedge clk);
    $display("errors = %0d", cnt);
    $display("checked = %0d", checked);
    $finish;
  end
endmodule
