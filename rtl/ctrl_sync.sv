`timescale 1ns / 1ps
// PUKAR controller: two-flop synchroniser for levels from asynchronous analog cells
// (vcwin's comparators, ofscal's sampling flop, which is clocked by the injected edge).
module ctrl_sync #(
    parameter int W = 1
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
  logic [W-1:0] meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end
endmodule
