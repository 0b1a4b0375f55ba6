import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from rxpll import cores, measure, waves  # noqa: E402

REF_PERIOD = 4e-9
REF_EDGE = 20e-12
PUMP_DELAY = 1e-9
OSDI = ["ring", "ring_fb", "filter"]

# reset pulse width of pfd_behav against its treset, fitted on a 50 ps phase step
# (43.1, 76.2 and 108.7 ps at 60, 110 and 160 ps) and checked by the model tests
RESET_SLOPE = 0.6557
RESET_OFFSET = 3.75e-12


class ModelError(RuntimeError):
    pass


def treset_for(reset_width):
    treset = (reset_width - RESET_OFFSET) / RESET_SLOPE
    if treset <= 0:
        raise ValueError(f"a reset pulse of {reset_width:.3g} s is shorter than the detector model allows")
    return treset


def divider_bits(n):
    """prog and swallow levels (0 or 1) of N = 4 prog + swallow."""
    if not 14 <= n <= 18 or n != int(n):
        raise ValueError(f"N = {n} lies outside 14 to 18")
    prog, swallow = divmod(int(n), 4)
    return [(prog >> k) & 1 for k in range(3)], [(swallow >> k) & 1 for k in range(2)]


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        path = ROOT / "build" / "osdi" / f"{name}.osdi"
        if not path.is_file():
            raise ModelError(f"{path} is missing, run make osdi")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(*, f_start, gain, v_start, icp_up, icp_dn, r, c1, c2, n, reset_width, vdd, ref_edge, pump_on, stop,
         max_step, name, vctrl_first=None, zero_first=None, extra_charge=0.0):
    prog, swallow = divider_bits(n)
    level = {0: "low", 1: "high"}
    pump = f"pwl(0 0 {pump_on - 10e-12:.12g} 0 {pump_on + 10e-12:.12g} {vdd})" if pump_on is not None else "0"
    if ref_edge is None:
        reference = "Vref ref 0 0"
    else:
        delay = ref_edge - REF_EDGE / 2
        reference = (f"Vref ref 0 pulse(0 {vdd} {delay:.12g} {REF_EDGE:.4g} {REF_EDGE:.4g} "
                     f"{REF_PERIOD / 2 - REF_EDGE:.12g} {REF_PERIOD:.12g})")
    vctrl_first = v_start if vctrl_first is None else vctrl_first
    zero_first = vctrl_first if zero_first is None else zero_first
    lines = [
        f"* rxpll loop model, N = {n}",
        ".param rscale=1 cscale=1",
        f'.include "{ROOT / "model" / "behav.spice"}"',
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        f"Vpump cp_en 0 {pump}",
        "Vrst rst 0 0",
        "Vlow low 0 0",
        f"Vhigh high 0 {vdd}",
        reference,
        f"Xpfd ref fb up upb dn dnb vdd 0 pfd_behav treset={treset_for(reset_width):.6g}",
        f"Xpump up upb dn dnb cp_en vctrl vdd 0 pump_behav icp={icp_dn:.6g} up_ratio={icp_up / icp_dn:.9g}",
        # the charge that every comparison adds besides the two currents, spread over the cycle while enabled
        f"Bextra 0 vctrl i={extra_charge / REF_PERIOD / vdd:.6g}*v(cp_en)",
        "Nfilter vctrl zero 0 loop_filter",
        f".model loop_filter filter r={r:.6g} c1={c1:.6g} c2={c2:.6g}",
        "Nring en vctrl low low low low low low low ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 loop_ring",
        f".model loop_ring ring f0={f_start:.12g} band_step=0 gain={gain:.9g} vmid={v_start:.9g} phase0=0.75",
        "Xdivider ph0 " + " ".join(level[bit] for bit in prog) + " " + " ".join(level[bit] for bit in swallow)
        + " rst fb vdd 0 divider_behav",
        f".ic v(vctrl)={vctrl_first:.9g} v(zero)={zero_first:.9g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save v(ref) v(fb) v(vctrl)",
        # the logic states stall the phase error for tens of cycles at looser tolerances
        "option reltol=1e-6",
        f"tran 1p {stop:.12g} 0 {max_step:.4g}",
        f"wrdata {name}.txt v(ref) v(fb) v(vctrl)",
        f"echo {name}_end_reached",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, stop):
    (folder / f"{name}.cir").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        code = cores.ngspice(f"{name}.cir", folder, log)
    report = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in report.splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    if code or failed or f"{name}_end_reached" not in report:
        raise ModelError(f"ngspice failed in {folder / name}.cir: {failed[:2] or code}")
    data = waves.read_wrdata(folder / f"{name}.txt", ["v(ref)", "v(fb)", "v(vctrl)"])
    if data["time"][-1] < stop * (1 - 1e-9):
        raise ModelError(f"{name} stopped at {data['time'][-1]:.6g} s, short of {stop:.6g} s")
    return data


