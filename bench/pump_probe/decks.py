"""Decks of the pump probe: dc matching and the pfd-to-filter transient."""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLISTS = ROOT / "build" / "xschem"
CORNERS = {
    "tt": ("7nm_TT.pm", 0.70, 25, 1.0, 1.0),
    "ss_hot": ("7nm_SS.pm", 0.665, 110, 1.2, 1.2),
    "ff_cold": ("7nm_FF.pm", 0.735, -40, 0.8, 0.8),
}
OFFSETS = (0, 0, 5, -5, 20, -20, 1000, -1000, 0)
PERIOD = 4e-9


def header(title, corner, cells):
    model, vdd, temp, rscale, cscale = CORNERS[corner]
    lines = [title, f".include /opt/pdk/asap7/models/ngspice/{model}", f".temp {temp}",
             f".param vdd={vdd} rscale={rscale} cscale={cscale}", f".include {ROOT}/spice/params.spice"]
    lines += [f".include {NETLISTS}/{cell}.spice" for cell in cells]
    return "\n".join(lines) + "\n"


def bias(tag):
    return (f"Isnk_cp{tag} isnk_cp{tag} 0 20u\nIsrc_cp{tag} 0 isrc_cp{tag} 20u\n"
            f"Isnk_amp{tag} isnk_amp{tag} 0 10u\nIsrc_amp{tag} 0 isrc_amp{tag} 10u\n")


def dc_deck(corner):
    text = header("pump dc matching", corner, ("pump", "pump_amp"))
    text += "vdd vdd 0 {vdd}\nvvctrl vctrl 0 0.325\n\n"
    text += "* clamp loop closed with both switches steering into the dummy\n"
    text += bias("_a")
    text += "Xidle 0 vdd 0 vdd vdd vctrl dummy_a avg_a trim_a isnk_cp_a isrc_cp_a vdd 0 pump\n"
    text += "Xamp dummy_a avg_a trim_a vdd isnk_amp_a isrc_amp_a vdd 0 pump_amp\n\n"
    text += "* copies held at the idle trim: up only, dn only, both\n"
    for tag, up, dn in (("_u", 1, 0), ("_d", 0, 1), ("_b", 1, 1)):
        levels = ["vdd" if level else "0" for level in (up, 1 - up, dn, 1 - dn)]
        text += bias(tag)
        text += f"Etrim{tag} trim{tag} 0 trim_a 0 1\nVmeter{tag} vctrl vctrl{tag} 0\n"
        text += (f"Xpump{tag} {' '.join(levels)} vdd vctrl{tag} vctrl avg{tag} trim{tag} "
                 f"isnk_cp{tag} isrc_cp{tag} vdd 0 pump\n")
    text += """
.control
dc vvctrl 0.2 0.45 0.125
let iup = -i(vmeter_u)
let idn = i(vmeter_d)
let inet = -i(vmeter_b)
let mismatch = 200*(iup - idn)/(iup + idn)
let offset = v(dummy_a) - v(vctrl)
print v(vctrl) iup idn inet mismatch offset v(trim_a)
.endc
.end
"""
    return text


def edges(offsets, lead):
    """PWL of an inverter input whose output rises at each cycle start plus lead."""
    points = ["0 vdd"]
    for index, offset in enumerate(offsets):
        rise = (index + 1) * PERIOD + (offset * 1e-12 if lead else 0.0)
        fall = rise + PERIOD / 2
        points += [f"{rise - 10e-12:.4e} vdd", f"{rise + 10e-12:.4e} 0",
                   f"{fall - 10e-12:.4e} 0", f"{fall + 10e-12:.4e} vdd"]
    return " ".join(points).replace("vdd", "{vdd}")


