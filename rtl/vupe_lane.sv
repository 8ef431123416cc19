// vupe_lane: one lane of the link logic: PRBS7 generator, received-word register, checker, sequencer.
//
// Function: tx_word_o carries the lane's PRBS7 (seed Seed) to the transmit serialiser every clock. The
// received word rx_word_i (bit 0 the first in time; even bits from the even slicer, odd bits from the
// odd one) is registered once, then goes to the checker (vupe_prbs_chk) and to the training sequencer
// (vupe_lane_seq), which drives the lane's analog codes te/to/k, the slicer input switch cal and
// lane_up. A software resync or clear (register block) acts on the checker only while the lane is not
// training, so it cannot disturb a training.

module vupe_lane
  import vupe_link_pkg::*;
#(
  parameter logic [6:0] Seed = 7'h7F
) (
  input  logic        clk,
  input  logic        rst_n,
  // settings and commands from the register block
  input  logic [15:0] n_oc_i,
  input  logic [15:0] n_ds_i,
  input  logic [15:0] n_ck_i,
  input  logic [11:0] half_i,
  input  logic [3:0]  settle_i,
  input  logic [7:0]  open_max_i,
  input  logic [15:0] check_max_i,
  input  logic [6:0]  ui_codes_i,
  input  logic [15:0] to_oc_i,
  input  logic [15:0] to_ds_i,
  input  logic [15:0] to_lk_i,
  input  logic [15:0] to_ck_i,
  input  logic        start_i,
  input  logic        clear_i,      // clear the error counter (not while training)
  input  logic        resync_i,     // seed the checker now (not while training)
  input  logic        ovr_we_i,
  input  logic [4:0]  ovr_te_i,
  input  logic [4:0]  ovr_to_i,
  input  logic [5:0]  ovr_k_i,
  // the lane's analog side
  output logic [15:0] tx_word_o,
  input  logic [15:0] rx_word_i,
  output logic [5:0]  k_o,
  output logic [4:0]  te_o,
  output logic [4:0]  to_o,
  output logic        cal_o,
  output logic        up_o,
  // status
  output logic [3:0]  state_o,
  output logic [2:0]  cause_o,
  output logic        rail_even_o,
  output logic        rail_odd_o,
  output logic [3:0]  fail_state_o,
  output logic [15:0] time_o,
  output logic [23:0] err_cnt_o
);

  logic [15:0] rx_q;
  logic [4:0]  chk_err;
  logic        chk_vld, seq_sync, seq_clr, idle;
  logic [3:0]  state;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rx_q <= '0;
    else        rx_q <= rx_word_i;
  end

  assign idle = (state == StIdle) || (state == StUp) || (state == StDown);

  vupe_prbs_gen #(.Seed(Seed)) u_gen (
    .clk    (clk),
    .rst_n  (rst_n),
    .word_o (tx_word_o)
  );

  vupe_prbs_chk #(.CntBits(24)) u_chk (
    .clk    (clk),
    .rst_n  (rst_n),
    .word_i (rx_q),
    .sync_i (seq_sync || (resync_i && idle)),
    .clr_i  (seq_clr || (clear_i && idle)),
    .err_o  (chk_err),
    .chk_o  (chk_vld),
    .cnt_o  (err_cnt_o)
  );

  vupe_lane_seq u_seq (
    .clk          (clk),
    .rst_n        (rst_n),
    .n_oc_i       (n_oc_i),
    .n_ds_i       (n_ds_i),
    .n_ck_i       (n_ck_i),
    .half_i       (half_i),
    .settle_i     (settle_i),
    .open_max_i   (open_max_i),
    .check_max_i  (check_max_i),
    .ui_codes_i   (ui_codes_i),
    .to_oc_i      (to_oc_i),
    .to_ds_i      (to_ds_i),
    .to_lk_i      (to_lk_i),
    .to_ck_i      (to_ck_i),
    .start_i      (start_i),
    .ovr_we_i     (ovr_we_i),
    .ovr_te_i     (ovr_te_i),
    .ovr_to_i     (ovr_to_i),
    .ovr_k_i      (ovr_k_i),
    .rx_i         (rx_q),
    .chk_err_i    (chk_err),
    .chk_vld_i    (chk_vld),
    .chk_cnt_i    (err_cnt_o),
    .chk_sync_o   (seq_sync),
    .chk_clr_o    (seq_clr),
    .te_o         (te_o),
    .to_o         (to_o),
    .k_o          (k_o),
    .cal_o        (cal_o),
    .up_o         (up_o),
    .state_o      (state),
    .cause_o      (cause_o),
    .rail_even_o  (rail_even_o),
    .rail_odd_o   (rail_odd_o),
    .fail_state_o (fail_state_o),
    .time_o       (time_o)
  );

  assign state_o = state;

endmodule