def simulate_model(folder, *, f_start, gain, v_start, icp_up, icp_dn, r, c1, c2, n, ref_shift=50e-12,
                   reset_width=69e-12, stop=500e-9, vdd=0.7, max_step=2e-12, vctrl_first=None, zero_first=None,
                   extra_charge=0.0):
    """Run the loop model and return its waveforms and per-cycle phase errors.

    Returns a dict with the arrays time, vctrl, errors and counts, and the scalars fb_first and ref_first
    (seconds). See run_model for the parameters.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    common = dict(f_start=f_start, gain=gain, v_start=v_start, icp_up=icp_up, icp_dn=icp_dn, r=r, c1=c1, c2=c2,
                  n=n, reset_width=reset_width, vdd=vdd, max_step=max_step, vctrl_first=vctrl_first,
                  zero_first=zero_first, extra_charge=extra_charge)

    # first divider edge with the pump off and no reference
    first_stop = (n // 2 + 3) / f_start + 0.5e-9
    data = simulate(folder, "first", deck(**common, ref_edge=None, pump_on=None, stop=first_stop, name="first"),
                    first_stop)
    edges = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    if edges.size == 0:
        raise ModelError("the divider gave no edge in the first run")
    fb_first = float(edges[0])
    ref_first = fb_first - ref_shift
    if ref_first < REF_EDGE:
        raise ModelError(f"the first reference edge would fall at {ref_first:.4g} s")

    # closed loop, pumped from the second reference edge on as in the loop bench
    data = simulate(folder, "loop", deck(**common, ref_edge=ref_first, pump_on=fb_first + PUMP_DELAY, stop=stop,
                                         name="loop"), stop)
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2)
    fb = measure.crossings(time, data["v(fb)"], vdd / 2)
    # the divider starts at t = 0 with no edge before it, so the first reference edge's window is complete
    # although it opens before the run
    errors, counts = measure.phase_errors(ref, fb, REF_PERIOD, record=(-np.inf, time[-1]))
    return {"time": time, "vctrl": data["v(vctrl)"], "ref": data["v(ref)"], "fb": data["v(fb)"],
            "errors": errors, "counts": counts, "fb_first": fb_first, "ref_first": ref_first}


def run_model(folder, *, f_start, gain, v_start, icp_up, icp_dn, r, c1, c2, n, ref_shift=50e-12,
              reset_width=69e-12, stop=500e-9, vdd=0.7, max_step=2e-12, vctrl_first=None, zero_first=None,
              extra_charge=0.0):
    """Run the loop model from a given start and return the phase error of every reference cycle.

    The model is ring.va (a phase integrator on one band), filter.va, and the detector, pump
    and divider of behav.spice, run by ngspice in folder (created if needed). The ring runs at f_start (Hz)
    at v_start (V) and changes by the fraction gain (1/V) per volt from there. icp_up and icp_dn are the pump
    currents (A), r, c1 and c2 the filter (ohm, F) as measured, with no further scaling. n is the divide ratio,
    14 to 18.
    The reference leads the first divider edge by ref_shift (s) and the pump is enabled 1 ns after that
    edge, so the first pumped comparison is the second reference edge. reset_width is the detector's
    reset pulse width (s), vdd the supply (V), stop the run's end time (s) and max_step its largest step.
    vctrl_first and zero_first are the voltages (V) on C2 and C1 when the run starts, v_start and vctrl_first
    when not given. extra_charge (C) is the charge that each comparison adds into vctrl besides the currents'
    pulses, given to the model as a steady current while the pump is enabled.

    Returns a numpy array with one entry per reference cycle whose window of half a period either side
    lies inside the run: the divider edge time minus the reference edge time in seconds, positive when fb
    lags, and NaN where the cycle has not exactly one divider edge, as rxpll.measure.phase_errors gives.
    Raises ModelError when a simulation fails or stops short.
    """
    return simulate_model(folder, f_start=f_start, gain=gain, v_start=v_start, icp_up=icp_up, icp_dn=icp_dn,
                          r=r, c1=c1, c2=c2, n=n, ref_shift=ref_shift, reset_width=reset_width, stop=stop,
                          vdd=vdd, max_step=max_step, vctrl_first=vctrl_first, zero_first=zero_first,
                          extra_charge=extra_charge)["errors"]


# controller co-simulation

CONTROL_BITS = ["band6", "band5", "band4", "band3", "band2", "band1", "band0", "prog2", "prog1", "prog0",
                "swallow1", "swallow0", "osc_en", "cp_en", "preset", "locked", "state2", "state1", "state0"]
RESET_RELEASE = 10e-9
PRESET_CONDUCTANCE = 1 / 2e3
# reset, bias and the search with the RTL's windows take about 1980 reference cycles
SEARCH_TIME = 8.0e-6
LOCK_VECTORS = ["v(ref)", "v(fb)", "v(vctrl)", "v(cp_en)", "v(locked)"] + [f"v(band{k})" for k in range(7)]


def build_controller(folder):
    """Compile the controller and its d_cosim wrapper with Verilator into folder, and give the library's path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / "model" / "ctrl_cosim.v", *sorted((ROOT / "rtl").glob("*.sv"))]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing or len(sources) < 2:
        raise ModelError(f"controller sources missing: {missing or 'rtl/*.sv'}")
    with open(folder / "vlnggen.log", "w") as log:
        with cores.core():
            result = subprocess.run(["ngspice", "vlnggen", "--", "--top-module", "ctrl_cosim", *map(str, sources)],
                                    cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    library = folder / "ctrl_cosim.so"
    if result.returncode or not library.is_file():
        raise ModelError(f"Verilator build of the controller failed, see {folder / 'vlnggen.log'}")
    return library


def lock_deck(*, library, f0, band_step, gain, vmid, icp_up, icp_dn, r, c1, c2, reset_width, vdd, vpreset, stop,
              max_step):
    names = " ".join(f"d_{name}" for name in CONTROL_BITS)
    bridges = [f"Abridge_{name} [d_{name}] [{name}] to_analog" for name in CONTROL_BITS]
    lines = [
        "* rxpll loop model with the controller in Verilator",
        ".param rscale=1 cscale=1",
        f'.include "{ROOT / "model" / "behav.spice"}"',
        f"Vdd vdd 0 {vdd}",
        f"Vrstn rstn 0 pwl(0 0 {RESET_RELEASE - 10e-12:.6g} 0 {RESET_RELEASE + 10e-12:.6g} {vdd})",
        f"Vref ref 0 pulse(0 {vdd} {REF_PERIOD / 2 - REF_EDGE / 2:.6g} {REF_EDGE:.4g} {REF_EDGE:.4g} "
        f"{REF_PERIOD / 2 - REF_EDGE:.12g} {REF_PERIOD:.12g})",

        # controller
        "Aref_in [ref rstn fb] [d_ref d_rstn d_fb] to_digital",
        f"Actrl [d_ref d_rstn d_fb] [{names}] controller",
        f'.model controller d_cosim simulation="{library}" delay=10p',
        f".model to_digital adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=10p t_fall=10p",
        *bridges,

        # loop
        f"Xpfd ref fb up upb dn dnb vdd 0 pfd_behav treset={treset_for(reset_width):.6g}",
        f"Xpump up upb dn dnb cp_en vctrl vdd 0 pump_behav icp={icp_dn:.6g} up_ratio={icp_up / icp_dn:.9g}",
        "Nfilter vctrl zero 0 loop_filter",
        f".model loop_filter filter r={r:.6g} c1={c1:.6g} c2={c2:.6g}",
        f"Bpreset vctrl 0 I={PRESET_CONDUCTANCE:.6g}*V(preset)/{vdd}*(V(vctrl)-{vpreset:.6g})",
        "Nring osc_en vctrl band0 band1 band2 band3 band4 band5 band6 prog0 prog1 prog2 swallow0 swallow1 fb vdd 0"
        " loop_ring",
        f".model loop_ring ring_fb f0={f0:.12g} band_step={band_step:.9g} gain={gain:.9g} vmid={vmid:.9g}"
        f" fnom={1 / REF_PERIOD:.12g}",
        f".ic v(vctrl)={vpreset:.9g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "save " + " ".join(LOCK_VECTORS),
        # 3e-5 gave a lock time within one reference cycle of 1e-6 on 40% of its time points, and 1e-4 moved it by 50 ns
        "option reltol=3e-5",
        f"tran 1p {stop:.12g} 0 {max_step:.4g}",
        "wrdata lock.txt " + " ".join(LOCK_VECTORS),
        "echo lock_end_reached",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_events(path, names):
    """Read a wrdata file of a mixed-signal run, keeping the first of points that repeat a time."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ModelError(f"{path}: {error}") from None
    if [name.lower() for name in header] != ["time"] + [name.lower() for name in names]:
        raise ModelError(f"{path}: columns {header}, expected time and {names}")
    if table.shape[0] < 3 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: too few or garbled rows")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise ModelError(f"{path}: time goes back")
    table = table[np.concatenate([[True], steps > 0])]
    return {"time": table[:, 0], **{name: table[:, k + 1] for k, name in enumerate(names)}}


def lock_result(folder, text, stop, vdd):
    """Run a deck from lock_deck and measure the lock from the phase error after the pump is enabled.

    Returns a dict with lock (s from the pump's enable until the phase error stays within 5 ps of its final
    mean, or the whole record after the enable when settled is False), settled, band (the controller's band in the acquisition), acquire (s, the pump's enable), locked (s, the
    controller's locked flag, or None) and the per-cycle errors.
    """
    from rxpll import extract

    folder = Path(folder)
    (folder / "lock.cir").write_text(text)
    with open(folder / "lock.log", "w") as log:
        code = cores.ngspice("lock.cir", folder, log)
    report = (folder / "lock.log").read_text(errors="replace")
    failed = [line for line in report.splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line or "Timestep too small" in line]
    if code or failed or "lock_end_reached" not in report:
        raise ModelError(f"ngspice failed in {folder / 'lock.cir'}: {failed[:2] or code}")
    data = read_events(folder / "lock.txt", LOCK_VECTORS)
    time = data["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise ModelError(f"the lock run stopped at {time[-1]:.6g} s, short of {stop:.6g} s")
    enables = measure.crossings(time, data["v(cp_en)"], vdd / 2)
    if enables.size != 1:
        raise ModelError(f"the pump was enabled {enables.size} times, expected once")
    acquire = float(enables[0])
    after = time > acquire + 10e-9
    codes = sum((data[f"v(band{k})"][after] > vdd / 2).astype(int) << k for k in range(7))
    if codes.size == 0 or np.any(codes != codes[0]):
        raise ModelError("the band moved after the pump was enabled")
    ref = measure.crossings(time, data["v(ref)"], vdd / 2)
    fb = measure.crossings(time, data["v(fb)"], vdd / 2)
    errors, _ = measure.phase_errors(ref, fb, REF_PERIOD, record=(time[0], time[-1]))
    used = ref[(ref - REF_PERIOD / 2 >= time[0]) & (ref + REF_PERIOD / 2 <= time[-1])]
    first = int(np.searchsorted(used, acquire))
    # a loop that has not settled by the end is given the whole record, which bounds its lock time from below
    try:
        lock = extract.lock_time(errors, first, REF_PERIOD) + (used[first] - acquire)
        settled = True
    except ValueError:
        lock, settled = time[-1] - acquire, False
    flags = measure.crossings(time, data["v(locked)"], vdd / 2)
    return {"lock": lock, "settled": settled, "band": int(codes[0]), "acquire": acquire,
            "locked": float(flags[0]) if flags.size else None, "errors": errors, "first": first}


def tail(folder, frequency_error=3.5e-4, **loop):
    """Run the model from a 50 ps step with the oscillator starting frequency_error fast, and print the
    overshoot and the time constant of the slow tail, fitted to the change per cycle from 200 ns to the end so
    that the static phase error drops out."""
    values = dict(gain=0.40, v_start=0.3445, icp_up=80e-6, icp_dn=80e-6, r=3.6e3, c1=43e-12, c2=1.43e-12, n=18,
                  reset_width=69e-12, stop=500e-9)
    values.update(loop)
    errors = run_model(folder, f_start=values["n"] * 250e6 * (1 + frequency_error), **values)
    times = np.arange(errors.size) * REF_PERIOD
    low = int(np.nanargmin(errors))
    change = np.diff(errors)
    late = (times[:-1] >= 200e-9) & np.isfinite(change)
    if not np.all(change[late] > 0) and not np.all(change[late] < 0):
        raise ModelError("the phase error does not move one way after 200 ns, so there is no single slow tail")
    slope, _ = np.polyfit(times[:-1][late], np.log(np.abs(change[late])), 1)
    print(f"start {frequency_error * 100:+.3f}% fast: least {errors[low] * 1e12:.2f} ps at {times[low] * 1e9:.0f} ns, "
          f"tail time constant {-1e9 / slope:.1f} ns, last cycle {errors[-1] * 1e12:.2f} ps, "
          f"moving {change[-1] * 1e12:.3f} ps a cycle")
    return errors


if __name__ == "__main__":
    tail(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "tail")
