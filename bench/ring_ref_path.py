"""ring_ref_path: where REF's edge enters the ring while WIN is low (design review F18).

Not ported yet: the realignment part that this script edits moved from the ring bench to the fit bench
(model/realign.py; docs/notes/fit-realignment.md). It reads a ring-bench run folder made with
bench/ring.sp as it stood before that move (commit d9d2264 and earlier) and stops with its own
message on a newer one.

    signoff sim signoff/pukar.toml ring --corner ss_hot --at temp=27 --out OUT
    python3 bench/ring_ref_path.py OUT/spec/ring/ss_hot_temp_27.0 [--only a,b,...] [-j N] [--plot PNG]

Reads signoff's own run folder of the ring bench (run.sp, cells.spice with the extracted rlg_core,
run.log) and reruns the bench's realignment part, its runs A, B and L unchanged, on copies of the
extracted netlist, each with one path from REF's edge into the ring taken away. The tuning sweep and
the drift part are left out: the band nearest 400 MHz, its centre frequency and vr are read from the
run's own log. Run L runs two REF periods longer than in the bench (the figures the bench prints
come from times before that) and its waveforms are written out. The copies live in OUT's run folder
under ref_path/ (not committed); ngspice runs one thread a deck, -j decks at a time.

Coupling capacitors are never deleted: a capacitor between the two sides is split into one to VSS
on each side, so that every node keeps its load and only the coupling goes.

Printed for each case: the bench's own figures (disturb_off_ps, beta, offset_ps, disturb_on_ps) and
a1's periods (rising crossings of na1 - na1b) in REF period kc, the one whose window the bench
withholds, against the REF period's mean tper/8: the rise step is the sum of the four periods around
the injected rising edge (the period before it, the one it opens and the next two), the fall step
that of the next four, around the injector's falling edge, which comes half a REF period later. The
pattern: the eight a1 crossings after a REF edge against a uniform grid of tper/8 (zero mean), over
the steady REF periods ks and kc + 1; its fundamental a (ps) and the spur it gives at a1,
20 log10(pi f0 a) with f0 = 8 / tper.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

# node groups of the extracted rlg_core (Magic's names of the schematic's nets)
RING = re.compile(r'^(na\d|na\db|xb\d_n\d|xb\db_n\d|A1|A1B|A2|A2B|A3B|A4|t3|t4b|xt\d_m|xt\db_m|vr)$')
REFBUF = re.compile(r'^(REF|rn|rp|rn2|CLKR|REFD|REFI|tr0b|xtr0_m|xtr0b_m|r000|r000b|r00|r00b|r0|r0b'
                    r'|xbr00_n\d|xbr00b_n\d|xbr0_n\d|xbr0b_n\d|xtri_m)$')
INJ = re.compile(r'^(r1|r1b|tr1|tr1b|xtr1_m|xtr1b_m|xbr1_n\d|xbr1b_n\d|ji|jib|xbj_n\d|xbjb_n\d'
                 r'|xtj_m|xtjb_m)$')
FOLLOWER = re.compile(r'^(vrr|g2|fx|fs|fk|sk|qn|pdb)$')
# the nodes that the refbuf's three stages, the replica's r1 and the injector drive on vrr
ON_VRR_ALL = re.compile(r'^(r000|r000b|r00|r00b|r0|r0b|r1|r1b|ji|jib|xbr.*|xbj.*|xtr.*)$')
ON_VRR_REFBUF = re.compile(r'^(r000|r000b|r00|r00b|r0|r0b|xbr00.*|xbr0_.*|xbr0b_.*)$')

# The switch row's wiring beside the injector's lines (layout/rlg_core.tcl, drow of the switch row
# and the Metal3 lines of the gap): coupling of two parallel wires of the drawn widths and gaps,
# from Magic's extraction of two 10 um wires with the kit's rules (fF/um): Metal2 0.26 um at
# 0.34 um 0.132, Metal3 0.3 um at 0.5 um 0.082. Parallel lengths (um): line C (ji, jib) beside D
# (na1, na1b) and, on the left, B (na4) over the switch row, 15.3; the channel tracks p,ji|p,na1
# 9.6, p,jib|p,na1b 8.2, n,jib|n,na1b 6.2, n,na4|n,ji 7.8. The rest of each pair's extracted
# coupling lies in the transmission gates' interleaved source and drain strips.
WIRE_FF = {('ji', 'na1'): 15.3 * 0.082 + 9.6 * 0.132,
           ('jib', 'na1b'): 15.3 * 0.082 + (8.2 + 6.2) * 0.132,
           ('ji', 'na4'): 15.3 * 0.082 + 7.8 * 0.132}

CASES = [
    ('a', 'as extracted'),
    ('nowin', 'as extracted, no window at all in run L (WIN low throughout)'),
    ('refbuf_cc', "REF's buffer (REF, rn, rp, rn2, CLKR, r000 to r0 and their nodes, REFD, REFI) "
                  "uncoupled from the ring's nodes and vr"),
    ('inj_cc', "the replica's r1 and the injector (ji, jib and their nodes) uncoupled from the ring's "
               "nodes and vr"),
    ('fol_cc', "the vrr follower's nodes (vrr, g2, fx, fs, fk, sk, qn, pdb) uncoupled from the ring's "
               "nodes and vr"),
    ('vrr_ideal', "the refbuf's three stages, the replica's r1 and the injector on an ideal supply at "
                  "vrr's mean (1 ohm, 10 nF), the follower left unloaded"),
    ('vrr_refbuf', "the refbuf's three stages alone on that ideal supply"),
    ('pb_ideal', "the ring's source XMPO's gate (and pb's coupling to vr) on an ideal pb"),
    ('tg_out', "the four rlgsw devices taken out (their drawn strips' coupling kept), WIN low "
               "throughout"),
    ('shield', "what-if: the switch row's wiring beside ji and jib shielded (WIRE_FF of each pair to "
               "VSS), the strips' coupling kept"),
    ('neutral', "what-if: each drawn coupling of ji and jib to a ring node mirrored onto that node's "
                "complement (ji-na1b, jib-na1, ji-na4b)"),
]


def read_log(path):
    vals = {}
    for line in open(path, errors='replace'):
        m = re.match(r'^(?:\w+\.)?([A-Za-z_0-9]+)\s+=\s+([-+0-9.eE]+)(\s|$)', line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    return vals


def split_caps(lines, pred):
    out, n, tot = [], 0, 0.0
    for line in lines:
        t = line.split()
        if line.startswith('C') and len(t) >= 4 and pred(t[1], t[2]):
            out += ['%sa %s VSS %s' % (t[0], t[1], t[3]), '%sb %s VSS %s' % (t[0], t[2], t[3])]
            n += 1
            tot += float(t[3])
        else:
            out.append(line)
    return out, '%d capacitors, %.2f fF' % (n, tot * 1e15)


def between(a, b):
    return lambda x, y: bool((a.match(x) and b.match(y)) or (a.match(y) and b.match(x)))


def before_ends(lines, add):
    i = max(k for k, line in enumerate(lines) if line.startswith('.ends rlg_core'))
    return lines[:i] + add + lines[i:]


def resupply(lines, nodes, val):
    out, n = [], 0
    for line in lines:
        t = line.split()
        if line.startswith('X') and 'sg13_lv_pmos' in line and len(t) > 5 and 'vrr' in t[1:5]:
            other = t[1] if t[3] == 'vrr' else t[3]
            if nodes.match(other):
                t[1:5] = ['vrri' if x == 'vrr' else x for x in t[1:5]]
                line = ' '.join(t)
                n += 1
        elif line.startswith('C') and len(t) >= 4 and 'vrr' in t[1:3]:
            other = t[2] if t[1] == 'vrr' else t[1]
            if nodes.match(other):
                line = ' '.join([t[0]] + ['vrri' if x == 'vrr' else x for x in t[1:3]] + t[3:])
        out.append(line)
    out = before_ends(out, ['Vrri vrrs VSS %.4f' % val, 'Rrri vrrs vrri 1', 'Crri vrri VSS 10n'])
    return out, '%d PMOS devices on vrri = %.4f V' % (n, val)


def netlist(case, lines, vals, pbv):
    if case in ('a', 'nowin'):
        return lines, 'the extraction unchanged'
    if case == 'refbuf_cc':
        return split_caps(lines, between(REFBUF, RING))
    if case == 'inj_cc':
        return split_caps(lines, between(INJ, RING))
    if case == 'fol_cc':
        return split_caps(lines, between(FOLLOWER, RING))
    if case == 'vrr_ideal':
        return resupply(lines, ON_VRR_ALL, vals['rl_vrr'])
    if case == 'vrr_refbuf':
        return resupply(lines, ON_VRR_REFBUF, vals['rl_vrr'])
    if case == 'pb_ideal':
        out, n = [], 0
        for line in lines:
            t = line.split()
            if line.startswith('X') and 'sg13_lv_pmos' in line and t[1:5] == ['vr', 'pb', 'VDD', 'VDD']:
                t[2] = 'pbi'
                line = ' '.join(t)
                n += 1
            elif line.startswith('C') and len(t) >= 4 and set(t[1:3]) == {'pb', 'vr'}:
                line = ' '.join([t[0]] + ['pbi' if x == 'pb' else x for x in t[1:3]] + t[3:])
            out.append(line)
        return before_ends(out, ['Vpbi pbi VSS %.4f' % pbv]), '%d device(s) on pbi = %.4f V' % (n, pbv)
    if case == 'tg_out':
        out, n = [], 0
        for line in lines:
            t = line.split()
            if line.startswith('X') and len(t) > 5 and {t[1], t[3]} in ({'ji', 'na1'}, {'jib', 'na1b'}):
                out.append('* ' + line)
                n += 1
            else:
                out.append(line)
        return out, '%d devices out' % n
    if case == 'shield':
        out, desc = [], []
        for line in lines:
            t = line.split()
            key = tuple(sorted(t[1:3], key=lambda x: x not in ('ji', 'jib'))) if len(t) >= 4 else None
            if line.startswith('C') and key in WIRE_FF:
                c = float(t[3])
                w = min(WIRE_FF[key] * 1e-15, c)
                out += ['%s %s %s %.6g' % (t[0], t[1], t[2], c - w),
                        '%sa %s VSS %.6g' % (t[0], t[1], w), '%sb %s VSS %.6g' % (t[0], t[2], w)]
                desc.append('%s-%s %.2f -> %.2f fF' % (key[0], key[1], c * 1e15, (c - w) * 1e15))
            else:
                out.append(line)
        return out, ', '.join(desc)
    if case == 'neutral':
        add, desc = [], []
        mirror = {'na1': 'na1b', 'na1b': 'na1', 'na4': 'na4b', 'na4b': 'na4'}
        for line in lines:
            t = line.split()
            if line.startswith('C') and len(t) >= 4 and set(t[1:3]) & {'ji', 'jib'}:
                inj = t[1] if t[1] in ('ji', 'jib') else t[2]
                other = t[2] if inj == t[1] else t[1]
                if other in mirror and float(t[3]) > 1e-16:
                    add.append('Cnx%d %s %s %s' % (len(add), inj, mirror[other], t[3]))
                    desc.append('%s-%s %.2f fF' % (inj, mirror[other], float(t[3]) * 1e15))
        return before_ends(lines, add), 'added ' + ', '.join(desc)
    raise ValueError(case)


def deck(run_sp, cells, vals, wamp):
    """The bench's realignment part from signoff's run.sp: the sweep's result fixed, drift left out."""
    s = open(run_sp).read()
    s = s.replace('.include cells.spice', '.include %s' % cells)
    s = s.replace('.param rlev=0 tper=20n wwid=500p tka=1 tkb=1 tkc=1',
                  '.param rlev=0 tper=20n wwid=500p tka=1 tkb=1 tkc=1 wamp=%g' % wamp)
    for a, b in (('pulse(0 {rlev*vdd} {twon}', 'pulse(0 {rlev*vdd*wamp} {twon}'),
                 ('{tkc+50p} {-rlev*vdd} {tkc+wwid+50p} {-rlev*vdd}',
                  '{tkc+50p} {-rlev*vdd*wamp} {tkc+wwid+50p} {-rlev*vdd*wamp}')):
        if a not in s:
            raise SystemExit('ring_ref_path: run.sp has no "%s" (the bench changed)' % a)
        s = s.replace(a, b)
    kb = int(round(vals['f400_band']))
    i0 = s.index('\nlet iv = 0\n')
    i1 = s.index('\n', s.index('\nprint fl_mhz') + 1)
    s = s[:i0] + '\nlet kb = %d\nlet fc[%d] = %.10e\nlet vr_v = %.10e\n' % (
        kb, kb, vals['f400_mhz'] * 1e6, vals['vr_v']) + s[i1:]
    s = s.replace('let tstl = tkcr + dly + 3.5*t0', 'let tstl = tkcr + dly + 3.5*t0 + 2*tper')
    keep = ['let t_ks = tks', 'let t_per = tper', 'let t_kcr = tkcr', 'print t_ks t_per t_kcr',
            'linearize', 'wrdata wave.txt v(xdut.na1) v(xdut.na1b) v(win) v(xdut.vr) v(xdut.vrr) v(xdut.pb)']
    i = s.index('\n', s.index('\nprint vrr_offset_mv') + 1)
    s = s[:i] + '\n' + '\n'.join(keep) + s[i:]
    i0 = s.index('\nalterparam rlev = 0\nalterparam wlev = 0\nalterparam tref = 1\nlet tdeg')
    s = s[:i0] + '\n' + s[s.index('.endc'):]
    return s


