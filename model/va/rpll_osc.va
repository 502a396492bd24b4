// rpll_osc: behavioural realigned ring oscillator of PUKAR (the model's VCO).
//
// Four-stage pseudo-differential ring, seen as one phase phi with a1 rising at phi = 0
// and one stage delay = pi/4 (blocks: "Ring timing"). The phase is kept as a bounded
// quadrature pair (xs, ys) = (cos phi, sin phi): OpenVAF has no idtmod, cross, timer,
// transition or absdelay, and an ever-growing phase state loses resolution.
//
//   f     = (I0*(1 + tc*dT + tc2*dT^2) + g*(1 + tg*dT)*(V(vctrl) - VC_MID)) / (C0 + band*Cu),
//           dT = V(temp) - 27: the temperature in C is an input node (a transient runs at one
//           .temp, so a ramp drives this node); tg = tc, tc2 = 0 is the fit's first law
//           (I0 + g dV)(1 + tc dT)
//   phi'  = 2*pi*f - kp*gate*wrap(phi - th)
//   th'   = 2*pi*f*gate - (1 - WIN)*(1 - REFI)*th/tau_th   (target phase: 0 at the injected edge)
//   gate  = WIN * REFI                            (from the injected edge until WIN closes)
//   RST   (phalign or the controller): the ring runs on to its reset state, a1 about to rise
//         (phi = -dstop), and stays there; released, a1 rises at once. The rate falls linearly
//         to 0 over the last dstop of phase before the stop, so the stop is smooth; a ring that
//         RST finds within dstop past the stop (a1 just risen) stands where it is.
//
// With kp = -ln(1 - beta)/tw and a gate of area tw, one realignment leaves (1 - beta) of the
// phase error that the ring had at the injected edge: beta is the realigning factor, linear
// over the whole +-pi of error. tw must be the gate's width in the deck (REFI rise to WIN fall).
// beta moves with the temperature node as beta (1 + tb1 dT + tb2 dT^2) (the fit bench's quadratic
// through beta measured at -40, 27 and 125 C; tb1 = tb2 = 0 holds it at beta), within 0-0.99.
// th is cleared only while WIN and REFI are both low, so it is 0 when REFI's edge comes, its zero
// falls in the middle of REFI's edge, and it is not pulled back while WIN's edge falls (a reset
// on WIN alone biased the pull by 1.3 ps; see the note model-realign-target).
//
// Rotating frame (fr > 0; fr = 0 is the plain pair above): the state is the pair in a frame that
// turns at 2 pi fr, (X + iY) = (x + iy) e^(-i 2 pi fr t), so X' = -(wi - 2 pi fr) Y + ..., and the
// taps rotate it back with the exact time. A trapezoidal step h slows a pair turning at rate W by
// (W h)^2/12 (47 ppm at 400 MHz and 10 ps, 0.12 % at 50 ps); in the frame only W = wi - 2 pi fr
// errs, near nothing once the ring runs at fr, so the step needs no cycle-count for frequency.
// Step bounds (hstep, hgate > 0; 0 is none): a3b's rising edge clocks the divider and so times FB
// at the PFD, a1's is what fcnt counts, and adc_bridge fires at the first time point after a
// crossing (up to one step late); steps of at most hstep are made equal so that one lands hedge
// after each of those crossings, whose logic edge is then hedge late at any step. hgate while the gate (WIN and REFI) or RST is on, where the
// phase is pulled or stopped (in the frame, a standing ring turns at -2 pi fr).
//
// The frequency law is the architecture's ("Behavioural loop in ngspice"): I0, g in A and A/V,
// C0, Cu as the charge per ring period at one unit of code (the ring's swing and its eight
// stage transitions are folded into them), so that f = I/Q. Defaults: 640 MHz at band 0 and
// VC_MID, Kvco/f = g/I0 = 0.25 /V (100 MHz/V at 400 MHz), f(0)/f(31) = 2.4; placeholders from
// the architecture's budgets, to be fitted from the ring benches.
`include "constants.vams"
`include "disciplines.vams"

