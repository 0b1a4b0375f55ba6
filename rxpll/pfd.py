# levels of the detector's inner nodes at rest, as fractions of vdd, with both flip-flops reset
PFD_IDLE = {"x": 1, "x1": 1, "b": 1, "b1": 0, "1": 0, "2": 1, "3": 0}
PFD_RESET_IDLE = {"both": 1, "and1": 0, "delay1": 0, "delay2": 1, "delay3": 0, "delay4": 1, "delay5": 0,
                  "delay6": 1, "rst": 0, "rstb": 1}


def idle_levels(instance, vdd):
    """Voltages of the inner nodes of the detector instance at rest, keyed by their hierarchical names."""
    levels = {f"{instance}.{side}{node}": level for side in "ud" for node, level in PFD_IDLE.items()}
    levels |= {f"{instance}.{node}": level for node, level in PFD_RESET_IDLE.items()}
    return {node: level * vdd for node, level in levels.items()}


def pump_into_filter(vctrl):
    """Deck lines of the pump and clamp amplifier driving the filter cell, which starts at vctrl, through the sense
    source vsense. The pump is measured into the filter because each pulse steps vctrl on C2 and the current
    sources' nodes return part of that step's charge to the dummy, so a held vctrl reads about 10% more current
    than the loop receives."""
    return ["xpump up upb dn dnb cp_en pump_out dummy vctrl_avg balance isnk_cp isrc_cp vdd 0 pump",
            "xamp dummy vctrl_avg balance cp_en isnk_amp isrc_amp vdd 0 pump_amp",
            "vsense pump_out vctrl 0",
            "vpreset_off preset 0 0",
            "xfilter vctrl vpreset preset vdd 0 filter",
            ".ic " + " ".join(f"v({node})={vctrl:.6f}" for node in ("vctrl", "xfilter.zero", "dummy", "vctrl_avg"))]
