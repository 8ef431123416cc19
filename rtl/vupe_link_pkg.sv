// Vupe link logic: shared constants (lane count, word width, sequencer states, causes, register map).
//
// The sequencer's states and the down causes are read back through each lane's STATUS register; the
// register map itself is written out in vupe_link.sv's header.

package vupe_link_pkg;

  // ---- Sizes ----
  localparam int unsigned NumLanes = 16;  // lanes on one word clock

  // ---- Sequencer states (STATUS.state) ----
  localparam logic [3:0] StIdle     = 4'd0;   // not trained since reset
  localparam logic [3:0] StOcSettle = 4'd1;   // offset calibration: trial codes set, waiting
  localparam logic [3:0] StOcCount  = 4'd2;   // offset calibration: counting ones
  localparam logic [3:0] StOcDecide = 4'd3;   // offset calibration: keep or clear the trial bit
  localparam logic [3:0] StDsSettle = 4'd4;   // deskew scan: code set, waiting
  localparam logic [3:0] StDsSync   = 4'd5;   // deskew scan: checker seeds itself
  localparam logic [3:0] StDsCount  = 4'd6;   // deskew scan: counting errors
  localparam logic [3:0] StDsNext   = 4'd7;   // deskew scan: open or closed, next code
  localparam logic [3:0] StDsPick   = 4'd8;   // deskew scan: centre chosen
  localparam logic [3:0] StLkSettle = 4'd9;   // lock: centre code set, waiting
  localparam logic [3:0] StLkSync   = 4'd10;  // lock: checker seeds itself
  localparam logic [3:0] StLkWait   = 4'd11;  // lock: waiting for one clean word
  localparam logic [3:0] StCkCount  = 4'd12;  // check: counting errors over the check's words
  localparam logic [3:0] StCkDecide = 4'd13;  // check: error count against the limit
  localparam logic [3:0] StUp       = 4'd14;  // lane up
  localparam logic [3:0] StDown     = 4'd15;  // lane down, with its cause

  // ---- Down causes (STATUS.cause) ----
  localparam logic [2:0] CauseNone    = 3'd0;  // not down
  localparam logic [2:0] CauseRail    = 3'd1;  // a trim ended at a rail with its majority still one-sided
  localparam logic [2:0] CauseNoEye   = 3'd2;  // no open deskew code (no eye found)
  localparam logic [2:0] CauseCheck   = 3'd3;  // the PRBS check counted more errors than allowed
  localparam logic [2:0] CauseTimeout = 3'd4;  // a state outlived its phase's time-out

  // ---- Register map: byte addresses on the 12-bit APB address ----
  localparam logic [11:0] AddrId       = 12'h000;
  localparam logic [11:0] AddrCtrl     = 12'h004;
  localparam logic [11:0] AddrPw       = 12'h008;
  localparam logic [11:0] AddrCounts   = 12'h00C;
  localparam logic [11:0] AddrLimits   = 12'h010;
  localparam logic [11:0] AddrUiCodes  = 12'h014;
  localparam logic [11:0] AddrToOc     = 12'h018;
  localparam logic [11:0] AddrToDs     = 12'h01C;
  localparam logic [11:0] AddrToLk     = 12'h020;
  localparam logic [11:0] AddrToCk     = 12'h024;
  localparam logic [11:0] AddrSummary  = 12'h028;
  localparam logic [11:0] AddrFcPw     = 12'h02C;
  localparam logic [3:0]  LaneRegion   = 4'h1;     // paddr[11:8]: per-lane registers
  localparam logic [1:0]  LaneCodes    = 2'd0;     // paddr[3:2] inside a lane's 16 bytes
  localparam logic [1:0]  LaneStatus   = 2'd1;
  localparam logic [1:0]  LaneErrCnt   = 2'd2;
  localparam logic [1:0]  LaneTime     = 2'd3;

  localparam logic [31:0] IdValue = 32'h5675_0001;  // "Vu", version 1

  // ---- Reset values and field limits ----
  localparam logic [3:0]  PwReset      = 4'd8;     // pulse-width code until software writes PW
  localparam logic [3:0]  FcPwReset    = 4'd8;     // the forwarded clock's pulse-width code until software
                                                   // writes FC_PW (vupe/blocks.py's FC_PW, the code its
                                                   // block runs measure the clock at)
  localparam logic [3:0]  OcLog2Reset  = 4'd5;     // 32 words a vote (256 decisions a slicer)
  localparam logic [3:0]  DsLog2Reset  = 4'd6;     // 64 words a deskew code (1024 bits)
  localparam logic [3:0]  CkLog2Reset  = 4'd12;    // 4096 words of check (65536 bits)
  localparam logic [3:0]  SettleReset  = 4'd8;     // words after a code change before counting
  localparam logic [3:0]  OcLog2Max    = 4'd8;     // writes above these are held at them (the check's
                                                   // 4-bit field allows 15 at most)
  localparam logic [3:0]  DsLog2Max    = 4'd10;
  localparam logic [6:0]  UiCodesReset = 7'd45;    // deskew codes a UI (deskew bench, tt: 63 steps = 1.41 UI)
  localparam logic [15:0] ToOcReset    = 16'd1024; // words; nominal 287
  localparam logic [15:0] ToDsReset    = 16'd8192; // words; nominal 4801
  localparam logic [15:0] ToLkReset    = 16'd64;   // words; nominal 11
  localparam logic [15:0] ToCkReset    = 16'd8192; // words; nominal 4097

  // ---- PRBS7, x^7 + x^6 + 1 (the convention of vupe/prbs.py) ----
  // State s[6:0], s[0] = stage 1 = the newest bit, s[6] = stage 7. Each bit:
  //   b = s[6] ^ s[5];  s = {s[5:0], b};  b is the output.
  // One word is 16 such steps, bit 0 the first in time.
  function automatic logic [22:0] prbs7_word(input logic [6:0] s_in);
    // returns {state after 16 bits, 16-bit word}
    logic [6:0]  s;
    logic [15:0] w;
    s = s_in;
    for (int i = 0; i < 16; i++) begin
      w[i] = s[6] ^ s[5];
      s    = {s[5:0], w[i]};
    end
    return {s, w};
  endfunction

endpackage
