`timescale 1ns / 1ps
// PUKAR controller: one frequency count through fcnt.
// fcnt counts A1/2 while GATE is high, holds while GATE is low and clears on GATE's rising edge
// (PUKAR blocks, Cells: fcnt). A measurement waits SETTLE periods (the band just changed), holds
// GATE high for exactly len reference periods, and reads C7..C0 one reference period after GATE
// falls, when the ripple counter has long stopped.
module ctrl_fcount #(
    parameter int SETTLE = 3  // periods from start to GATE rising: the band pin settles SETTLE - 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       abort,  // synchronous: drop GATE and idle
    input  logic       start,  // pulse: measure
    input  logic [5:0] len,    // gate length in reference periods, 1..63
    input  logic [7:0] cnt,    // fcnt C7..C0
    output logic       gate,
    output logic       done,   // one-period pulse: count valid
    output logic [7:0] count
);
  typedef enum logic [1:0] {
    IDLE,
    WAIT,
    OPEN,
    READ
  } st_t;
  st_t st;
  logic [5:0] tmr;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st    <= IDLE;
      tmr   <= '0;
      gate  <= 1'b0;
      done  <= 1'b0;
      count <= '0;
    end else if (abort) begin
      st   <= IDLE;
      gate <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      case (st)
        IDLE:
        if (start) begin
          st  <= WAIT;
          tmr <= 6'(SETTLE - 1);
        end
        WAIT:
        if (tmr == '0) begin
          st   <= OPEN;
          gate <= 1'b1;
          tmr  <= len - 6'd1;
        end else tmr <= tmr - 6'd1;
        OPEN:
        if (tmr == '0) begin
          st   <= READ;
          gate <= 1'b0;
        end else tmr <= tmr - 6'd1;
        READ: begin  // one reference period after GATE fell
          st    <= IDLE;
          count <= cnt;
          done  <= 1'b1;
        end
        default: st <= IDLE;
      endcase
    end
  end
endmodule
