"""Worst voltage across the devices on the top plates in a whole-converter run."""

import numpy as np

from conversions import BenchError

# Node columns of stress.txt, in the order of the deck's wrdata line
NODES = [
    "vinp", "vinn", "xph", "xpl", "xnh", "xnl",
    "gate_ph", "gate_pl", "gate_nh", "gate_nl",
    "b_p", "g2_p", "g4_p", "mid_p", "b_n", "g2_n", "g4_n", "mid_n",
    "cmp_p", "cmp_q", "cmp_tail",
]

# Devices with a terminal on a top plate: drain, gate, source
DEVICES = {
    "sampler_ph": ("vinp", "gate_ph", "xph"),
    "sampler_pl": ("vinp", "gate_pl", "xpl"),
    "sampler_nh": ("vinn", "gate_nh", "xnh"),
    "sampler_nl": ("vinn", "gate_nl", "xnl"),
    "sp2_p": ("b_p", "g2_p", "xpl"),
    "sp4_high_p": ("xph", "g4_p", "mid_p"),
    "sp4_low_p": ("mid_p", "g4_p", "xpl"),
    "sp2_n": ("b_n", "g2_n", "xnl"),
    "sp4_high_n": ("xnh", "g4_n", "mid_n"),
    "sp4_low_n": ("mid_n", "g4_n", "xnl"),
    "pair_p": ("cmp_p", "xpl", "cmp_tail"),
    "pair_n": ("cmp_q", "xnl", "cmp_tail"),
}


def load(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise BenchError(f"{path}: no node record") from error
    except ValueError as error:
        raise BenchError(f"{path}: unreadable node record") from error
    if data.shape[1] != 2 * len(NODES) or data.shape[0] < 2:
        raise BenchError(f"{path}: expected {2 * len(NODES)} columns of time and voltage")
    return {name: data[:, 2 * index + 1] for index, name in enumerate(NODES)}


def worst_device(nodes):
    """Name and value of the largest |Vgs|, |Vgd| or |Vds| over the record."""
    worst_name, worst_value = None, -1.0
    for name, (drain, gate, source) in DEVICES.items():
        d, g, s = nodes[drain], nodes[gate], nodes[source]
        value = float(max(np.max(np.abs(g - s)), np.max(np.abs(g - d)), np.max(np.abs(d - s))))
        if value > worst_value:
            worst_name, worst_value = name, value
    return worst_name, worst_value


def report_worst(run_dir, label, figure):
    """Print the worst device of a run's stress.txt as a figure, naming the device on stderr."""
    import os
    import sys

    device, volts = worst_device(load(os.path.join(run_dir, "stress.txt")))
    print(f"{label}: worst device on the top plates is {device}", file=sys.stderr)
    print(f"{figure} = {volts:.4f}")
