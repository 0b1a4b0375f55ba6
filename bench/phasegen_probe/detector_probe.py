#!/usr/bin/env python3
"""Probe of the duty detector: duty_hi for clocks just above and below 50% duty, in both chop states."""
import argparse
import os
import subprocess

import numpy as np

from corners import CORNERS, MODELS, ROOT, SPICEINIT
LEAVES = ['phbuf', 'duty_mux', 'duty_rc', 'duty_comp']
SEGMENTS_NS = [200, 100, 100, 100]
# (sel, chop) for each segment; clk7 runs above 50% duty, clk6 below
SEGMENTS = [(7, 0), (7, 1), (6, 1), (6, 0)]


def segment_start(n):
    return 1e-9 * sum(SEGMENTS_NS[:n])


def pwl(name, node, values, vdd, edge=50e-12):
    points = [f'0 {values[0] * vdd}']
    for n in range(1, len(values)):
        t = segment_start(n)
        points.append(f'{t:.6e} {values[n-1] * vdd}')
        points.append(f'{t + edge:.6e} {values[n] * vdd}')
    return f'{name} {node} 0 pwl({" ".join(points)})'


def deck(corner, freq, high, low):
    model, vdd, temp, rscale, cscale = CORNERS[corner]
    period = 1.0 / freq
    lines = [f'* duty detector probe {corner}', f'.include {MODELS}/{model}', f'.temp {temp}',
             f'.param vdd={vdd} rscale={rscale} cscale={cscale}', f'.include {ROOT}/spice/params.spice']
    lines += [f'.include {ROOT}/build/xschem/{c}.spice' for c in LEAVES]
    lines += [f'.include {ROOT}/spice/duty_detector.spice', '',
              'vss vss 0 0', f'vdd vdd 0 {vdd}', '']

    # clk7 and clk6 from the lane buffer, the source high time is the low time at clk
    lines.append('* clocks')
    for k, duty in ((7, high), (6, low)):
        width = (1 - duty) * period - 15e-12
        lines.append(f'vsrc{k} src{k} 0 pulse(0 {vdd} 20p 15p 15p {width:.6e} {period:.6e})')
        lines.append(f'xdrv{k} src{k} clk{k} vdd vss phbuf')
    lines.append('')

    lines.append('* select and chop through a logic-like 1k')
    for i in range(3):
        lines.append(pwl(f'vsel{i}', f'seld{i}', [(sel >> i) & 1 for sel, chop in SEGMENTS], vdd))
        lines.append(f'rsel{i} seld{i} sel{i} 1k')
    lines.append(pwl('vchop', 'chopd', [chop for sel, chop in SEGMENTS], vdd))
    lines.append('rchop chopd chop 1k')
    lines.append('')

    lines += ['xdet vss vss vss vss vss vss clk6 clk7 sel0 sel1 sel2 chop isnk duty_hi vdd vss duty_detector',
              'ibias isnk 0 10u',
              'Nloadp load duty_hi vdd vdd pmos_lvt l=20n nfin=2',
              'Nloadn load duty_hi vss vss nmos_lvt l=20n nfin=2', '']

    stop = segment_start(len(SEGMENTS))
    lines += ['.option method=trap', f'.tran 0.5n {stop:.6e} 0 1p']
    for k in (6, 7):
        for edge in ('rise', 'fall'):
            lines.append(f'.meas tran {edge}{k} when v(clk{k})={vdd/2} {edge}=10 from=2n')
        lines.append(f'.meas tran next{k} when v(clk{k})={vdd/2} rise=11 from=2n')
    lines += ['.control', 'run', 'linearize', 'wrdata detector.txt v(xdet.avg) v(xdet.xcomp.ref) v(duty_hi) v(xdet.avg6) v(xdet.avg7)',
              'quit', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--corner', default='tt', choices=CORNERS)
    parser.add_argument('--freq', type=float, default=4.5e9)
    parser.add_argument('--high', type=float, default=0.505)
    parser.add_argument('--low', type=float, default=0.495)
    parser.add_argument('--run', default='/work/runs/phasegen/detector')
    parser.add_argument('--measure-only', action='store_true')
    args = parser.parse_args()
    os.makedirs(args.run, exist_ok=True)
    with open(os.path.join(args.run, '.spiceinit'), 'w') as f:
        f.write(SPICEINIT)
    with open(os.path.join(args.run, 'detector.sp'), 'w') as f:
        f.write(deck(args.corner, args.freq, args.high, args.low))
    if not args.measure_only:
        proc = subprocess.run(['ngspice', '-b', 'detector.sp'], cwd=args.run, capture_output=True, text=True)
        with open(os.path.join(args.run, 'detector.log'), 'w') as f:
            f.write(proc.stdout + proc.stderr)
    vdd = CORNERS[args.corner][1]
    log = open(os.path.join(args.run, 'detector.log')).read()
    meas = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == '=' and parts[0] in ('rise6', 'fall6', 'next6', 'rise7', 'fall7', 'next7'):
            meas[parts[0]] = float(parts[2])
    duty = {}
    for k in (6, 7):
        period = meas[f'next{k}'] - meas[f'rise{k}']
        duty[k] = ((meas[f'fall{k}'] - meas[f'rise{k}']) % period) / period
    data = np.loadtxt(os.path.join(args.run, 'detector.txt'))
    t, avg, ref, hi, avg6, avg7 = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    if t[-1] < segment_start(len(SEGMENTS)) * 0.999:
        raise SystemExit(f'run stopped at {t[-1]:.3e} s')
    print(f'corner {args.corner}  clk7 duty {100*duty[7]:.3f} %  clk6 duty {100*duty[6]:.3f} %')
    # settling of avg7 from its operating point, which starts at a rail
    first = t < segment_start(1)
    final = avg7[first][-1]
    error = np.abs(avg7[first] - final)
    for limit in (0.01, 0.001):
        late = np.where(error > limit * vdd)[0]
        print(f'avg7 within {100*limit:g}% duty of its final value after {t[first][late[-1]]*1e9:.1f} ns')
    tau = t[first][np.argmin(np.abs(error - error[0] / np.e))]
    print(f'avg7 time constant {tau*1e9:.1f} ns')
    for n, (sel, chop) in enumerate(SEGMENTS):
        start = segment_start(n)
        end = segment_start(n + 1)
        seg = (t >= start) & (t < end)
        last = np.where(seg)[0][-1]
        # settling: last time duty_hi crosses mid-supply within the segment
        h = hi[seg] - vdd / 2
        flips = np.where(np.sign(h[:-1]) != np.sign(h[1:]))[0]
        settle = (t[seg][flips[-1] + 1] - start) if len(flips) else 0.0
        # sensed duty of the inverted clock, seen as (ref - avg) in duty terms
        sensed = 50 + 100 * (avg[last] - ref[last]) / vdd
        print(f'{start*1e9:5.0f}-{end*1e9:3.0f} ns  sel {sel}  chop {chop}  duty_hi {int(hi[last] > vdd/2)}  '
              f'avg-ref {1e3*(avg[last]-ref[last]):7.3f} mV  duty from rc {sensed:6.3f} %  '
              f'last duty_hi change {settle*1e9:5.1f} ns after segment start')


if __name__ == '__main__':
    main()
