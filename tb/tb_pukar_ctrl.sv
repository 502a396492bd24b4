`timescale 1ns / 1ps
// PUKAR logic bench: the controller (rtl/pukar_ctrl.sv) around a behavioural plant of the core
// (tb/pukar_plant.sv). Every case starts from power-on reset, as the product starts, and each
// check prints a line when it fails. The bench ends with "failures = N" and "checks = N".
// Fixed seeds: the plant's noise and random count errors repeat run to run.
module tb_pukar_ctrl;
  localparam real TREF = 20e-9;
  localparam real VMID = 0.6;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic por_n = 1'b0;
  logic PSEL = 1'b0, PENABLE = 1'b0, PWRITE = 1'b0;
  logic [3:0] PADDR = '0;
  logic [7:0] PWDATA = '0;
  logic [7:0] PRDATA;
  logic LK, SLIP_UP, SLIP_DN, VC_HI, VC_LO, EARLY;
  logic [7:0] CNT;
  logic PD, RST, PRESET, CPEN, ALIGN, GEAR, RLG_EN, GATE, OEN, LOCKED;
  logic [4:0] BAND;
  logic [6:0] TRIM;
  logic [1:0] NSEL;

  always #10 clk = ~clk;  // clk_ref, 50 MHz

  pukar_ctrl dut (
      .clk_ref(clk),
      .rst_n  (rst_n),
      .PSEL   (PSEL),
      .PENABLE(PENABLE),
      .PWRITE (PWRITE),
      .PADDR  (PADDR),
      .PWDATA (PWDATA),
      .PRDATA (PRDATA),
      .LK     (LK),
      .SLIP_UP(SLIP_UP),
      .SLIP_DN(SLIP_DN),
      .VC_HI  (VC_HI),
      .VC_LO  (VC_LO),
      .CNT    (CNT),
      .EARLY  (EARLY),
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
      .TRIM   (TRIM),
      .LOCKED (LOCKED)
  );

  pukar_plant plant (
      .clk    (clk),
      .por_n  (por_n),
      .PD     (PD),
      .RST    (RST),
      .BAND   (BAND),
      .PRESET (PRESET),
      .CPEN   (CPEN),
      .ALIGN  (ALIGN),
      .RLG_EN (RLG_EN),
      .GATE   (GATE),
      .NSEL   (NSEL),
      .TRIM   (TRIM),
      .LK     (LK),
      .SLIP_UP(SLIP_UP),
      .SLIP_DN(SLIP_DN),
      .VC_HI  (VC_HI),
      .VC_LO  (VC_LO),
      .CNT    (CNT),
      .EARLY  (EARLY)
  );

  // ---- checks ----
  int checks = 0, failures = 0;
  string cname = "";
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL [%s] %s (t = %0.3f us)", cname, what, $realtime / 1000.0);
    end
  endtask

  // ---- monitors (read a moment after each edge) ----
  int cyc = 0;  // periods since reset release
  int inv_bad = 0;  // invariant breaches
  // GEAR (the pump's acquisition current): only with the pump on, never with PRESET or RLG_EN,
  // high from every release (it rises with CPEN), low again in LOCK whether or not RLG_EN rises
  int gear_bad = 0, gear_rises = 0;
  bit gear_q = 0, seq_lock_q = 0;
  int rlg_rises = 0, rlg_short = 0;  // RLG_EN rising; of those, with too short an LK streak
  int lock_need = 32;  // LK streak the bench expects before RLG_EN
  int locked_falls = 0, t_locked_fall = -1;
  int band_steps = 0, steps_up = 0, steps_dn = 0, t_step = -1;
  int t_rlg_fall = -1;
  int pd_rises = 0;
  int n8 = 0, n32 = 0, nother = 0, seen_windows = 0;
  int lk_false_run = 0, lk_false_max_step = 0;  // LK-false periods, longest during a band step
  bit in_step = 0;
  int t_pd_fall = -1, t_rst_fall = -1;
  bit preset_at_rst = 0;
  bit rlg_q = 0, locked_q = 0, pd_q = 1, rst_q = 1;
  logic [4:0] band_q = 5'd16;
  // ALIGN (phalign): two periods, just before the pump is released into acquisition from a band
  // search or the manual band, with PRESET high and the pump off; never in a drift step or a
  // re-acquisition after a loss of lock. A release is PRESET falling with CPEN rising; it comes
  // from a band step when LOCKED was high before it, else from a search or the manual band.
  // (The bench never lets EN fall or a relock land during ALIGN.)
  int al_pulses = 0;  // ALIGN rising edges
  int al_bad = 0;  // ALIGN with PRESET low, pump on, LOCKED, RLG_EN, PD or RST; other than two
                   // periods; rising after fewer than 13 periods of PRESET; not followed at once
                   // by a release; right before a band step's release
  int rel_acq = 0, rel_noalign = 0;  // releases from a search or the manual band; without ALIGN
  int rel_step = 0;  // releases (PRESET falling, the pump on) after a band step, while LOCKED
  int step_open = 0;  // periods of a band step (band change to RLG_EN on) with PRESET high or the pump off
  int al_bad_all = 0, rel_noalign_all = 0;  // through every case
  int preset_run = 0;  // periods of PRESET high before this one
  logic [4:0] al_band = '0;  // band during the last ALIGN
  bit al_q = 0, preset_q = 0, cpen_q = 0;
  int al_run = 0;  // periods of ALIGN high before this one (the controller holds it for two)
  bit rel;
  // Withheld windows (offset tracking): RLG_EN low for exactly one period between two highs. Each
  // comes K periods after the one before (K - 1 periods of RLG_EN high between them), the first K
  // periods after RLG_EN rose from a longer low; through the withheld period every other output
  // keeps its value, the loop locked and the pump on. None with tracking off (trk_exp).
  int k_exp = 256;  // the bench's K (CALCFG.KSEL)
  bit trk_exp = 1;  // the bench has tracking on (CALCFG.OTEN)
  int dips = 0, dip_bad = 0, gap_bad = 0, dip_unexp = 0;
  int dips_all = 0, dip_bad_all = 0, gap_bad_all = 0, dip_unexp_all = 0;
  int rlg_hi = 0, rlg_lo = 0, hi_before = 0;
  bit gap_ref = 0, prev_dip = 0, dip_ok = 0, oen_q = 0;
  // The trim moves only in a search, by a register write, or by tracking (a period of track high
  // before the move); a move anywhere else is counted (tracking must pause)
  logic [6:0] trim_int_q = 7'd64;
  bit track_q = 0, cal_q = 0, twr_q = 0;
  int trk_moves = 0, paused_moves = 0, paused_moves_all = 0;
  int trk_periods = 0;  // periods with track high
  // Every vote the tracking counts must be the EARLY that the plant set for a period without a
  // window, two edges before the vote's period (ctrl_sync's two flops): h0..h2, the plant's
  // EARLY and whether it was a toss, this edge and the two before
  bit [1:0] h0 = 0, h1 = 0, h2 = 0;  // {valid, EARLY}
  int votes_seen = 0, vote_bad = 0, votes_all = 0, vote_bad_all = 0;
  // The period voted is the period withheld (the design review, F16): the plant withholds the
  // window that the core would, from RLG_EN at A3B's rise (tb/pukar_plant.sv), and each vote must
  // carry the EARLY of the step whose window the plant withheld (two steps before the vote's, by
  // the plant's own count). And each one-period dip of the RLG_EN pin (read 2 ns after clk_ref's
  // edge) withholds the window of the reference edge inside it, its own step's, and no other: a
  // pulse launched on the falling edge holds that edge 10 ns from either end; one launched on the
  // rising edge leaves it to a race. rh: RLG_EN at the pin, wh: the plant's window opened, ph: the
  // plant's step; [0] this edge, [1] the edge before, and so on.
  bit [2:0] rh = 0, wh = 0;
  int ph0 = 0, ph1 = 0, ph2 = 0;
  int vote_win_bad = 0, vote_win_bad_all = 0, dip_win_bad_all = 0;

  always @(posedge clk) begin
    #2;
    if (rst_n) begin
      cyc++;
      if ((RLG_EN && (PRESET || !CPEN)) || (PRESET && CPEN) || (GATE && (PD || RST)) ||
          (BAND != band_q && (RLG_EN || rlg_q)))
        inv_bad++;
      if (RLG_EN && !rlg_q) begin
        rlg_rises++;
        if (plant.lk_run < lock_need) rlg_short++;
      end
      if (!RLG_EN && rlg_q) t_rlg_fall = cyc;
      if (!LOCKED && locked_q) begin
        locked_falls++;
        t_locked_fall = cyc;
      end
      if (LOCKED && BAND != band_q) begin
        band_steps++;
        if (BAND < band_q) steps_up++;
        else steps_dn++;
        t_step = cyc;
        in_step = 1;
      end
      if (in_step && RLG_EN) in_step = 0;
      if (in_step && (PRESET || !CPEN)) step_open++;
      lk_false_run = LK ? 0 : lk_false_run + 1;
      if (in_step && lk_false_run > lk_false_max_step) lk_false_max_step = lk_false_run;
      if (PD && !pd_q) pd_rises++;
      if (!PD && pd_q) t_pd_fall = cyc;
      if (!RST && rst_q) begin
        t_rst_fall = cyc;
        preset_at_rst = PRESET;
      end
      rel = preset_q && !PRESET && !cpen_q && CPEN;
      if (GEAR && (!CPEN || PRESET || RLG_EN || PD || RST)) gear_bad++;
      if (rel && !GEAR) gear_bad++;
      if (GEAR && seq_lock_q) gear_bad++;  // the output flops follow the state one period late
      seq_lock_q = (dut.u_seq.st == dut.u_seq.S_LOCK);
      if (GEAR && !gear_q) gear_rises++;
      gear_q = GEAR;
      if (ALIGN && (!PRESET || CPEN || LOCKED || RLG_EN || PD || RST || al_run >= 2)) al_bad++;
      if (ALIGN && !al_q) begin
        al_pulses++;
        al_band = BAND;
        if (preset_run < 13) al_bad++;
      end
      if (al_q && !ALIGN && (!rel || al_run != 2)) al_bad++;
      if (rel && locked_q) begin
        rel_step++;
        if (al_q) al_bad++;
      end
      if (rel && !locked_q) begin
        rel_acq++;
        if (!al_q || al_band != BAND) rel_noalign++;
      end
      if (ALIGN && (!PRESET || CPEN || LOCKED || RLG_EN || PD || RST || al_run >= 2)) al_bad_all++;
      if (al_q && !ALIGN && al_run != 2) al_bad_all++;
      if (rel && !locked_q && !al_q) rel_noalign_all++;
      preset_run = PRESET ? preset_run + 1 : 0;
      al_q = ALIGN;
      al_run = ALIGN ? al_run + 1 : 0;
      preset_q = PRESET;
      cpen_q = CPEN;
      while (seen_windows < plant.windows) begin
        seen_windows++;
        if (plant.last_window == 8) n8++;
        else if (plant.last_window == 32) n32++;
        else nother++;
      end
      if (rlg_q && !RLG_EN) begin
        hi_before = rlg_hi;
        dip_ok = CPEN && !PRESET && !GEAR && !ALIGN && LOCKED && !PD && !RST && !GATE &&
                 BAND == band_q && OEN == oen_q && dut.rlg_q;
      end
      if (RLG_EN && !rlg_q) begin
        if (rlg_lo == 1) begin
          dips++;
          dips_all++;
          if (!trk_exp) begin
            dip_unexp++;
            dip_unexp_all++;
          end
          if (!dip_ok) begin
            dip_bad++;
            dip_bad_all++;
          end
          if (gap_ref && hi_before != (prev_dip ? k_exp - 1 : k_exp)) begin
            gap_bad++;
            gap_bad_all++;
          end
          prev_dip = 1;
        end else prev_dip = 0;
        gap_ref = 1;
      end
      rlg_hi = RLG_EN ? rlg_hi + 1 : 0;
      rlg_lo = RLG_EN ? 0 : rlg_lo + 1;
      oen_q = OEN;
      if (dut.u_seq.u_ofscal.trim != trim_int_q) begin
        if (track_q) trk_moves++;
        else if (!cal_q && !twr_q) begin
          paused_moves++;
          paused_moves_all++;
        end
      end
      h2 = h1;
      h1 = h0;
      h0 = {plant.early_valid, EARLY};
      rh = {rh[1:0], RLG_EN};
      wh = {wh[1:0], plant.win};
      ph2 = ph1;
      ph1 = ph0;
      ph0 = plant.periods;
      if (rh[2:0] == 3'b101 && (wh[1] || !wh[2] || !wh[0])) dip_win_bad_all++;
      if (dut.u_seq.u_ofscal.vote) begin
        votes_seen++;
        votes_all++;
        if (!h2[1] || h2[0] != dut.u_seq.u_ofscal.early) begin
          vote_bad++;
          vote_bad_all++;
        end
        // the voted step (two before this one, by the plant's own count) withheld its window
        if (ph2 != plant.periods - 2 || wh[2]) begin
          vote_win_bad++;
          vote_win_bad_all++;
        end
      end
      trim_int_q = dut.u_seq.u_ofscal.trim;
      track_q = dut.u_seq.track;
      if (track_q) trk_periods++;
      cal_q = (dut.u_seq.st == dut.u_seq.S_CAL);
      twr_q = dut.u_regs.trim_wr;
      rlg_q = RLG_EN;
      locked_q = LOCKED;
      pd_q = PD;
      rst_q = RST;
      band_q = BAND;
    end
  end

  // ---- helpers ----
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #3;  // after the monitors
  endtask

  task automatic apb_write(input logic [3:0] a, input logic [7:0] d);
    @(posedge clk);
    #1;
    PSEL = 1;
    PWRITE = 1;
    PADDR = a;
    PWDATA = d;
    PENABLE = 0;
    @(posedge clk);
    #1;
    PENABLE = 1;
    @(posedge clk);
    #1;
    PSEL = 0;
    PENABLE = 0;
    PWRITE = 0;
  endtask

  task automatic apb_read(input logic [3:0] a, output logic [7:0] d);
    @(posedge clk);
    #1;
    PSEL = 1;
    PWRITE = 0;
    PADDR = a;
    PENABLE = 0;
    @(posedge clk);
    #1;
    PENABLE = 1;
    #1;
    d = PRDATA;
    @(posedge clk);
    #1;
    PSEL = 0;
    PENABLE = 0;
  endtask

  // power-on with the plant's knobs at their defaults; the caller then sets what it needs
  task automatic power_on(input string name);
    cname = name;
    rst_n = 0;
    por_n = 0;
    plant.proc = 1.0;
    plant.temp = 27.0;
    plant.off_ps = 0.0;
    plant.off_tc1 = 0.0;
    plant.off_tc2 = 0.0;
    plant.trim_step_ps = 1.6;
    plant.early_force = 0;
    plant.cnt_err = 0;
    plant.lk_force = 0;
    plant.slip_req = 0;
    plant.vc_force = 0;
    plant.pump_dead = 0;
    plant.dead_tries = 0;
    plant.align_on = 1;
    lock_need = 32;
    cycles(3);
    cyc = 0;
    inv_bad = 0;
    rlg_rises = 0;
    rlg_short = 0;
    locked_falls = 0;
    t_locked_fall = -1;
    band_steps = 0;
    steps_up = 0;
    steps_dn = 0;
    t_step = -1;
    t_rlg_fall = -1;
    pd_rises = 0;
    n8 = 0;
    n32 = 0;
    nother = 0;
    seen_windows = 0;
    lk_false_run = 0;
    lk_false_max_step = 0;
    in_step = 0;
    t_pd_fall = -1;
    t_rst_fall = -1;
    preset_at_rst = 0;
    rlg_q = 0;
    locked_q = 0;
    pd_q = 1;
    rst_q = 1;
    band_q = 5'd16;
    al_pulses = 0;
    al_bad = 0;
    rel_acq = 0;
    rel_noalign = 0;
    rel_step = 0;
    step_open = 0;
    preset_run = 0;
    al_band = '0;
    al_q = 0;
    al_run = 0;
    preset_q = 0;
    cpen_q = 0;
    k_exp = 256;
    trk_exp = 1;
    dips = 0;
    dip_bad = 0;
    gap_bad = 0;
    dip_unexp = 0;
    rlg_hi = 0;
    rlg_lo = 0;
    hi_before = 0;
    gap_ref = 0;
    prev_dip = 0;
    dip_ok = 0;
    oen_q = 0;
    trim_int_q = 7'd64;
    track_q = 0;
    cal_q = 0;
    twr_q = 0;
    trk_moves = 0;
    paused_moves = 0;
    trk_periods = 0;
    h0 = 0;
    h1 = 0;
    h2 = 0;
    votes_seen = 0;
    vote_bad = 0;
    rh = 0;
    wh = 0;
    ph0 = 0;
    ph1 = 0;
    ph2 = 0;
    vote_win_bad = 0;
  endtask

  // CALCFG: [0] CALEN [1] OTEN [4:2] KSEL (K = 16 << KSEL) [6:5] VSEL (V = 8 << VSEL)
  localparam logic [7:0] CFG_OFF = 8'h30;  // calibration and tracking off (K 256, V 16)
  task automatic calcfg(input logic [7:0] v);
    apb_write(4'd6, v);
    trk_exp = v[1];
    k_exp = 16 << v[4:2];
    gap_ref = 0;  // the next withheld window's distance is not judged
  endtask

  // calibration and tracking off: the old TRIM = 0x10 write (CALEN off, the centre code)
  task automatic cal_off();
    calcfg(CFG_OFF);
  endtask

  task automatic release_reset();
    por_n = 1;
    cycles(1);
    rst_n = 1;
  endtask

  task automatic wait_rlg(input int tmax);
    int i;
    for (i = 0; i < tmax && !RLG_EN; i++) cycles(1);
  endtask

  task automatic wait_cpen(input int tmax);  // end of the band search (or a halt)
    int i;
    for (i = 0; i < tmax && !CPEN && !(dut.u_seq.bandfail); i++) cycles(1);
  endtask

  // the band whose frequency at VC_MID is nearest ft, and its distance in counts
  function automatic int nearest(input real ft);
    int b, best;
    real d, dbest;
    best = 0;
    dbest = 1e30;
    for (b = 0; b < 32; b++) begin
      d = plant.fring(b, VMID) - ft;
      if (d < 0) d = -d;
      if (d < dbest) begin
        dbest = d;
        best = b;
      end
    end
    return best;
  endfunction

  // counts of |f(b) - ft|, one count = 1 / (32 T / 2)
  function automatic real dcount(input int b, input real ft);
    real d;
    d = (plant.fring(b, VMID) - ft) * 16.0 * TREF;
    return (d < 0) ? -d : d;
  endfunction

  // band b is the nearest, or within tol counts as near as the nearest
  function automatic bit near_ok(input int b, input real ft, input real tol);
    return (b == nearest(ft)) || (dcount(b, ft) <= dcount(nearest(ft), ft) + tol);
  endfunction

  // n ALIGN periods so far, each right before a release into acquisition, none out of place
  task automatic check_align(input int n, input string what);
    check(al_pulses == n && rel_acq == n && rel_noalign == 0 && al_bad == 0,
          $sformatf("ALIGN %s: %0d periods, %0d releases from a search or manual band (%0d expected), %0d without ALIGN, %0d misplaced",
                    what, al_pulses, rel_acq, n, rel_noalign, al_bad));
  endtask

  function automatic real residual_ps();
    return plant.offset_now() - (real'(TRIM) - 64.0) * plant.trim_step_ps;
  endfunction

  logic [7:0] r, r2;
  logic [7:0] snap[0:6];
  task automatic snapshot();
    int a;
    for (a = 0; a < 7; a++) apb_read(4'(a), snap[a]);
  endtask

  // ---- the cases ----
  int i, k, b, e, t0, bexp, nn, w0;
  real ft, px, dev, dmax, dend;
  int errs[4] = '{-1, 0, 1, 2};
  real procs[5] = '{0.82, 0.91, 1.0, 1.09, 1.18};
  real offs[12] = '{17.0, -23.0, 0.6, -36.0, 45.0, -45.0, 88.0, -97.0, 120.0, -120.0, -61.0, 200.0};
  real steps[12] = '{1.6, 1.6, 1.6, 1.6, 1.6, 1.6, 1.6, 1.6, 1.6, 1.6, 3.0, 3.0};

  initial begin
    // ---- 1. reset values ----
    power_on("reset");
    cycles(2);
    check(PD && RST && !CPEN && !RLG_EN && !GATE && !OEN && !PRESET && !LOCKED,
          "outputs in reset: PD, RST high, all else low");
    check(!ALIGN, "ALIGN low in reset");
    release_reset();
    apb_read(4'd0, r);
    check(r == 8'h4F, $sformatf("CTRL reset 0x4F, read 0x%02h", r));
    apb_read(4'd1, r);
    check(r == 8'h10, $sformatf("BAND reset 0x10, read 0x%02h", r));
    apb_read(4'd2, r);
    check(r == 8'h00, $sformatf("STATUS reset 0x00, read 0x%02h", r));
    apb_read(4'd3, r);
    check(r == 8'hFA, $sformatf("LOCKCFG reset 0xFA, read 0x%02h", r));
    apb_read(4'd4, r);
    check(r == 8'h00, $sformatf("STEPS reset 0x00, read 0x%02h", r));
    apb_read(4'd5, r);
    check(r == 8'h40, $sformatf("TRIM reset 0x40 (code 64), read 0x%02h", r));
    apb_read(4'd6, r);
    check(r == 8'h33, $sformatf("CALCFG reset 0x33 (CALEN, OTEN, K 256, V 16), read 0x%02h", r));
    apb_read(4'd7, r);
    check(r == 8'h00, $sformatf("address 7 unused, reads 0x00: 0x%02h", r));
    check(TRIM == 7'd64, $sformatf("TRIM pins at the centre code 64 (%0d)", TRIM));
    check(NSEL == 2'd1, "NSEL resets to 1 (N = 8)");

    // ---- 2. start-up, search, acquisition, calibration, lock at N = 8 ----
    power_on("start-up N=8");
    plant.off_ps = 17.0;
    release_reset();
    wait_rlg(3000);
    check(RLG_EN, "RLG_EN on after start-up");
    check(t_pd_fall >= 1 && t_rst_fall - t_pd_fall >= 50,
          $sformatf("RST released %0d periods after PD fell, bias wait 50", t_rst_fall - t_pd_fall));
    check(preset_at_rst, "PRESET high (VCTRL at VC_MID) when RST is released");
    check(n8 == 1 && n32 == 5 && nother == 0,
          $sformatf("one alive count (8) and five search counts (32): %0d, %0d, %0d", n8, n32, nother));
    bexp = nearest(400e6);
    check(BAND == 5'(bexp), $sformatf("band %0d, nearest to 400 MHz is %0d", BAND, bexp));
    check(rlg_short == 0 && rlg_rises == 1, $sformatf("RLG_EN rose once (%0d), after LK held 32 periods (%0d short)", rlg_rises, rlg_short));
    check(LOCKED && OEN, "LOCKED and OEN high");
    check(residual_ps() <= 5.0 && residual_ps() >= -5.0,
          $sformatf("offset trim: code %0d leaves %0.1f ps of 17 ps", TRIM, residual_ps()));
    apb_read(4'd2, r);
    check(r == 8'h41, $sformatf("STATUS locked and realigned, no flag: 0x%02h", r));
    t0 = plant.slips;
    cycles(500);
    check(locked_falls == 0 && plant.slips == t0 && LOCKED, "holds lock 10 us, no slip");
    check(inv_bad == 0, "no RLG_EN with PRESET or pump off, no PRESET with pump, no GATE in reset");
    check(gear_bad == 0 && gear_rises >= 1, $sformatf(
          "GEAR from the release to lock only, with the pump on (%0d rises, %0d breaches)", gear_rises,
          gear_bad));
    check_align(1, "after the search");
    check(al_band == 5'(bexp) && plant.aligns == 2,
          $sformatf("ALIGN in the final band (%0d), with the ring running (%0d periods)", al_band, plant.aligns));

    // ---- 3. band search over N and process spread (no count error) ----
    for (nn = 0; nn < 3; nn++) begin
      for (k = 0; k < 5; k++) begin
        power_on($sformatf("search N=%0d proc=%0.2f", 7 + nn, procs[k]));
        plant.proc = procs[k];
        release_reset();
        apb_write(4'd0, {2'(nn), 6'b001111});
        wait_cpen(2000);
        ft = (7 + nn) * 50e6;
        check(CPEN && !dut.u_seq.bandfail, "search ends in acquisition");
        check(near_ok(BAND, ft, 1.0), $sformatf("band %0d, nearest %0d (%0.2f / %0.2f counts off)",
                                                BAND, nearest(ft), dcount(BAND, ft), dcount(nearest(ft), ft)));
        check(n32 == 5 && nother == 0, $sformatf("five 32-period counts (%0d)", n32));
        check_align(1, "before the pump");
      end
    end

    // ---- 4. review D9: a count one off, target on a band and between two bands ----
    for (k = 0; k < 3; k++) begin
      b = 5 + 10 * k;
      for (e = 0; e < 4; e++) begin
        power_on($sformatf("D9 on band %0d, count error %0d", b, errs[e]));
        plant.proc = 1.0;
        plant.proc = 400e6 / plant.fring(b, VMID);
        plant.cnt_err = errs[e];
        release_reset();
        wait_cpen(2000);
        check(BAND == 5'(b) && !dut.u_seq.bandfail, $sformatf("band %0d, target on band %0d", BAND, b));
      end
      for (e = 0; e < 4; e++) begin
        power_on($sformatf("D9 between bands %0d and %0d, count error %0d", b, b + 1, errs[e]));
        plant.proc = 1.0;
        // target at the frequency midpoint of bands b and b+1, then 0.3 of the step off it
        px = 0.5 * (plant.fring(b, VMID) + plant.fring(b + 1, VMID));
        px = px + ((e % 2) ? 0.3 : -0.3) * (plant.fring(b, VMID) - plant.fring(b + 1, VMID));
        plant.proc = 400e6 / px;
        plant.cnt_err = errs[e];
        release_reset();
        wait_cpen(2000);
        check((BAND == 5'(b) || BAND == 5'(b + 1)) && near_ok(BAND, 400e6, (errs[e] == 0) ? 1.0 : 3.0),
              $sformatf("band %0d between %0d and %0d, nearest %0d", BAND, b, b + 1, nearest(400e6)));
      end
    end

    // ---- 5. bank ends (review D9): a target on an end band, and beyond each end ----
    for (e = 0; e < 3; e++) begin
      power_on($sformatf("target on band 0, count error %0d", errs[e]));
      plant.proc = 400e6 / plant.fring(0, VMID);
      plant.cnt_err = errs[e];
      release_reset();
      wait_cpen(2000);
      check(BAND == 5'd0 && CPEN && !dut.u_seq.bandfail, $sformatf("band 0, no failure (band %0d)", BAND));
      check(n32 == 6, $sformatf("band 0 counted in a sixth measurement (%0d counts)", n32));
      check_align(1, "on band 0");

      power_on($sformatf("target on band 31, N=7, count error %0d", errs[e]));
      plant.proc = 350e6 / plant.fring(31, VMID);
      plant.cnt_err = errs[e];
      release_reset();
      apb_write(4'd0, 8'h0F);
      wait_cpen(2000);
      check(BAND == 5'd31 && CPEN && !dut.u_seq.bandfail, $sformatf("band 31, no failure (band %0d)", BAND));

      power_on($sformatf("target above the bank, count error %0d", errs[e]));
      plant.proc = 400e6 / plant.fring(0, VMID) / 1.10;
      plant.cnt_err = errs[e];
      release_reset();
      wait_cpen(2000);
      cycles(5);
      apb_read(4'd2, r);
      check(r[2] && BAND == 5'd0 && !CPEN && PRESET && !RLG_EN && !LOCKED,
            $sformatf("search fails at band 0: STATUS 0x%02h, band %0d, pump off, PRESET high", r, BAND));
      cycles(200);
      check(!CPEN && !RLG_EN && n32 == 6, "stays halted after the failure");
      check_align(0, "after a failed search");

      power_on($sformatf("target below the bank, N=7, count error %0d", errs[e]));
      plant.proc = 350e6 / plant.fring(31, VMID) * 1.04;
      plant.cnt_err = errs[e];
      release_reset();
      apb_write(4'd0, 8'h0F);
      wait_cpen(2000);
      cycles(5);
      apb_read(4'd2, r);
      check(r[2] && BAND == 5'd31 && !CPEN && !RLG_EN,
            $sformatf("search fails at band 31: STATUS 0x%02h, band %0d", r, BAND));
      check_align(0, "after a failed search");
    end
    // the reach rule (half a step plus 1.5 %): half a step beyond band 0 takes band 0, 1.25 fails
    power_on("target half a step above band 0");
    plant.proc = 400e6 / plant.fring(0, VMID) / (1.0 + 0.5 * 0.0452);
    release_reset();
    wait_cpen(2000);
    check(BAND == 5'd0 && CPEN && !dut.u_seq.bandfail, $sformatf("band 0 without failure (band %0d)", BAND));
    power_on("target 1.25 steps above band 0");
    plant.proc = 400e6 / plant.fring(0, VMID) / (1.0 + 1.25 * 0.0452);
    release_reset();
    wait_cpen(2000);
    check(BAND == 5'd0 && dut.u_seq.bandfail, "failure: band 0 cannot reach the target");

    // ---- 6. a ring that never starts, and one that starts at the second attempt ----
    power_on("dead ring");
    plant.dead_tries = 99;
    release_reset();
    cycles(600);
    apb_read(4'd2, r);
    check(r[3], $sformatf("STATUS.DEAD set (0x%02h)", r));
    check(PD && RST && !CPEN && !PRESET, "dead: powered down, ring held");
    check(n8 == 3 && n32 == 0, $sformatf("three alive counts, no band search (%0d, %0d)", n8, n32));
    check(pd_rises == 3, $sformatf("two retries through PD, then down (%0d PD rises)", pd_rises));
    cycles(500);
    check(PD && n8 == 3, "stays down once flagged");
    check_align(0, "with a dead ring");

    power_on("ring dead at the first attempt");
    plant.dead_tries = 1;
    release_reset();
    wait_rlg(3000);
    apb_read(4'd2, r);
    check(RLG_EN && !r[3] && pd_rises == 1 && n8 == 2,
          $sformatf("one retry, then lock (STATUS 0x%02h, %0d retries)", r, pd_rises));
    check_align(1, "after a retried start");

    // ---- 7. loss of lock by LK; the lock thresholds ----
    power_on("loss of lock by LK");
    release_reset();
    cal_off();  // calibration and tracking off
    wait_rlg(3000);
    cycles(100);
    plant.lk_force = 1;
    cycles(15);
    plant.lk_force = 0;
    cycles(40);
    check(locked_falls == 0 && RLG_EN, "LK low for 15 periods: still locked");
    plant.lk_force = 1;
    t0 = cyc;
    cycles(40);
    check(locked_falls == 1 && t_locked_fall - t0 >= 16 && t_locked_fall - t0 <= 21,
          $sformatf("LK low: loss of lock %0d periods later (16 + sampling)", t_locked_fall - t0));
    check(!RLG_EN && t_rlg_fall == t_locked_fall, "RLG_EN off with the loss of lock");
    apb_read(4'd2, r);
    check(r[1] && !r[0], $sformatf("STATUS.LOL set, LOCKED clear (0x%02h)", r));
    plant.lk_force = 0;
    wait_rlg(2000);
    apb_read(4'd2, r);
    check(RLG_EN && r[0] && r[1], $sformatf("relocked, LOL still flagged (0x%02h)", r));
    check_align(1, "none on the re-acquisition after a loss of lock");
    apb_write(4'd0, 8'h6F);  // CLR
    apb_read(4'd2, r);
    check(r == 8'h41, $sformatf("CLR clears LOL (0x%02h)", r));
    // thresholds: lock after 8, loss after 4
    apb_write(4'd3, 8'hF0);
    lock_need = 8;
    plant.lk_force = 1;
    t0 = cyc;
    cycles(12);
    check(locked_falls == 2 && t_locked_fall - t0 >= 4 && t_locked_fall - t0 <= 9,
          $sformatf("LOCKCFG.LOSN = 0: loss after 4 (%0d)", t_locked_fall - t0));
    plant.lk_force = 2;
    t0 = cyc;
    wait_rlg(100);
    check(RLG_EN && cyc - t0 >= 8 && cyc - t0 <= 14 && rlg_short == 0,
          $sformatf("LOCKCFG.LKN = 0: RLG_EN after LK for 8 (%0d)", cyc - t0));
    plant.lk_force = 0;
    check_align(1, "none on the second loss of lock");

    // ---- 8. loss of lock by a slip, either way ----
    for (k = 1; k <= 2; k++) begin
      power_on($sformatf("slip %s", k == 1 ? "up" : "down"));
      release_reset();
      cal_off();
      wait_rlg(3000);
      cycles(50);
      plant.slip_req = k;
      t0 = cyc;
      cycles(10);
      check(locked_falls == 1 && t_locked_fall - t0 <= 5 && !RLG_EN,
            $sformatf("slip: loss of lock %0d periods later (%0d falls, RLG_EN %0b)", t_locked_fall - t0, locked_falls, RLG_EN));
      wait_rlg(2000);
      check(RLG_EN, "relocks after the slip");
      check_align(1, "none on the re-acquisition after a slip");
    end

    // ---- 9. drift tracking through a -40 -> 125 C ramp in 200 us and back (review D4) ----
    power_on("ramp -40 to 125 C in 200 us");
    plant.temp = -40.0;
    release_reset();
    cal_off();
    wait_rlg(3000);
    t0 = plant.slips;
    w0 = band_steps;
    for (i = 0; i < 10000; i++) begin
      plant.temp = -40.0 + 165.0 * i / 10000.0;
      cycles(1);
    end
    cycles(300);
    apb_read(4'd4, r);
    $display("info [%s] %0d band steps, longest LK-false run in a step %0d periods, band now %0d",
             cname, band_steps, lk_false_max_step, BAND);
    check(locked_falls == 0 && LOCKED, "ramp up: no loss of lock");
    check(plant.slips == t0, $sformatf("ramp up: no slip (%0d)", plant.slips - t0));
    check(band_steps >= 1 && steps_up == band_steps, $sformatf("ramp up: %0d band steps, all to a faster band", band_steps));
    check(r == 8'(band_steps), $sformatf("STEPS reads %0d, %0d steps seen", r, band_steps));
    check(rlg_rises == band_steps + 1 && RLG_EN, "RLG_EN back on after every step");
    check(lk_false_max_step > 16, $sformatf("a step held LK low %0d periods (> 16: blanking needed)", lk_false_max_step));
    check(inv_bad == 0, "band never moves with RLG_EN on; PRESET never with the pump");
    w0 = band_steps;
    for (i = 0; i < 10000; i++) begin
      plant.temp = 125.0 - 165.0 * i / 10000.0;
      cycles(1);
    end
    cycles(300);
    check(locked_falls == 0 && LOCKED, "ramp down: no loss of lock");
    check(plant.slips == t0, "ramp down: no slip");
    check(steps_dn >= 1 && steps_dn == band_steps - w0, $sformatf("ramp down: %0d band steps to a slower band", steps_dn));
    check(inv_bad == 0 && rlg_short == 0, "invariants and LK streaks through the ramps");
    check_align(1, "none in a drift step");
    check(step_open == 0 && rel_step == 0 && band_steps >= 2,
          $sformatf("every band step with the loop closed: no PRESET, pump on, no release (%0d open periods, %0d releases, %0d steps)",
                    step_open, rel_step, band_steps));

    // ---- 10. blanking lasts at most 5 us; slips stay armed (review D4) ----
    for (k = 0; k < 2; k++) begin
      power_on($sformatf("blanking ends, BLANK = %0d", k ? 4 : 15));
      release_reset();
      cal_off();
      if (k) apb_write(4'd3, 8'h4A);
      wait_rlg(3000);
      cycles(20);
      plant.vc_force = 1;
      t0 = cyc;
      for (i = 0; i < 40 && band_steps == 0; i++) cycles(1);
      plant.vc_force = 0;
      plant.lk_force = 1;  // LK never returns after the step
      cycles(300);
      check(band_steps == 1, "VC_HI for 8 periods: one band step");
      check(t_rlg_fall - t0 >= 8 && t_rlg_fall - t0 <= 16, $sformatf("RLG_EN off %0d periods after VC_HI", t_rlg_fall - t0));
      check(locked_falls == 1, "LK never back: loss of lock");
      check(t_locked_fall - t_rlg_fall >= (k ? 60 : 235) && t_locked_fall - t_rlg_fall <= (k ? 70 : 250),
            $sformatf("loss of lock %0d periods after the step began (blanking %0d, at most 250 = 5 us)",
                      t_locked_fall - t_rlg_fall, k ? 64 : 240));
      plant.lk_force = 0;
      check_align(1, "none in the step nor after its loss of lock");
    end
    power_on("LK chattering after a step");
    release_reset();
    cal_off();
    wait_rlg(3000);
    cycles(20);
    plant.vc_force = 1;
    for (i = 0; i < 40 && band_steps == 0; i++) cycles(1);
    plant.vc_force = 0;
    t0 = cyc;
    for (i = 0; i < 1200 && locked_falls == 0; i++) begin
      plant.lk_force = ((i / 10) % 2) ? 2 : 1;  // 10 periods low, 10 high: never 16 low, never 32 high
      cycles(1);
    end
    plant.lk_force = 0;
    check(locked_falls == 1 && t_locked_fall - t0 >= 1000 && t_locked_fall - t0 <= 1030 && !RLG_EN,
          $sformatf("no relock after a step: loss of lock %0d periods later (1000 + preset)", t_locked_fall - t0));
    wait_rlg(3000);
    check(RLG_EN, "relocks once LK settles");
    check_align(1, "none after a step that never relocks");

    power_on("slip during blanking");
    release_reset();
    cal_off();
    wait_rlg(3000);
    cycles(20);
    plant.vc_force = 1;
    for (i = 0; i < 40 && band_steps == 0; i++) cycles(1);
    plant.vc_force = 0;
    plant.lk_force = 2;
    cycles(20);
    plant.slip_req = 2;
    t0 = cyc;
    cycles(10);
    check(locked_falls == 1 && t_locked_fall - t0 <= 5, $sformatf("slip in the blanking: loss of lock %0d periods later", t_locked_fall - t0));
    plant.lk_force = 0;
    check_align(1, "none after a slip in a step");

    // ---- 11. drift at a bank end ----
    power_on("drift at band 0");
    plant.proc = 400e6 / plant.fring(0, VMID);
    release_reset();
    cal_off();
    wait_rlg(3000);
    plant.vc_force = 1;
    cycles(30);
    apb_read(4'd2, r);
    check(r[4] && BAND == 5'd0 && band_steps == 0 && RLG_EN && locked_falls == 0,
          $sformatf("VC_HI at band 0: DRIFTEND, no step, still locked (0x%02h)", r));
    plant.vc_force = 0;
    power_on("drift at band 31");
    plant.proc = 350e6 / plant.fring(31, VMID);
    release_reset();
    cal_off();
    apb_write(4'd0, 8'h0F);
    wait_rlg(3000);
    plant.vc_force = 2;
    cycles(30);
    apb_read(4'd2, r);
    check(r[4] && BAND == 5'd31 && band_steps == 0 && RLG_EN,
          $sformatf("VC_LO at band 31: DRIFTEND, no step (0x%02h)", r));
    plant.vc_force = 0;
    power_on("drift tracking off");
    release_reset();
    cal_off();
    apb_write(4'd0, 8'h4B);  // TRKEN = 0
    wait_rlg(3000);
    plant.vc_force = 1;
    cycles(40);
    check(band_steps == 0 && RLG_EN, "TRKEN = 0: no band step");
    plant.vc_force = 0;

    // ---- 12. register block: good and bad writes ----
    power_on("registers");
    release_reset();
    cal_off();
    wait_rlg(3000);
    apb_write(4'd3, 8'h5A);
    apb_read(4'd3, r);
    check(r == 8'h5A, $sformatf("LOCKCFG reads back 0x5A (0x%02h)", r));
    apb_write(4'd3, 8'hFA);
    snapshot();
    check(snap[2] == 8'h41, $sformatf("STATUS before the bad writes 0x%02h", snap[2]));
    // every read-only and unused address, and TRIM, where 0xA5 is a code above 127 (refused);
    // LOCKCFG and CALCFG take every value
    for (k = 2; k < 16; k++) begin
      if (k == 3 || k == 6) continue;
      apb_write(4'(k), 8'hA5);
      apb_read(4'd2, r);
      check(r[7], $sformatf("write to address %0d sets ERR (0x%02h)", k, r));
      apb_read(4'd0, r2);
      check(r2 == snap[0], $sformatf("write to address %0d leaves CTRL (0x%02h)", k, r2));
      apb_read(4'd1, r2);
      check(r2 == snap[1], "... leaves BAND");
      apb_read(4'd3, r2);
      check(r2 == snap[3], "... leaves LOCKCFG");
      apb_read(4'd4, r2);
      check(r2 == snap[4], "... leaves STEPS");
      apb_read(4'd5, r2);
      check(r2 == snap[5], "... leaves TRIM");
      apb_read(4'd6, r2);
      check(r2 == snap[6], "... leaves CALCFG");
      check((r & 8'h7F) == snap[2], "... leaves the other STATUS bits");
      apb_read(4'(k), r2);
      if (k >= 7) check(r2 == 8'h00, "an unused address reads 0");
      apb_write(4'd0, 8'h6F);  // CLR
      apb_read(4'd2, r);
      check(!r[7], "CLR clears ERR");
    end
    apb_write(4'd0, 8'hCF);  // NSEL = 3: refused
    apb_read(4'd0, r);
    apb_read(4'd2, r2);
    check(r == 8'h4F && NSEL == 2'd1 && r2[7] && RLG_EN, $sformatf("NSEL = 3 refused: CTRL 0x%02h, ERR", r));
    apb_write(4'd0, 8'h6F);
    apb_write(4'd1, 8'h07);  // manual band while MAN = 0: stored, nothing moves
    apb_read(4'd1, r);
    check(r == snap[1] && RLG_EN, "BAND write with MAN = 0 moves nothing; BAND reads the band in use");
    apb_write(4'd5, 8'h0B);  // load a trim, calibration off
    apb_read(4'd5, r);
    cycles(2);
    check(r == 8'h0B && TRIM == 7'd11, $sformatf("TRIM write loads the trim (0x%02h, pin %0d)", r, TRIM));
    apb_write(4'd5, 8'h7F);  // the top code
    apb_read(4'd5, r);
    apb_read(4'd6, r2);
    check(r == 8'h7F && TRIM == 7'd127 && r2[7], $sformatf("TRIM 127 loads, CALCFG.TEND set (0x%02h, 0x%02h)", r, r2));
    apb_write(4'd5, 8'h00);  // the bottom code
    apb_read(4'd5, r);
    apb_read(4'd6, r2);
    check(r == 8'h00 && TRIM == 7'd0 && r2[7], $sformatf("TRIM 0 loads, CALCFG.TEND set (0x%02h, 0x%02h)", r, r2));
    apb_write(4'd5, 8'h40);
    apb_read(4'd6, r2);
    check(!r2[7] && r2[6:0] == 7'h30, $sformatf("TRIM 64: CALCFG.TEND clear, CALCFG 0x%02h", r2));
    // TRIM codes above 127 are refused
    snapshot();
    for (k = 0; k < 2; k++) begin
      apb_write(4'd5, k ? 8'hFF : 8'h80);
      cycles(2);
      apb_read(4'd2, r);
      check(r[7] && (r & 8'h7F) == (snap[2] & 8'h7F), $sformatf("TRIM write 0x%02h refused: ERR (STATUS 0x%02h)", k ? 8'hFF : 8'h80, r));
      for (i = 0; i < 7; i++) begin
        if (i == 2) continue;
        apb_read(4'(i), r2);
        check(r2 == snap[i], $sformatf("... leaves register %0d (0x%02h, was 0x%02h)", i, r2, snap[i]));
      end
      check(TRIM == 7'd64, $sformatf("... leaves the TRIM pins (%0d)", TRIM));
      apb_write(4'd0, 8'h6F);  // CLR
    end
    // CALCFG reads back every field; TEND (bit 7) is read-only, a write of it is ignored
    calcfg(8'hFC);  // calibration and tracking off, K 2048, V 64, bit 7 written
    apb_read(4'd6, r);
    apb_read(4'd2, r2);
    check(r == 8'h7C && !r2[7], $sformatf("CALCFG reads back 0x7C, TEND not written, no ERR (0x%02h, STATUS 0x%02h)", r, r2));
    calcfg(8'h2A);
    apb_read(4'd6, r);
    check(r == 8'h2A && RLG_EN, $sformatf("CALCFG reads back 0x2A (0x%02h)", r));
    cal_off();
    apb_read(4'd6, r);
    check(r == 8'h30, $sformatf("CALCFG reads back 0x30 (0x%02h)", r));
    PSEL = 0;
    PADDR = 4'd0;
    #1;
    check(PRDATA == 8'h00, "PRDATA is 0 with PSEL low");
    check(locked_falls == 0 && inv_bad == 0, "register traffic leaves the lock alone");

    // ---- 13. manual band and a commanded relock ----
    power_on("manual band");
    release_reset();
    cal_off();
    apb_write(4'd1, 8'd13);
    apb_write(4'd0, 8'h5F);  // MAN = 1
    wait_rlg(3000);
    check(RLG_EN && BAND == 5'd13 && n32 == 0, $sformatf("MAN: band 13 without a search (band %0d, %0d counts)", BAND, n32));
    check_align(1, "before the manual band's acquisition");
    check(al_band == 5'd13, $sformatf("ALIGN in the manual band (%0d)", al_band));
    apb_write(4'd1, 8'd15);
    wait_rlg(3000);  // RLG_EN falls at once
    cycles(2);
    wait_rlg(3000);
    apb_read(4'd2, r);
    check(RLG_EN && BAND == 5'd15 && !r[1] && n32 == 0, $sformatf("BAND write with MAN: relock at 15, no LOL (0x%02h)", r));
    check_align(2, "again after the commanded relock");
    check(al_band == 5'd15, $sformatf("the second ALIGN in the new manual band (%0d)", al_band));

    // ---- 14. N changed while locked: a commanded relock with a new search ----
    power_on("N changed while locked");
    release_reset();
    cal_off();
    wait_rlg(3000);
    apb_write(4'd0, 8'h8F);  // N = 9
    cycles(3);
    check(!RLG_EN, "RLG_EN off at once");
    wait_rlg(3000);
    apb_read(4'd2, r);
    check(RLG_EN && NSEL == 2'd2 && BAND == 5'(nearest(450e6)) && !r[1] && n32 == 10,
          $sformatf("N = 9: band %0d (nearest %0d), no LOL (0x%02h)", BAND, nearest(450e6), r));
    check_align(2, "again after the new search");
    check(al_band == BAND, $sformatf("the second ALIGN in the new search's band (%0d)", al_band));

    // ---- 15. offset calibration (7-bit search), tracking off: the code holds ----
    for (k = 0; k < 12; k++) begin
      power_on($sformatf("calibration, offset %0.1f ps, step %0.1f ps", offs[k], steps[k]));
      plant.off_ps = offs[k];
      plant.trim_step_ps = steps[k];
      release_reset();
      calcfg(8'h31);  // CALEN, tracking off
      wait_rlg(3000);
      r = {1'b0, TRIM};
      px = plant.zero_code();
      if (px >= 127.0) check(TRIM == 7'd127, $sformatf("offset beyond +range (zero at %0.1f): code 127 (%0d)", px, TRIM));
      else if (px < 0.0) check(TRIM == 7'd0, $sformatf("offset beyond -range (zero at %0.1f): code 0 (%0d)", px, TRIM));
      else check(real'(TRIM) - px <= 1.0 && real'(TRIM) - px >= -1.0,
                 $sformatf("code %0d within one step of the plant's zero %0.2f (%0.1f ps left)", TRIM, px, residual_ps()));
      $display("info [%s] code %0d, the plant's zero %0.2f", cname, TRIM, px);
      apb_read(4'd6, r2);
      check(r2[7] == (TRIM == 7'd0 || TRIM == 7'd127),
            $sformatf("CALCFG.TEND %0b with code %0d", r2[7], TRIM));
      cycles(100);
      check(TRIM == r[6:0] && RLG_EN, "the trim holds once realignment is on");
      check_align(1, "before the calibration's acquisition");
      check(dips == 0, $sformatf("no window withheld with tracking off (%0d)", dips));
    end

    // ---- 16. acquisition that never locks ----
    power_on("acquisition timeout");
    plant.pump_dead = 1;
    // the ring 0.4 % fast in its band (80 ps a period): started at zero phase error by ALIGN, a
    // ring right on the target (band 15 at proc 1) would hold LK with no pump, and be locked
    plant.proc = 1.004;
    release_reset();
    cycles(1500);
    apb_read(4'd2, r);
    check(r[5] && !r[0] && !RLG_EN, $sformatf("STATUS.ACQTO after 1000 periods (0x%02h)", r));
    check(n32 == 10, $sformatf("a second band search (%0d counts)", n32));
    check_align(2, "again after the time-out's new search");

    // ---- 17. enables: EN, OE, RLGEN ----
    power_on("EN off and on");
    release_reset();
    cal_off();
    wait_rlg(3000);
    apb_write(4'd9, 8'h00);  // ERR, to see the restart clear it
    apb_write(4'd0, 8'h4E);  // EN = 0
    cycles(3);
    check(PD && RST && !CPEN && !RLG_EN && !OEN && !PRESET && !GATE && !LOCKED, "EN = 0: all off");
    apb_write(4'd0, 8'h4F);
    wait_rlg(3000);
    apb_read(4'd2, r);
    check(RLG_EN && r == 8'h41 && pd_rises == 1, $sformatf("EN = 1: restart from power-up, flags cleared (0x%02h)", r));
    check_align(2, "once a start");
    power_on("OE and RLGEN off");
    release_reset();
    cal_off();
    apb_write(4'd0, 8'h45);  // RLGEN = 0, OE = 0
    for (i = 0; i < 3000 && !LOCKED; i++) cycles(1);
    cycles(50);
    check(LOCKED && !RLG_EN && !OEN, "RLGEN = 0, OE = 0: locked, no realignment, no output");
    apb_write(4'd0, 8'h4F);
    cycles(3);
    check(RLG_EN && OEN, "RLGEN = 1, OE = 1 take effect when locked");
    check_align(1, "with RLGEN and OE off");

    // ---- 18. a phalign that misses its end of count: acquisition from the ring's own phase ----
    power_on("ALIGN without effect");
    plant.align_on = 0;
    release_reset();
    cal_off();
    wait_rlg(3000);
    $display("info [%s] phase error at the release %0.0f ps", cname, plant.e_align * 1e12);
    check(RLG_EN && locked_falls == 0 && rlg_short == 0, "locks from an unaligned start");
    check_align(1, "raised even so");

    // ---- 19. offset tracking: one window withheld every K periods (K = 16, 256, 2048) ----
    for (k = 0; k < 3; k++) begin
      b = (k == 0) ? 0 : (k == 1) ? 4 : 7;  // KSEL
      power_on($sformatf("tracking, K = %0d", 16 << b));
      plant.off_ps = 9.0;
      release_reset();
      calcfg({3'b001, 3'(b), 2'b11});  // CALEN, OTEN, KSEL, V 16
      wait_rlg(3000);
      t0 = plant.slips;
      nn = (16 << b) * 8 + 40;
      cycles(nn);
      $display("info [%s] %0d windows withheld in %0d periods, %0d trim steps", cname, dips, nn, trk_moves);
      check(gap_bad == 0 && dips >= nn / (16 << b) - 1 && dips <= nn / (16 << b),
            $sformatf("%0d windows withheld in %0d periods, each %0d periods after the last (%0d off)", dips, nn, 16 << b, gap_bad));
      check(dip_bad == 0, $sformatf("RLG_EN alone drops in a withheld window: locked, pump on, no PRESET, GEAR or band move; STATUS.RLG high (%0d not)", dip_bad));
      check(locked_falls == 0 && plant.slips == t0 && LOCKED && inv_bad == 0, "locked through the withheld windows, no slip");
      apb_read(4'd2, r);
      check(r == 8'h41, $sformatf("STATUS locked and realigned, no flag (0x%02h)", r));
      check(real'(TRIM) - plant.zero_code() <= 2.0 && real'(TRIM) - plant.zero_code() >= -2.0,
            $sformatf("code %0d within two steps of the zero %0.2f", TRIM, plant.zero_code()));
    end

    power_on("tracking off (OTEN = 0), realignment off, loss of lock");
    plant.off_ps = -14.0;
    release_reset();
    calcfg(8'h01);  // CALEN, OTEN off, K 16, V 8
    wait_rlg(3000);
    r = {1'b0, TRIM};
    cycles(2000);
    check(dips == 0 && trk_periods == 0 && TRIM == r[6:0],
          $sformatf("OTEN = 0: no window withheld (%0d), the code holds (%0d, was %0d)", dips, TRIM, r));
    apb_write(4'd0, 8'h4D);  // RLGEN off
    calcfg(8'h03);  // OTEN on, K 16, V 8
    cycles(2000);
    check(dips == 0 && trk_periods == 0 && TRIM == r[6:0] && !RLG_EN && LOCKED,
          $sformatf("RLGEN = 0: tracking paused, no window withheld (%0d), the code holds (%0d)", dips, TRIM));
    plant.off_ps = -4.0;  // the offset moves while paused: 6 steps up
    apb_write(4'd0, 8'h4F);  // RLGEN on
    cycles(2000);
    check(RLG_EN && dips >= 120 && gap_bad == 0 && dip_bad == 0,
          $sformatf("RLGEN = 1: windows withheld every 16 periods from RLG_EN's rise (%0d, %0d off)", dips, gap_bad));
    check(real'(TRIM) - plant.zero_code() <= 2.0 && real'(TRIM) - plant.zero_code() >= -2.0,
          $sformatf("the code follows the moved offset: %0d, zero %0.2f", TRIM, plant.zero_code()));
    i = dips;
    plant.lk_force = 1;  // loss of lock: tracking pauses
    cycles(40);
    check(locked_falls == 1 && !RLG_EN, "LK low: loss of lock");
    plant.lk_force = 0;
    wait_rlg(2000);
    cycles(500);
    check(RLG_EN && dips >= i + 28 && gap_bad == 0 && dip_bad == 0,
          $sformatf("after the relock windows withheld again, the first 16 periods after RLG_EN rose (%0d, %0d off)", dips - i, gap_bad));
    check(paused_moves == 0 && dip_unexp == 0, $sformatf("no trim step while paused (%0d)", paused_moves));

    // ---- 20, 21. tracking follows the replica's drift through a temperature ramp ----
    // tt: +24.5 ps at -40 C to -9.4 ps at 125 C (33.9 ps), K 256, V 16 (the reset values), ramp up
    // in 400000 periods (8 ms); fs: +21.9 to -19.2 ps (41.1 ps), K 64, V 8, ramp down in 100000
    for (k = 0; k < 2; k++) begin
      power_on(k ? "tracking, fs offset law, 125 -> -40 C in 2 ms, K 64, V 8" :
                   "tracking, tt offset law, -40 -> 125 C in 8 ms, K 256, V 16");
      plant.temp = k ? 125.0 : -40.0;
      plant.off_ps = k ? 5.0 : 11.9;
      plant.off_tc1 = k ? -0.250 : -0.200;
      plant.off_tc2 = k ? 3.2e-5 : -1.78e-4;
      release_reset();
      if (k) calcfg(8'h0B);  // CALEN, OTEN, K 64, V 8
      wait_rlg(3000);
      px = plant.zero_code();
      check(real'(TRIM) - px <= 1.0 && real'(TRIM) - px >= -1.0,
            $sformatf("the search at %0.0f C: code %0d within one step of the zero %0.2f", plant.temp, TRIM, px));
      t0 = plant.slips;
      w0 = TRIM;
      nn = k ? 100000 : 400000;
      dmax = 0.0;
      for (i = 0; i < nn; i++) begin
        plant.temp = k ? 125.0 - 165.0 * i / nn : -40.0 + 165.0 * i / nn;
        cycles(1);
        dev = real'(TRIM) - plant.zero_code();
        if (dev < 0.0) dev = -dev;
        if (dev > dmax) dmax = dev;
      end
      dend = 0.0;
      for (i = 0; i < 20000; i++) begin  // the hold at the end temperature
        cycles(1);
        dev = real'(TRIM) - plant.zero_code();
        if (dev < 0.0) dev = -dev;
        if (dev > dend) dend = dev;
      end
      $display("info [%s] code %0d -> %0d (zero %0.2f -> %0.2f), %0d steps, largest distance %0.2f steps in the ramp, %0.2f in the hold; %0d windows withheld; %0d band steps",
               cname, w0, TRIM, px, plant.zero_code(), trk_moves, dmax, dend, dips, band_steps);
      check(dmax <= 2.0, $sformatf("the code within two steps of the plant's zero through the ramp (%0.2f)", dmax));
      check(dend <= 1.5, $sformatf("and within one step and a half in the hold (%0.2f)", dend));
      check(locked_falls == 0 && plant.slips == t0 && LOCKED, "no loss of lock, no slip");
      check(band_steps >= 1 && paused_moves == 0,
            $sformatf("tracking paused through %0d band steps: no trim step (%0d)", band_steps, paused_moves));
      check(gap_bad == 0 && dip_bad == 0 && dips >= trk_periods / k_exp - band_steps - 1 && dips <= trk_periods / k_exp,
            $sformatf("a window withheld every %0d periods of tracking: %0d in %0d periods (%0d off)", k_exp, dips, trk_periods, gap_bad));
      check(inv_bad == 0 && rlg_short == 0, "invariants and LK streaks through the ramp");
      check(vote_bad == 0 && votes_seen >= dips - 1 && votes_seen <= dips,
            $sformatf("one vote a withheld window, each the withheld period's EARLY: %0d votes, %0d windows, %0d not", votes_seen, dips, vote_bad));
      check(vote_win_bad == 0 && votes_seen > 0,
            $sformatf("each vote is for the period whose window the plant withheld at A3B's rise: %0d votes, %0d for another period",
                      votes_seen, vote_win_bad));
    end

    // ---- 22. offsets beyond either end: the trim at the end, CALCFG.TEND; live ----
    for (k = 0; k < 2; k++) begin
      power_on($sformatf("offset beyond the %s end", k ? "low" : "high"));
      plant.off_ps = k ? -130.0 : 130.0;
      release_reset();
      calcfg(8'h03);  // CALEN, OTEN, K 16, V 8
      wait_rlg(3000);
      apb_read(4'd6, r);
      check(TRIM == (k ? 7'd0 : 7'd127) && r[7], $sformatf("the search ends at code %0d, TEND set (CALCFG 0x%02h)", TRIM, r));
      cycles(2000);
      apb_read(4'd6, r);
      check(TRIM == (k ? 7'd0 : 7'd127) && r[7] && dips >= 120,
            $sformatf("tracking holds the end: code %0d, TEND (CALCFG 0x%02h)", TRIM, r));
      plant.off_ps = 0.0;  // back in range: 64 steps at 128 periods a step at best
      cycles(12000);
      apb_read(4'd6, r);
      check(!r[7] && real'(TRIM) - plant.zero_code() <= 2.0 && real'(TRIM) - plant.zero_code() >= -2.0,
            $sformatf("the offset back at 0: code %0d, TEND clear (CALCFG 0x%02h)", TRIM, r));
      apb_write(4'd5, k ? 8'd100 : 8'd20);  // a code loaded while tracking
      cycles(3);
      check(TRIM == (k ? 7'd100 : 7'd20), $sformatf("a TRIM write while tracking loads the code (%0d)", TRIM));
      cycles(8000);
      check(real'(TRIM) - plant.zero_code() <= 2.0 && real'(TRIM) - plant.zero_code() >= -2.0,
            $sformatf("tracking walks back from it: code %0d", TRIM));
      check(locked_falls == 0 && gap_bad == 0 && dip_bad == 0 && paused_moves == 0, "locked throughout");
    end

    // ---- 23. EARLY stuck: from power-up, then the other way while tracking ----
    for (k = 1; k <= 2; k++) begin
      power_on($sformatf("EARLY stuck %s, then %s", k == 1 ? "high" : "low", k == 1 ? "low" : "high"));
      plant.early_force = k;
      release_reset();
      calcfg(8'h03);  // CALEN, OTEN, K 16, V 8
      wait_rlg(3000);
      t0 = plant.slips;
      apb_read(4'd6, r);
      check(TRIM == (k == 1 ? 7'd127 : 7'd0) && r[7],
            $sformatf("the search ends at code %0d, TEND set (CALCFG 0x%02h)", TRIM, r));
      cycles(2000);
      check(TRIM == (k == 1 ? 7'd127 : 7'd0) && RLG_EN && dips >= 120, $sformatf("tracking holds it (%0d)", TRIM));
      plant.early_force = 3 - k;
      cycles(128 * 127 + 1000);
      apb_read(4'd6, r);
      apb_read(4'd2, r2);
      check(TRIM == (k == 1 ? 7'd0 : 7'd127) && r[7],
            $sformatf("stuck the other way: tracking drives the code to %0d, TEND set (CALCFG 0x%02h)", TRIM, r));
      check(locked_falls == 0 && plant.slips == t0 && RLG_EN && r2 == 8'h41 && inv_bad == 0,
            $sformatf("the lock undisturbed: no loss of lock, no slip, STATUS 0x%02h", r2));
      check(gap_bad == 0 && dip_bad == 0 && paused_moves == 0, "windows withheld every 16 periods throughout");
      plant.early_force = 0;
    end

    // ---- withheld windows and the trim through every case ----
    check(dip_unexp_all == 0 && dip_bad_all == 0 && gap_bad_all == 0 && dips_all > 0,
          $sformatf("through every case: %0d windows withheld, %0d with tracking off, %0d out of step, %0d with another output moving",
                    dips_all, dip_unexp_all, gap_bad_all, dip_bad_all));
    check(paused_moves_all == 0, $sformatf("through every case: no trim step outside a search, a write or tracking (%0d)", paused_moves_all));
    check(vote_bad_all == 0 && votes_all > 0,
          $sformatf("through every case: every vote counted is a withheld period's EARLY, never a windowed period's toss (%0d votes, %0d not)",
                    votes_all, vote_bad_all));
    check(vote_win_bad_all == 0 && votes_all > 0,
          $sformatf("through every case: the period voted is the period whose window the plant withheld (%0d votes, %0d for another period)",
                    votes_all, vote_win_bad_all));
    check(dip_win_bad_all == 0 && dips_all > 0,
          $sformatf("through every case: each one-period dip of RLG_EN withheld its own period's window in the plant and no other (%0d dips, %0d not)",
                    dips_all, dip_win_bad_all));

    // ---- ALIGN through every case ----
    check(al_bad_all == 0 && rel_noalign_all == 0,
          $sformatf("through every case: %0d ALIGN periods out of place, %0d releases from a search without ALIGN",
                    al_bad_all, rel_noalign_all));
    check(gear_bad == 0, $sformatf("through every case: GEAR only from a release to lock, with the pump on (%0d breaches)",
                                   gear_bad));

    $display("info simulated %0.3f ms (%0d reference periods)", $realtime / 1e6, int'($realtime / 20.0));
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  initial begin
    #50ms;
    $display("FAIL bench time-out");
    $display("failures = %0d", failures + 1);
    $display("checks = %0d", checks);
    $finish;
  end
endmodule
