// vupe_prbs_chk: self-synchronising PRBS7 checker with a saturating error counter, 16 bits a word.
//
// Function: on sync_i the checker seeds its own PRBS7 register from the received word (its last seven
// bits: s[j] = word_i[15 - j], the newest bit in stage 1) and does not check that word. From the next
// word on it predicts each word from its own register (not from the received bits), so each wrong
// received bit is counted once, also inside a burst. A seed of all zeros (a dead or stuck-at-0 lane)
// would predict zeros for ever; it is replaced by 7'h7F, so such a lane counts errors.
// Outputs, one clock after the word: err_o = wrong bits in that word (0..16), chk_o = 1 when the word
// was checked (seeded and not the seed word). cnt_o sums err_o of checked words, saturating at its
// all-ones value; clr_i clears it (clr_i wins over a word counted in the same clock).

module vupe_prbs_chk
  import vupe_link_pkg::*;
#(
  parameter int unsigned CntBits = 24
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [15:0]        word_i,  // received word, bit 0 the first in time
  input  logic               sync_i,  // seed from word_i in this clock
  input  logic               clr_i,   // clear cnt_o
  output logic [4:0]         err_o,   // wrong bits in the last checked word
  output logic               chk_o,   // err_o belongs to a checked word
  output logic [CntBits-1:0] cnt_o    // saturating error count
);

  logic [6:0]  state_q, seed;
  logic        seeded_q;
  logic [22:0] pred;       // {state after the word, predicted word}
  logic [15:0] diff;
  logic [4:0]  nerr;
  logic [CntBits:0] sum;   // one bit wider, for saturation

  assign pred = prbs7_word(state_q);
  assign diff = word_i ^ pred[15:0];

  always_comb begin
    nerr = '0;
    for (int i = 0; i < 16; i++) nerr = nerr + 5'(diff[i]);
    for (int j = 0; j < 7; j++) seed[j] = word_i[15-j];
    if (seed == 7'd0) seed = 7'h7F;
  end

  assign sum = {1'b0, cnt_o} + {{(CntBits-4){1'b0}}, err_o};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q  <= 7'h7F;
      seeded_q <= 1'b0;
      err_o    <= '0;
      chk_o    <= 1'b0;
    end else if (sync_i) begin
      state_q  <= seed;
      seeded_q <= 1'b1;
      err_o    <= '0;
      chk_o    <= 1'b0;
    end else begin
      state_q  <= pred[22:16];
      err_o    <= seeded_q ? nerr : 5'd0;
      chk_o    <= seeded_q;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt_o <= '0;
    end else if (clr_i) begin
      cnt_o <= '0;
    end else if (chk_o) begin
      cnt_o <= sum[CntBits] ? {CntBits{1'b1}} : sum[CntBits-1:0];
    end
  end

endmodule
