`timescale 1ns / 1ps
// PUKAR controller: the top. Clock clk_ref (50 MHz, the buffered reference), asynchronous
// active-low reset rst_n. Ports are plain bits and vectors, named after ip/pukar_core.spice's
// pins (BAND = B4..B0, CNT = C7..C0); TRIM[6:0] and EARLY go to and from ofscal (not built yet).
//
// Inputs from the core: LK and the slip flags come from lksense, which moves them on REFD's
// edges so that they are steady at clk_ref's rising edge: one flop each. VC_HI, VC_LO (vcwin's
// comparators) and EARLY (ofscal's flop, clocked by the injected edge) are asynchronous to
// clk_ref: two flops each. C7..C0 are read while fcnt holds them (ctrl_fcount).
// Outputs to the core are flops (no decode glitch reaches an analog pin), but GATE, which comes
// straight from ctrl_fcount's flop so that the count is read one period after it falls.
// ALIGN (to phalign) is ctrl_seq's state ALIGN decoded and flopped like PRESET and CPEN, so
// that ALIGN and PRESET fall and CPEN rises on one clk_ref edge. GEAR (to cp and lpf: the
// acquisition current and R1) is flopped the same way: it rises with CPEN at a release and falls
// on the rising edge half a period after RLG_EN rises (both from the state LOCK), before the
// window of that edge, the first realigned, opens.
// RLG_EN is the one output launched on clk_ref's falling edge (the design review, F16): wingen
// samples it at A3B's rise, 1.16-1.47 ns after REF, while clk_ref (CLKR) rises with REF, so a
// rising-edge flop would change it a clock-to-Q and a clock tree after REF, racing the window of
// that same edge. From the falling edge it changes 10 ns from every window at every corner, and
// RLG_EN taken low at the falling edge after E0 withholds the window of the reference edge at E1.
// RLG_EN drops for one period every K periods while the offset is tracked (ctrl_ofscal, which
// says which synchronised EARLY belongs to that period); STATUS.RLG is flopped from the state
// alone and stays high through those withheld windows.
// The sequence, the search and the register map: ctrl_seq, ctrl_bsearch, ctrl_regs,
// docs/controller.md.
module pukar_ctrl #(
    parameter int BIAS_WAIT  = 50,    // periods from PD low to RST release
    parameter int PRESET_LEN = 12,    // periods of PRESET for vcbuf (>= 200 ns)
    parameter int ACQ_MAX    = 1000,  // periods of acquisition before a new band search
    parameter int CAL_WAIT   = 32,    // ofscal: settling periods a trial code
    parameter int CAL_VOTES  = 16     // ofscal: EARLY samples a trial code
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    // register port
    input  logic       PSEL,
    input  logic       PENABLE,
    input  logic       PWRITE,
    input  logic [3:0] PADDR,
    input  logic [7:0] PWDATA,
    output logic [7:0] PRDATA,
    // from the core
    input  logic       LK,
    input  logic       SLIP_UP,
    input  logic       SLIP_DN,
    input  logic       VC_HI,
    input  logic       VC_LO,
    input  logic [7:0] CNT,
    input  logic       EARLY,
    // to the core
    output logic       PD,
    output logic       RST,
    output logic [4:0] BAND,
    output logic       PRESET,
    output logic       CPEN,
    output logic       ALIGN,
    output logic       GEAR,
    output logic       RLG_EN,
    output logic       GATE,
    output logic       OEN,
    output logic [1:0] NSEL,
    output logic [6:0] TRIM,
    // to the ADC side: the clock is locked (STATUS.LOCKED)
    output logic       LOCKED
);
  logic lk_q, slip_q;
  logic vc_hi_s, vc_lo_s, early_s;

  logic en, rlgen, trken, oe, man, calen, oten, relock, trim_wr;
  logic [1:0] nsel, lkn, losn, vsel;
  logic [2:0] ksel;
  logic [4:0] mband, band;
  logic [6:0] trim_wdata, trim;
  logic [3:0] blank;
  logic [7:0] steps;
  logic pd, rst, preset, cpen, align, gear, rlg_en, rlg, rlg_q, oen, locked;
  logic bandfail, dead, lol_set, driftend_set, acqto_set, restart;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      lk_q   <= 1'b0;
      slip_q <= 1'b0;
    end else begin
      lk_q   <= LK;
      slip_q <= SLIP_UP | SLIP_DN;
    end
  end

  ctrl_sync #(
      .W(3)
  ) u_sync (
      .clk  (clk_ref),
      .rst_n(rst_n),
      .d    ({VC_HI, VC_LO, EARLY}),
      .q    ({vc_hi_s, vc_lo_s, early_s})
  );

  ctrl_regs u_regs (
      .clk         (clk_ref),
      .rst_n       (rst_n),
      .psel        (PSEL),
      .penable     (PENABLE),
      .pwrite      (PWRITE),
      .paddr       (PADDR),
      .pwdata      (PWDATA),
      .prdata      (PRDATA),
      .locked      (locked),
      .rlg_on      (rlg_q),
      .bandfail    (bandfail),
      .dead        (dead),
      .lol_set     (lol_set),
      .driftend_set(driftend_set),
      .acqto_set   (acqto_set),
      .restart     (restart),
      .band_now    (BAND),
      .trim_now    (TRIM),
      .steps       (steps),
      .en          (en),
      .rlgen       (rlgen),
      .trken       (trken),
      .oe          (oe),
      .man         (man),
      .nsel        (nsel),
      .mband       (mband),
      .lkn         (lkn),
      .losn        (losn),
      .blank       (blank),
      .calen       (calen),
      .oten        (oten),
      .ksel        (ksel),
      .vsel        (vsel),
      .trim_wr     (trim_wr),
      .trim_wdata  (trim_wdata),
      .relock      (relock)
  );

  ctrl_seq #(
      .BIAS_WAIT (BIAS_WAIT),
      .PRESET_LEN(PRESET_LEN),
      .ACQ_MAX   (ACQ_MAX),
      .CAL_WAIT  (CAL_WAIT),
      .CAL_VOTES (CAL_VOTES)
  ) u_seq (
      .clk         (clk_ref),
      .rst_n       (rst_n),
      .en          (en),
      .rlgen       (rlgen),
      .trken       (trken),
      .oe          (oe),
      .man         (man),
      .nsel        (nsel),
      .mband       (mband),
      .lkn         (lkn),
      .losn        (losn),
      .blank       (blank),
      .calen       (calen),
      .oten        (oten),
      .ksel        (ksel),
      .vsel        (vsel),
      .relock      (relock),
      .trim_wr     (trim_wr),
      .trim_wdata  (trim_wdata),
      .lk          (lk_q),
      .slip        (slip_q),
      .vc_hi       (vc_hi_s),
      .vc_lo       (vc_lo_s),
      .early       (early_s),
      .cnt         (CNT),
      .pd          (pd),
      .rst         (rst),
      .preset      (preset),
      .cpen        (cpen),
      .align       (align),
      .gear        (gear),
      .rlg_en      (rlg_en),
      .rlg         (rlg),
      .gate        (GATE),
      .oen         (oen),
      .band        (band),
      .trim        (trim),
      .locked      (locked),
      .bandfail    (bandfail),
      .dead        (dead),
      .lol_set     (lol_set),
      .driftend_set(driftend_set),
      .acqto_set   (acqto_set),
      .restart     (restart),
      .steps       (steps)
  );

  // output flops; reset: powered down, ring held, everything off
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      PD     <= 1'b1;
      RST    <= 1'b1;
      BAND   <= 5'd16;
      PRESET <= 1'b0;
      CPEN   <= 1'b0;
      ALIGN  <= 1'b0;
      GEAR   <= 1'b0;
      rlg_q  <= 1'b0;
      OEN    <= 1'b0;
      NSEL   <= 2'd1;
      TRIM   <= 7'd64;
      LOCKED <= 1'b0;
    end else begin
      PD     <= pd;
      RST    <= rst;
      BAND   <= band;
      PRESET <= preset;
      CPEN   <= cpen;
      ALIGN  <= align;
      GEAR   <= gear;
      rlg_q  <= rlg;
      OEN    <= oen;
      NSEL   <= nsel;
      TRIM   <= trim;
      LOCKED <= locked;
    end
  end

  // RLG_EN on clk_ref's falling edge, half a period after the rising edge that decides it and
  // 10 ns from every window at every corner (F16); the same asynchronous reset (realignment off)
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) RLG_EN <= 1'b0;
    else RLG_EN <= rlg_en;
  end
endmodule