def rising(x, y):
    i = np.where((y[:-1] < 0) & (y[1:] >= 0))[0]
    return x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def analyse(folder):
    vals = read_log(os.path.join(folder, 'run.log'))
    w = np.loadtxt(os.path.join(folder, 'wave.txt'))
    t = w[:, 0]
    na1, na1b, win, vr, vrr, pb = (w[:, 2 * k + 1] for k in range(6))
    tc = rising(t, na1 - na1b)
    T, kcr = vals['t_per'], vals['t_kcr']
    tm = T / 8
    rows = {}
    for k in range(-3, 3):
        tr = kcr + 50e-12 + k * T
        c = tc[tc > tr][:9]
        cp = tc[tc < tr][-1:]
        if len(c) < 9 or c[-1] > t[-1] - 1e-9 or not len(cp):
            continue
        p = np.diff(np.concatenate([cp, c])) - tm
        dev = c[:8] - (c[0] + tm * np.arange(8))
        rows[k] = (p[:8], dev - dev.mean(), bool((win[(t > cp[0]) & (t < c[0])] > 0.3).any()))
    if 0 not in rows:
        raise SystemExit('ring_ref_path: %s: REF period kc not found in wave.txt' % folder)
    steady = [rows[k][1] for k in (-3, 1) if k in rows]
    pat = np.mean(steady, axis=0)
    a = 2 / 8 * abs(np.sum(pat * np.exp(-2j * np.pi * np.arange(8) / 8)))
    m = (t > kcr - 3e-9) & (t < kcr - 0.5e-9)
    m2 = (t > kcr) & (t < kcr + 3e-9)
    return dict(vals=vals, rows=rows, pattern=pat, fund=a, dbc=20 * np.log10(np.pi * a / tm),
                vrr_dip=1e3 * (vrr[m2].min() - vrr[m].mean()), vr_pp=1e3 * np.ptp(vr[m2]),
                pb_dip=1e3 * (pb[m2].min() - pb[m].mean()), pb=pb[m].mean())