def tran_deck(corner, vctrl):
    # ref leads by +offset: ref edge earlier
    text = header("pfd pump filter transient", corner, ("pfd", "pump", "pump_amp", "filter"))
    ref_points = edges([-o for o in OFFSETS], True)
    fb_points = edges(OFFSETS, False)
    stop = (len(OFFSETS) + 1.5) * PERIOD
    text += f"""vdd vdd 0 {{vdd}}
vcore vcore 0 {{vdd}}
vdrive vdrive 0 {{vdd}}

* 2-fin drivers standing in for the reference buffer and the divider output
Vref_in ref_in 0 PWL({ref_points})
Vfb_in fb_in 0 PWL({fb_points})
Nref_p ref ref_in vdrive vdrive pmos_lvt l=20n nfin=2
Nref_n ref ref_in 0 0 nmos_lvt l=20n nfin=2
Nfb_p fb fb_in vdrive vdrive pmos_lvt l=20n nfin=2
Nfb_n fb fb_in 0 0 nmos_lvt l=20n nfin=2

{bias("")}
Xpfd ref fb up upb dn dnb vcore 0 pfd
Xpump up upb dn dnb vcore vpump dummy vavg trim isnk_cp isrc_cp vcore 0 pump
Xamp dummy vavg trim vcore isnk_amp isrc_amp vcore 0 pump_amp
Vmeter vpump vctrl 0
Xfilter vctrl vpreset 0 vdd 0 filter
Vpreset vpreset 0 {vctrl}
.ic v(vctrl)={vctrl} v(xfilter.zero)={vctrl} v(vavg)={vctrl}
.option method=trap
.tran 0.5p {stop:.4e} 0 1p
.control
run
let icore = -i(vcore)
"""
    for index, offset in enumerate(OFFSETS):
        start = (index + 1) * PERIOD - 1.4e-9
        text += (f"meas tran q{index} integ i(vmeter) from={start:.4e} to={start + PERIOD:.4e}\n")
    aligned = 2 * PERIOD
    text += f"""meas tran up_rise when v(up)={{vdd/2}} rise=2
meas tran dn_rise when v(dn)={{vdd/2}} rise=2
meas tran up_fall when v(up)={{vdd/2}} fall=2
meas tran dn_fall when v(dn)={{vdd/2}} fall=2
meas tran icore_avg avg icore from={aligned - 1.4e-9:.4e} to={aligned + 2.6e-9:.4e}
meas tran vdummy_avg avg v(dummy) from={aligned - 1.4e-9:.4e} to={aligned + 2.6e-9:.4e}
meas tran vctrl_avg avg v(vctrl) from={aligned - 1.4e-9:.4e} to={aligned + 2.6e-9:.4e}
meas tran tend when time={stop - 1e-12:.4e}
print tend
wrdata tran.txt v(up) v(dn) v(dummy) v(vctrl) v(trim) i(vmeter) v(upb) v(dnb) v(ref) v(fb) v(xpump.up_drain) v(xpump.dn_drain)
.endc
.end
"""
    return text


def settle_deck(corner, vctrl):
    text = header("pump clamp settling", corner, ("pump", "pump_amp"))
    text += f"""vdd vdd 0 {{vdd}}
vvctrl vctrl 0 {vctrl}
{bias("")}
* enable rises at 2 ns through a 2-fin driver
Ven_in en_in 0 PWL(0 {{vdd}} 2n {{vdd}} 2.02n 0)
Nen_p en en_in vdd vdd pmos_lvt l=20n nfin=2
Nen_n en en_in 0 0 nmos_lvt l=20n nfin=2
Xpump 0 vdd 0 vdd en vctrl dummy vavg trim isnk_cp isrc_cp vdd 0 pump
Xamp dummy vavg trim en isnk_amp isrc_amp vdd 0 pump_amp

* bench-only 4 uA kick into the dummy node at 300 ns
Ikick 0 dummy PWL(0 0 300n 0 300.02n 4u 310n 4u 310.02n 0)
.option method=trap
.tran 10p 500n 0 20p
.control
run
let error = v(dummy) - v(vctrl)
meas tran settle_en when error=-1m cross=last from=2n to=290n
meas tran offset find error at=290n
meas tran kick_peak max error from=300n to=400n
meas tran settle_kick when error=1m cross=last from=300n to=500n
meas tran offset_end find error at=500n
meas tran trim_end find v(trim) at=500n
meas tran tend when time=499.9n
wrdata settle.txt v(dummy) v(vctrl) v(trim)
.endc
.end
"""
    return text


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", choices=("dc", "tran", "settle"))
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--vctrl", type=float, default=0.325)
    arguments = parser.parse_args()
    if arguments.deck == "dc":
        print(dc_deck(arguments.corner))
    elif arguments.deck == "settle":
        print(settle_deck(arguments.corner, arguments.vctrl))
    else:
        print(tran_deck(arguments.corner, arguments.vctrl))
