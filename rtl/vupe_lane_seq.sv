// vupe_lane_seq: one lane's training sequencer: slicer offset calibration, deskew centring, PRBS check.
//
// Function (one word a clock; all counts are in words):
//   Offset calibration (cal_o = 1: both slicers see in = ref). Even bits of rx_i (0, 2, .. 14) are the
//   even slicer's decisions, odd bits the odd slicer's; both slicers are calibrated at once, each with
//   its own code. A larger trim code raises the threshold. Seven trials, each: set the trial codes,
//   wait Settle words, count the ones of each slicer over N = 2^oc_log2_i words (8N decisions), decide.
//     Trials 0..4, successive approximation from the MSB: trial = sar | (1 << (4 - t)); keep the bit when
//       ones > 4N (the majority is 1: the threshold is still below the input); ones = 4N clears it.
//     Trials 5 and 6, closing comparison: lo = sar (30 when sar = 31), count at lo, then at lo + 1;
//       the final code is the one whose count is nearer 4N; on a tie, lo (the lower code).
//     Rail: when the closing's upper code is 31 and its count is still ones > 4N, or its lower code is
//       0 and its count still ones < 4N, the trim range has ended with the majority still one-sided,
//       whichever code the comparison keeps: the trim is left at that rail (31 or 0) and the lane goes
//       down with cause CauseRail (rail_*_o says which slicer). Otherwise the scan follows with the
//       trims at their final codes.
//   Deskew scan (cal_o = 0, PRBS running). For k = 0..63: set k, wait Settle words, seed the checker
//     (one word), count the checker's errors over M = 2^ds_log2_i words; the code is open when that count
//     is at most open_max_i. Runs of open codes are tracked as the scan goes:
//       head: the run that starts at code 0; tail: the run that ends at code 63 (both: all open);
//       bounded: a run with a closed code on each side, i.e. both edges of an eye seen. A bounded run
//       narrower than a quarter of a UI (ui_codes_i / 4 codes) is taken as noise and ignored: the
//       specification asks at least 0.30 UI of opening at 1e-12, and the scan's rate is far higher.
//     Centre (the half-rate clock's 64 codes cover more than one UI, so an eye can be cut by an end of
//     the range and appear again one UI (ui_codes_i codes) away, or appear twice):
//       1. a bounded run exists: the middle of the widest (floor((lo + hi) / 2); the lower one on a tie);
//       2. all 64 codes open: code 31;
//       3. head [0, hs] and tail [ts, 63] with one closed region between them: they are the two ends of
//          one eye one UI apart, which spans ts .. hs + P (P = ui_codes_i): c = floor((ts + hs + P) / 2)
//          if it lies in the tail, else c - P if that lies in the head; if neither (P does not fit this
//          scan), the middle of the longer of the two (the head on a tie);
//       4. only a head or only a tail: its middle (one edge seen; the eye is cut by the range);
//       5. nothing open: down with cause CauseNoEye.
//   Lock: set the centre code, wait Settle words, seed the checker, wait for one checked word with no
//     error; a word with errors seeds the checker again.
//   Check: clear the error counter, count Q = 2^ck_log2_i checked words; at most check_max_i errors:
//     lane up (up_o = 1), else down with cause CauseCheck. The error counter goes on counting after.
//   Time-outs: a phase timer counts the words since the phase (calibration, scan, lock, check) began;
//     a phase lasts at most its time-out's words: in every state of the phase, the word that reaches
//     the time-out takes the lane down with cause CauseTimeout, and fail_state_o records the state it
//     left.
//   The codes te_o, to_o, k_o change only in the sequencer's own states (and by an override write,
//     ovr_we_i, taken only while the lane is idle, up or down). start_i restarts training from any state.
//
// State machine (vupe_link_pkg's St* values; "S" = Settle words, "+1" = one clock):
//   Idle --start--> OcSettle (S) -> OcCount (N) -> OcDecide (+1) --t<6--> OcSettle
//                                                        '--t=6--> DsSettle, or Down (rail)
//   DsSettle (S) -> DsSync (+1) -> DsCount (M checked words) -> DsNext (+1) --k<63--> DsSettle
//                                                                    '--k=63--> DsPick (+1)
//   DsPick -> LkSettle (S), or Down (no eye) ; LkSettle -> LkSync (+1) -> LkWait --errors--> LkSync
//   LkWait --clean word--> CkCount (Q checked words) -> CkDecide (+1) -> Up, or Down (check)
//   any training state --its phase timer reaches the time-out--> Down (time-out)

