`timescale 1ns / 1ps
// PUKAR logic bench: behavioural plant of the core, one step a reference period (20 ns).
// Not product logic. It stands for ip/pukar_core.spice as the controller sees it. Its clock clk is
// clk_ref, the core's CLKR, which rises t_clkr after REF. Each step takes the controls that the
// controller held through the period just ended at clk's rising edge, then waits for the window of
// the reference edge that clk follows, t_a3b - t_clkr later (A3B's rise, where wingen samples
// RLG_EN), and samples there the RLG_EN that the core sees: the pin delayed by t_cq, the output
// flop's clock-to-Q after its clk_ref edge (the design review, F16). So the window that the plant
// withholds is the one the core would withhold, whichever edge launched RLG_EN. The delays, with
// their sources (docs/notes/controller-rlg-en-falling-edge.md):
//   t_a3b   REF to A3B's rise: at lock A3B rises with REFD, so the ring bench's refd_delay_ps,
//           1.16-1.47 ns over its 15 points (the design review, F16). Default 1.31 ns: REF to
//           REFD over the judged periods of the loop bench at tt (2026-12-22, the run in
//           docs/notes/controller-rlg-en-falling-edge.md; WIN rose 1.44 ns after REF there).
//           +t_a3b_ps=N on the simulator's command line sets it (the bench has been run at both
//           ends, 1160 and 1470).
//   t_clkr  REF to CLKR's rise, bench/clkr_delay.sp on the extracted rlg_core with CLKR at 20 fF:
//           0.143 ns at tt 27 C (0.109-0.196 ns over the ring bench's 15 points); +t_clkr_ps=N.
//   t_cq    RLG_EN's flop, clk_ref's edge to the pin: 0.3 ns, the loop bench's T_CLK_Q (the
//           flop and a clock tree; the kit's sg13g2_dfrbp_1 alone, CLK to Q into 23 fF, is
//           0.15-0.39 ns from its fast to its slow Liberty); +t_cq_ps=N. The routed clock tree's
//           latency is the flow's; from the falling edge any t_cq under about 10 ns gives the same
//           windows (the bench was run at 8 ns).
//   ring  f = FB proc (1 + KV (V - VMID)) (1 + TC (T - 27)) / (1 + CU band), running while PD
//         and RST are low (a dead ring never runs); band 0 the fastest, f(0)/f(31) = 2.4, steps
//         4.5 % (band 0) to 1.9 % (band 31), Kvco about 96 MHz/V at 400 MHz (the ring bench's)
//   fcnt  counts f/2 while GATE is high (floor), holds while low, clears when GATE rises;
//         cnt_err adds a count error: 0, +1, -1 or (2) a seeded random +-1 each window
//   lpf   V: PRESET pulls it to VMID (tau 50 ns, vcbuf); the pump (CPEN) adds Icp e / C1 a period
//         and Icp R1 e / T on top (R1 18 kOhm, C1 31 pF, Icp 30 uA)
//   pfd   e, feedback lateness: e += N / f - T a period; past +-T it wraps, a slip flag for one
//         period (SLIP_UP ring slow, SLIP_DN ring fast); a window (RLG_EN high at the core at A3B's
//         rise) leaves (1 - BETA) e
//   lksense LK = |e| < 150 ps; vcwin VC_HI above 0.65 VDD, VC_LO below 0.35 VDD, 10 mV hysteresis
//   ofscal  EARLY, ofscal's flop at the injected edge of this step's reference edge (set at A3B's
//         rise, so clk_ref's next edge is the first to see it). With that window withheld (RLG_EN
//         low at the core at A3B's rise: realignment off, or the tracking's one withheld window)
//         the ring's own edge against the trimmed reference:
//         off(T) - (TRIM - 64) trim_step_ps + seeded noise > 0; with a window the ring was pulled
//         onto the injected edge and EARLY is a seeded toss. The offset drifts as the replica's
//         does, off(T) = off_ps + off_tc1 (T - 27) + off_tc2 (T - 27)^2 (off_ps at 27 C); the
//         ring bench's extracted replica_offset over -40 / 27 / 125 C gives tc1 -0.200 ps/K,
//         tc2 -1.78e-4 ps/K^2 at tt (+24.5, +11.9, -9.4 ps: 33.9 ps) and -0.250, +3.2e-5 at fs
//         (+21.9, +5.0, -19.2 ps: 41.1 ps). EARLY stuck: early_force 1 high, 2 low.
//   phalign a period of ALIGN stops the ring at its end of count and restarts it on the next
//         reference edge: the period after it starts at e = 0, with no slip (align_on = 0: a cell
//         that misses its end of count, and the ring runs on from whatever phase it has)
// Forcing knobs for the bench: lk_force (0 none, 1 LK low, 2 LK high), slip_req (one slip),
// vc_force (VC_HI or VC_LO held high),
// pump_dead (the pump never moves V), dead_tries (start-up attempts that find the ring dead),
// align_on (phalign acts on ALIGN), early_force (EARLY stuck high or low).
module pukar_plant (
    input  logic       clk,
    input  logic       por_n,   // power-on: plant state cleared
    input  logic       PD,
    input  logic       RST,
    input  logic [4:0] BAND,
    input  logic       PRESET,
    input  logic       CPEN,
    input  logic       ALIGN,
    input  logic       RLG_EN,
    input  logic       GATE,
    input  logic [1:0] NSEL,
    input  logic [6:0] TRIM,
    output logic       LK,
    output logic       SLIP_UP,
    output logic       SLIP_DN,
    output logic       VC_HI,
    output logic       VC_LO,
    output logic [7:0] CNT,
    output logic       EARLY
);
  localparam real TREF = 20e-9;
  localparam real FB = 671e6;  // band 0 at VMID, 27 C, proc = 1
  localparam real CU = 0.04516;  // f(0) / f(31) = 1 + 31 CU = 2.4
  localparam real KV = 0.24;  // 1/V
  localparam real TC = -0.0005;  // 1/K: -8.25 % from -40 to 125 C
  localparam real VDD = 1.2, VMID = 0.6, VHI = 0.78, VLO = 0.42, HYS = 0.01;
  localparam real ICP = 30e-6, R1 = 18e3, C1 = 31e-12;
  localparam real BETA = 0.6;
  localparam real A_PRE = 0.33;  // 1 - exp(-20 ns / 50 ns)

  // the core's delays, ns (header)
  real t_a3b = 1.31;
  real t_clkr = 0.143;
  real t_cq = 0.3;
  int dly_ps;
  initial begin
    if ($value$plusargs("t_a3b_ps=%d", dly_ps)) t_a3b = dly_ps / 1000.0;
    if ($value$plusargs("t_clkr_ps=%d", dly_ps)) t_clkr = dly_ps / 1000.0;
    if ($value$plusargs("t_cq_ps=%d", dly_ps)) t_cq = dly_ps / 1000.0;
    // the bench reads the plant's state 2 ns after clk's edge: the step must be done by then
    if (t_a3b - t_clkr <= 0.0 || t_a3b - t_clkr >= 1.9)
      $fatal(1, "pukar_plant: A3B's rise %0.3f ns after clk_ref, outside (0, 1.9) ns", t_a3b - t_clkr);
    $display("info plant: REF to A3B %0.3f ns, REF to CLKR %0.3f ns, RLG_EN clock-to-Q %0.3f ns",
             t_a3b, t_clkr, t_cq);
  end

  // RLG_EN as the core sees it: the pin a clock-to-Q after the edge that launched it
  logic rlg_core = 1'b0;
  always @(RLG_EN) rlg_core <= #(t_cq) RLG_EN;

  // knobs
  real proc = 1.0;
  real temp = 27.0;
  real off_ps = 0.0;
  real off_tc1 = 0.0;
  real off_tc2 = 0.0;
  real trim_step_ps = 1.6;  // 64 steps: +-102 ps
  real cal_noise_ps = 1.0;
  int early_force = 0;  // 1: EARLY stuck high, 2: stuck low
  int cnt_err = 0;
  int lk_force = 0;
  int slip_req = 0;  // 1: one SLIP_UP, 2: one SLIP_DN
  bit pump_dead = 0;
  int dead_tries = 0;
  int vc_force = 0;  // 1: VC_HI high, 2: VC_LO high
  bit align_on = 1;
  int seed = 1;
  int toss_seed = 7;  // EARLY's toss in a period with a window

  // state (blocking: read by the bench a moment after each edge)
  real v, vint, e, acc, f;
  bit gate_q, running, pd_q;
  int attempts;  // power-ups (PD falling) seen
  int err_w;  // this window's count error
  int lk_run;  // consecutive LK-high periods
  int windows;  // count windows completed
  int last_window;  // length of the last count window, periods
  int win_len;
  int slips;  // slips produced
  bit early_valid;  // the EARLY just set comes from a period without a window (not a toss)
  bit win;  // the window of this step's reference edge opened (RLG_EN high at A3B's rise)
  int periods;  // steps since power-on: the reference edge whose window this step judged
  // the controls the controller held through the period just ended, taken at clk's edge
  logic pd_i, rst_i, preset_i, cpen_i, align_i, gate_i;
  logic [4:0] band_i;
  logic [1:0] nsel_i;
  logic [6:0] trim_i;
  int aligns;  // ALIGN periods with the ring running
  real e_align;  // phase error the last ALIGN period ended with, before the restart

  function automatic real fring(input int b, input real vc);
    return FB * proc * (1.0 + KV * (vc - VMID)) * (1.0 + TC * (temp - 27.0)) / (1.0 + CU * b);
  endfunction

  // the static offset of the injected edge at the plant's temperature, ps
  function automatic real offset_now();
    return off_ps + off_tc1 * (temp - 27.0) + off_tc2 * (temp - 27.0) * (temp - 27.0);
  endfunction

  // the trim code that nulls it (not rounded)
  function automatic real zero_code();
    return 64.0 + offset_now() / trim_step_ps;
  endfunction

  // ideal count of band b at VMID over a 32-period window, before the floor
  function automatic real count_of(input int b);
    return fring(b, VMID) / 2.0 * 32.0 * TREF;
  endfunction

  int n, c;
  real de;
  bit lk_now, slip_u, slip_d, early_now;
  always @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      v = 0.0;
      vint = 0.0;
      e = 0.0;
      acc = 0.0;
      f = 0.0;
      gate_q = 1'b0;
      running = 1'b0;
      pd_q = 1'b1;
      attempts = 0;
      err_w = 0;
      lk_run = 0;
      windows = 0;
      last_window = 0;
      win_len = 0;
      slips = 0;
      early_valid = 1'b0;
      win = 1'b0;
      periods = 0;
      aligns = 0;
      e_align = 0.0;
      LK <= 1'b0;
      SLIP_UP <= 1'b0;
      SLIP_DN <= 1'b0;
      VC_HI <= 1'b0;
      VC_LO <= 1'b0;
      CNT <= 8'd0;
      EARLY <= 1'b0;
    end else begin
      // the period just ended, with the controls the controller held through it
      pd_i = PD;
      rst_i = RST;
      band_i = BAND;
      preset_i = PRESET;
      cpen_i = CPEN;
      align_i = ALIGN;
      gate_i = GATE;
      nsel_i = NSEL;
      trim_i = TRIM;
      // A3B's rise after this clk_ref edge's reference edge: wingen samples RLG_EN for its window
      #(t_a3b - t_clkr);
      win = rlg_core;
      periods = periods + 1;
      n = 7 + nsel_i;
      if (pd_q && !pd_i) attempts = attempts + 1;
      pd_q = pd_i;
      running = !pd_i && !rst_i && (attempts > dead_tries);
      // loop filter
      if (pd_i) vint = 0.0;
      else if (preset_i) vint = vint + (VMID - vint) * A_PRE;
      v = vint;
      if (!pd_i && !preset_i && cpen_i && !pump_dead && running) begin
        vint = vint + ICP * e / C1;
        v = vint + ICP * R1 * e / TREF;
      end
      if (v > VDD) v = VDD;
      if (v < 0.0) v = 0.0;
      // ring and phase error
      f = running ? fring(band_i, v) : 0.0;
      slip_u = 1'b0;
      slip_d = 1'b0;
      if (running) begin
        e = e + n / f - TREF;
        if (e > TREF) begin
          e = e - TREF;
          slip_u = 1'b1;
        end else if (e < -TREF) begin
          e = e + TREF;
          slip_d = 1'b1;
        end else if (win) e = (1.0 - BETA) * e;
      end else e = 0.0;
      if (align_i && running) begin  // phalign
        aligns = aligns + 1;
        e_align = e;
        if (align_on) begin
          e = 0.0;
          slip_u = 1'b0;
          slip_d = 1'b0;
        end
      end
      if (slip_req == 1) slip_u = 1'b1;
      if (slip_req == 2) slip_d = 1'b1;
      slip_req = 0;
      if (slip_u || slip_d) slips = slips + 1;
      SLIP_UP <= slip_u;
      SLIP_DN <= slip_d;
      // lock sense
      lk_now = (lk_force == 1) ? 1'b0 : (lk_force == 2) ? 1'b1 :
               (running && (e < 150e-12) && (e > -150e-12));
      LK <= lk_now;
      lk_run = lk_now ? lk_run + 1 : 0;
      // window comparators
      VC_HI <= (vc_force == 1) || (VC_HI ? (v > VHI - HYS) : (v > VHI));
      VC_LO <= (vc_force == 2) || (VC_LO ? (v < VLO + HYS) : (v < VLO));
      // frequency count: complete for the periods counted so far, in motion while GATE is high
      if (gate_i) begin
        if (!gate_q) begin
          acc = 0.0;
          win_len = 0;
          err_w = (cnt_err == 2) ? ((($random(seed) & 1) == 0) ? 1 : -1) : cnt_err;
        end
        acc = acc + f / 2.0 * TREF;
        win_len = win_len + 1;
        c = $rtoi(acc + 1e-6) + err_w;
        if (c < 0) c = 0;
        if (c > 255) c = 255;
        CNT <= 8'(c);
      end
      if (gate_q && !gate_i) begin
        windows = windows + 1;
        last_window = win_len;
      end
      gate_q = gate_i;
      // offset sense: ofscal's flop at the injected edge of the period just ended (the noise is
      // drawn every period, so the count errors' draws from the same seed are as they were)
      early_now = (offset_now() - (real'(trim_i) - 64.0) * trim_step_ps +
                   cal_noise_ps * real'($dist_normal(seed, 0, 1000)) / 1000.0) > 0.0;
      early_valid = !win;
      if (early_force != 0) EARLY <= (early_force == 1);
      else if (win) EARLY <= (($random(toss_seed) & 1) == 1);  // pulled onto the edge: a toss
      else EARLY <= early_now;
    end
  end
endmodule
