// vupe_link: training logic of the Vupe slice for 16 lanes on one 125 MHz word clock.
//
// Function
//   Per lane: a PRBS7 generator (x^7 + x^6 + 1, vupe/prbs.py's convention, bit 0 of a word the first in
//   time) drives tx_word; a self-synchronising PRBS7 checker with a saturating error counter reads
//   rx_word; a training sequencer (vupe_lane_seq, whose header gives the algorithms) calibrates both
//   slicers' offsets through cal and the trims te/to, centres the deskew code k in the eye, checks the
//   link with PRBS7 over a fixed word count, and raises lane_up, or leaves the lane down with its cause.
//   Even bits of rx_word (0, 2, .. 14) come from the even slicer (trim te), odd bits from the odd one
//   (trim to). Trim codes: 0..31, 16 = no trim, a larger code raises the threshold (in must be higher
//   for q = 1). Deskew codes 0..63, a larger code a later sampling instant. The analog codes (te, to, k,
//   cal) move only in the sequencer's own states; outside training they are static, and only a CODES
//   override write (taken while the lane is idle, up or down) changes them. pw is one register for all
//   data lanes, set by software (chosen from the statistical eye); it is not changed by training. The
//   forwarded clock's transmitter has its own code, fc_pw (register FC_PW): the clock's pad waveform,
//   and so cke's duty at the slicers, moves with its transmitter's code (at slow 41.9 % at code 6
//   against 51.0 % at code 8 in the model's block runs of 2026-12-20), so the clock keeps one code
//   while software moves the data lanes' pw; the model's block runs measure the clock at that code.
//   All lanes train in parallel; training starts on a CTRL write (start bit), not by itself.
//   Reset: rst_n asserts asynchronously and is released synchronously (vupe_rst_sync). After reset:
//   tx_word 0 (the PRBS starts on the first clock edge), te = to = 16, k = 32, cal = 0, lane_up = 0,
//   pw = 8, fc_pw = 8, the lanes idle.
//
// Register port: APB3, 12-bit byte address, 32-bit data, no wait states (pready = 1); pslverr = 1 on an
// address outside the map (reads 0). RW = read/write, RO = read-only (writes ignored), W1P = write 1
// for a pulse (reads 0).
//   0x000 ID        RO  0x56750001
//   0x004 CTRL      W1P [0] start training, [1] clear error counters, [2] resync checkers
//                       (seed from the received word), on the lanes whose bit is set in [31:16].
//                       Clear and resync act only on lanes that are idle, up or down.
//   0x008 PW        RW  [3:0] pulse-width code for all data lanes (reset 8)
//   0x00C COUNTS    RW  [3:0] log2 words a calibration vote (reset 5, at most 8)
//                       [7:4] log2 words a deskew code (reset 6, at most 10)
//                       [11:8] log2 words of the check (reset 12, at most 15)
//                       [15:12] settle words after a code change (reset 8)
//   0x010 LIMITS    RW  [7:0] most errors of an open deskew code (reset 0)
//                       [23:8] most errors of a passed check (reset 0)
//   0x014 UI_CODES  RW  [6:0] deskew codes in one UI, for an eye that wraps past the ends of the range
//                       (reset 45: the deskew bench at tt, 63 steps = 1.41 UI, so 63 / 1.41 = 44.7)
//   0x018 TO_OC     RW  [15:0] time-out of offset calibration, words (reset 1024)
//   0x01C TO_DS     RW  [15:0] time-out of the deskew scan, words (reset 8192)
//   0x020 TO_LK     RW  [15:0] time-out of lock, words (reset 64)
//   0x024 TO_CK     RW  [15:0] time-out of the check, words (reset 8192)
//   0x028 SUMMARY   RO  [15:0] lane_up of lanes 15..0, [31:16] done (up or down) of lanes 15..0
//   0x02C FC_PW     RW  [3:0] pulse-width code of the forwarded clock's transmitter (reset 8)
//   0x100 + 16 L: lane L = 0..15
//     +0x0 CODES    RW  [4:0] te, [12:8] to, [21:16] k (read: the codes on the pins; write: override)
//     +0x4 STATUS   RO  [3:0] state, [4] done, [5] up, [8:6] cause (0 none, 1 trim at a rail,
//                       2 no open deskew code, 3 check failed, 4 time-out), [9] even trim at a rail,
//                       [10] odd trim at a rail, [15:12] the state the lane went down from
//     +0x8 ERRCNT   RO  [23:0] checker errors, saturating; cleared when the check starts, and by CTRL
//     +0xC TIME     RO  [15:0] words from start to up or down (saturating)
//
// State machine (per lane; vupe_link_pkg's values, read in STATUS.state):
//   0 Idle -start-> calibration 1 OcSettle, 2 OcCount, 3 OcDecide (7 trials)
//   -> scan 4 DsSettle, 5 DsSync, 6 DsCount, 7 DsNext (64 codes), 8 DsPick
//   -> lock 9 LkSettle, 10 LkSync, 11 LkWait -> check 12 CkCount, 13 CkDecide -> 14 Up or 15 Down.
//   A phase timer in every training state takes the lane down on its phase's time-out; start restarts.
//
// Training time at the reset settings, words of 8 ns (125 MHz), S = 8 settle words:
//   calibration: 7 trials x (S + N + 1) = 7 x (8 + 32 + 1)            =  287
//                (N = 32 words: 256 decisions a slicer a vote)
//   scan:        64 codes x (S + 1 sync + 1 seed word + M + 1) + 1 = 64 x (8 + 1 + 1 + 64 + 1) + 1 = 4801
//                (M = 64 words: 1024 bits a code; zero errors = open, an edge near a BER of 1e-3)
//   lock:        S + 1 + 2 (seed word, one clean word)                =   11
//   check:       Q + 1 = 4096 + 1                                     = 4097
//                (Q = 4096 words: 65536 bits)
//   total 9196 words = 73.57 us from the start pulse to lane_up, all 16 lanes in parallel (a lane
//   whose lock needs another seed adds 2 words a try). Before the start pulse: the reset release
//   (2 clocks of synchroniser) and software's writes (PW, then CTRL; an APB write takes 2 clocks and
//   the pulse 1 more), a few words: against the specification's 100 us (12,500 words) from reset to
//   a checked link, about 3,300 words (26 us) stay in hand. The time-outs (1024, 8192, 64, 8192
//   words) guard against a stuck lane or mis-set counts; they are not part of this budget.

