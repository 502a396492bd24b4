`timescale 1ns / 1ps
// PUKAR controller: offset calibration and background offset tracking (the design review, D3 and
// F10; ofscal in the PUKAR architecture).
//
// ofscal's flop samples the ring's own edge (A3B through a replica of the two stages) with the
// injected reference edge: EARLY = 1 when the ring's edge comes first. TRIM[6:0] sets a delay in
// the PFD's reference path, about +-100 ps over the code (a step of at most 3 ps, code 64 at the
// centre); more delay moves the locked ring's edge later, so EARLY = 1 asks for a higher code.
//
// Search: a 7-step successive approximation on the bang-bang output, run with realignment off
// and the loop locked. Each trial code waits WAIT periods for the loop to move the ring's phase
// (crossover near 1 MHz), then takes VOTES samples of EARLY; a strict majority of EARLY keeps the
// bit, so jitter that makes EARLY toss near zero error gives a fair vote. It ends at the highest
// code c still voting early: without noise the crossing lies within one step above it. Seven
// trials instead of a bang-bang walk of up to 64 steps. With EARLY's jitter near a step (1 ps rms
// against 1.6 ps), a trial a fraction of a step below the crossing can vote late and leave c up
// to 1.6 steps below it; so two final trials, c and c + 1, each of 2 VOTES samples, and the code
// whose vote is nearer an even toss is kept (a tie keeps c): it lands within a step of the
// crossing, on either side (docs/notes/controller-trim-tracking.md). 7 x (WAIT + VOTES) +
// 2 x (WAIT + 2 VOTES) = 464 periods at the defaults. A code of 0 or 127 means the offset lies
// beyond the trim range (at 127 the final trials are not run).
//
// Tracking (track high: locked, realignment on, CALCFG.OTEN): the offset drifts with temperature
// (the replica's, 33-41 ps from -40 to 125 C), so the trim follows it with realignment on. Once
// every K periods of tracking (K = 16 << ksel) one window is withheld: skip is high for one
// period, ctrl_seq drops RLG_EN for that period only, and the ring runs that period free, so its
// edge meets the injected edge with the loop's own static error, as in the search. With a window
// the ring is pulled onto the injected edge and EARLY is a toss; only the withheld period's EARLY
// is a vote. After V votes (V = 8 << vsel) the code moves one step toward the majority; a tie
// moves nothing. A register write loads the code and restarts the tally. Tracking pauses (K count
// and votes in flight dropped, the tally kept) whenever track is low: band steps, loss of lock,
// RLGEN off; it resumes K periods after track rises again.
//
// Which EARLY belongs to the withheld period (clk_ref edges E0, E1, ...; E0.5 the falling edge
// after E0; clk_ref is CLKR, rising with REF a buffer's delay after it; the window of a reference
// edge opens at A3B's rise, 1.16-1.47 ns after REF, the ring bench's refd_delay_ps):
//   E0    skip rises (this block's flop); ctrl_seq's rlg_en is low from E0 to E1.
//   E0.5  pukar_ctrl's RLG_EN flop (clk_ref's falling edge) falls, about 9 ns after the window
//         of E0's reference edge opened (with RLG_EN high) and 11 ns before E1's opens.
//   E1    wingen samples RLG_EN low at A3B's rise: the window of the reference edge at E1 is the
//         withheld one. ofscal's flop takes the valid EARLY at the injected edge after E1 (REFI
//         lags CLKR through the reference buffers and the injector) and holds it one period.
//         ctrl_sync's first flop, at E1, still takes the toss of E0's window.
//   E1.5  RLG_EN rises again: the window of E2 opens.
//   E2    ctrl_sync's first flop takes the withheld period's EARLY (at E3 it takes E2's toss).
//   E3    ctrl_sync's second flop: early carries the withheld period's EARLY from E3 to E4.
//   E4    the vote is counted (tag[2] high from E3 to E4); no other period's EARLY is counted.
// The withheld window is known at every corner because RLG_EN changes 10 ns from every window.
// This rests on EARLY changing after E1 has reached ctrl_sync's first flop (ofscal launched from
// the injected edge, which lags CLKR); were it launched before that edge, E1 would take the
// withheld value and E2 a toss.
module ctrl_ofscal #(
    parameter int WAIT  = 32,  // periods of loop settling after each trial code
    parameter int VOTES = 16   // EARLY samples a trial (twice that in the final two), <= 127
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       abort,  // synchronous: stop the search, keep the code
    input  logic       start,  // pulse: the search
    input  logic       early,  // synchronised EARLY (ctrl_sync's second flop)
    input  logic       track,  // tracking may run: locked, realignment on, CALCFG.OTEN
    input  logic [2:0] ksel,   // K = 16 << ksel periods from one withheld window to the next
    input  logic [1:0] vsel,   // V = 8 << vsel votes a tracking step
    input  logic       wr,     // register write of the code (ignored while searching)
    input  logic [6:0] wdata,
    output logic [6:0] trim,
    output logic       skip,   // withhold the next window (RLG_EN low for one period)
    output logic       done    // pulse: the search has ended
);
  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    VOTE
  } st_t;
  st_t st;
  typedef enum logic [1:0] {
    PH_SAR,  // the successive approximation
    PH_LO,   // the final trial at c
    PH_HI    // the final trial at c + 1
  } ph_t;
  ph_t ph;

  // ---- the search ----
  logic [6:0] code, bitm;
  logic [7:0] tmr;
  logic [7:0] votes;
  logic [7:0] votes_n;
  logic [7:0] n_lo;  // the final trial at c: EARLY samples of 2 VOTES
  logic [7:0] d_lo, d_hi;  // distances of the final votes from an even toss (VOTES of 2 VOTES)
  logic [6:0] code_n;
  logic       keep;

  assign votes_n = votes + {7'd0, early};
  assign keep    = (votes_n > 8'(VOTES / 2));
  assign code_n  = keep ? trim : code;
  assign d_lo    = (n_lo > 8'(VOTES)) ? n_lo - 8'(VOTES) : 8'(VOTES) - n_lo;
  assign d_hi    = (votes_n > 8'(VOTES)) ? votes_n - 8'(VOTES) : 8'(VOTES) - votes_n;

  // ---- tracking ----
  logic [11:0] kper, kcnt;  // K, and periods since the last withheld window
  logic [6:0] vper, vcnt;  // V, and votes taken
  logic [6:0] ups, ups_n;  // votes for a higher code
  logic [2:0] tag;  // the withheld window's vote on its way through ctrl_sync (E1..E3 above)
  logic vote, last, t_up, t_dn;
  logic [6:0] trim_t;  // the code after this period's tracking step

  assign kper   = 12'd16 << ksel;
  assign vper   = 7'd8 << vsel;
  assign vote   = tag[2] && track;
  assign ups_n  = ups + {6'd0, early};
  assign last   = vote && (vcnt >= vper - 7'd1);
  assign t_up   = last && ({ups_n, 1'b0} > {1'b0, vper}) && (trim != 7'd127);
  assign t_dn   = last && ({ups_n, 1'b0} < {1'b0, vper}) && (trim != 7'd0);
  assign trim_t = t_up ? trim + 7'd1 : t_dn ? trim - 7'd1 : trim;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kcnt <= '0;
      skip <= 1'b0;
      tag  <= '0;
      vcnt <= '0;
      ups  <= '0;
    end else begin
      if (!track) begin  // paused: no window withheld, votes in flight dropped
        kcnt <= '0;
        skip <= 1'b0;
        tag  <= '0;
      end else begin
        skip <= (kcnt >= kper - 12'd1);
        kcnt <= (kcnt >= kper - 12'd1) ? 12'd0 : kcnt + 12'd1;
        tag  <= {tag[1:0], skip};
      end
      if (start || wr) begin  // a new code: the tally restarts
        vcnt <= '0;
        ups  <= '0;
        tag  <= '0;
      end else if (vote) begin
        vcnt <= last ? 7'd0 : vcnt + 7'd1;
        ups  <= last ? 7'd0 : ups_n;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st    <= IDLE;
      ph    <= PH_SAR;
      code  <= '0;
      bitm  <= '0;
      tmr   <= '0;
      votes <= '0;
      n_lo  <= '0;
      trim  <= 7'd64;
      done  <= 1'b0;
    end else if (abort) begin
      st   <= IDLE;
      ph   <= PH_SAR;
      done <= 1'b0;
      trim <= wr ? wdata : trim_t;
    end else begin
      done <= 1'b0;
      case (st)
        IDLE:
        if (start) begin
          st   <= SETTLE;
          ph   <= PH_SAR;
          code <= '0;
          bitm <= 7'b1000000;
          trim <= 7'b1000000;
          tmr  <= 8'(WAIT - 1);
        end else trim <= wr ? wdata : trim_t;
        SETTLE:
        if (tmr == '0) begin
          st    <= VOTE;
          tmr   <= (ph == PH_SAR) ? 8'(VOTES - 1) : 8'(2 * VOTES - 1);
          votes <= '0;
        end else tmr <= tmr - 8'd1;
        VOTE:
        if (tmr == '0) begin
          case (ph)
            PH_SAR: begin
              code <= code_n;
              if (bitm[0] && code_n == 7'd127) begin  // the top: no code above to weigh
                trim <= code_n;
                done <= 1'b1;
                st   <= IDLE;
              end else if (bitm[0]) begin  // the final trials: c first
                ph   <= PH_LO;
                trim <= code_n;
                tmr  <= 8'(WAIT - 1);
                st   <= SETTLE;
              end else begin
                bitm <= bitm >> 1;
                trim <= code_n | (bitm >> 1);
                tmr  <= 8'(WAIT - 1);
                st   <= SETTLE;
              end
            end
            PH_LO: begin  // then c + 1
              n_lo <= votes_n;
              ph   <= PH_HI;
              trim <= code + 7'd1;
              tmr  <= 8'(WAIT - 1);
              st   <= SETTLE;
            end
            default: begin  // PH_HI: the code whose vote is nearer an even toss
              trim <= (d_hi < d_lo) ? code + 7'd1 : code;
              done <= 1'b1;
              ph   <= PH_SAR;
              st   <= IDLE;
            end
          endcase
        end else begin
          votes <= votes_n;
          tmr   <= tmr - 8'd1;
        end
        default: st <= IDLE;
      endcase
    end
  end
endmodule
