// vupe_prbs_gen: PRBS7 (x^7 + x^6 + 1) word generator, 16 bits a word, bit 0 the first in time.
//
// Function: the Fibonacci LFSR of vupe/prbs.py, sixteen steps a clock. The state s[6:0] holds the last
// seven bits, s[0] (stage 1) the newest; each bit is b = s[6] ^ s[5], then s = {s[5:0], b}, i.e.
// b[n] = b[n-6] ^ b[n-7]. The state starts at Seed, so the words after reset are prbs7(16 * n, Seed)
// cut into words: word_o[i] of the first word is bit i of that sequence. word_o is 0 during reset and
// carries the first word after the first clock edge.

module vupe_prbs_gen
  import vupe_link_pkg::*;
#(
  parameter logic [6:0] Seed = 7'h7F  // nonzero (the all-zero state locks up)
) (
  input  logic        clk,
  input  logic        rst_n,   // asynchronous assert, released synchronously by the top
  output logic [15:0] word_o   // next word to the transmit serialiser
);

  logic [6:0]  state_q;
  logic [22:0] next;  // {state after the word, word}

  assign next = prbs7_word(state_q);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q <= Seed;
      word_o  <= '0;
    end else begin
      state_q <= next[22:16];
      word_o  <= next[15:0];
    end
  end

endmodule