module vupe_link
  import vupe_link_pkg::*;
(
  input  logic                          clk,       // 125 MHz word clock
  input  logic                          rst_n,     // active low, asynchronous assert
  // APB3 register port
  input  logic                          psel,
  input  logic                          penable,
  input  logic                          pwrite,
  input  logic [11:0]                   paddr,
  input  logic [31:0]                   pwdata,
  output logic [31:0]                   prdata,
  output logic                          pready,
  output logic                          pslverr,
  // lanes (index = lane)
  output logic [NumLanes-1:0][15:0]     tx_word,   // to the transmit serialiser, bit 0 first
  input  logic [NumLanes-1:0][15:0]     rx_word,   // from the receive deserialiser, bit 0 first
  output logic [NumLanes-1:0][5:0]      k,         // deskew code
  output logic [NumLanes-1:0][4:0]      te,        // even slicer trim
  output logic [NumLanes-1:0][4:0]      to,        // odd slicer trim
  output logic [NumLanes-1:0]           cal,       // slicer input switch to ref
  output logic [NumLanes-1:0]           lane_up,
  output logic [3:0]                    pw,        // pulse-width code, all data lanes
  output logic [3:0]                    fc_pw      // pulse-width code, the forwarded clock's transmitter
);

  logic rst_sync_n;

  logic [15:0] n_oc, n_ds, n_ck;
  logic [11:0] half;
  logic [3:0]  settle;
  logic [7:0]  open_max;
  logic [15:0] check_max;
  logic [6:0]  ui_codes;
  logic [15:0] to_oc, to_ds, to_lk, to_ck;
  logic [NumLanes-1:0] start, clear, resync, ovr_we;
  logic [4:0]  ovr_te, ovr_to;
  logic [5:0]  ovr_k;

  logic [NumLanes-1:0][3:0]  state, fail_state;
  logic [NumLanes-1:0][2:0]  cause;
  logic [NumLanes-1:0]       rail_even, rail_odd;
  logic [NumLanes-1:0][15:0] time_w;
  logic [NumLanes-1:0][23:0] err_cnt;

  vupe_rst_sync u_rst (
    .clk    (clk),
    .rst_ni (rst_n),
    .rst_no (rst_sync_n)
  );

  vupe_link_regs u_regs (
    .clk          (clk),
    .rst_n        (rst_sync_n),
    .psel         (psel),
    .penable      (penable),
    .pwrite       (pwrite),
    .paddr        (paddr),
    .pwdata       (pwdata),
    .prdata       (prdata),
    .pready       (pready),
    .pslverr      (pslverr),
    .pw_o         (pw),
    .fc_pw_o      (fc_pw),
    .n_oc_o       (n_oc),
    .n_ds_o       (n_ds),
    .n_ck_o       (n_ck),
    .half_o       (half),
    .settle_o     (settle),
    .open_max_o   (open_max),
    .check_max_o  (check_max),
    .ui_codes_o   (ui_codes),
    .to_oc_o      (to_oc),
    .to_ds_o      (to_ds),
    .to_lk_o      (to_lk),
    .to_ck_o      (to_ck),
    .start_o      (start),
    .clear_o      (clear),
    .resync_o     (resync),
    .ovr_we_o     (ovr_we),
    .ovr_te_o     (ovr_te),
    .ovr_to_o     (ovr_to),
    .ovr_k_o      (ovr_k),
    .te_i         (te),
    .to_i         (to),
    .k_i          (k),
    .up_i         (lane_up),
    .state_i      (state),
    .cause_i      (cause),
    .rail_even_i  (rail_even),
    .rail_odd_i   (rail_odd),
    .fail_state_i (fail_state),
    .time_i       (time_w),
    .err_cnt_i    (err_cnt)
  );

  for (genvar l = 0; l < NumLanes; l++) begin : g_lane
    // Each lane's PRBS starts at another phase of the same sequence: seed 0x7F xor lane (nonzero).
    vupe_lane #(.Seed(7'h7F ^ 7'(l))) u_lane (
      .clk          (clk),
      .rst_n        (rst_sync_n),
      .n_oc_i       (n_oc),
      .n_ds_i       (n_ds),
      .n_ck_i       (n_ck),
      .half_i       (half),
      .settle_i     (settle),
      .open_max_i   (open_max),
      .check_max_i  (check_max),
      .ui_codes_i   (ui_codes),
      .to_oc_i      (to_oc),
      .to_ds_i      (to_ds),
      .to_lk_i      (to_lk),
      .to_ck_i      (to_ck),
      .start_i      (start[l]),
      .clear_i      (clear[l]),
      .resync_i     (resync[l]),
      .ovr_we_i     (ovr_we[l]),
      .ovr_te_i     (ovr_te),
      .ovr_to_i     (ovr_to),
      .ovr_k_i      (ovr_k),
      .tx_word_o    (tx_word[l]),
      .rx_word_i    (rx_word[l]),
      .k_o          (k[l]),
      .te_o         (te[l]),
      .to_o         (to[l]),
      .cal_o        (cal[l]),
      .up_o         (lane_up[l]),
      .state_o      (state[l]),
      .cause_o      (cause[l]),
      .rail_even_o  (rail_even[l]),
      .rail_odd_o   (rail_odd[l]),
      .fail_state_o (fail_state[l]),
      .time_o       (time_w[l]),
      .err_cnt_o    (err_cnt[l])
    );
  end

endmodule
