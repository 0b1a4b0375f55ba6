"""Leaf cells of the detector and pump side, written as xschem text."""

import sys
from pathlib import Path

from schematic import Cell


def filter_cell():
    cell = Cell("filter")
    for name, direction in (("vctrl", "inout"), ("vpreset", "in"), ("preset", "in"),
                            ("vdd", "inout"), ("vss", "inout")):
        cell.port(name, direction)
    cell.res("R1", "vctrl", "zero", "3.6k", "loop zero")
    cell.cap("C1", "zero", "vss", "43p", "integrating cap, c1/c2 = 30")
    cell.cap("C2", "vctrl", "vss", "1.43p", "ripple cap")
    cell.nmos("1", "vctrl", "preset", "vpreset", 4, "4 fins: settles 44 pF in band search, low leak")
    cell.pmos("2", "vctrl", "presetb", "vpreset", 4, "4 fins: pairs the nmos pass")
    cell.inverter("3", "preset", "presetb", 2, "2 fins: drives one gate")
    return cell


def pfd_half(cell, side, clock, out, outb):
    x, x1, b, b1 = f"{side}x", f"{side}x1", f"{side}b", f"{side}b1"
    cell.pmos(f"{side}_pre1", x1, clock, "vdd", 2, "2 fins: arms x while clock is low")
    cell.pmos(f"{side}_pre2", x, "rst", x1, 2, "2 fins: series with arm device")
    cell.nmos(f"{side}_clr", x, "rst", "vss", 2, "2 fins: reset disarms x")
    cell.nmos(f"{side}_eval1", b, x, b1, 4, "4 fins: stacked pull-down of b")
    cell.nmos(f"{side}_eval2", b1, clock, "vss", 4, "4 fins: clock edge sets the output")
    cell.pmos(f"{side}_set", b, "rstb", "vdd", 2, "2 fins: reset returns b high")
    cell.pmos(f"{side}_keep", b, f"{side}1", "vdd", 1, "1 fin: holds b high, loses to the stack")
    cell.inverter(f"{side}_buf1", b, f"{side}1", 2, "2 fins: light load on b")
    cell.inverter(f"{side}_buf2", f"{side}1", f"{side}2", 4, "4 fins: taper")
    cell.inverter(f"{side}_drv", f"{side}2", out, 12, "12 fins: drives 64 switch fins")
    cell.inverter(f"{side}_bufb", b, f"{side}3", 2, "2 fins: slow enough to meet the up edge")
    cell.inverter(f"{side}_drvb", f"{side}3", outb, 12, "12 fins: drives 64 switch fins")


def pfd_cell(stages=7):
    cell = Cell("pfd", columns=8)
    for name, direction in (("ref", "in"), ("fb", "in"), ("up", "out"), ("upb", "out"),
                            ("dn", "out"), ("dnb", "out"), ("vdd", "inout"), ("vss", "inout")):
        cell.port(name, direction)
    pfd_half(cell, "u", "ref", "up", "upb")
    pfd_half(cell, "d", "fb", "dn", "dnb")
    cell.pmos("and_p1", "both", "up", "vdd", 2, "2 fins: reset nand")
    cell.pmos("and_p2", "both", "dn", "vdd", 2, "2 fins: reset nand")
    cell.nmos("and_n1", "both", "up", "and1", 2, "2 fins: reset nand")
    cell.nmos("and_n2", "and1", "dn", "vss", 2, "2 fins: reset nand")
    previous = "both"
    for index in range(stages):
        node = "rst" if index == stages - 1 else f"delay{index + 1}"
        cell.inverter(f"delay{index + 1}", previous, node, 1, "1 fin: sets the reset pulse width")
        previous = node
    cell.inverter("rstb", "rst", "rstb", 2, "2 fins: drives both set devices")
    return cell


