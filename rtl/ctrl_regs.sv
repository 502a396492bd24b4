`timescale 1ns / 1ps
// PUKAR controller: register block on an APB-style port (no wait states, no PSLVERR).
// A write takes effect in the access phase (PSEL, PENABLE, PWRITE). Reads have no side effects;
// PRDATA is 0 when PSEL is low or the address is unused. The map is docs/controller.md.
//
//   0 CTRL    RW  [0] EN [1] RLGEN [2] TRKEN [3] OE [4] MAN [5] CLR (write 1: clear sticky flags,
//                 reads 0) [7:6] NSEL (N = 7 + NSEL; 3 is refused)             reset 0x4F
//   1 BAND    RW  write [4:0] manual band; read [4:0] band in use              reset 0x10
//   2 STATUS  RO  [0] LOCKED [1] LOL [2] BANDFAIL [3] DEAD [4] DRIFTEND [5] ACQTO [6] RLG [7] ERR
//   3 LOCKCFG RW  [1:0] LKN (lock after 8 << LKN periods) [3:2] LOSN (loss after 4 << LOSN)
//                 [7:4] BLANK (LK blanking after a band step, BLANK x 16 periods)  reset 0xFA
//   4 STEPS   RO  drift band steps since the sequence started (saturates at 255)
//   5 TRIM    RW  [6:0] offset trim (read: in use; write: load it); a write with [7] set (a code
//                 beyond 127) is refused                                         reset 0x40
//   6 CALCFG  RW  [0] CALEN [1] OTEN (offset tracking) [4:2] KSEL (a window withheld every
//                 16 << KSEL periods) [6:5] VSEL (8 << VSEL votes a step)
//                 [7] TEND read-only, live: the trim at code 0 or 127            reset 0x33
// A write to STATUS, STEPS or an unused address, of NSEL = 3, or of a TRIM code above 127,
// changes nothing and sets ERR.
module ctrl_regs (
    input  logic       clk,
    input  logic       rst_n,
    // APB
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    // status from the sequencer
    input  logic       locked,
    input  logic       rlg_on,
    input  logic       bandfail,
    input  logic       dead,
    input  logic       lol_set,
    input  logic       driftend_set,
    input  logic       acqto_set,
    input  logic       restart,       // the sequence starts from power-up: sticky flags clear
    input  logic [4:0] band_now,
    input  logic [6:0] trim_now,
    input  logic [7:0] steps,
    // controls
    output logic       en,
    output logic       rlgen,
    output logic       trken,
    output logic       oe,
    output logic       man,
    output logic [1:0] nsel,
    output logic [4:0] mband,
    output logic [1:0] lkn,
    output logic [1:0] losn,
    output logic [3:0] blank,
    output logic       calen,
    output logic       oten,
    output logic [2:0] ksel,
    output logic [1:0] vsel,
    output logic       trim_wr,       // pulse: load trim_wdata
    output logic [6:0] trim_wdata,
    output logic       relock         // pulse: N, MAN or the manual band changed (commanded relock)
);
  localparam logic [3:0] A_CTRL = 4'd0, A_BAND = 4'd1, A_STATUS = 4'd2, A_LOCKCFG = 4'd3,
                         A_STEPS = 4'd4, A_TRIM = 4'd5, A_CALCFG = 4'd6;

  logic wr;
  logic lol, driftend, acqto, err;
  logic clr;
  logic tend;

  assign wr = psel & penable & pwrite;
  assign clr = wr & (paddr == A_CTRL) & pwdata[5] & (pwdata[7:6] != 2'd3);
  assign trim_wr = wr & (paddr == A_TRIM) & ~pwdata[7];
  assign trim_wdata = pwdata[6:0];
  assign tend = (trim_now == 7'd0) || (trim_now == 7'd127);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en     <= 1'b1;
      rlgen  <= 1'b1;
      trken  <= 1'b1;
      oe     <= 1'b1;
      man    <= 1'b0;
      nsel   <= 2'd1;
      mband  <= 5'd16;
      lkn    <= 2'd2;
      losn   <= 2'd2;
      blank  <= 4'd15;
      calen  <= 1'b1;
      oten   <= 1'b1;
      ksel   <= 3'd4;
      vsel   <= 2'd1;
      err    <= 1'b0;
      relock <= 1'b0;
    end else begin
      relock <= 1'b0;
      if (wr) begin
        case (paddr)
          A_CTRL:
          if (pwdata[7:6] == 2'd3) err <= 1'b1;
          else begin
            en    <= pwdata[0];
            rlgen <= pwdata[1];
            trken <= pwdata[2];
            oe    <= pwdata[3];
            man   <= pwdata[4];
            nsel  <= pwdata[7:6];
            if (pwdata[7:6] != nsel || pwdata[4] != man) relock <= 1'b1;
          end
          A_BAND: begin
            mband <= pwdata[4:0];
            if (man) relock <= 1'b1;
          end
          A_LOCKCFG: begin
            lkn   <= pwdata[1:0];
            losn  <= pwdata[3:2];
            blank <= pwdata[7:4];
          end
          A_TRIM: if (pwdata[7]) err <= 1'b1;  // a code beyond the trim (else trim_wr)
          A_CALCFG: begin
            calen <= pwdata[0];
            oten  <= pwdata[1];
            ksel  <= pwdata[4:2];
            vsel  <= pwdata[6:5];
          end
          default: err <= 1'b1;  // STATUS, STEPS, unused
        endcase
      end
      if (clr || restart) err <= 1'b0;
    end
  end

  // Sticky flags: set by the sequencer, cleared by CLR or a restart (a set wins).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lol      <= 1'b0;
      driftend <= 1'b0;
      acqto    <= 1'b0;
    end else begin
      lol      <= lol_set | (lol & ~(clr | restart));
      driftend <= driftend_set | (driftend & ~(clr | restart));
      acqto    <= acqto_set | (acqto & ~(clr | restart));
    end
  end

  always_comb begin
    prdata = 8'h00;
    if (psel) begin
      case (paddr)
        A_CTRL:    prdata = {nsel, 1'b0, man, oe, trken, rlgen, en};
        A_BAND:    prdata = {3'b000, band_now};
        A_STATUS:  prdata = {err, rlg_on, acqto, driftend, dead, bandfail, lol, locked};
        A_LOCKCFG: prdata = {blank, losn, lkn};
        A_STEPS:   prdata = steps;
        A_TRIM:    prdata = {1'b0, trim_now};
        A_CALCFG:  prdata = {tend, vsel, ksel, oten, calen};
        default:   prdata = 8'h00;
      endcase
    end
  end
endmodule
