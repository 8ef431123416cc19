// tb_lane_seq: one vupe_lane trained against a behavioural lane with known answers.
//
// Usage:   iverilog -g2012 (rtl files) this file; vvp a.out [+name=value ...]   (tests/test_rtl.py)
// Purpose: known answers for the sequencer: the trim codes, the deskew code, the final state, cause,
//          rail flags and training time that the algorithms in vupe_lane_seq's header must give for a
//          lane whose behaviour is set by the plusargs below. Prints "name = value" lines at the end.
// The behavioural lane (not the project's model; a stand-in with answers worked out by hand):
//   - latency: rx_word is the transmitted stream two words late; codes act one clock after they change.
//   - under cal = 1, each even decision is 1 with probability p(te) = clamp(0.5 - g (te - x0e), 0, 1),
//     the odd ones with p(to) from x0o: the 50 % point of the even slicer is at code x0e, and a larger
//     code gives fewer ones, as a larger trim raises the threshold.
//   - under cal = 0, the deskew code k is open (no errors) in the windows lo1..hi1 and lo2..hi2 and,
//     when spur >= 0, at the single code spur; elsewhere every bit is flipped with probability 1/2.
//     From code slip on, the stream arrives one bit earlier (the sampling instant has moved one UI).
//   - ckerr: bits flipped during the check (one every 16 words, from the check's 10th word).
//   Random draws from $random with seed +seed (default 1).
// Plusargs (defaults): x0e x0o (reals, 15.5), g (0.5), lo1 hi1 lo2 hi2 (10 40 -1 -1: window 2 unused),
//   spur (-1), slip (99: none), ui (45), ckerr (0), checkmax (0), openmax (0), tolk (64), tooc (1024),
//   oclog2 (5), dslog2 (6), cklog2 (12), settle (8), maxwords (20000).
`timescale 1ns / 1ps
module tb_lane_seq;
  import vupe_link_pkg::*;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [15:0] n_oc, n_ds, n_ck;
  logic [11:0] half;
  logic [3:0]  settle;
  logic [7:0]  open_max;
  logic [15:0] check_max;
  logic [6:0]  ui_codes;
  logic [15:0] to_oc, to_ds, to_lk, to_ck;
  logic        start = 1'b0;
  logic [15:0] tx_word, rx_word;
  logic [5:0]  k;
  logic [4:0]  te, to;
  logic        cal, up;
  logic [3:0]  state, fail_state;
  logic [2:0]  cause;
  logic        rail_even, rail_odd;
  logic [15:0] time_w;
  logic [23:0] err_cnt;

  vupe_lane #(.Seed(7'h35)) dut (
    .clk(clk), .rst_n(rst_n),
    .n_oc_i(n_oc), .n_ds_i(n_ds), .n_ck_i(n_ck), .half_i(half), .settle_i(settle),
    .open_max_i(open_max), .check_max_i(check_max), .ui_codes_i(ui_codes),
    .to_oc_i(to_oc), .to_ds_i(to_ds), .to_lk_i(to_lk), .to_ck_i(to_ck),
    .start_i(start), .clear_i(1'b0), .resync_i(1'b0),
    .ovr_we_i(1'b0), .ovr_te_i(5'd0), .ovr_to_i(5'd0), .ovr_k_i(6'd0),
    .tx_word_o(tx_word), .rx_word_i(rx_word), .k_o(k), .te_o(te), .to_o(to), .cal_o(cal), .up_o(up),
    .state_o(state), .cause_o(cause), .rail_even_o(rail_even), .rail_odd_o(rail_odd),
    .fail_state_o(fail_state), .time_o(time_w), .err_cnt_o(err_cnt)
  );

  always #4 clk = ~clk;

  // ---- settings ----
  real x0e = 15.5, x0o = 15.5, g = 0.5;
  int  lo1 = 10, hi1 = 40, lo2 = -1, hi2 = -1, spur = -1, slip = 99, ui = 45, ckerr = 0;
  int  checkmax = 0, openmax = 0, tolk = 64, tooc = 1024, oclog2 = 5, dslog2 = 6, cklog2 = 12;
  int  settlew = 8, maxwords = 20000, seed = 1;

  initial begin
    void'($value$plusargs("x0e=%f", x0e));
    void'($value$plusargs("x0o=%f", x0o));
    void'($value$plusargs("g=%f", g));
    void'($value$plusargs("lo1=%d", lo1));
    void'($value$plusargs("hi1=%d", hi1));
    void'($value$plusargs("lo2=%d", lo2));
    void'($value$plusargs("hi2=%d", hi2));
    void'($value$plusargs("spur=%d", spur));
    void'($value$plusargs("slip=%d", slip));
    void'($value$plusargs("ui=%d", ui));
    void'($value$plusargs("ckerr=%d", ckerr));
    void'($value$plusargs("checkmax=%d", checkmax));
    void'($value$plusargs("openmax=%d", openmax));
    void'($value$plusargs("tolk=%d", tolk));
    void'($value$plusargs("tooc=%d", tooc));
    void'($value$plusargs("oclog2=%d", oclog2));
    void'($value$plusargs("dslog2=%d", dslog2));
    void'($value$plusargs("cklog2=%d", cklog2));
    void'($value$plusargs("settle=%d", settlew));
    void'($value$plusargs("maxwords=%d", maxwords));
    void'($value$plusargs("seed=%d", seed));
  end

  assign n_oc      = 16'd1 << oclog2;
  assign n_ds      = 16'd1 << dslog2;
  assign n_ck      = 16'd1 << cklog2;
  assign half      = 12'd4 << oclog2;
  assign settle    = 4'(settlew);
  assign open_max  = 8'(openmax);
  assign check_max = 16'(checkmax);
  assign ui_codes  = 7'(ui);
  assign to_oc     = 16'(tooc);
  assign to_ds     = 16'd8192;
  assign to_lk     = 16'(tolk);
  assign to_ck     = 16'd8192;

  // ---- behavioural lane ----
  logic [15:0] tx_d1, tx_d2, tx_d3;  // words sent 1, 2, 3 clocks ago
  logic [5:0]  k_d;
  logic [4:0]  te_d, to_d;
  logic        cal_d;
  int          ck_words;

  function automatic real p_one(input int code, input real x0);
    real p;
    p = 0.5 - g * (code - x0);
    if (p < 0.0) p = 0.0;
    if (p > 1.0) p = 1.0;
    return p;
  endfunction

  function automatic real urand();
    return real'($unsigned($random(seed)) % 32'd1000000) / 1.0e6;
  endfunction

  function automatic bit is_open(input int code);
    return ((code >= lo1) && (code <= hi1)) || ((code >= lo2) && (code <= hi2)) || (code == spur);
  endfunction

  always @(posedge clk) begin
    logic [31:0] cat;
    logic [15:0] w;
    int          sh;
    tx_d1 <= tx_word;
    tx_d2 <= tx_d1;
    tx_d3 <= tx_d2;
    k_d   <= k;
    te_d  <= te;
    to_d  <= to;
    cal_d <= cal;
    if (cal_d) begin
      for (int i = 0; i < 8; i++) begin
        w[2*i]   = (urand() < p_one(te_d, x0e));
        w[2*i+1] = (urand() < p_one(to_d, x0o));
      end
    end else begin
      sh  = (k_d >= slip) ? 1 : 0;
      cat = {tx_d2, tx_d3};
      for (int i = 0; i < 16; i++) w[i] = cat[16 + i - sh];
      if (!is_open(k_d)) begin
        for (int i = 0; i < 16; i++) if (urand() < 0.5) w[i] = ~w[i];
      end
      if (state == StCkCount) begin
        if ((ck_words >= 10) && ((ck_words - 10) % 16 == 0) && ((ck_words - 10) / 16 < ckerr))
          w[3] = ~w[3];
        ck_words <= ck_words + 1;
      end
    end
    rx_word <= w;
  end

  initial begin
    int words;
    ck_words = 0;
    rx_word  = '0;
    #0.5 rst_n = 1'b0;
    #20;
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    words = 0;
    while ((state != StUp) && (state != StDown) && (words < maxwords)) begin
      @(negedge clk);
      words++;
    end
    $display("te = %0d", te);
    $display("to = %0d", to);
    $display("k = %0d", k);
    $display("state = %0d", state);
    $display("cause = %0d", cause);
    $display("rail_even = %0d", rail_even);
    $display("rail_odd = %0d", rail_odd);
    $display("fail_state = %0d", fail_state);
    $display("up = %0d", up);
    $display("cal = %0d", cal);
    $display("time_words = %0d", time_w);
    $display("err_cnt = %0d", err_cnt);
    $finish;
  end
endmodule