module rpll_osc(vctrl, band, win, refi, temp, rst, a1, a1b, a2, a2b, a3b, a4, xs, ys);
    input vctrl, band, win, refi, temp, rst;
    output a1, a1b, a2, a2b, a3b, a4;
    inout xs, ys;
    electrical vctrl, band, win, refi, temp, rst, a1, a1b, a2, a2b, a3b, a4, xs, ys;
    electrical th;

    parameter real i0 = 100e-6 from (0:inf);        // A: ring current at VC_MID
    parameter real g = 25e-6 from [0:inf);          // A/V: vti transconductance
    parameter real c0 = 156.25e-15 from (0:inf);    // C: charge per period, band 0
    parameter real cu = 7.0565e-15 from [0:inf);    // C: per band code (f(0)/f(31) = 2.4)
    parameter real vcmid = 0.6;                     // V: VC_MID = VDD/2
    parameter real tc = 0.0;                        // 1/K: I0's temperature coefficient
    parameter real tc2 = 0.0;                       // 1/K^2: I0's second-order term
    parameter real tg = 0.0;                        // 1/K: g's temperature coefficient
    parameter real dstop = 0.05 from (0:1);         // rad: RST's stop, before a1 rises
    parameter real beta = 0.6 from [0:1);           // realigning factor at 27 C
    parameter real tb1 = 0.0;                       // 1/K: beta (1 + tb1 dT + tb2 dT^2), dT = T - 27 C
    parameter real tb2 = 0.0;                       // 1/K^2
    parameter real tw = 150e-12 from (0:inf);       // s: gate width (REFI rise to WIN fall)
    parameter real vth = 0.5;                       // V: logic threshold of WIN and REFI
    parameter real vlog = 1.0;                      // V: logic high of WIN and REFI
    parameter real vmid = 0.5;                      // V: tap output centre
    parameter real vamp = 0.5;                      // V: tap output amplitude
    parameter real kamp = 2e8 from [0:inf);         // 1/s: amplitude restoring rate
    parameter real tau_th = 20e-12 from (0:inf);    // s: target phase reset between gates
    parameter real tsc = 1e-12 from (0:inf);        // s: state equation scale (currents ~ mA)
    parameter real fr = 0.0 from [0:inf);           // Hz: the state's frame (the loop's target N fref)
    parameter real hstep = 0.0 from [0:inf);        // s: the longest step (0: no bound of its own)
    parameter real hedge = 1e-12 from [0:inf);      // s: the time point after a3b's rising crossing
    parameter real hgate = 0.0 from [0:inf);        // s: step while gated or reset (0: no bound)

    real f, b, w, x, y, r2, gw, gr, gate, t, d, kp, wi, dt, gs, ds, run, wr, cr, sr, xf, yf, ph, da, ta, h;
    integer ns;

    analog begin
        dt = V(temp) - 27.0;
        f = (i0*(1.0 + tc*dt + tc2*dt*dt) + g*(1.0 + tg*dt)*(V(vctrl) - vcmid))
            / (c0 + V(band)*cu);
        if (f < 1e6) f = 1e6;
        w = 2.0*`M_PI*f;

        // gate: WIN and REFI as smooth 0..1 levels (clamped)
        gw = V(win)/vlog;  gw = (gw < 0.0) ? 0.0 : ((gw > 1.0) ? 1.0 : gw);
        gr = V(refi)/vlog; gr = (gr < 0.0) ? 0.0 : ((gr > 1.0) ? 1.0 : gr);
        gate = gw*gr;

        // the ring's pair (x, y) from the state (xf, yf) in the frame turning at wr
        wr = 2.0*`M_PI*fr;
        cr = cos(wr*$abstime);
        sr = sin(wr*$abstime);
        xf = V(xs);
        yf = V(ys);
        x = xf*cr - yf*sr;
        y = xf*sr + yf*cr;
        t = V(th);
        r2 = x*x + y*y;
        // wrapped phase of the ring relative to the target phase th
        d = atan2(y*cos(t) - x*sin(t), x*cos(t) + y*sin(t));
        b = beta*(1.0 + tb1*dt + tb2*dt*dt);
        b = (b < 0.0) ? 0.0 : ((b > 0.99) ? 0.99 : b);
        kp = -ln(1.0 - b)/tw;
        // RST: the ring's rate, 1 until dstop before the stop phase -dstop, falling to 0 there
        gs = V(rst)/vlog;  gs = (gs < 0.0) ? 0.0 : ((gs > 1.0) ? 1.0 : gs);
        ds = atan2(y*cos(dstop) + x*sin(dstop), x*cos(dstop) - y*sin(dstop));   // phi + dstop
        run = (ds <= -dstop || ds > dstop) ? 1.0 : ((ds < 0.0) ? -ds/dstop : 0.0);
        wi = w*(1.0 - gs*(1.0 - run)) - kp*gate*d;

        // state equations in the frame, scaled by tsc: x' = -wi*y + k(1-r2)x, y' = wi*x + k(1-r2)y
        // turned by -wr t: xf' = -(wi - wr)*yf + k(1-r2)xf, yf' = (wi - wr)*xf + k(1-r2)yf
        I(xs) <+ tsc*ddt(V(xs)) - tsc*(-(wi - wr)*yf + kamp*(1.0 - r2)*xf);
        I(ys) <+ tsc*ddt(V(ys)) - tsc*( (wi - wr)*xf + kamp*(1.0 - r2)*yf);

        // step bounds (1 s: none): equal steps of at most hstep that land hedge after the next rising
        // crossing of a3b (phi = -pi/2) or a1 (phi = 0; ta, the time left at the rate w); hgate while
        // gated or reset
        h = 1.0;
        if (hstep > 0.0) begin
            ph = atan2(y, x);
            da = -0.5*`M_PI - ph;
            if (da <= 0.0) da = da + 2.0*`M_PI;
            if (ph < 0.0 && -ph < da) da = -ph;
            ta = da/w + hedge;
            ns = ta/hstep;                  // rounds to the nearest (OpenVAF has no ceil)
            if (ns*hstep < ta) ns = ns + 1;
            h = ta/ns;
        end
        if (hgate > 0.0 && (gate > 0.0 || gs > 0.0) && h > hgate)
            h = hgate;
        $bound_step(h);
        I(th) <+ tsc*ddt(V(th)) - tsc*(w*gate - (1.0 - gw)*(1.0 - gr)*t/tau_th);

        // taps: sin(phi + alpha), alpha = the tap's lead on a1 in stage delays * pi/4
        V(a1)  <+ vmid + vamp*y;                             // rises at phi = 0
        V(a1b) <+ vmid - vamp*y;                             // +4 stages
        V(a2)  <+ vmid + vamp*(x - y)*`M_SQRT1_2;           // rises at -3 tau
        V(a2b) <+ vmid + vamp*(y - x)*`M_SQRT1_2;           // +1 tau
        V(a3b) <+ vmid + vamp*x;                             // rises at -2 tau
        V(a4)  <+ vmid + vamp*(x + y)*`M_SQRT1_2;           // rises at -1 tau
    end
endmodule
