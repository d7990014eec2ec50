#!/usr/bin/env python3
"""Slicer characterisation (hand-run): threshold against code, decision time, sampling
instant, energy and input capacitance of the comparator bank cells.

Each run builds a deck in a scratch folder, runs ngspice once (one thread) and prints
its figures. Decks include the leaf blocks from this repository's spice/ folder, so a
run always measures the cells as they are.

Bench conventions
  * clocks from pulse sources with 18 ps edges through 50 ohm (4 GHz ck4, 2 GHz
    ck2a/ck2b in fixed phase: ck2a rises with the even ck4 edges);
  * every group of five slicers has its own clkbuf per clock, with the way's
    {10*cwire} trunks, so each clock buffer sees a way's load;
  * vbn_dac from rx_bias fed by 50 uA with 100 kOhm across the source, cm = 0.50 V;
  * inputs from ideal sources around 0.50 V; each latch line loaded by 1 fF (logic).

Usage
  slicer_char.py thr    CORNER [--codes 0,-0,1,-1,...] [--dv DVTP,DVTN]
  slicer_char.py timing CORNER            decision time, SR and t_d at 20 mV
  slicer_char.py aperture CORNER          effective sampling instant (step bisection)
  slicer_char.py energy CORNER            supply currents at 4 GHz
  slicer_char.py cin CORNER               input capacitance at inp
CORNER: tt, ss or ff.  --keep leaves the deck and log in the scratch folder.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
SPICE = os.path.normpath(os.path.join(HERE, '..', 'spice'))
MODELS = os.environ.get('ASAP7_MODELS', '/opt/pdk/asap7/models')
LEAVES = ['sa_comp', 'ref_dac7', 'rx_bias', 'sr_latch', 'demux_latch', 'clkbuf']
CORNERS = {
    'tt': ('TT', 0.70, 25, 1.0),
    'ss': ('SS', 0.665, 105, 1.15),
    'ff': ('FF', 0.735, -40, 0.85),
}
T4 = 250e-12          # 4 GHz period
T0 = 100e-12          # first ck4 rising edge starts here (source)
EDGE = 18e-12


def header(corner, extra_inc=()):
    p, vdd, temp, rs = CORNERS[corner]
    h = [f'* slicer characterisation, corner {corner}',
         f'.include {MODELS}/ngspice/7nm_{p}.pm',
         f'.temp {temp}',
         f'.param vdd={vdd} rscale={rs} cscale={rs} cwire=0.15e-15']
    for leaf in LEAVES:
        h.append(f'.include {SPICE}/{leaf}.sp')
    h.append(f'.include {SPICE}/slicer.sp')
    for f in extra_inc:
        h.append(f'.include {SPICE}/{f}.sp')
    h.append('.option method=gear maxord=2')
    return h


def sources(ncyc=4):
    """supplies, bias, clocks (raw, at the way's pins)"""
    hi = '{vdd}'
    w = T4 / 2 - EDGE
    s = ['Vdd vdd 0 {vdd}',
         'Vcm cm 0 0.5',
         'Iib 0 ibias 50u', 'Rib ibias 0 100k',
         'Xbias ibias cm vbn_ctle vbn_dac vdd 0 rx_bias',
         'Cw_vbn vbn_dac 0 {20*cwire}',
         f'Vck4 ck4s 0 pulse(0 {hi} {T0:.4g} {EDGE:.4g} {EDGE:.4g} {w:.4g} {T4:.4g})',
         'Rck4 ck4s ck4 50',
         f'Vck2a ck2as 0 pulse(0 {hi} {T0:.4g} {EDGE:.4g} {EDGE:.4g} {T4 - EDGE:.4g} {2 * T4:.4g})',
         'Rck2a ck2as ck2a 50',
         f'Vck2b ck2bs 0 pulse({hi} 0 {T0:.4g} {EDGE:.4g} {EDGE:.4g} {T4 - EDGE:.4g} {2 * T4:.4g})',
         'Rck2b ck2bs ck2b 50']
    return s


def code_bits(code):
    neg = code.strip().startswith('-')
    m = abs(int(code))
    return (1 if neg else 0), [(m >> b) & 1 for b in range(5, -1, -1)]


def group_clocks(g, vsup='vdd'):
    """one way's clock buffers and trunks for slicer group g"""
    return [f'Xcb4_{g} ck4 c4_{g} {vsup} 0 clkbuf', f'Xcb2a_{g} ck2a c2a_{g} {vsup} 0 clkbuf',
            f'Xcb2b_{g} ck2b c2b_{g} {vsup} 0 clkbuf',
            f'Cw_c4_{g} c4_{g} 0 {{10*cwire}}', f'Cw_c2a_{g} c2a_{g} 0 {{10*cwire}}',
            f'Cw_c2b_{g} c2b_{g} 0 {{10*cwire}}']


def slicer_line(k, inp, inn, code, dv=('0', '0'), vsup='vdd'):
    g = k // 5
    s, bits = code_bits(code)
    lines = [f'Vs{k} s{k} 0 {{{s}*vdd}}']
    for i, b in zip(range(5, -1, -1), bits):
        lines.append(f'Vm{k}_{i} m{k}_{i} 0 {{{b}*vdd}}')
    lines.append(f'X{k} {inp} {inn} c4_{g} c2a_{g} c2b_{g} s{k} ' +
                 ' '.join(f'm{k}_{i}' for i in range(5, -1, -1)) +
                 f' vbn_dac qa{k} qb{k} {vsup} 0 slicer dvtp={dv[0]} dvtn={dv[1]}')
    lines += [f'Cl_a{k} qa{k} 0 1f', f'Cl_b{k} qb{k} 0 1f']
    return lines


def run(deck, keep, tag):
    d = tempfile.mkdtemp(prefix='slicer_char_')
    with open(os.path.join(d, '.spiceinit'), 'w') as f:
        f.write('set num_threads=1\nset ng_nomodcheck\n'
                f'osdi {MODELS}/osdi/bsimcmg.osdi\n')
    fn = os.path.join(d, f'{tag}.sp')
    with open(fn, 'w') as f:
        f.write('\n'.join(deck) + '\n')
    r = subprocess.run(['ngspice', '-b', fn], capture_output=True, text=True, cwd=d,
                       env=dict(os.environ, SPICE_USERINIT_DIR=d))
    out = r.stdout + r.stderr
    with open(os.path.join(d, f'{tag}.log'), 'w') as f:
        f.write(out)
    bad = [l for l in out.splitlines() if re.search(r'error|aborted|timestep too small', l, re.I)]
    if bad:
        print('ngspice reported:', *bad[:5], sep='\n  ', file=sys.stderr)
        print('deck and log kept in', d, file=sys.stderr)
    elif keep:
        print('deck and log in', d)
    return out


def bisect_control(n, lo, hi, iters, params, decide, tstop, step='0.5p'):
    """vectorised bisection: params[k] is the .param name of instance k;
    decide(k) is an expression (in the transient plot, named by {$tp}) > 0 for 'above'"""
    c = ['.control', 'setplot const', f'let lo = vector({n})*0+({lo})', f'let hi = vector({n})*0+({hi})',
         f'repeat {iters}', 'setplot const', 'let mid = (lo+hi)/2']
    for k in range(n):
        c += [f'let mm{k} = mid[{k}]', f'alterparam {params[k]} = $&mm{k}']
    c += ['reset', f'tran {step} {tstop} 0 {step}', 'set tp = "$curplot"', 'setplot const', f'let d = vector({n})']
    for k in range(n):
        c.append(f'let d[{k}] = {decide(k)}')
    c += ['let up = d gt 0', 'let hi = up*mid + (1-up)*hi', 'let lo = up*lo + (1-up)*mid',
          'destroy $tp', 'end', 'let res = (lo+hi)/2', 'print res', '.endc', '.end']
    return c


def parse_vec(out):
    return [float(l.split()[1]) for l in out.splitlines()
            if len(l.split()) == 2 and l.split()[0].isdigit()]


# ---------------------------------------------------------------------------------
def cmd_thr(a):
    codes = a.codes.split(',')
    n = len(codes)
    ng = (n + 4) // 5
    deck = header(a.corner) + sources()
    for g in range(ng):
        deck += group_clocks(g)
    # fill the last group with idle slicers so that every clock buffer sees a way's load
    deck += ['Vpad_p inpad 0 0.51', 'Vpad_n innad 0 0.49']
    for k in range(n, 5 * ng):
        deck += slicer_line(k, 'inpad', 'innad', '0')
    for k, c in enumerate(codes):
        deck.append(f'.param v{k}=0')
        deck += [f'Vp{k} inp{k} 0 {{0.5+v{k}/2}}', f'Vn{k} inn{k} 0 {{0.5-v{k}/2}}']
        deck += slicer_line(k, f'inp{k}', f'inn{k}', c, tuple(a.dv.split(',')))
    # decision of the second evaluation (ck4 edge at T0+T4), read on the SR latch,
    # which holds it through precharge, just before the third edge
    tstop = T0 + 2 * T4 - 10e-12
    deck += bisect_control(n, -a.span, a.span, a.iters, [f'v{k}' for k in range(n)],
                           lambda k: f'{{$tp}}.v(x{k}.q)[length({{$tp}}.time)-1] - 0.5*{CORNERS[a.corner][1]}',
                           f'{tstop:.4g}')
    out = run(deck, a.keep, f'thr_{a.corner}')
    th = [v * 1e3 for v in parse_vec(out)]
    if len(th) != n:
        sys.exit('no result')
    res = dict(zip(codes, th))
    print(f'corner {a.corner}: threshold (mV) by code, dvtp,dvtn = {a.dv}')
    for c in codes:
        flag = '  (at search limit)' if abs(abs(res[c]) - a.span * 1e3) < 1 else ''
        print(f'  {c:>4s}  {res[c]:9.3f}{flag}')
    def val(c):
        return res.get(c)
    order = sorted(codes, key=lambda c: (int(c), 0 if c.startswith('-') else 1))
    steps = [(order[i], order[i + 1], res[order[i + 1]] - res[order[i]]) for i in range(len(order) - 1)
             if abs(int(order[i + 1]) - int(order[i])) <= 1]
    for c0, c1, st in steps:
        print(f'  step {c0:>4s} -> {c1:>4s}: {st:7.3f} mV')
    rev = [s for s in steps if s[2] < 0]
    print(f'  reversals among the adjacent pairs: {len(rev)}')
    ends = [c for c in ('63', '-63') if c in res]
    if len(ends) == 2:
        lsb = (res['63'] - res['-63']) / 126
        z = res.get('0', (res['63'] + res['-63']) / 2)
        print(f'  LSB (end to end / 126) = {lsb:.3f} mV;  reach from 0 V: +{res["63"]:.1f} / {res["-63"]:.1f} mV'
              f'  (from code 0: +{res["63"] - z:.1f} / {res["-63"] - z:.1f})')


def cmd_timing(a):
    """one way (raw ck4 at its pin), 20 mV overdrive at code 0, input pattern ++-- so that
    the SR latch and both latch lines change on every second edge"""
    vdd = CORNERS[a.corner][1]
    deck = header(a.corner, ['way']) + sources()
    per = T4
    ed = 5e-12
    pts = []
    for n in range(12):
        v = 0.01 if n % 4 in (0, 1) else -0.01
        pts += [(n * per, v), ((n + 1) * per - ed, v)]
    pw = ' '.join(f'{x:.4g} {y:.4g}' for x, y in pts)
    # input for edge n settles 125 ps before the edge
    deck += [f'Vdif dif 0 pwl({pw}) td={T0 - per / 2:.4g}',
             'Bp inp 0 V=0.5+v(dif)', 'Bn inn 0 V=0.5-v(dif)']
    zero = ' '.join(['0'] * 7)
    codes = ' '.join([zero] * 5)
    deck += [f'Xway inp inn ck4 ck2a ck2b vbn_dac {codes} ' +
             ' '.join(f'q{k}a q{k}b' for k in range(5)) + ' vdd 0 way']
    deck += [f'Cl{k}{s} q{k}{s} 0 1f' for k in range(5) for s in 'ab']
    edges = [4, 5, 6, 7]
    tstop = T0 + (edges[-1] + 1) * T4
    vh = vdd / 2
    deck += ['.control', f'tran 0.25p {tstop:.4g} 0 0.25p']
    for n in edges:
        te = T0 + n * T4 - 20e-12
        pos = n % 4 in (0, 1)
        out = 'outn' if pos else 'outp'
        line = 'q0a' if n % 2 == 0 else 'q0b'
        tr = f'trig v(ck4) val={vh} td={te:.4g} rise=1'
        trc = f'trig v(xway.clk4) val={vh} td={te:.4g} rise=1'
        deck += [f'meas tran cb{n} {tr} targ v(xway.clk4) val={vh} td={te:.4g} rise=1',
                 f'meas tran cmp{n} {trc} targ v(xway.xs0.{out}) val={vh} td={te:.4g} fall=1',
                 f'meas tran td{n} {tr} targ v({line}) val={vh} td={te:.4g} cross=1']
        if n % 2 == 0:
            deck.append(f'meas tran sr{n} {trc} targ v(xway.xs0.q) val={vh} td={te:.4g} cross=1')
    deck += ['.endc', '.end']
    out = run(deck, a.keep, f'timing_{a.corner}')
    m = {k: float(v) for k, v in re.findall(r'^(\w+)\s*=\s*([-\d.e+]+)', out, re.M)}
    print(f'corner {a.corner}: timing at 20 mV overdrive (code 0), ps')
    print('  edge  clkbuf  cmp(clk50->out50)  SR q(clk50->q50)  t_d(raw ck4 50% -> latch line 50%)')
    for n in edges:
        g = lambda k: (f'{m[k] * 1e12:6.1f}' if k in m else '     -')
        print(f'  {n:4d}  {g(f"cb{n}")}  {g(f"cmp{n}")}             {g(f"sr{n}")}            {g(f"td{n}")}'
              f'   ({"qa" if n % 2 == 0 else "qb"})')
    return m


def cmd_aperture(a):
    """effective sampling instant: a differential step from -A to +A at t50 + ts, where t50
    is the 50 % crossing of the raw ck4 at the way's pin for the second edge; bisection on
    ts finds the latest step that still reaches the decision (the 50 % point of the step
    response). Two slicers: A = 5 mV and A = 20 mV."""
    vdd = CORNERS[a.corner][1]
    deck = header(a.corner) + sources()
    deck += group_clocks(0)
    # 50 % crossing of the raw clock at the pin: measured in a first short run
    pre = header(a.corner) + sources() + group_clocks(0)
    pre += ['Vpad_p inpad 0 0.51', 'Vpad_n innad 0 0.49']
    for k in range(5):
        pre += slicer_line(k, 'inpad', 'innad', '0')
    pre += ['.control', f'tran 0.25p {T0 + T4 + 40e-12:.4g} 0 0.25p',
            f'meas tran t50 when v(ck4)={vdd / 2} rise=2', '.endc', '.end']
    out = run(pre, a.keep, f'aperture_pre_{a.corner}')
    t50 = float(re.search(r'^t50\s*=\s*([-\d.e+]+)', out, re.M).group(1))
    amps = [0.005, 0.02]
    for k, amp in enumerate(amps):
        deck += [f'.param ts{k}=0',
                 f'Vdif{k} dif{k} 0 pwl(0 -{amp} {{{t50}+ts{k}-0.5p}} -{amp} {{{t50}+ts{k}+0.5p}} {amp})',
                 f'Bp{k} inp{k} 0 V=0.5+v(dif{k})', f'Bn{k} inn{k} 0 V=0.5-v(dif{k})']
        deck += slicer_line(k, f'inp{k}', f'inn{k}', '0')
    deck += ['Vpad_p inpad 0 0.51', 'Vpad_n innad 0 0.49']
    for k in range(len(amps), 5):
        deck += slicer_line(k, 'inpad', 'innad', '0')
    tstop = T0 + 2 * T4 - 10e-12
    deck += bisect_control(len(amps), -40e-12, 60e-12, 16, [f'ts{k}' for k in range(len(amps))],
                           lambda k: f'0.5*{vdd} - {{$tp}}.v(x{k}.q)[length({{$tp}}.time)-1]',
                           f'{tstop:.4g}', step='0.25p')
    out = run(deck, a.keep, f'aperture_{a.corner}')
    r = parse_vec(out)
    print(f'corner {a.corner}: effective sampling instant after the raw ck4 50 % crossing at the way pin')
    for amp, v in zip(amps, r):
        print(f'  step +-{amp * 1e3:.0f} mV: {v * 1e12:6.2f} ps')


def cmd_energy(a):
    """one way, codes at mid (+32) on all five, random-like input; separate supplies"""
    vdd = CORNERS[a.corner][1]
    deck = header(a.corner, ['way']) + sources()
    deck[deck.index('Xbias ibias cm vbn_ctle vbn_dac vdd 0 rx_bias')] = 'Xbias ibias cm vbn_ctle vbn_dac vddb 0 rx_bias'
    deck += ['Vddb vddb 0 {vdd}', 'Vdds vdds 0 {vdd}', 'Vddc4 vddc4 0 {vdd}', 'Vddc2 vddc2 0 {vdd}']
    deck += group_clocks(0, 'vddc4')
    deck = [l.replace('Xcb2a_0 ck2a c2a_0 vddc4', 'Xcb2a_0 ck2a c2a_0 vddc2')
             .replace('Xcb2b_0 ck2b c2b_0 vddc4', 'Xcb2b_0 ck2b c2b_0 vddc2') for l in deck]
    # input: a PRBS-like +-40 mV pattern, one value per 4 GHz cycle
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1]
    pts = []
    for i, b in enumerate(bits):
        v = 0.04 if b else -0.04
        pts += [(i * T4, v), ((i + 1) * T4 - 5e-12, v)]
    pw = ' '.join(f'{x:.4g} {y:.4g}' for x, y in pts)
    deck += [f'Vdif dif 0 pwl({pw}) td={T0 - T4 / 2:.4g}', 'Bp inp 0 V=0.5+v(dif)', 'Bn inn 0 V=0.5-v(dif)']
    for k in range(5):
        ln = slicer_line(k, 'inp', 'inn', '32', vsup='vdds' if k == 0 else 'vdd')
        deck += ln
    t1, t2 = T0 + 4 * T4, T0 + 12 * T4
    deck += ['.control', f'tran 0.5p {t2 + 1e-12:.4g} 0 0.5p',
             f'meas tran is avg i(vdds) from={t1:.4g} to={t2:.4g}',
             f'meas tran ic4 avg i(vddc4) from={t1:.4g} to={t2:.4g}',
             f'meas tran ic2 avg i(vddc2) from={t1:.4g} to={t2:.4g}',
             f'meas tran ib avg i(vddb) from={t1:.4g} to={t2:.4g}',
             f'meas tran iall avg i(vdd) from={t1:.4g} to={t2:.4g}',
             '.endc', '.end']
    out = run(deck, a.keep, f'energy_{a.corner}')
    m = {k: -float(v) for k, v in re.findall(r'^(i\w+)\s*=\s*([-\d.e+]+)', out, re.M)}
    print(f'corner {a.corner}: average supply currents over 8 cycles at 4 GHz (codes +32)')
    print(f'  one slicer (DAC + comparator + SR + 2 latches): {m["is"] * 1e6:7.1f} uA  ({m["is"] * vdd * 1e6:6.1f} uW)')
    print(f'  4 GHz clkbuf with 5 slicers + trunk:             {m["ic4"] * 1e6:7.1f} uA  ({m["ic4"] * vdd * 1e6:6.1f} uW)')
    print(f'  two 2 GHz clkbufs with 5 latches each + trunks:  {m["ic2"] * 1e6:7.1f} uA  ({m["ic2"] * vdd * 1e6:6.1f} uW)')
    print(f'  rx_bias (servo, replica; bench 50 uA not incl.): {m["ib"] * 1e6:7.1f} uA')
    print(f'  other four slicers together:                     {m["iall"] * 1e6:7.1f} uA')