def run_case(case, src, base_vals, pbv, outdir):
    lines = open(os.path.join(src, 'cells.spice')).read().split('\n')
    net, what = netlist(case, lines, base_vals, pbv)
    d = os.path.join(outdir, case)
    os.makedirs(d, exist_ok=True)
    open(os.path.join(d, 'cells.spice'), 'w').write('\n'.join(net))
    wamp = 0 if case in ('nowin', 'tg_out') else 1
    open(os.path.join(d, 'run.sp'), 'w').write(deck(os.path.join(src, 'run.sp'), 'cells.spice',
                                                    base_vals, wamp))
    init = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/ngspice/.spiceinit')
    open(os.path.join(d, '.spiceinit'), 'w').write(open(init).read() + '\nset num_threads=1\n')
    env = dict(os.environ, PDK_ROOT=os.environ.get('PDK_ROOT', '/opt/pdk'), PDK='ihp-sg13g2')
    with open(os.path.join(d, 'run.log'), 'w') as f:
        r = subprocess.run(['ngspice', '-b', 'run.sp'], cwd=d, stdout=f, stderr=subprocess.STDOUT, env=env)
    if r.returncode != 0 or not os.path.exists(os.path.join(d, 'wave.txt')):
        raise SystemExit('ring_ref_path: case %s: ngspice failed (%s/run.log)' % (case, d))
    return what


