`timescale 1ns / 1ps
// PUKAR controller: band search (the PUKAR architecture, Controller; the design review, D9).
//
// The ring runs at VC_MID (PRESET high, pump off). The count of A1/2 over 32 reference periods is
// 16 N at the target (f0 = N x 50 MHz; 0.78 % a count at N = 8). Band code 0 is the highest
// frequency, so the count falls as the code rises. A 5-step successive approximation keeps a code
// bit while the trial still counts at or above the target; it ends at the highest code c that
// counts >= target, and c + 1 (the last trial that counted below it) brackets the target from the
// other side. Both were measured, so the final band is the nearer of the two. fcnt counts whole
// periods of A1/2 in the window (and can lose the first: design note "fcnt: a count read while
// counting may be wrong in any bit" and its successor), so a count reads about half a count low:
// c's distance above the target reads half a count short, c + 1's below it half a count long. The
// pick adds one count to c's side before comparing (a tie keeps c), which leaves the choice wrong
// only where the two distances differ by less than a count, plus any error of the count itself.
//
// Bank ends: if every trial kept its bit, c = 31 and nothing slower brackets the target; if none
// did, band 0 was never measured, so it is counted in a sixth measurement. At either end the
// search fails when the end band cannot reach the target with VCTRL inside vcwin's window: the
// window spans a band step plus 3 % (the PUKAR architecture, rlg_core), so from VC_MID it reaches
// half a step plus 1.5 % each way. In counts (with the half-count correction above):
//   2 d + 1 > step + T / 32,   d the end band's distance to the target T, step the count
//   difference to its neighbour (30 or 1, both measured), T / 32 about 2 x 1.5 % of T.
// One count is about half a step at band 31 (N = 7), so a rule of half a step alone would flag a
// target on band 31 whose count reads one high. The end band is still reported.
module ctrl_bsearch (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       abort,       // synchronous: idle
    input  logic       start,       // pulse
    input  logic [7:0] target,      // 16 N
    input  logic       meas_done,
    input  logic [7:0] meas_count,
    output logic       meas_start,
    output logic [4:0] trial,       // band under measurement
    output logic       done,        // pulse: band and fail valid
    output logic [4:0] band,
    output logic       fail
);
  typedef enum logic [1:0] {
    IDLE,
    MEAS,
    ZERO,
    PICK
  } st_t;
  st_t st;

  logic [4:0] code;  // bits kept so far
  logic [4:0] bitm;  // bit under trial (one-hot)
  logic fast_ok, slow_ok;  // some trial counted >= target / < target
  logic [7:0] fast_cnt;  // count of the highest code counting >= target (c)
  logic [7:0] fast_prev;  // the one before it (band 30 when c = 31)
  logic [7:0] slow_cnt;  // count of the lowest code counting < target (c + 1)

  logic ge;
  logic [4:0] code_n;
  logic signed [9:0] t_s, d_fast, d_slow, d_zero, step_lo, step_hi, reach;

  assign ge      = (meas_count >= target);
  assign code_n  = ge ? trial : code;
  assign t_s     = $signed({2'b00, target});
  assign reach   = $signed({7'd0, target[7:5]});  // T / 32
  assign d_fast  = $signed({2'b00, fast_cnt}) - t_s;  // >= 0
  assign d_slow  = t_s - $signed({2'b00, slow_cnt});  // > 0
  assign d_zero  = t_s - $signed({2'b00, meas_count});  // band 0 short of target
  assign step_lo = $signed({2'b00, fast_prev}) - $signed({2'b00, fast_cnt});  // band 30 - band 31
  assign step_hi = $signed({2'b00, meas_count}) - $signed({2'b00, slow_cnt});  // band 0 - band 1

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= IDLE;
      code <= '0;
      bitm <= '0;
      trial <= 5'd16;
      fast_ok <= 1'b0;
      slow_ok <= 1'b0;
      fast_cnt <= '0;
      fast_prev <= '0;
      slow_cnt <= '0;
      meas_start <= 1'b0;
      done <= 1'b0;
      band <= 5'd16;
      fail <= 1'b0;
    end else if (abort) begin
      st <= IDLE;
      meas_start <= 1'b0;
      done <= 1'b0;
    end else begin
      meas_start <= 1'b0;
      done <= 1'b0;
      case (st)
        IDLE:
        if (start) begin
          st <= MEAS;
          code <= '0;
          bitm <= 5'b10000;
          trial <= 5'b10000;
          fast_ok <= 1'b0;
          slow_ok <= 1'b0;
          meas_start <= 1'b1;
        end
        MEAS:
        if (meas_done) begin
          code <= code_n;
          if (ge) begin
            fast_prev <= fast_cnt;
            fast_cnt  <= meas_count;
            fast_ok   <= 1'b1;
          end else begin
            slow_cnt <= meas_count;
            slow_ok  <= 1'b1;
          end
          if (bitm[0]) begin
            if (!ge && !fast_ok) begin  // no bit kept: count band 0 too
              st <= ZERO;
              trial <= 5'd0;
              meas_start <= 1'b1;
            end else st <= PICK;
          end else begin
            bitm <= bitm >> 1;
            trial <= code_n | (bitm >> 1);
            meas_start <= 1'b1;
          end
        end
        ZERO:
        if (meas_done) begin
          if (ge) begin  // band 0 at or above target: bracket 0 / 1 as usual
            fast_cnt <= meas_count;
            fast_ok  <= 1'b1;
            st       <= PICK;
          end else begin  // target above the bank's highest band
            band <= 5'd0;
            fail <= (((d_zero <<< 1) - 10'sd1) > step_hi + reach);
            done <= 1'b1;
            st   <= IDLE;
          end
        end
        PICK: begin
          if (!slow_ok) begin  // every trial kept its bit: c = 31, target below the bank
            band <= 5'd31;
            fail <= (((d_fast <<< 1) + 10'sd1) > step_lo + reach);
          end else begin
            band <= (d_fast + 10'sd1 <= d_slow) ? code : code + 5'd1;
            fail <= 1'b0;
          end
          done <= 1'b1;
          st   <= IDLE;
        end
        default: st <= IDLE;
      endcase
    end
  end
endmodule