def pump_cell():
    cell = Cell("pump", columns=8)
    for name, direction in (("up", "in"), ("upb", "in"), ("dn", "in"), ("dnb", "in"), ("en", "in"),
                            ("vctrl", "inout"), ("dummy", "inout"), ("vctrl_avg", "out"), ("trim", "in"),
                            ("isnk_cp", "inout"), ("isrc_cp", "inout"), ("vdd", "inout"), ("vss", "inout")):
        cell.port(name, direction)
    cell.inverter("en", "en", "enb", 2, "2 fins: enable complement")

    cell.res("Rup_ref", "vdd", "up_ref", "3.5k", "70 mV at 20 uA")
    cell.pmos("up_ref", "isnk_cp", "isnk_cp", "up_ref", 400, "400 fins: 1/3 of the up source")
    cell.pmos("up_pass", "up_gate", "enb", "isnk_cp", 2, "2 fins: gate line, no dc current")
    cell.pmos("up_off", "up_gate", "en", "vdd", 2, "2 fins: turns the up source off")
    cell.res("Rup", "vdd", "up_deg", "1.1667k", "70 mV at 60 uA")
    cell.pmos("up_src", "up_drain", "up_gate", "up_deg", 1200,
              "1200 fins: 60 uA, low vt mismatch, 3:1 mirror")
    cell.res("Rtrim", "vdd", "trim_deg", "3.5k", "70 mV at 20 uA")
    cell.pmos("trim", "up_drain", "trim", "trim_deg", 9, "9 fins: adds 0 to 40 uA, gate mid-rail")

    cell.res("Rdn_ref", "dn_ref", "vss", "3.5k", "70 mV at 20 uA")
    cell.nmos("dn_ref", "isrc_cp", "isrc_cp", "dn_ref", 400, "400 fins: 1/4 of the dn source")
    cell.nmos("dn_pass", "dn_gate", "en", "isrc_cp", 2, "2 fins: gate line, no dc current")
    cell.nmos("dn_off", "dn_gate", "enb", "vss", 2, "2 fins: turns the dn source off")
    cell.res("Rdn", "dn_deg", "vss", "875", "70 mV at 80 uA")
    cell.nmos("dn_src", "dn_drain", "dn_gate", "dn_deg", 1600, "1600 fins: 80 uA, low vt mismatch, 4:1 mirror")

    switch = "32 fins: 20 mV drop at 80 uA, tg for 0.2 to 0.45 v"
    cell.nmos("up_out_n", "vctrl", "up", "up_drain", 32, switch)
    cell.pmos("up_out_p", "vctrl", "upb", "up_drain", 32, switch)
    cell.nmos("up_dum_n", "dummy", "upb", "up_drain", 32, switch)
    cell.pmos("up_dum_p", "dummy", "up", "up_drain", 32, switch)
    cell.nmos("dn_out_n", "vctrl", "dn", "dn_drain", 32, switch)
    cell.pmos("dn_out_p", "vctrl", "dnb", "dn_drain", 32, switch)
    cell.nmos("dn_dum_n", "dummy", "dnb", "dn_drain", 32, switch)
    cell.pmos("dn_dum_p", "dummy", "dn", "dn_drain", 32, switch)

    cell.res("Rsense", "vctrl", "vctrl_avg", "50k", "clamp follows mean vctrl, not ripple")
    cell.cap("Csense", "vctrl_avg", "vss", "0.5p", "25 ns with rsense")
    cell.cap("Cdummy", "dummy", "vss", "10p", "dominant pole of the clamp loop, absorbs switch kicks")
    return cell


def pump_amp_cell():
    cell = Cell("pump_amp", columns=8)
    for name, direction in (("inp", "in"), ("inn", "in"), ("out", "out"), ("en", "in"),
                            ("isnk_amp", "inout"), ("isrc_amp", "inout"), ("vdd", "inout"), ("vss", "inout")):
        cell.port(name, direction)
    cell.inverter("en", "en", "enb", 2, "2 fins: enable complement")

    cell.nmos("bias_n", "isrc_amp", "isrc_amp", "vss", 8, "8 fins: 1:1 with the nmos tail")
    cell.nmos("bias_n_pass", "tail_n_gate", "en", "isrc_amp", 2, "2 fins: gate line")
    cell.nmos("bias_n_off", "tail_n_gate", "enb", "vss", 2, "2 fins: tail off")
    cell.nmos("tail_n", "tail_n", "tail_n_gate", "vss", 8, "8 fins: 10 uA")
    cell.pmos("bias_p", "isnk_amp", "isnk_amp", "vdd", 8, "8 fins: 1:1 with the pmos tail")
    cell.pmos("bias_p_pass", "tail_p_gate", "enb", "isnk_amp", 2, "2 fins: gate line")
    cell.pmos("bias_p_off", "tail_p_gate", "en", "vdd", 2, "2 fins: tail off")
    cell.pmos("tail_p", "tail_p", "tail_p_gate", "vdd", 8, "8 fins: 10 uA")

    pair = "16 fins: 3 mV vt sigma per device"
    cell.nmos("in_n_p", "load_p", "inp", "tail_n", 16, pair)
    cell.nmos("in_n_n", "out", "inn", "tail_n", 16, pair)
    cell.pmos("load_p_diode", "load_p", "load_p", "vdd", 16, "16 fins: mirror load of nmos pair")
    cell.pmos("load_p_out", "out", "load_p", "vdd", 16, "16 fins: mirror load of nmos pair")
    cell.pmos("in_p_p", "load_n", "inp", "tail_p", 16, pair)
    cell.pmos("in_p_n", "out", "inn", "tail_p", 16, pair)
    cell.nmos("load_n_diode", "load_n", "load_n", "vss", 16, "16 fins: mirror load of pmos pair")
    cell.nmos("load_n_out", "out", "load_n", "vss", 16, "16 fins: mirror load of pmos pair")
    cell.pmos("out_off", "out", "en", "vdd", 2, "2 fins: trim source off when disabled")
    return cell


CELLS = {"pfd": pfd_cell, "pump": pump_cell, "pump_amp": pump_amp_cell, "filter": filter_cell}

if __name__ == "__main__":
    folder = Path(sys.argv[1])
    for name in sys.argv[2:] or CELLS:
        CELLS[name]().write(folder)
