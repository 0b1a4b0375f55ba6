#!/usr/bin/env python3
"""Probe the divider at one corner, clock frequency and divide ratio.

Usage: run.py CORNER FREQ_GHZ N [RST_FALL_NS] [STOP_NS]
The deck and its waveforms go to /work/runs/divider/<corner>_<freq>g_n<N>_r<rst>/.
"""
import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
PDK = os.environ.get('PDK_ROOT', '/opt/pdk')
RUNS = '/work/runs/divider'

CORNERS = {
    'tt': ('7nm_TT.pm', 0.70, 25, 1.0, 1.0),
    'ss_hot': ('7nm_SS.pm', 0.665, 110, 1.2, 1.2),
    'ff_cold': ('7nm_FF.pm', 0.735, -40, 0.8, 0.8),
}
SETTINGS = {14: (3, 2), 15: (3, 3), 16: (4, 0), 17: (4, 1), 18: (4, 2)}
CELLS = ['div_prescaler', 'div_counter', 'div_retime']

DECK = """divider probe {corner} {freq} GHz n={n}
.include {pdk}/asap7/models/ngspice/{model}
.temp {temp}
.param vdd={vdd} rscale={rscale} cscale={cscale}
.include {root}/spice/params.spice
{cells}
.include {root}/spice/divider.spice
.option method=trap rshunt=1e10
.param tclk={tclk}p tedge=20p

vvss vss 0 0
vsup vdd 0 {{vdd}}
vdiv vddd 0 {{vdd}}

* clock through a phase-generator-like buffer
vsrc src 0 pulse(0 {{vdd}} 100p tedge tedge {{tclk/2-tedge}} {{tclk}})
Ndrvp clk src vdd vdd pmos_lvt l=20n nfin=4
Ndrvn clk src vss vss nmos_lvt l=20n nfin=4
cclk clk vss {{cwire*cscale}}

* static controls and reset through source resistors
vrst rsts 0 pwl(0 {{vdd}} {rst}n {{vdd}} {rst_end}n 0)
rrst rsts rst {{100*rscale}}
{controls}

xdut clk p0 p1 p2 s0 s1 rst fb vddd vss divider

* pfd input load
Nldp fbl fb vdd vdd pmos_lvt l=20n nfin=2
Nldn fbl fb vss vss nmos_lvt l=20n nfin=2
cfbl fbl vss {{cwire*cscale}}

.control
set wr_singlescale
tran 1p {stop}n 0 1p
wrdata {out} v(clk) v(fb) v(rst) i(vdiv) xdut.xprescaler.q2 xdut.mc
quit
.endc
.end
"""


def crossings(t, v, level, rising=True):
    s = v > level
    idx = np.nonzero(~s[:-1] & s[1:])[0] if rising else np.nonzero(s[:-1] & ~s[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def main():
    corner, freq, n = sys.argv[1], float(sys.argv[2]), int(sys.argv[3])
    rst = float(sys.argv[4]) if len(sys.argv) > 4 else 2.1
    model, vdd, temp, rscale, cscale = CORNERS[corner]
    p, s = SETTINGS[n]
    tclk = 1000.0 / freq
    stop = float(sys.argv[5]) if len(sys.argv) > 5 else rst + 6.5 * n * tclk / 1000 + 1
    tag = '%s_%gg_n%d_r%g' % (corner, freq, n, rst)
    # DIVIDER_CWIRE=0.3f repeats a run with doubled wire loads
    cwire = os.environ.get('DIVIDER_CWIRE')
    if cwire:
        tag += '_cw' + cwire
    folder = os.path.join(RUNS, tag)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, '.spiceinit'), 'w') as f:
        f.write('set num_threads=1\nset ng_nomodcheck\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' % PDK)
    bits = {'p0': p & 1, 'p1': (p >> 1) & 1, 'p2': (p >> 2) & 1, 's0': s & 1, 's1': (s >> 1) & 1}
    controls = '\n'.join('v%s %ss 0 %s\nr%s %ss %s {100*rscale}' % (k, k, '{vdd}' if b else '0', k, k, k)
                         for k, b in bits.items())
    cells = '\n'.join('.include %s/build/xschem/%s.spice' % (ROOT, c) for c in CELLS)
    out = os.path.join(folder, 'wave.txt')
    deck = DECK.format(corner=corner, freq=freq, n=n, pdk=PDK, model=model, temp=temp, vdd=vdd,
                       rscale=rscale, cscale=cscale, root=ROOT, cells=cells, tclk='%.3f' % tclk,
                       rst=rst, rst_end=rst + 0.02, controls=controls, stop='%.3f' % stop, out=out)
    if cwire:
        deck = deck.replace('.include %s/spice/params.spice' % ROOT, '.param cwire=%s' % cwire)
    with open(os.path.join(folder, 'deck.sp'), 'w') as f:
        f.write(deck)
    cpu = 0.0
    # DIVIDER_REUSE=1 measures the waveforms of the last run again
    if os.environ.get('DIVIDER_REUSE') != '1':
        start = time.time()
        proc = subprocess.run(['ngspice', '-b', 'deck.sp'], cwd=folder, capture_output=True, text=True)
        cpu = time.time() - start
        with open(os.path.join(folder, 'ngspice.log'), 'w') as f:
            f.write(proc.stdout + proc.stderr)
    data = np.loadtxt(out, skiprows=1)
    t, clk, fb, rstv, idd = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    if t[-1] < stop * 1e-9 * 0.999:
        sys.exit('run stopped at %g ns of %g' % (t[-1] * 1e9, stop))
    half = vdd / 2
    ck = crossings(t, clk, half)
    fbr = crossings(t, fb, half)
    fbf = crossings(t, fb, half, rising=False)
    trst = crossings(t, rstv, half, rising=False)[0]
    fbr = fbr[fbr > trst]
    print('%s  %g GHz  N=%d (P=%d S=%d)  wall %.0f s' % (corner, freq, n, p, s, cpu))
    if len(fbr) < 2:
        print('fb edges after reset: %d' % len(fbr))
        sys.exit(1)
    counts = [int(np.sum((ck > a) & (ck <= b))) for a, b in zip(fbr[:-1], fbr[1:])]
    first = int(np.sum((ck > trst) & (ck <= fbr[0])))
    # delay from the last clk rising edge before each fb rising edge
    delays = [(e - ck[ck < e][-1]) * 1e12 for e in fbr]
    width = [(fbf[fbf > e][0] - e) * 1e12 for e in fbr if np.any(fbf > e)]
    t1, t2 = fbr[0], fbr[-1]
    sel = (t >= t1) & (t <= t2)
    power = -vdd * np.trapezoid(idd[sel], t[sel]) / (t2 - t1)
    print('  cycles between fb edges: %s' % counts)
    print('  clk edges from rst fall to first fb edge: %d' % first)
    print('  fb delay from clk edge: %.1f to %.1f ps' % (min(delays), max(delays)))
    print('  fb high: %.0f to %.0f ps' % (min(width), max(width)))
    print('  power: %.1f uW' % (power * 1e6))
    ok = all(c == n for c in counts)
    print('  %s' % ('PASS' if ok else 'FAIL'))


if __name__ == '__main__':
    main()