def main():
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('run', help="signoff's run folder of the ring bench (OUT/spec/ring/POINT)")
    ap.add_argument('--only', help='cases, with commas (default: all)')
    ap.add_argument('-j', type=int, default=1)
    ap.add_argument('--plot', help='PNG of a1\'s periods in REF period kc, case by case')
    ap.add_argument('--plot-cases', default='a,inj_cc,vrr_ideal,pb_ideal,shield,neutral',
                    help='the cases drawn in the plot (those of them that ran)')
    ap.add_argument('--reuse', action='store_true', help='analyse the existing runs, run nothing')
    args = ap.parse_args()
    src = args.run
    base_vals = read_log(os.path.join(src, 'run.log'))
    for k in ('f400_band', 'f400_mhz', 'vr_v', 'rl_vrr', 'disturb_off_ps', 'beta', 'offset_ps'):
        if k not in base_vals:
            raise SystemExit('ring_ref_path: %s/run.log has no %s' % (src, k))
    outdir = os.path.join(src, 'ref_path')
    names = [c for c, _ in CASES]
    cases = args.only.split(',') if args.only else names
    for c in cases:
        if c not in names:
            raise SystemExit('ring_ref_path: no case %s (%s)' % (c, ', '.join(names)))
    whats = {}
    if not args.reuse:
        # the base first: it must give signoff's own figures, and it gives pb's level
        whats['a'] = run_case('a', src, base_vals, 0, outdir)
    base = analyse(os.path.join(outdir, 'a'))
    for k in ('disturb_off_ps', 'beta', 'offset_ps'):
        if abs(base['vals'][k] - base_vals[k]) > 1e-5 * max(1, abs(base_vals[k])):
            raise SystemExit('ring_ref_path: case a gives %s = %g, signoff\'s run %g' %
                             (k, base['vals'][k], base_vals[k]))
    rest = [c for c in cases if c != 'a']
    if not args.reuse:
        with ThreadPoolExecutor(max_workers=args.j) as ex:
            futs = {c: ex.submit(run_case, c, src, base_vals, base['pb'], outdir) for c in rest}
            for c, f in futs.items():
                whats[c] = f.result()
    else:
        for c in rest:
            lines = open(os.path.join(src, 'cells.spice')).read().split('\n')
            whats[c] = netlist(c, lines, base_vals, base['pb'])[1]
    res = {}
    print('ring_ref_path: %s (signoff: disturb_off_ps %.1f, beta %.4f, offset_ps %.2f)' %
          (src, base_vals['disturb_off_ps'], base_vals['beta'], base_vals['offset_ps']))
    for c in ['a'] + rest:
        r = analyse(os.path.join(outdir, c))
        res[c] = r
        v = r['vals']
        p = r['rows'][0][0]
        print('\n%s: %s (%s)' % (c, dict(CASES)[c], whats.get(c, '')))
        print('  disturb_off_ps %.1f  beta %.4f  offset_ps %.1f  disturb_on_ps %.1f' %
              (v['disturb_off_ps'], v['beta'], v['offset_ps'], v['disturb_on_ps']))
        print('  kc periods - tper/8 (ps): %s; rise step %+.1f, fall step %+.1f' %
              (' '.join('%+.1f' % x for x in p * 1e12), p[:4].sum() * 1e12, p[4:].sum() * 1e12))
        print('  pattern (ps): %s; fundamental %.2f ps, %.1f dBc at a1' %
              (' '.join('%+.1f' % x for x in r['pattern'] * 1e12), r['fund'] * 1e12, r['dbc']))
        print('  after the kc REF edge: vrr dips %.1f mV, vr %.1f mV peak to peak, pb dips %.1f mV' %
              (r['vrr_dip'], r['vr_pp'], r['pb_dip']))
    if args.plot:
        import matplotlib
        matplotlib.use('Agg')
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(6.4, 3.4))
        x = np.arange(8)
        for c in [c for c in args.plot_cases.split(',') if c in res]:
            ax.plot(x, res[c]['rows'][0][0] * 1e12, marker='o', ms=4, label=c)
        ax.axhline(0, color='k', lw=0.5)
        ax.set_xticks(x)
        ax.set_xticklabels(['before\nji rise', 'ji rise', '+1', '+2', 'before\nji fall', 'ji fall', '+1', '+2'])
        ax.set_ylabel("a1's period - tper/8 (ps)")
        ax.set_title('REF period kc (WIN low), %s' % os.path.basename(os.path.normpath(src)), fontsize=9)
        ax.legend(fontsize=7, ncol=3)
        fig.text(0.01, 0.01, 'bench/ring_ref_path.py on signoff\'s ring run folder', fontsize=6)
        fig.tight_layout()
        fig.savefig(args.plot, dpi=80)
        print('\nwrote %s' % args.plot)


if __name__ == '__main__':
    sys.exit(main())
