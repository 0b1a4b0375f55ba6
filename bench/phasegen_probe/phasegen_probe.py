#!/usr/bin/env python3
"""Probe of the phase generator: duty and rising-edge spacing at clk[k] against the dcc code."""
import argparse
import os
import subprocess
import sys

import numpy as np

from corners import CORNERS, MODELS, ROOT, SPICEINIT
LEAVES = ['dcc', 'phbuf', 'lane_load', 'tap_dummy', 'duty_mux', 'duty_rc', 'duty_comp']


def deck(corner, freq, codes, cycles, ring_load):
    model, vdd, temp, rscale, cscale = CORNERS[corner]
    ring = vdd * 0.6 / 0.7
    period = 1.0 / freq
    stop = cycles * period
    lines = [f'* phasegen probe {corner} {freq/1e9:g} GHz',
             f'.include {MODELS}/{model}', f'.temp {temp}',
             f'.param vdd={vdd} rscale={rscale} cscale={cscale}',
             f'.include {ROOT}/spice/params.spice']
    lines += [f'.include {ROOT}/build/xschem/{c}.spice' for c in LEAVES]
    lines += [f'.include {ROOT}/spice/phasegen.spice', f'.include {ROOT}/spice/duty_detector.spice', '']

    lines += ['* supplies', 'vss vss 0 0', f'vdd vdd 0 {vdd}', f'vddl vddl 0 {vdd}',
              f'vdet vdet 0 {vdd}', f'vring vring 0 {ring}', '']

    # ring stand-in: eight phases through 2-fin inverters on the ring swing, with the
    # capacitor bank and wire of a ring node as one capacitor
    lines.append('* ring stand-in')
    for k in range(8):
        delay = 50e-12 + k * period / 8
        lines.append(f'vsrc{k} src{k} 0 pulse({ring} 0 {delay:.6e} 15p 15p {period/2-15e-12:.6e} {period:.6e})')
        lines.append(f'Nrp{k} ph{k} src{k} vring vring pmos_lvt l=20n nfin=2')
        lines.append(f'Nrn{k} ph{k} src{k} vss vss nmos_lvt l=20n nfin=2')
        lines.append(f'cph{k} ph{k} vss {{{ring_load}*cscale}}')
    lines.append('')

    # code bits through a logic-like 1k source impedance
    lines += ['* dcc codes', f'vhi codehi 0 {vdd}', 'vlo codelo 0 0']
    for k in range(8):
        for i in range(5):
            level = 'codehi' if (codes[k] >> i) & 1 else 'codelo'
            lines.append(f'rcode{k}_{i} {level} dcc{k}_{i} 1k')
    lines.append('')

    ports = ' '.join(f'ph{k}' for k in range(8)) + ' ' + \
        ' '.join(f'dcc{k}_{i}' for k in range(8) for i in range(5)) + ' ' + \
        ' '.join(f'clk{k}' for k in range(8))
    lines += ['* block, divider input and detector load',
              f'xpg {ports} tap vdd vddl vss phasegen',
              'xdivin tap vdet vss tap_dummy',
              'xdet ' + ' '.join(f'clk{k}' for k in range(8)) + ' vss vss vss vss isnk duty_hi vdet vss duty_detector',
              'ibias isnk 0 10u', '']

    lines += ['.option method=trap', f'.tran 0.25p {stop:.6e}', '.control', 'run',
              'wrdata probe.txt ' + ' '.join(f'v(clk{k})' for k in range(8)) + ' ' +
              ' '.join(f'v(ph{k})' for k in range(8)) + ' i(vdd) v(tap)',
              'quit', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def crossings(t, v, level, rising):
    s = v - level
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def measure(path, vdd, freq, start):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 36:
        raise ValueError(f'{path}: unexpected shape {data.shape}')
    t = data[:, 0]
    period = 1.0 / freq
    if t[-1] < start + 2 * period:
        raise ValueError(f'{path}: run stopped at {t[-1]:.3e} s')
    clk = [data[:, 2 * k + 1] for k in range(8)]
    ph = [data[:, 2 * (8 + k) + 1] for k in range(8)]
    ivdd = data[:, 33]
    res = {'duty': [], 'rise': [], 'delay': []}
    for k in range(8):
        r = crossings(t, clk[k], vdd / 2, True)
        f = crossings(t, clk[k], vdd / 2, False)
        r = r[r > (res['rise'][0] - period / 16 if k else start)]
        f = f[f > r[0]]
        res['duty'].append((f[0] - r[0]) / (r[1] - r[0]))
        res['rise'].append(r[0])
        pr = crossings(t, ph[k], max(ph[k]) / 2, True)
        pr = pr[pr < r[0]]
        res['delay'].append(r[0] - pr[-1])
    # power over whole periods
    window = (t >= start) & (t <= start + 2 * period)
    late = t > start
    edges = {}
    for name, v, top in (('ph0', ph[0], max(ph[0][late])), ('clk0', clk[0], vdd)):
        lo = crossings(t, v, 0.1 * top, True); hi = crossings(t, v, 0.9 * top, True)
        hi = hi[hi > lo[-2]]
        edges[name + ' rise'] = hi[0] - lo[-2]
        hi2 = crossings(t, v, 0.9 * top, False); lo2 = crossings(t, v, 0.1 * top, False)
        lo2 = lo2[lo2 > hi2[-2]]
        edges[name + ' fall'] = lo2[0] - hi2[-2]
    res['edges'] = edges
    res['power'] = -np.trapezoid(ivdd[window], t[window]) / (2 * period) * vdd
    return res


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--corner', default='tt', choices=CORNERS)
    parser.add_argument('--freq', type=float, default=4.5e9)
    parser.add_argument('--codes', default='16', help='one code for all paths, or eight comma-separated')
    parser.add_argument('--cycles', type=int, default=9)
    parser.add_argument('--run', default='/work/runs/phasegen/probe')
    parser.add_argument('--measure-only', action='store_true')
    parser.add_argument('--ring-load', default='0.8f', help='ring node load, 0.8f gives 17 ps and 12 ps 10-90% edges at tt')
    args = parser.parse_args()
    codes = [int(c) for c in args.codes.split(',')]
    if len(codes) == 1:
        codes *= 8
    if len(codes) != 8 or not all(0 <= c <= 31 for c in codes):
        sys.exit('codes must be one or eight values in 0..31')
    os.makedirs(args.run, exist_ok=True)
    with open(os.path.join(args.run, '.spiceinit'), 'w') as f:
        f.write(SPICEINIT)
    with open(os.path.join(args.run, 'probe.sp'), 'w') as f:
        f.write(deck(args.corner, args.freq, codes, args.cycles, args.ring_load))
    if not args.measure_only:
        proc = subprocess.run(['ngspice', '-b', 'probe.sp'], cwd=args.run, capture_output=True, text=True)
        with open(os.path.join(args.run, 'probe.log'), 'w') as f:
            f.write(proc.stdout + proc.stderr)
    vdd = CORNERS[args.corner][1]
    period = 1.0 / args.freq
    res = measure(os.path.join(args.run, 'probe.txt'), vdd, args.freq, (args.cycles - 3) * period)
    rise = np.array(res['rise'])
    spacing = np.diff(np.append(rise, rise[0] + period))
    print(f'corner {args.corner}  freq {args.freq/1e9:g} GHz  codes {codes}')
    for k in range(8):
        print(f'clk{k}  duty {100*res["duty"][k]:6.2f} %  ph->clk {1e12*res["delay"][k]:6.2f} ps  '
              f'rise {1e12*(rise[k]-rise[0]):8.3f} ps  spacing to next {1e12*spacing[k]:7.3f} ps')
    print(f'spacing error max {1e12*np.max(np.abs(spacing-period/8)):.3f} ps  (T/8 = {1e12*period/8:.3f} ps)')
    print(f'vdd power {1e3*res["power"]:.3f} mW')
    print('10-90% edges ' + '  '.join(f'{k} {1e12*v:.1f} ps' for k, v in res['edges'].items()))


if __name__ == '__main__':
    main()
