`timescale 1ns / 1ps
// PUKAR controller: offset calibration (the design review, D3; ofscal in the PUKAR architecture).
//
// ofscal's flop samples the ring's own edge (A3B through a replica of the two stages) with the
// injected reference edge: EARLY = 1 when the ring's edge comes first. TRIM[4:0] sets a delay in
// the PFD's reference path, +-40 ps over the code (2.5 ps a step, code 16 at the centre); more
// delay moves the locked ring's edge later, so EARLY = 1 asks for a higher code.
//
// Search: a 5-step successive approximation on the bang-bang output, run with realignment off
// and the loop locked. Each trial code waits WAIT periods for the loop to move the ring's phase
// (crossover near 1 MHz), then takes VOTES samples of EARLY; a strict majority of EARLY keeps the
// bit, so jitter that makes EARLY toss near zero error gives a fair vote. It ends at the highest
// code still voting early: the zero crossing lies within one step (2.5 ps) above it. Five trials
// instead of a bang-bang walk of up to 16 steps; the trim then holds until the next search.
// A code of 0 or 31 means the offset lies beyond the trim range.
module ctrl_ofscal #(
    parameter int WAIT  = 32,  // periods of loop settling after each trial code
    parameter int VOTES = 16   // EARLY samples a trial, <= 255
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       abort,  // synchronous: stop the search, keep the code
    input  logic       start,  // pulse
    input  logic       early,  // synchronised EARLY
    input  logic       wr,     // register write of the code (ignored while searching)
    input  logic [4:0] wdata,
    output logic [4:0] trim,
    output logic       done    // pulse
);
  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    VOTE
  } st_t;
  st_t st;

  logic [4:0] code, bitm;
  logic [7:0] tmr;
  logic [7:0] votes;
  logic [7:0] votes_n;
  logic [4:0] code_n;
  logic       keep;

  assign votes_n = votes + {7'd0, early};
  assign keep    = (votes_n > 8'(VOTES / 2));
  assign code_n  = keep ? trim : code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st    <= IDLE;
      code  <= '0;
      bitm  <= '0;
      tmr   <= '0;
      votes <= '0;
      trim  <= 5'd16;
      done  <= 1'b0;
    end else if (abort) begin
      st   <= IDLE;
      done <= 1'b0;
      if (wr) trim <= wdata;
    end else begin
      done <= 1'b0;
      case (st)
        IDLE:
        if (start) begin
          st   <= SETTLE;
          code <= '0;
          bitm <= 5'b10000;
          trim <= 5'b10000;
          tmr  <= 8'(WAIT - 1);
        end else if (wr) trim <= wdata;
        SETTLE:
        if (tmr == '0) begin
          st    <= VOTE;
          tmr   <= 8'(VOTES - 1);
          votes <= '0;
        end else tmr <= tmr - 8'd1;
        VOTE:
        if (tmr == '0) begin
          code <= code_n;
          if (bitm[0]) begin
            trim <= code_n;
            done <= 1'b1;
            st   <= IDLE;
          end else begin
            bitm <= bitm >> 1;
            trim <= code_n | (bitm >> 1);
            tmr  <= 8'(WAIT - 1);
            st   <= SETTLE;
          end
        end else begin
          votes <= votes_n;
          tmr   <= tmr - 8'd1;
        end
        default: st <= IDLE;
      endcase
    end
  end
endmodule
