`timescale 1ns / 1ps
// PUKAR behavioural loop: the controller (rtl/pukar_ctrl.sv, unchanged) as ngspice sees it through
// d_cosim and Icarus Verilog (model/behav/ctrl_loop.sp; the fit bench compiles this file with rtl/).
// Not product logic: a thin wrapper that stands for the chip's register master.
//
// Start sequence (fixed): the controller's reset follows the deck's power-on POR_N; then two register
// writes, one every two periods: CALCFG = 0x30 (CALEN and OTEN off): the offset calibration and its
// background tracking need ofscal's EARLY, and ofscal is not built, so EARLY is tied low, neither
// runs, and no window is ever withheld; and CTRL = {NSET, 6'b001111} (EN, RLGEN, TRKEN, OE; N = 7 +
// NSET, the deck's input: 0x4F, CTRL's reset value, for N = 8). The writes land while the sequencer
// waits for the bias (PWR), where an N changed by the write takes effect without a relock. TRIM
// keeps its reset value, the centre code 64; LOCKCFG its reset value 0xFA (lock after 32 periods of
// LK, loss after 16, LK blanked 240 periods after a band step).
// After the write the port reads STATUS and STEPS on alternate periods (PSEL high, PENABLE low: a
// read has no side effect) and holds each in an output register: the deck's judge reads the flags
// through the register port, as the chip's host would.
// Ports: one input and one output vector, most significant bit first in the deck's d_cosim
// instance (Verilator's shim, built by `ngspice vlnggen`, reorders separate ports; one vector a
// direction keeps the order). PD and OEN are not wired out: the model's ring follows RST alone (the
// controller raises RST wherever it raises PD) and has no output clock.
module pukar_cosim (
    input  logic [16:0] IN,   // clk_ref (REFD), POR_N, NSET[1:0], LK, SLIP_UP, SLIP_DN, VC_HI, VC_LO, CNT[7:0]
    output logic [30:0] OUT   // RST, BAND[4:0], PRESET, CPEN, ALIGN, GEAR, RLG_EN, GATE, NSEL[1:0],
                              // LOCKED, STATUS[7:0], STEPS[7:0]
);
  logic clk_ref, POR_N, LK, SLIP_UP, SLIP_DN, VC_HI, VC_LO;
  logic [7:0] CNT;
  logic [1:0] NSET;
  logic PD, RST, PRESET, CPEN, ALIGN, GEAR, RLG_EN, GATE, OEN, LOCKED;
  logic [4:0] BAND;
  logic [1:0] NSEL;
  logic [7:0] STATUS, STEPS;
  assign {clk_ref, POR_N, NSET, LK, SLIP_UP, SLIP_DN, VC_HI, VC_LO, CNT} = IN;
  assign OUT = {RST, BAND, PRESET, CPEN, ALIGN, GEAR, RLG_EN, GATE, NSEL, LOCKED, STATUS, STEPS};
  logic       psel, penable, pwrite;
  logic [3:0] paddr;
  logic [7:0] pwdata, prdata;
  logic [6:0] trim;
  logic [2:0] seq;  // 0, 2: a write's set-up; 1, 3: its access; 4: reads

  pukar_ctrl u_ctrl (
      .clk_ref(clk_ref),
      .rst_n  (POR_N),
      .PSEL   (psel),
      .PENABLE(penable),
      .PWRITE (pwrite),
      .PADDR  (paddr),
      .PWDATA (pwdata),
      .PRDATA (prdata),
      .LK     (LK),
      .SLIP_UP(SLIP_UP),
      .SLIP_DN(SLIP_DN),
      .VC_HI  (VC_HI),
      .VC_LO  (VC_LO),
      .CNT    (CNT),
      .EARLY  (1'b0),
      .PD     (PD),
      .RST    (RST),
      .BAND   (BAND),
      .PRESET (PRESET),
      .CPEN   (CPEN),
      .ALIGN  (ALIGN),
      .GEAR   (GEAR),
      .RLG_EN (RLG_EN),
      .GATE   (GATE),
      .OEN    (OEN),
      .NSEL   (NSEL),
      .TRIM   (trim),
      .LOCKED (LOCKED)
  );

  always_ff @(posedge clk_ref or negedge POR_N) begin
    if (!POR_N) begin
      seq     <= 3'd0;
      psel    <= 1'b0;
      penable <= 1'b0;
      pwrite  <= 1'b0;
      paddr   <= 4'd0;
      pwdata  <= 8'h00;
      STATUS  <= 8'h00;
      STEPS   <= 8'h00;
    end else begin
      case (seq)
        3'd0: begin  // CALCFG write, set-up phase
          seq    <= 3'd1;
          psel   <= 1'b1;
          pwrite <= 1'b1;
          paddr  <= 4'd6;
          pwdata <= 8'h30;
        end
        3'd1: begin  // access phase: the write takes effect on the next edge
          seq     <= 3'd2;
          penable <= 1'b1;
        end
        3'd2: begin  // CTRL write, set-up phase
          seq     <= 3'd3;
          penable <= 1'b0;
          paddr   <= 4'd0;
          pwdata  <= {NSET, 6'b001111};
        end
        3'd3: begin  // its access phase
          seq     <= 3'd4;
          penable <= 1'b1;
        end
        3'd4: begin  // reads from here on: STATUS first
          seq     <= 3'd5;
          penable <= 1'b0;
          pwrite  <= 1'b0;
          paddr   <= 4'd2;
        end
        default: begin
          if (paddr == 4'd2) STATUS <= prdata;
          else STEPS <= prdata;
          paddr <= (paddr == 4'd2) ? 4'd4 : 4'd2;
        end
      endcase
    end
  end
endmodule
