"""Seeded threshold mismatch: copies of a subcircuit whose every device has its own delvtrand."""

import re

import numpy as np

ONE_FIN = 15e-3  # threshold sigma of a one-fin device; n fins give ONE_FIN / sqrt(n)
DEVICE = re.compile(r"^(N\S*)\s.*?\bnfin=(\d+)", re.IGNORECASE)


def subcircuit(netlist, name):
    """The lines of subcircuit NAME in NETLIST, from .subckt to .ends, continuations joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
        elif start is not None and words and words[0].lower() == ".subckt":
            break
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise ValueError(f"no complete subcircuit {name} in the netlist")


def devices(netlist, name):
    """(device, fins) of every transistor placed directly in subcircuit NAME, in order."""
    found = []
    for line in subcircuit(netlist, name)[1:-1]:
        if line[:1] not in ("N", "n"):
            continue
        if re.search(r"\bdelvtrand=", line, re.IGNORECASE):
            raise ValueError(f"{line.split()[0]} already carries a delvtrand")
        match = DEVICE.match(line)
        if not match:
            raise ValueError(f"{line.split()[0]} has no fin count")
        fins = int(match.group(2))
        if fins < 1:
            raise ValueError(f"{match.group(1)} has no fins")
        found.append((match.group(1), fins))
    if not found:
        raise ValueError(f"subcircuit {name} holds no transistor")
    return found


def draws(netlist, name, seed, one_fin=ONE_FIN):
    """Threshold shift in volts of every device of NAME for SEED, in device order."""
    rng = np.random.default_rng(seed)
    return {device: float(rng.normal(0.0, one_fin / np.sqrt(fins))) for device, fins in devices(netlist, name)}


def seeded_copy(netlist, name, seed, one_fin=ONE_FIN):
    """(text, new name): subcircuit NAME renamed NAME_sSEED, every device with its drawn delvtrand."""
    shifts = draws(netlist, name, seed, one_fin)
    copy_name = f"{name}_s{seed}"
    out = []
    for line in subcircuit(netlist, name):
        words = line.split()
        if not words:
            pass
        elif words[0].lower() == ".subckt":
            words[1] = copy_name
            line = " ".join(words)
        elif words[0] in shifts:
            line = f"{line.partition('$')[0].rstrip()} delvtrand={shifts[words[0]]:.6e}"
        out.append(line)
    return "\n".join(out) + "\n", copy_name
