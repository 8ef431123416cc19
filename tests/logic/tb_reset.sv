// tb_reset: the reset test of vupe_link: every output bit checked against X and Z after reset.
//
// Usage:   python3 tests/logic/reset_bench.py        (compiles this file with rtl/ in Icarus and runs it)
// Purpose: figure reset_unknown_bits = the number of output bits of vupe_link that are X or Z, summed
//          over two checks: (1) with rst_n low from time 0, before any clock edge (the asynchronous
//          assertion alone must define every output), and (2) four clocks after rst_n has risen
//          (the synchronous release done). Every output port is connected by name, so an output that
//          is missing from the design fails the compile; the test lists each output it checked
//          ("output NAME WIDTH") so that tests/test_rtl.py can compare the list with the design's ports.
// Stimulus: rst_n unknown at power-up, low from 0.5 ns (asynchronous assertion, no clock yet), high
//          from 52 ns (between clock edges); clk 125 MHz from 20 ns; the APB
//          port idle (psel = penable = pwrite = 0, paddr = pwdata = 0); rx_word of every lane 0.
`timescale 1ns / 1ps
module tb_reset;
  import vupe_link_pkg::*;

  logic                           clk = 1'b0;
  logic                           rst_n;  // unknown until it is asserted
  logic                           psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [11:0]                    paddr = '0;
  logic [31:0]                    pwdata = '0;
  logic [31:0]                    prdata;
  logic                           pready, pslverr;
  logic [NumLanes-1:0][15:0]      tx_word;
  logic [NumLanes-1:0][15:0]      rx_word = '0;
  logic [NumLanes-1:0][5:0]       k;
  logic [NumLanes-1:0][4:0]       te;
  logic [NumLanes-1:0][4:0]       to;
  logic [NumLanes-1:0]            cal;
  logic [NumLanes-1:0]            lane_up;
  logic [3:0]                     pw;
  logic [3:0]                     fc_pw;

  vupe_link dut (
    .clk(clk), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .tx_word(tx_word), .rx_word(rx_word), .k(k), .te(te), .to(to), .cal(cal), .lane_up(lane_up),
    .pw(pw), .fc_pw(fc_pw)
  );

  function automatic int unknown_bits(input logic [1023:0] v, input int width);
    int n = 0;
    for (int i = 0; i < width; i++) if ((v[i] !== 1'b0) && (v[i] !== 1'b1)) n++;
    return n;
  endfunction

  // every output of vupe_link: name, width, unknown bits
  function automatic int check_all(input bit list);
    int n = 0;
    n += unknown_bits(prdata, $bits(prdata));
    n += unknown_bits(pready, $bits(pready));
    n += unknown_bits(pslverr, $bits(pslverr));
    n += unknown_bits(tx_word, $bits(tx_word));
    n += unknown_bits(k, $bits(k));
    n += unknown_bits(te, $bits(te));
    n += unknown_bits(to, $bits(to));
    n += unknown_bits(cal, $bits(cal));
    n += unknown_bits(lane_up, $bits(lane_up));
    n += unknown_bits(pw, $bits(pw));
    n += unknown_bits(fc_pw, $bits(fc_pw));
    if (list) begin
      $display("output prdata %0d", $bits(prdata));
      $display("output pready %0d", $bits(pready));
      $display("output pslverr %0d", $bits(pslverr));
      $display("output tx_word %0d", $bits(tx_word));
      $display("output k %0d", $bits(k));
      $display("output te %0d", $bits(te));
      $display("output to %0d", $bits(to));
      $display("output cal %0d", $bits(cal));
      $display("output lane_up %0d", $bits(lane_up));
      $display("output pw %0d", $bits(pw));
      $display("output fc_pw %0d", $bits(fc_pw));
    end
    return n;
  endfunction

  int n_async, n_release;

  initial begin
    #0.5 rst_n = 1'b0;
    #0.5;
    n_async = check_all(1'b1);
    #19;
    forever #4 clk = ~clk;
  end

  initial begin
    #52 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    n_release = check_all(1'b0);
    $display("unknown bits during reset before any clock edge: %0d; four clocks after release: %0d",
             n_async, n_release);
    $display("reset_unknown_bits = %0d", n_async + n_release);
    $finish;
  end
endmodule
