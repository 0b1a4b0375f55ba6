# levels of the detector's inner nodes at rest, as fractions of vdd, with both flip-flops reset
PFD_IDLE = {"x": 1, "x1": 1, "b": 1, "b1": 0, "1": 0, "2": 1, "3": 0}
PFD_RESET_IDLE = {"both": 1, "and1": 0, "delay1": 0, "delay2": 1, "delay3": 0, "delay4": 1, "delay5": 0,
                  "delay6": 1, "rst": 0, "rstb": 1}


def idle_levels(instance, vdd):
    """Voltages of the inner nodes of the detector instance at rest, keyed by their hierarchical names."""
    levels = {f"{instance}.{side}{node}": level for side in "ud" for node, level in PFD_IDLE.items()}
    levels |= {f"{instance}.{node}": level for node, level in PFD_RESET_IDLE.items()}
    return {node: level * vdd for node, level in levels.items()}