def cmd_cin(a):
    """charge drawn at inp of one slicer while the clocks run: slow ramp, 16 cycles"""
    vdd = CORNERS[a.corner][1]
    deck = header(a.corner) + sources()
    deck += group_clocks(0)
    t1, t2 = T0 + 2 * T4, T0 + 18 * T4
    dv = 0.04
    deck += [f'Vp inp 0 pwl(0 0.48 {t1:.4g} 0.48 {t2:.4g} {0.48 + dv} {t2 + 1e-9:.4g} {0.48 + dv})',
             'Vn inn 0 0.5']
    deck += slicer_line(0, 'inp', 'inn', '0')
    deck += ['.control', f'tran 0.5p {t2:.4g} 0 0.5p',
             f'meas tran q integ i(vp) from={t1:.4g} to={t2:.4g}',
             '.endc', '.end']
    out = run(deck, a.keep, f'cin_{a.corner}')
    q = float(re.search(r'^q\s*=\s*([-\d.e+]+)', out, re.M).group(1))
    print(f'corner {a.corner}: input capacitance at inp (clocks running, ramp 0.48 -> 0.52 V) '
          f'{-q / dv * 1e15:.2f} fF')


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument('mode', choices=['thr', 'timing', 'aperture', 'energy', 'cin'])
    ap.add_argument('corner', choices=list(CORNERS))
    ap.add_argument('--codes', default='0,-0,1,-1,15,16,-15,-16,31,32,-31,-32,62,63,-62,-63')
    ap.add_argument('--dv', default='0,0', help='dvtp,dvtn of the comparators (V)')
    ap.add_argument('--span', type=float, default=0.30, help='search bracket +-V for thresholds')
    ap.add_argument('--iters', type=int, default=15)
    ap.add_argument('--step', type=float, default=0.005, help='aperture step amplitude (V, each side)')
    ap.add_argument('--neg', type=int, default=0)
    ap.add_argument('--keep', action='store_true')
    a = ap.parse_args()
    {'thr': cmd_thr, 'timing': cmd_timing, 'aperture': cmd_aperture, 'energy': cmd_energy,
     'cin': cmd_cin}[a.mode](a)


if __name__ == '__main__':
    main()
