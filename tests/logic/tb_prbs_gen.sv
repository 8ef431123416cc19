// tb_prbs_gen: prints vupe_prbs_gen's first words after reset, for a comparison with vupe/prbs.py.
//
// Usage:   iverilog -g2012 -P tb_prbs_gen.SEED=127 -P tb_prbs_gen.NWORDS=40 (rtl files) this file; vvp
// Purpose: one line "word HHHH" for each word after reset (bit 0 of the word the first in time), and
//          "reset_word HHHH" for word_o during reset. tests/test_rtl.py compares the words with
//          vupe.prbs.prbs7(16 * NWORDS, SEED) cut into words of 16 bits, bit 0 first.
`timescale 1ns / 1ps
module tb_prbs_gen;
  parameter int SEED   = 127;
  parameter int NWORDS = 40;

  logic        clk = 1'b0;
  logic        rst_n;  // unknown until asserted at 0.5 ns (an edge, so the flip-flops see it)
  logic [15:0] word;

  vupe_prbs_gen #(.Seed(7'(SEED))) dut (.clk(clk), .rst_n(rst_n), .word_o(word));

  always #4 clk = ~clk;  // 125 MHz

  initial begin
    #0.5 rst_n = 1'b0;
    #0.5 $display("reset_word %h", word);
    @(negedge clk) rst_n = 1'b1;
    repeat (NWORDS) begin
      @(posedge clk);
      #1 $display("word %h", word);
    end
    $finish;
  end
endmodule
