`timescale 1ns / 1ps
// PUKAR controller: lock and loss-of-lock streaks of lksense's LK (sampled once a reference period).
// good: LK high for the last lock_n periods; lost: LK low for the last loss_n periods.
module ctrl_lockdet (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clr,     // restart both streaks
    input  logic       lk,
    input  logic [6:0] lock_n,  // 8, 16, 32 or 64
    input  logic [5:0] loss_n,  // 4, 8, 16 or 32
    output logic       good,
    output logic       lost
);
  logic [6:0] hi_run;
  logic [5:0] lo_run;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hi_run <= '0;
      lo_run <= '0;
    end else if (clr) begin
      hi_run <= '0;
      lo_run <= '0;
    end else if (lk) begin
      lo_run <= '0;
      if (hi_run != 7'h7f) hi_run <= hi_run + 7'd1;
    end else begin
      hi_run <= '0;
      if (lo_run != 6'h3f) lo_run <= lo_run + 6'd1;
    end
  end

  // a streak counted before a clear never shows through it
  assign good = !clr && (hi_run >= lock_n);
  assign lost = !clr && (lo_run >= loss_n);
endmodule