module vupe_lane_seq
  import vupe_link_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  // settings (registers; keep them static while a lane trains)
  input  logic [15:0] n_oc_i,       // words a calibration vote, N (a power of 2, at most 256)
  input  logic [15:0] n_ds_i,       // words a deskew code, M
  input  logic [15:0] n_ck_i,       // words of the check, Q
  input  logic [11:0] half_i,       // 4N: half of a vote's 8N decisions
  input  logic [3:0]  settle_i,     // words after a code change before counting
  input  logic [7:0]  open_max_i,   // most errors of an open deskew code
  input  logic [15:0] check_max_i,  // most errors of a passed check
  input  logic [6:0]  ui_codes_i,   // deskew codes a UI
  input  logic [15:0] to_oc_i,      // time-outs, words: calibration, scan, lock, check
  input  logic [15:0] to_ds_i,
  input  logic [15:0] to_lk_i,
  input  logic [15:0] to_ck_i,
  // commands
  input  logic        start_i,      // (re)start training
  input  logic        ovr_we_i,     // override write of the codes
  input  logic [4:0]  ovr_te_i,
  input  logic [4:0]  ovr_to_i,
  input  logic [5:0]  ovr_k_i,
  // the lane
  input  logic [15:0] rx_i,         // received word (registered), bit 0 the first in time
  input  logic [4:0]  chk_err_i,    // checker: wrong bits of its last checked word
  input  logic        chk_vld_i,    // checker: chk_err_i belongs to a checked word
  input  logic [23:0] chk_cnt_i,    // checker: saturating error count
  output logic        chk_sync_o,   // checker: seed from this clock's word
  output logic        chk_clr_o,    // checker: clear the error count
  output logic [4:0]  te_o,         // even slicer trim code
  output logic [4:0]  to_o,         // odd slicer trim code
  output logic [5:0]  k_o,          // deskew code
  output logic        cal_o,        // slicer input switch to ref
  output logic        up_o,         // lane up
  // status
  output logic [3:0]  state_o,
  output logic [2:0]  cause_o,
  output logic        rail_even_o,
  output logic        rail_odd_o,
  output logic [3:0]  fail_state_o,
  output logic [15:0] time_o        // words from start to up or down (saturating)
);

  // ---- Registers ----
  logic [3:0]  state_q, state_d;
  logic [15:0] cnt_q, cnt_d;        // words in this state
  logic [15:0] ptim_q, ptim_d;      // words in this phase
  logic [15:0] time_q, time_d;
  logic [2:0]  tri_q, tri_d;        // calibration trial 0..6
  logic [4:0]  sar_e_q, sar_e_d, sar_o_q, sar_o_d;
  logic [11:0] ones_e_q, ones_e_d, ones_o_q, ones_o_d;   // ones counted in this trial
  logic [11:0] lo_e_q, lo_e_d, lo_o_q, lo_o_d;           // ones at the closing's lower code
  logic [4:0]  te_q, te_d, to_q, to_d;
  logic [5:0]  k_q, k_d;
  logic        cal_q, cal_d, up_q, up_d;
  logic [2:0]  cause_q, cause_d;
  logic        rail_e_q, rail_e_d, rail_o_q, rail_o_d;
  logic [3:0]  fstate_q, fstate_d;
  logic [8:0]  win_q, win_d;        // errors at this deskew code (saturating at 511)
  logic        prev_open_q, prev_open_d;
  logic [5:0]  run_lo_q, run_lo_d;
  logic        have_head_q, have_head_d, have_tail_q, have_tail_d, all_open_q, all_open_d;
  logic [5:0]  head_hi_q, head_hi_d, tail_lo_q, tail_lo_d;
  logic        have_best_q, have_best_d;
  logic [5:0]  best_lo_q, best_lo_d, best_hi_q, best_hi_d;
  logic [6:0]  best_len_q, best_len_d;

  // ---- Word counter: the last word of a state that lasts a number of words ----
  logic [11:0] half;
  logic [15:0] cnt_inc, lim;
  logic        last;
  assign half    = half_i;
  assign cnt_inc = cnt_q + 16'd1;
  always_comb begin
    unique case (state_q)
      StOcSettle, StDsSettle, StLkSettle: lim = {12'd0, settle_i};
      StOcCount:                          lim = n_oc_i;
      StDsCount:                          lim = n_ds_i;
      StCkCount:                          lim = n_ck_i;
      default:                            lim = 16'd1;
    endcase
    last = (cnt_inc >= lim);
  end

  // ---- Helpers ----
  function automatic logic [4:0] trial_code(input logic [2:0] t, input logic [4:0] sar);
    logic [4:0] lo;
    lo = (sar == 5'd31) ? 5'd30 : sar;
    if (t <= 3'd4) return sar | (5'd1 << (3'd4 - t));
    else if (t == 3'd5) return lo;
    else return lo + 5'd1;
  endfunction

  function automatic logic is_oc(input logic [3:0] s);
    return (s == StOcSettle) || (s == StOcCount) || (s == StOcDecide);
  endfunction

  // ---- Per-word counts ----
  logic [3:0] ones_even, ones_odd;   // ones among this word's even / odd bits
  always_comb begin
    ones_even = '0;
    ones_odd  = '0;
    for (int i = 0; i < 8; i++) begin
      ones_even = ones_even + 4'(rx_i[2*i]);
      ones_odd  = ones_odd  + 4'(rx_i[2*i+1]);
    end
  end

  // ---- Calibration decision (OcDecide) ----
  // Closing comparison, hi = ones at lo + 1 (this trial), lo = ones at lo (the trial before): hi is
  // nearer half than lo  <=>  |hi - h| < |lo - h|  <=>  (hi - lo) (hi + lo - 2h) < 0, i.e.
  //   hi < lo and hi + lo > 2h,  or  hi > lo and hi + lo < 2h  (equal distances keep lo).
  function automatic logic hi_nearer(input logic [11:0] hi, input logic [11:0] lo, input logic [11:0] h);
    logic [12:0] sum, h2;
    sum = {1'b0, hi} + {1'b0, lo};
    h2  = {h, 1'b0};
    return ((hi < lo) && (sum > h2)) || ((hi > lo) && (sum < h2));
  endfunction

  logic [4:0]  final_e, final_o;     // closing choice
  logic        rail_e, rail_o, pick_hi_e, pick_hi_o;
  always_comb begin
    pick_hi_e = hi_nearer(ones_e_q, lo_e_q, half);
    pick_hi_o = hi_nearer(ones_o_q, lo_o_q, half);
    // Rail: the majority is still 1 at code 31 (te_q = lo + 1 = 31) or still 0 at code 0 (lo = 0),
    // whichever of the two codes the comparison keeps; the trim then stays at that rail.
    rail_e  = ((te_q == 5'd31) && (ones_e_q > half)) || ((te_q == 5'd1) && (lo_e_q < half));
    rail_o  = ((to_q == 5'd31) && (ones_o_q > half)) || ((to_q == 5'd1) && (lo_o_q < half));
    if (rail_e)         final_e = (te_q == 5'd31) ? 5'd31 : 5'd0;
    else if (pick_hi_e) final_e = te_q;
    else                final_e = te_q - 5'd1;
    if (rail_o)         final_o = (to_q == 5'd31) ? 5'd31 : 5'd0;
    else if (pick_hi_o) final_o = to_q;
    else                final_o = to_q - 5'd1;
  end

  // ---- Deskew run tracking (DsNext) ----
  logic       open_k, starts;
  logic [5:0] lo_eff;
  logic [6:0] run_len;               // length of a run that ended at k_q - 1
  logic [6:0] min_run;
  assign min_run = {2'b0, ui_codes_i[6:2]};   // a quarter of a UI, codes
  always_comb begin
    open_k  = (win_q <= {1'b0, open_max_i});
    starts  = open_k && !prev_open_q;
    lo_eff  = starts ? k_q : run_lo_q;
    run_len = {1'b0, k_q} - {1'b0, run_lo_q};
  end

  // ---- Centre choice (DsPick) ----
  logic       pick_ok;
  logic [5:0] pick_k;
  logic [7:0] wsum, c1;
  logic [6:0] head_len, tail_len;
  logic [5:0] c1_k, c2_k;
  assign wsum = {2'b0, tail_lo_q} + {2'b0, head_hi_q} + {1'b0, ui_codes_i};
  assign c1   = wsum >> 1;                              // floor((ts + hs + P) / 2)
  assign c1_k = c1[5:0];
  assign c2_k = 6'(c1 - {1'b0, ui_codes_i});            // c1 - P
  always_comb begin
    head_len = {1'b0, head_hi_q} + 7'd1;
    tail_len = 7'd64 - {1'b0, tail_lo_q};
    pick_ok  = 1'b1;
    pick_k   = 6'd0;
    if (have_best_q) begin
      pick_k = 6'(({1'b0, best_lo_q} + {1'b0, best_hi_q}) >> 1);
    end else if (all_open_q) begin
      pick_k = 6'd31;
    end else if (have_head_q && have_tail_q) begin
      if ((c1 >= {2'b0, tail_lo_q}) && (c1 <= 8'd63)) begin
        pick_k = c1_k;
      end else if ((c1 >= {1'b0, ui_codes_i}) && ((c1 - {1'b0, ui_codes_i}) <= {2'b0, head_hi_q})) begin
        pick_k = c2_k;
      end else if (tail_len > head_len) begin
        pick_k = 6'(({1'b0, tail_lo_q} + 7'd63) >> 1);
      end else begin
        pick_k = head_hi_q >> 1;
      end
    end else if (have_head_q) begin
      pick_k = head_hi_q >> 1;
    end else if (have_tail_q) begin
      pick_k = 6'(({1'b0, tail_lo_q} + 7'd63) >> 1);
    end else begin
      pick_ok = 1'b0;
    end
  end

  // ---- Phase time-out ----
  logic [15:0] plim;
  logic        training, timeout;
  always_comb begin
    unique case (state_q)
      StOcSettle, StOcCount, StOcDecide:                 plim = to_oc_i;
      StDsSettle, StDsSync, StDsCount, StDsNext, StDsPick: plim = to_ds_i;
      StLkSettle, StLkSync, StLkWait:                    plim = to_lk_i;
      StCkCount, StCkDecide:                             plim = to_ck_i;
      default:                                           plim = 16'hFFFF;
    endcase
    training = (state_q != StIdle) && (state_q != StUp) && (state_q != StDown);
    timeout  = training && ({1'b0, ptim_q} + 17'd1 >= {1'b0, plim});  // this is the phase's last word
  end

  // ---- Next state ----
  always_comb begin
    state_d     = state_q;
    cnt_d       = cnt_inc;
    ptim_d      = (ptim_q == 16'hFFFF) ? ptim_q : ptim_q + 16'd1;
    time_d      = (training && time_q != 16'hFFFF) ? time_q + 16'd1 : time_q;
    tri_d       = tri_q;
    sar_e_d     = sar_e_q;
    sar_o_d     = sar_o_q;
    ones_e_d    = ones_e_q;
    ones_o_d    = ones_o_q;
    lo_e_d      = lo_e_q;
    lo_o_d      = lo_o_q;
    te_d        = te_q;
    to_d        = to_q;
    k_d         = k_q;
    cause_d     = cause_q;
    rail_e_d    = rail_e_q;
    rail_o_d    = rail_o_q;
    fstate_d    = fstate_q;
    win_d       = win_q;
    prev_open_d = prev_open_q;
    run_lo_d    = run_lo_q;
    have_head_d = have_head_q;
    have_tail_d = have_tail_q;
    all_open_d  = all_open_q;
    head_hi_d   = head_hi_q;
    tail_lo_d   = tail_lo_q;
    have_best_d = have_best_q;
    best_lo_d   = best_lo_q;
    best_hi_d   = best_hi_q;
    best_len_d  = best_len_q;
    chk_sync_o  = 1'b0;
    chk_clr_o   = 1'b0;

    if (start_i) begin
      state_d  = StOcSettle;
      cnt_d    = '0;
      ptim_d   = '0;
      time_d   = '0;
      tri_d    = '0;
      sar_e_d  = '0;
      sar_o_d  = '0;
      te_d     = trial_code(3'd0, 5'd0);
      to_d     = trial_code(3'd0, 5'd0);
      cause_d  = CauseNone;
      rail_e_d = 1'b0;
      rail_o_d = 1'b0;
      fstate_d = StIdle;
    end else if (timeout) begin
      state_d  = StDown;
      cause_d  = CauseTimeout;
      fstate_d = state_q;
    end else begin
      unique case (state_q)
        StIdle, StUp, StDown: begin
          cnt_d = cnt_q;
          if (ovr_we_i) begin
            te_d = ovr_te_i;
            to_d = ovr_to_i;
            k_d  = ovr_k_i;
          end
        end

        // -- offset calibration --
        StOcSettle: begin
          if (last) begin
            state_d  = StOcCount;
            cnt_d    = '0;
            ones_e_d = '0;
            ones_o_d = '0;
          end
        end
        StOcCount: begin
          ones_e_d = ones_e_q + {8'd0, ones_even};
          ones_o_d = ones_o_q + {8'd0, ones_odd};
          if (last) begin
            state_d = StOcDecide;
            cnt_d   = '0;
          end
        end
        StOcDecide: begin
          cnt_d = '0;
          if (tri_q <= 3'd4) begin
            if (ones_e_q > half) sar_e_d = te_q;
            if (ones_o_q > half) sar_o_d = to_q;
          end else if (tri_q == 3'd5) begin
            lo_e_d = ones_e_q;
            lo_o_d = ones_o_q;
          end
          if (tri_q != 3'd6) begin
            tri_d   = tri_q + 3'd1;
            te_d    = trial_code(tri_q + 3'd1, sar_e_d);
            to_d    = trial_code(tri_q + 3'd1, sar_o_d);
            state_d = StOcSettle;
          end else begin
            te_d     = final_e;
            to_d     = final_o;
            rail_e_d = rail_e;
            rail_o_d = rail_o;
            if (rail_e || rail_o) begin
              state_d  = StDown;
              cause_d  = CauseRail;
              fstate_d = state_q;
            end else begin
              state_d     = StDsSettle;
              ptim_d      = '0;
              k_d         = '0;
              prev_open_d = 1'b0;
              have_head_d = 1'b0;
              have_tail_d = 1'b0;
              all_open_d  = 1'b0;
              have_best_d = 1'b0;
            end
          end
        end

        // -- deskew scan --
        StDsSettle: begin
          if (last) state_d = StDsSync;
        end
        StDsSync: begin
          chk_sync_o = 1'b1;
          state_d    = StDsCount;
          cnt_d      = '0;
          win_d      = '0;
        end
        StDsCount: begin
          cnt_d = cnt_q;
          if (chk_vld_i) begin
            win_d = ({1'b0, win_q} + {5'd0, chk_err_i} > 10'd511) ? 9'd511 : win_q + {4'd0, chk_err_i};
            cnt_d = cnt_inc;
            if (last) state_d = StDsNext;
          end
        end
        StDsNext: begin
          cnt_d = '0;
          if (open_k) run_lo_d = lo_eff;
          if (open_k && (k_q == 6'd63)) begin
            if (lo_eff == 6'd0) begin
              all_open_d = 1'b1;
            end else begin
              have_tail_d = 1'b1;
              tail_lo_d   = lo_eff;
            end
          end
          if (!open_k && prev_open_q) begin  // a run ended at k_q - 1
            if (run_lo_q == 6'd0) begin
              have_head_d = 1'b1;
              head_hi_d   = k_q - 6'd1;
            end else if ((run_len >= min_run) && (!have_best_q || (run_len > best_len_q))) begin
              have_best_d = 1'b1;
              best_lo_d   = run_lo_q;
              best_hi_d   = k_q - 6'd1;
              best_len_d  = run_len;
            end
          end
          prev_open_d = open_k;
          if (k_q == 6'd63) begin
            state_d = StDsPick;
          end else begin
            k_d     = k_q + 6'd1;
            state_d = StDsSettle;
          end
        end
        StDsPick: begin
          cnt_d = '0;
          if (pick_ok) begin
            k_d     = pick_k;
            state_d = StLkSettle;
            ptim_d  = '0;
          end else begin
            state_d  = StDown;
            cause_d  = CauseNoEye;
            fstate_d = state_q;
          end
        end

        // -- lock --
        StLkSettle: begin
          if (last) state_d = StLkSync;
        end
        StLkSync: begin
          chk_sync_o = 1'b1;
          state_d    = StLkWait;
          cnt_d      = '0;
        end
        StLkWait: begin
          cnt_d = cnt_q;
          if (chk_vld_i) begin
            if (chk_err_i == 5'd0) begin
              chk_clr_o = 1'b1;
              state_d   = StCkCount;
              cnt_d     = '0;
              ptim_d    = '0;
            end else begin
              state_d = StLkSync;
            end
          end
        end

        // -- check --
        StCkCount: begin
          cnt_d = cnt_q;
          if (chk_vld_i) begin
            cnt_d = cnt_inc;
            if (last) state_d = StCkDecide;
          end
        end
        StCkDecide: begin
          cnt_d = '0;
          if (chk_cnt_i <= {8'd0, check_max_i}) begin
            state_d = StUp;
          end else begin
            state_d  = StDown;
            cause_d  = CauseCheck;
            fstate_d = state_q;
          end
        end

        default: state_d = StIdle;
      endcase
    end

    cal_d = is_oc(state_d);
    up_d  = (state_d == StUp);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q     <= StIdle;
      cnt_q       <= '0;
      ptim_q      <= '0;
      time_q      <= '0;
      tri_q       <= '0;
      sar_e_q     <= '0;
      sar_o_q     <= '0;
      ones_e_q    <= '0;
      ones_o_q    <= '0;
      lo_e_q      <= '0;
      lo_o_q      <= '0;
      te_q        <= 5'd16;   // no trim
      to_q        <= 5'd16;
      k_q         <= 6'd32;   // middle of the deskew range
      cal_q       <= 1'b0;
      up_q        <= 1'b0;
      cause_q     <= CauseNone;
      rail_e_q    <= 1'b0;
      rail_o_q    <= 1'b0;
      fstate_q    <= StIdle;
      win_q       <= '0;
      prev_open_q <= 1'b0;
      run_lo_q    <= '0;
      have_head_q <= 1'b0;
      have_tail_q <= 1'b0;
      all_open_q  <= 1'b0;
      head_hi_q   <= '0;
      tail_lo_q   <= '0;
      have_best_q <= 1'b0;
      best_lo_q   <= '0;
      best_hi_q   <= '0;
      best_len_q  <= '0;
    end else begin
      state_q     <= state_d;
      cnt_q       <= cnt_d;
      ptim_q      <= ptim_d;
      time_q      <= time_d;
      tri_q       <= tri_d;
      sar_e_q     <= sar_e_d;
      sar_o_q     <= sar_o_d;
      ones_e_q    <= ones_e_d;
      ones_o_q    <= ones_o_d;
      lo_e_q      <= lo_e_d;
      lo_o_q      <= lo_o_d;
      te_q        <= te_d;
      to_q        <= to_d;
      k_q         <= k_d;
      cal_q       <= cal_d;
      up_q        <= up_d;
      cause_q     <= cause_d;
      rail_e_q    <= rail_e_d;
      rail_o_q    <= rail_o_d;
      fstate_q    <= fstate_d;
      win_q       <= win_d;
      prev_open_q <= prev_open_d;
      run_lo_q    <= run_lo_d;
      have_head_q <= have_head_d;
      have_tail_q <= have_tail_d;
      all_open_q  <= all_open_d;
      head_hi_q   <= head_hi_d;
      tail_lo_q   <= tail_lo_d;
      have_best_q <= have_best_d;
      best_lo_q   <= best_lo_d;
      best_hi_q   <= best_hi_d;
      best_len_q  <= best_len_d;
    end
  end

  assign te_o         = te_q;
  assign to_o         = to_q;
  assign k_o          = k_q;
  assign cal_o        = cal_q;
  assign up_o         = up_q;
  assign state_o      = state_q;
  assign cause_o      = cause_q;
  assign rail_even_o  = rail_e_q;
  assign rail_odd_o   = rail_o_q;
  assign fail_state_o = fstate_q;
  assign time_o       = time_q;

endmodule
