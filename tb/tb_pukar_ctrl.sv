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
  logic [4:0] BAND, TRIM;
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
  int rel_step = 0;  // releases within a band step
  int al_bad_all = 0, rel_noalign_all = 0;  // through every case
  int preset_run = 0;  // periods of PRESET high before this one
  logic [4:0] al_band = '0;  // band during the last ALIGN
  bit al_q = 0, preset_q = 0, cpen_q = 0;
  int al_run = 0;  // periods of ALIGN high before this one (the controller holds it for two)
  bit rel;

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
    preset_run = 0;
    al_band = '0;
    al_q = 0;
    al_run = 0;
    preset_q = 0;
    cpen_q = 0;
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
    return plant.off_ps - (real'(TRIM) - 16.0) * 2.5;
  endfunction

  logic [7:0] r, r2;
  logic [7:0] snap[0:5];
  task automatic snapshot();
    int a;
    for (a = 0; a < 6; a++) apb_read(4'(a), snap[a]);
  endtask

  // ---- the cases ----
  int i, k, b, e, t0, bexp, nn, w0;
  real ft, px;
  int errs[4] = '{-1, 0, 1, 2};
  real procs[5] = '{0.82, 0.91, 1.0, 1.09, 1.18};
  real offs[6] = '{17.0, -23.0, 0.6, -36.0, 45.0, -45.0};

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
    check(r == 8'h30, $sformatf("TRIM reset 0x30, read 0x%02h", r));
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
    apb_write(4'd5, 8'h10);  // calibration off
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
      apb_write(4'd5, 8'h10);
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
    apb_write(4'd5, 8'h10);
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
    check(rel_step == band_steps && rel_step >= 2,
          $sformatf("every band step released its pump without ALIGN (%0d releases, %0d steps)", rel_step, band_steps));

    // ---- 10. blanking lasts at most 5 us; slips stay armed (review D4) ----
    for (k = 0; k < 2; k++) begin
      power_on($sformatf("blanking ends, BLANK = %0d", k ? 4 : 15));
      release_reset();
      apb_write(4'd5, 8'h10);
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
    apb_write(4'd5, 8'h10);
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
    apb_write(4'd5, 8'h10);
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
    apb_write(4'd5, 8'h10);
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
    apb_write(4'd5, 8'h10);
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
    apb_write(4'd5, 8'h10);
    apb_write(4'd0, 8'h4B);  // TRKEN = 0
    wait_rlg(3000);
    plant.vc_force = 1;
    cycles(40);
    check(band_steps == 0 && RLG_EN, "TRKEN = 0: no band step");
    plant.vc_force = 0;

    // ---- 12. register block: good and bad writes ----
    power_on("registers");
    release_reset();
    apb_write(4'd5, 8'h10);
    wait_rlg(3000);
    apb_write(4'd3, 8'h5A);
    apb_read(4'd3, r);
    check(r == 8'h5A, $sformatf("LOCKCFG reads back 0x5A (0x%02h)", r));
    apb_write(4'd3, 8'hFA);
    snapshot();
    check(snap[2] == 8'h41, $sformatf("STATUS before the bad writes 0x%02h", snap[2]));
    for (k = 2; k < 16; k++) begin
      if (k == 3 || k == 5) continue;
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
      check((r & 8'h7F) == snap[2], "... leaves the other STATUS bits");
      apb_read(4'(k), r2);
      if (k >= 6) check(r2 == 8'h00, "an unused address reads 0");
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
    check(r == 8'h0B && TRIM == 5'd11, $sformatf("TRIM write loads the trim (0x%02h, pin %0d)", r, TRIM));
    PSEL = 0;
    PADDR = 4'd0;
    #1;
    check(PRDATA == 8'h00, "PRDATA is 0 with PSEL low");
    check(locked_falls == 0 && inv_bad == 0, "register traffic leaves the lock alone");

    // ---- 13. manual band and a commanded relock ----
    power_on("manual band");
    release_reset();
    apb_write(4'd5, 8'h10);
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
    apb_write(4'd5, 8'h10);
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

    // ---- 15. offset calibration ----
    for (k = 0; k < 6; k++) begin
      power_on($sformatf("calibration, offset %0.1f ps", offs[k]));
      plant.off_ps = offs[k];
      release_reset();
      wait_rlg(3000);
      r = {3'b000, TRIM};
      if (offs[k] > 37.5) check(TRIM == 5'd31, $sformatf("offset beyond +range: code 31 (%0d)", TRIM));
      else if (offs[k] < -40.0) check(TRIM == 5'd0, $sformatf("offset beyond -range: code 0 (%0d)", TRIM));
      else check(residual_ps() <= 5.0 && residual_ps() >= -5.0,
                 $sformatf("code %0d leaves %0.1f ps (at most 5)", TRIM, residual_ps()));
      cycles(100);
      check(TRIM == r[4:0] && RLG_EN, "the trim holds once realignment is on");
      check_align(1, "before the calibration's acquisition");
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
    apb_write(4'd5, 8'h10);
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
    apb_write(4'd5, 8'h10);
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
    apb_write(4'd5, 8'h10);
    wait_rlg(3000);
    $display("info [%s] phase error at the release %0.0f ps", cname, plant.e_align * 1e12);
    check(RLG_EN && locked_falls == 0 && rlg_short == 0, "locks from an unaligned start");
    check_align(1, "raised even so");

    // ---- ALIGN through every case ----
    check(al_bad_all == 0 && rel_noalign_all == 0,
          $sformatf("through every case: %0d ALIGN periods out of place, %0d releases from a search without ALIGN",
                    al_bad_all, rel_noalign_all));
    check(gear_bad == 0, $sformatf("through every case: GEAR only from a release to lock, with the pump on (%0d breaches)",
                                   gear_bad));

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
