import math
import zlib

import numpy as np

SIGMA_ONE_FIN = 12e-3


def logical_lines(text):
    """SPICE lines with continuations joined and comment lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the text")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(*texts):
    """Subcircuit bodies by name from SPICE texts: {name: (ports, lines)}. A name given twice is an error."""
    subckts = {}
    for text in texts:
        name = None
        for line in logical_lines(text):
            word = line.split()[0].lower()
            if word == ".subckt":
                if name is not None:
                    raise ValueError(f".subckt {line.split()[1]} opens inside {name}")
                fields = line.split()
                if len(fields) < 2:
                    raise ValueError("a .subckt line has no name")
                name = fields[1].lower()
                if name in subckts:
                    raise ValueError(f"subcircuit {name} is defined twice")
                if any("=" in field for field in fields[2:]):
                    raise ValueError(f"subcircuit {name} takes parameters, which copies do not carry")
                subckts[name] = (fields[2:], [])
            elif word == ".ends":
                if name is None:
                    raise ValueError(".ends outside a subcircuit")
                name = None
            elif name is not None:
                subckts[name][1].append(line)
        if name is not None:
            raise ValueError(f"subcircuit {name} has no .ends")
    return subckts


def fins(line):
    for field in line.split()[6:]:
        key, _, value = field.partition("=")
        if key.lower() == "nfin":
            return int(float(value))
    raise ValueError(f"no nfin on {line.split()[0]}")


def draw(seed, path, nfin):
    """Threshold offset of one FinFET in volts, fixed by the seed and the device's path alone."""
    generator = np.random.default_rng([seed, zlib.crc32(path.lower().encode())])
    return SIGMA_ONE_FIN / math.sqrt(nfin) * float(generator.standard_normal())


def instantiate(subckts, top_lines, seed, chosen=None):
    """Copies of every subcircuit that top_lines reach, one per instance, each FinFET with its own delvtrand.

    Instance names are kept, so v(xa.xb.node) still reaches the same node. Returns the copies' text, the
    top lines pointed at them, and the offsets by device path. Seed None gives plain copies. With chosen, a
    test of the device path such as "xpg.xdcc0.na1p", only the FinFETs that pass it get their draw.
    """
    copies, offsets, counter = [], {}, [0]

    def expand(lines, prefix):
        result = []
        for line in lines:
            fields = line.split()
            name = fields[0]
            letter = name[0].lower()
            path = f"{prefix}{name}".lower()
            if letter == "x":
                params = [field for field in fields[1:] if "=" in field]
                if params:
                    raise ValueError(f"{path} passes parameters, which copies do not carry")
                child = fields[-1].lower()
                if child not in subckts:
                    raise ValueError(f"{path} uses {child}, which is not defined")
                ports, body = subckts[child]
                if len(fields) - 2 != len(ports):
                    raise ValueError(f"{path} gives {len(fields) - 2} nodes to {child}, which has {len(ports)} ports")
                counter[0] += 1
                copy = f"{child}_{counter[0]}"
                inner = expand(body, f"{path}.")
                copies.append("\n".join([f".subckt {copy} {' '.join(ports)}", *inner, f".ends {copy}"]))
                result.append(" ".join(fields[:-1] + [copy]))
            elif letter == "n" and seed is not None and (chosen is None or chosen(path)):
                offset = draw(seed, path, fins(line))
                offsets[path] = offset
                result.append(f"{line} delvtrand={offset:.6e}")
            else:
                result.append(line)
        return result

    top = expand(top_lines, "")
    return "\n".join(copies), top, offsets
