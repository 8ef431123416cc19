// vupe_link_regs: the link's register block on an APB3 port (the map is in vupe_link.sv's header).
//
// Function: APB3 slave, zero wait states (pready = 1). A write takes effect in the access phase
// (psel & penable & pwrite); prdata is valid in the access phase of a read. An address outside the map
// answers pslverr = 1 and reads 0; a write to a read-only register is ignored. CTRL's bits are pulses:
// they reach the lanes one clock after the write and read back as 0. Fields written above their
// limits (COUNTS) are held at the limit. A write of a lane's CODES register is an override: the lane
// takes it only while it is idle, up or down (never during training).

module vupe_link_regs
  import vupe_link_pkg::*;
(
  input  logic                          clk,
  input  logic                          rst_n,
  // APB3
  input  logic                          psel,
  input  logic                          penable,
  input  logic                          pwrite,
  input  logic [11:0]                   paddr,
  input  logic [31:0]                   pwdata,
  output logic [31:0]                   prdata,
  output logic                          pready,
  output logic                          pslverr,
  // settings
  output logic [3:0]                    pw_o,
  output logic [3:0]                    fc_pw_o,     // the forwarded clock's transmitter
  output logic [15:0]                   n_oc_o,      // words a calibration vote, 2^COUNTS[3:0]
  output logic [15:0]                   n_ds_o,      // words a deskew code, 2^COUNTS[7:4]
  output logic [15:0]                   n_ck_o,      // words of the check, 2^COUNTS[11:8]
  output logic [11:0]                   half_o,      // half of a vote's decisions, 4 * n_oc_o
  output logic [3:0]                    settle_o,
  output logic [7:0]                    open_max_o,
  output logic [15:0]                   check_max_o,
  output logic [6:0]                    ui_codes_o,
  output logic [15:0]                   to_oc_o,
  output logic [15:0]                   to_ds_o,
  output logic [15:0]                   to_lk_o,
  output logic [15:0]                   to_ck_o,
  // per-lane commands (one-clock pulses)
  output logic [NumLanes-1:0]           start_o,
  output logic [NumLanes-1:0]           clear_o,
  output logic [NumLanes-1:0]           resync_o,
  output logic [NumLanes-1:0]           ovr_we_o,
  output logic [4:0]                    ovr_te_o,   // override values, shared by the lanes
  output logic [4:0]                    ovr_to_o,
  output logic [5:0]                    ovr_k_o,
  // per-lane status
  input  logic [NumLanes-1:0][4:0]      te_i,
  input  logic [NumLanes-1:0][4:0]      to_i,
  input  logic [NumLanes-1:0][5:0]      k_i,
  input  logic [NumLanes-1:0]           up_i,
  input  logic [NumLanes-1:0][3:0]      state_i,
  input  logic [NumLanes-1:0][2:0]      cause_i,
  input  logic [NumLanes-1:0]           rail_even_i,
  input  logic [NumLanes-1:0]           rail_odd_i,
  input  logic [NumLanes-1:0][3:0]      fail_state_i,
  input  logic [NumLanes-1:0][15:0]     time_i,
  input  logic [NumLanes-1:0][23:0]     err_cnt_i
);

  logic        wr, rd_ok;
  logic        lane_hit;
  logic [3:0]  lane;
  logic [1:0]  lreg;
  logic [NumLanes-1:0] done;
  logic [3:0]  oc_log2_q, ds_log2_q, ck_log2_q;

  assign n_oc_o = 16'd1 << oc_log2_q;
  assign n_ds_o = 16'd1 << ds_log2_q;
  assign n_ck_o = 16'd1 << ck_log2_q;
  assign half_o = 12'd4 << oc_log2_q;

  assign pready   = 1'b1;
  assign wr       = psel && penable && pwrite;
  assign lane_hit = (paddr[11:8] == LaneRegion) && (paddr[1:0] == 2'b00);
  assign lane     = paddr[7:4];
  assign lreg     = paddr[3:2];

  always_comb begin
    for (int l = 0; l < NumLanes; l++) done[l] = (state_i[l] == StUp) || (state_i[l] == StDown);
  end

  // ---- Writes ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pw_o        <= PwReset;
      fc_pw_o     <= FcPwReset;
      oc_log2_q   <= OcLog2Reset;
      ds_log2_q   <= DsLog2Reset;
      ck_log2_q   <= CkLog2Reset;
      settle_o    <= SettleReset;
      open_max_o  <= '0;
      check_max_o <= '0;
      ui_codes_o  <= UiCodesReset;
      to_oc_o     <= ToOcReset;
      to_ds_o     <= ToDsReset;
      to_lk_o     <= ToLkReset;
      to_ck_o     <= ToCkReset;
      start_o     <= '0;
      clear_o     <= '0;
      resync_o    <= '0;
      ovr_we_o    <= '0;
      ovr_te_o    <= 5'd16;
      ovr_to_o    <= 5'd16;
      ovr_k_o     <= 6'd32;
    end else begin
      start_o  <= '0;
      clear_o  <= '0;
      resync_o <= '0;
      ovr_we_o <= '0;
      if (wr) begin
        unique case (paddr)
          AddrCtrl: begin
            // [0] start, [1] clear error counters, [2] resync checkers, [31:16] lanes it acts on
            if (pwdata[0]) start_o  <= pwdata[31:16];
            if (pwdata[1]) clear_o  <= pwdata[31:16];
            if (pwdata[2]) resync_o <= pwdata[31:16];
          end
          AddrPw:      pw_o <= pwdata[3:0];
          AddrFcPw:    fc_pw_o <= pwdata[3:0];
          AddrCounts: begin
            oc_log2_q <= (pwdata[3:0]  > OcLog2Max) ? OcLog2Max : pwdata[3:0];
            ds_log2_q <= (pwdata[7:4]  > DsLog2Max) ? DsLog2Max : pwdata[7:4];
            ck_log2_q <= pwdata[11:8];                  // 0..15: all allowed (CkLog2Max = 15)
            settle_o  <= pwdata[15:12];
          end
          AddrLimits: begin
            open_max_o  <= pwdata[7:0];
            check_max_o <= pwdata[23:8];
          end
          AddrUiCodes: ui_codes_o <= pwdata[6:0];
          AddrToOc:    to_oc_o <= pwdata[15:0];
          AddrToDs:    to_ds_o <= pwdata[15:0];
          AddrToLk:    to_lk_o <= pwdata[15:0];
          AddrToCk:    to_ck_o <= pwdata[15:0];
          default: begin
            if (lane_hit && (lreg == LaneCodes)) begin
              ovr_we_o[lane] <= 1'b1;
              ovr_te_o       <= pwdata[4:0];
              ovr_to_o       <= pwdata[12:8];
              ovr_k_o        <= pwdata[21:16];
            end
          end
        endcase
      end
    end
  end

  // ---- Reads ----
  always_comb begin
    prdata = '0;
    rd_ok  = 1'b1;
    unique case (paddr)
      AddrId:      prdata = IdValue;
      AddrCtrl:    prdata = '0;
      AddrPw:      prdata = {28'd0, pw_o};
      AddrCounts:  prdata = {16'd0, settle_o, ck_log2_q, ds_log2_q, oc_log2_q};
      AddrLimits:  prdata = {8'd0, check_max_o, open_max_o};
      AddrUiCodes: prdata = {25'd0, ui_codes_o};
      AddrToOc:    prdata = {16'd0, to_oc_o};
      AddrToDs:    prdata = {16'd0, to_ds_o};
      AddrToLk:    prdata = {16'd0, to_lk_o};
      AddrToCk:    prdata = {16'd0, to_ck_o};
      AddrSummary: prdata = {done, up_i};
      AddrFcPw:    prdata = {28'd0, fc_pw_o};
      default: begin
        if (lane_hit) begin
          unique case (lreg)
            LaneCodes:  prdata = {10'd0, k_i[lane], 3'd0, to_i[lane], 3'd0, te_i[lane]};
            LaneStatus: prdata = {16'd0, fail_state_i[lane], 1'b0, rail_odd_i[lane], rail_even_i[lane],
                                  cause_i[lane], up_i[lane], done[lane], state_i[lane]};
            LaneErrCnt: prdata = {8'd0, err_cnt_i[lane]};
            LaneTime:   prdata = {16'd0, time_i[lane]};
            default:    prdata = '0;
          endcase
        end else begin
          rd_ok = 1'b0;
        end
      end
    endcase
  end

  assign pslverr = psel && penable && !rd_ok;

endmodule
