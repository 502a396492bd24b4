`timescale 1ns / 1ps
// PUKAR controller: the sequence (the PUKAR architecture, Controller; the specification, use case 2;
// the design review, D4 and D9). One state machine on clk_ref (one reference period a step).
//
//   OFF    EN low: PD and RST high, everything off.
//   PWR    PD low (bias on), PRESET high (vcbuf holds VCTRL at VC_MID), RST high, band 16;
//          BIAS_WAIT periods for the bias and vcbuf to settle.
//   ALIVE  RST low; a count over ALIVE_GATE periods. Under DEAD_MIN counts the ring is dead:
//   RETRY  PD and RST high for PD_HOLD periods, then PWR again; after TRIES attempts
//   DEAD   PD and RST high, STATUS.DEAD; waits for EN to fall.
//   PRE    (commanded relock only) PRESET high, pump off, PRESET_LEN periods for vcbuf.
//   SRCH0  MAN: load the manual band, go to ALIGN; else start the band search:
//   SEARCH PRESET high, pump off, ctrl_bsearch; found: ALIGN; on failure
//   BFAIL  PRESET high, pump off, STATUS.BANDFAIL; a commanded relock retries.
//   ALIGN  two periods in the final band, PRESET still high and the pump off, with ALIGN high:
//          phalign stops the ring at its first end of count and restarts it at the next
//          reference edge, so acquisition starts near zero phase error. Then ACQ: ALIGN and PRESET fall
//          and CPEN rises on one clk_ref edge. Only this entry into ACQ (from a search or the
//          manual band) is aligned: a loss of lock re-acquires without it (the ring is near
//          lock), and a drift band step never stops the ring (phase continuity).
//   ACQ    PRESET low, pump on in its acquisition gear (GEAR); LK high for the lock count (32) -> CAL or LOCK; no lock within
//          ACQ_MAX periods: STATUS.ACQTO and a new band search.
//   CAL    realignment off, pump on: ctrl_ofscal's search (once after each band search, if CALEN).
//   LOCK   RLG_EN on (if RLGEN). Loss of lock (a slip, or LK low for the loss count, 16) -> ACQ.
//          Offset tracking (if OTEN, with RLGEN): ctrl_ofscal withholds one window every K
//          periods (RLG_EN low for that one period, nothing else changes) and steps the trim on
//          the withheld periods' EARLY; it pauses in every other state and resumes in LOCK.
//          Drift (if TRKEN): VC_HI or VC_LO for DRIFT_N periods -> a band step:
//   STEP_OFF  RLG_EN low for one period (a window in progress finishes); LK blanking starts.
//   STEP_WAIT band +-1 (VC_HI: one band faster, code - 1) with the loop closed: the pump stays on,
//          in its acquisition gear (GEAR), and VCTRL is not preset, so the ring's frequency moves
//          by the band step alone (at most 5 %) and the pump takes it from the window's edge. A
//          preset to VC_MID would leave open-loop, for PRESET_LEN periods, the difference between
//          the window's half and the band step, which is up to 5 % of the other sign at the fast
//          corner (docs/notes/loop-drift-step-preset.md). LK high for the lock count -> LOCK (RLG_EN
//          on again); no relock within ACQ_MAX periods (LK chattering, never low for the loss count)
//          is loss of lock.
//   Through STEP_*, a slip is loss of lock at once; LK low is loss of lock only once the blanking
//   (LOCKCFG.BLANK x 16 periods, at most 240 periods = 4.8 us) has run out (the design review, D4).
// At a bank end a drift step is not taken: STATUS.DRIFTEND, and the loop stays locked.
// A commanded relock (N, MAN or the manual band written) goes through PRE to a new search,
// with no loss-of-lock flag.
module ctrl_seq #(
    parameter int BIAS_WAIT  = 50,    // periods from PD low to RST release (1 us)
    parameter int PD_HOLD    = 8,     // periods of PD high between start-up attempts
    parameter int TRIES      = 3,     // start-up attempts before DEAD
    parameter int ALIVE_GATE = 8,     // periods of the alive count
    parameter int DEAD_MIN   = 4,     // fewer counts: dead (a live ring gives >= 24)
    parameter int PRESET_LEN = 12,    // periods of PRESET for vcbuf to settle (240 ns >= 200 ns)
    parameter int ALIGN_LEN  = 2,     // periods of ALIGN: phalign stops the ring at the first end of
                                      // count after ALIGN rises (a count is about one period) and restarts
                                      // it at the next reference edge, before the release
    parameter int ACQ_MAX    = 1000,  // periods of acquisition before a new search (20 us)
    parameter int DRIFT_N    = 8,     // periods of VC_HI or VC_LO before a band step
    parameter int CAL_WAIT   = 32,    // ofscal: settling periods a trial
    parameter int CAL_VOTES  = 16     // ofscal: EARLY samples a trial
) (
    input  logic       clk,
    input  logic       rst_n,
    // from the registers
    input  logic       en,
    input  logic       rlgen,
    input  logic       trken,
    input  logic       oe,
    input  logic       man,
    input  logic [1:0] nsel,
    input  logic [4:0] mband,
    input  logic [1:0] lkn,
    input  logic [1:0] losn,
    input  logic [3:0] blank,
    input  logic       calen,
    input  logic       oten,
    input  logic [2:0] ksel,
    input  logic [1:0] vsel,
    input  logic       relock,
    input  logic       trim_wr,
    input  logic [6:0] trim_wdata,
    // from the core, sampled on clk_ref
    input  logic       lk,
    input  logic       slip,
    input  logic       vc_hi,
    input  logic       vc_lo,
    input  logic       early,
    input  logic [7:0] cnt,
    // to the core
    output logic       pd,
    output logic       rst,
    output logic       preset,
    output logic       cpen,
    output logic       align,
    output logic       gear,
    output logic       rlg_en,
    output logic       rlg,      // realignment on (RLG_EN but for the tracking's withheld windows)
    output logic       gate,
    output logic       oen,
    output logic [4:0] band,
    output logic [6:0] trim,
    // status
    output logic       locked,
    output logic       bandfail,
    output logic       dead,
    output logic       lol_set,
    output logic       driftend_set,
    output logic       acqto_set,
    output logic       restart,
    output logic [7:0] steps
);
  typedef enum logic [3:0] {
    S_OFF,
    S_PWR,
    S_ALIVE,
    S_RETRY,
    S_DEAD,
    S_PRE,
    S_SRCH0,
    S_SEARCH,
    S_BFAIL,
    S_ACQ,
    S_CAL,
    S_LOCK,
    S_STEP_OFF,
    S_STEP_WAIT,
    S_ALIGN
  } st_t;
  st_t st;

  logic [11:0] tmr;  // state timer
  logic [7:0] bl_tmr;  // LK blanking left, periods
  logic [1:0] tries;
  logic [4:0] band_q;
  logic [3:0] hi_run, lo_run;  // drift persistence
  logic up;  // the step under way goes one band faster
  logic cal_done, oen_q;

  // engines
  logic fc_start, fc_done, fc_abort;
  logic [7:0] fc_count;
  logic [5:0] fc_len;
  logic bs_start, bs_done, bs_fail, bs_meas, bs_abort;
  logic [4:0] bs_trial, bs_band;
  logic [7:0] target;
  logic ld_clr, ld_good, ld_lost;
  logic [6:0] lock_n;
  logic [5:0] loss_n;
  logic cal_start, cal_done_p, cal_abort, cal_skip, track;
  logic drift_hi, drift_lo, lol_now, in_lock;

  assign target   = 8'd112 + {2'b00, nsel, 4'b0000};  // 16 N, N = 7 + NSEL
  assign lock_n   = 7'd8 << lkn;
  assign loss_n   = 6'd4 << losn;
  assign fc_len   = (st == S_SEARCH) ? 6'd32 : 6'(ALIVE_GATE);
  assign fc_abort = (st != S_ALIVE) && (st != S_SEARCH);
  assign bs_abort = (st != S_SEARCH);
  assign cal_abort = (st != S_CAL);
  assign track    = oten && rlgen && (st == S_LOCK);  // tracking runs with realignment on
  assign drift_hi = trken && (hi_run == 4'(DRIFT_N));
  assign drift_lo = trken && (lo_run == 4'(DRIFT_N));
  assign in_lock  = (st == S_CAL) || (st == S_LOCK) || (st == S_STEP_OFF) || (st == S_STEP_WAIT);
  // loss of lock: a slip always; LK low outside a band step's blanking
  assign lol_now  = slip || (ld_lost && !(((st == S_STEP_OFF) || (st == S_STEP_WAIT)) && (bl_tmr != 8'd0)));

  ctrl_fcount u_fcount (
      .clk  (clk),
      .rst_n(rst_n),
      .abort(fc_abort),
      .start(fc_start | bs_meas),
      .len  (fc_len),
      .cnt  (cnt),
      .gate (gate),
      .done (fc_done),
      .count(fc_count)
  );

  ctrl_bsearch u_bsearch (
      .clk       (clk),
      .rst_n     (rst_n),
      .abort     (bs_abort),
      .start     (bs_start),
      .target    (target),
      .meas_done (fc_done),
      .meas_count(fc_count),
      .meas_start(bs_meas),
      .trial     (bs_trial),
      .done      (bs_done),
      .band      (bs_band),
      .fail      (bs_fail)
  );

  ctrl_lockdet u_lockdet (
      .clk   (clk),
      .rst_n (rst_n),
      .clr   (ld_clr),
      .lk    (lk),
      .lock_n(lock_n),
      .loss_n(loss_n),
      .good  (ld_good),
      .lost  (ld_lost)
  );

  ctrl_ofscal #(
      .WAIT (CAL_WAIT),
      .VOTES(CAL_VOTES)
  ) u_ofscal (
      .clk  (clk),
      .rst_n(rst_n),
      .abort(cal_abort),
      .start(cal_start),
      .early(early),
      .track(track),
      .ksel (ksel),
      .vsel (vsel),
      .wr   (trim_wr),
      .wdata(trim_wdata),
      .trim (trim),
      .skip (cal_skip),
      .done (cal_done_p)
  );

  // drift persistence: consecutive periods of VC_HI / VC_LO while locked
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_run <= '0;
      lo_run <= '0;
    end else if (st != S_LOCK) begin
      hi_run <= '0;
      lo_run <= '0;
    end else begin
      hi_run <= !vc_hi ? 4'd0 : (hi_run == 4'(DRIFT_N)) ? hi_run : hi_run + 4'd1;
      lo_run <= !vc_lo ? 4'd0 : (lo_run == 4'(DRIFT_N)) ? lo_run : lo_run + 4'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st           <= S_OFF;
      tmr          <= '0;
      bl_tmr       <= '0;
      tries        <= '0;
      band_q       <= 5'd16;
      up           <= 1'b0;
      cal_done     <= 1'b0;
      oen_q        <= 1'b0;
      steps        <= '0;
      fc_start     <= 1'b0;
      bs_start     <= 1'b0;
      cal_start    <= 1'b0;
      ld_clr       <= 1'b1;
      lol_set      <= 1'b0;
      driftend_set <= 1'b0;
      acqto_set    <= 1'b0;
      restart      <= 1'b0;
    end else begin
      fc_start     <= 1'b0;
      bs_start     <= 1'b0;
      cal_start    <= 1'b0;
      ld_clr       <= 1'b0;
      lol_set      <= 1'b0;
      driftend_set <= 1'b0;
      acqto_set    <= 1'b0;
      restart      <= 1'b0;
      if (bl_tmr != 8'd0) bl_tmr <= bl_tmr - 8'd1;
      if (tmr != 12'd0) tmr <= tmr - 12'd1;

      if (!en) begin
        st    <= S_OFF;
        oen_q <= 1'b0;
      end else if (relock && (st == S_PRE || st == S_SRCH0 || st == S_SEARCH || st == S_BFAIL ||
                              st == S_ALIGN || st == S_ACQ || in_lock)) begin
        st       <= S_PRE;  // commanded relock: RLG_EN off now, no loss-of-lock flag
        tmr      <= 12'(PRESET_LEN - 1);
        cal_done <= 1'b0;
      end else if (in_lock && (lol_now || (st == S_STEP_WAIT && tmr == 12'd0))) begin
        // loss of lock in any locked state (CAL, LOCK, STEP_*), or no relock within ACQ_MAX
        // periods of a band step: back to acquisition, flagged
        lol_set <= 1'b1;
        st      <= S_ACQ;
        tmr     <= 12'(ACQ_MAX - 1);
        ld_clr  <= 1'b1;
      end else begin
        case (st)
          S_OFF: begin  // EN high: start from power-up
            st       <= S_PWR;
            tmr      <= 12'(BIAS_WAIT - 1);
            tries    <= '0;
            band_q   <= 5'd16;
            cal_done <= 1'b0;
            steps    <= '0;
            restart  <= 1'b1;
          end
          S_PWR:
          if (tmr == 12'd0) begin
            st       <= S_ALIVE;
            fc_start <= 1'b1;
          end
          S_ALIVE:
          if (fc_done) begin
            if (fc_count >= 8'(DEAD_MIN)) st <= S_SRCH0;
            else if (tries == 2'(TRIES - 1)) st <= S_DEAD;
            else begin
              st    <= S_RETRY;
              tries <= tries + 2'd1;
              tmr   <= 12'(PD_HOLD - 1);
            end
          end
          S_RETRY:
          if (tmr == 12'd0) begin
            st  <= S_PWR;
            tmr <= 12'(BIAS_WAIT - 1);
          end
          S_DEAD: st <= S_DEAD;
          S_PRE: if (tmr == 12'd0) st <= S_SRCH0;
          S_SRCH0:
          if (man) begin
            band_q <= mband;
            st     <= S_ALIGN;
            tmr    <= 12'(ALIGN_LEN - 1);
          end else begin
            bs_start <= 1'b1;
            st       <= S_SEARCH;
          end
          S_SEARCH:
          if (bs_done) begin
            band_q <= bs_band;
            if (bs_fail) st <= S_BFAIL;
            else begin
              st  <= S_ALIGN;
              tmr <= 12'(ALIGN_LEN - 1);
            end
          end
          S_BFAIL: st <= S_BFAIL;
          S_ALIGN:  // ALIGN_LEN periods, then the pump is released
          if (tmr == 12'd0) begin
            st     <= S_ACQ;
            tmr    <= 12'(ACQ_MAX - 1);
            ld_clr <= 1'b1;
          end
          S_ACQ:
          if (ld_good) begin
            if (calen && !cal_done) begin
              st        <= S_CAL;
              cal_start <= 1'b1;
            end else begin
              st    <= S_LOCK;
              oen_q <= 1'b1;
            end
          end else if (tmr == 12'd0) begin
            acqto_set <= 1'b1;
            st        <= S_PRE;
            tmr       <= 12'(PRESET_LEN - 1);
          end
          S_CAL:
          if (cal_done_p) begin
            cal_done <= 1'b1;
            st       <= S_LOCK;
            oen_q    <= 1'b1;
          end
          S_LOCK:
          if (drift_hi && band_q == 5'd0) driftend_set <= 1'b1;
          else if (drift_lo && band_q == 5'd31) driftend_set <= 1'b1;
          else if (drift_hi || drift_lo) begin
            st     <= S_STEP_OFF;
            up     <= drift_hi;
            bl_tmr <= {blank, 4'b0000};
          end
          S_STEP_OFF: begin  // the band and GEAR change on one edge, the pump on throughout
            st     <= S_STEP_WAIT;
            band_q <= up ? band_q - 5'd1 : band_q + 5'd1;
            tmr    <= 12'(ACQ_MAX - 1);
            ld_clr <= 1'b1;
            if (steps != 8'hff) steps <= steps + 8'd1;
          end
          S_STEP_WAIT: if (ld_good) st <= S_LOCK;
          default: st <= S_OFF;
        endcase
      end
    end
  end

  // outputs to the core: decoded from the state
  assign pd       = (st == S_OFF) || (st == S_RETRY) || (st == S_DEAD);
  assign rst      = (st == S_OFF) || (st == S_PWR) || (st == S_RETRY) || (st == S_DEAD);
  assign preset   = (st == S_PWR) || (st == S_ALIVE) || (st == S_PRE) || (st == S_SRCH0) ||
                    (st == S_SEARCH) || (st == S_BFAIL) || (st == S_ALIGN);
  assign cpen     = (st == S_ACQ) || (st == S_CAL) || (st == S_LOCK) || (st == S_STEP_OFF) ||
                    (st == S_STEP_WAIT);
  assign align    = (st == S_ALIGN);
  // GEAR: the pump's acquisition current and the filter's lower R1 (cp, lpf) while the loop
  // acquires with realignment off, from a release (ACQ) or a band step (STEP_WAIT); it falls on
  // the rising edge half a period after RLG_EN rises (LOCK: RLG_EN's flop is on the falling edge)
  // or on the edge on which calibration starts (CAL: offsets at the lock current)
  assign gear     = (st == S_ACQ) || (st == S_STEP_WAIT);
  assign rlg      = (st == S_LOCK) && rlgen;
  assign rlg_en   = rlg && !cal_skip;  // a withheld window: low for that one period only
  assign oen      = oe && oen_q;
  assign band     = (st == S_SEARCH) ? bs_trial : band_q;
  assign locked   = in_lock;
  assign bandfail = (st == S_BFAIL);
  assign dead     = (st == S_DEAD);
endmodule
