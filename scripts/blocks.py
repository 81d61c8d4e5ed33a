"""Block figures at one corner, simulated for the model's parameters."""

import os
import re
import subprocess
import sys

import energy
from conversions import BenchError, read_figures

# A 5.7 um square unit
UNIT_SIDE_UM = 5.7

# Sampler bench input: 31 cycles in 64 samples at 2 MS/s
TRACK_FREQ_HZ = 968750.0
TRACK_AMPLITUDE_V = 0.472

# Bisection window of benches/model_offset.sp, in mV
OFFSET_WINDOW_MV = 100.0

# A test bench's own title, models and cells give way to the corner's
LIBRARY_SECTION = re.compile(r"^(\.lib\s+\S+\s+)(mos|res|cap|hbt)_(\w+?)(_mismatch)?\s*$", re.IGNORECASE)
SEED_OPTION = re.compile(r"seed=\d+")

# fixed draw of the unit capacitor spread
UNIT_SEED = 11
UNIT_COUNT = 4096


def log(message):
    print(f"blocks: {message}", file=sys.stderr, flush=True)


def mismatch_header(header_text, seed):
    """The corner's header with every mismatch section of the kit and the given seed."""
    lines = []
    changed = 0
    for line in header_text.splitlines():
        match = LIBRARY_SECTION.match(line.strip())
        if match:
            line = f"{match.group(1)}{match.group(2)}_{match.group(3)}_mismatch"
            changed += 1
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if changed < 2:
        raise BenchError("the corner's header names no MOS or capacitor library section")
    if SEED_OPTION.search(text):
        text = SEED_OPTION.sub(f"seed={seed}", text, count=1)
    else:
        text += f".option seed={seed}\n"
    return text


class Corner:
    """A folder to simulate in, with the corner's header and netlist."""

    def __init__(self, folder, header_path, netlist_path, root):
        self.folder = folder
        self.root = root
        self.header_path = header_path
        self.netlist_path = netlist_path
        with open(header_path) as handle:
            self.header = handle.read()
        if not os.path.isfile(netlist_path):
            raise BenchError(f"no netlist at {netlist_path}")

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError("not set: " + ", ".join(missing))
        return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], os.getcwd())

    @classmethod
    def from_run_folder(cls, run_dir, folder):
        """The corner of a deck's run: its header is what precedes the cells in run.sp."""
        with open(os.path.join(run_dir, "run.sp")) as handle:
            lines = handle.read().splitlines()
        try:
            end = next(index for index, line in enumerate(lines) if line.strip() == ".include cells.spice")
        except StopIteration:
            raise BenchError(f"{run_dir}/run.sp does not include cells.spice") from None
        header_path = os.path.join(folder, "corner.header.spice")
        with open(header_path, "w") as handle:
            handle.write("\n".join(lines[1:end]) + "\n")
        return cls(folder, header_path, os.path.join(run_dir, "cells.spice"), os.getcwd())

    def run(self, name, bench, header=None, expect=()):
        """Simulate a bench deck under the corner's header and return its figures."""
        with open(os.path.join(self.root, bench)) as handle:
            body = handle.read().splitlines()[1:]
        body = [line.replace("$ROOT", self.root) for line in body]
        header_path = os.path.join(self.folder, f"{name}.header.spice")
        with open(header_path, "w") as handle:
            handle.write(header if header is not None else self.header)
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(f"{name}\n.include {header_path}\n.include {self.netlist_path}\n")
            handle.write("\n".join(body) + "\n")

        log(f"simulating {name}")
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, capture_output=True, text=True)
        text = result.stdout + result.stderr
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(text)
        if result.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted", text,
                                               re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"{name} failed, see {name}.log")
        figures = read_figures(text)
        missing = [figure for figure in expect if figure not in figures]
        if missing:
            raise BenchError(f"{name} printed no " + ", ".join(missing))
        return figures


def unit_capacitance_ff(corner):
    """The unit capacitor at the corner, from the energy script's MIM deck."""
    size = (UNIT_SIDE_UM * 1e-6, UNIT_SIDE_UM * 1e-6)
    try:
        return energy.mim_capacitance_ff(corner.header_path, [size], corner.folder)[size]
    except energy.EnergyError as error:
        raise BenchError(str(error)) from error


# Second differences of the stepped array deck: X step, D step, and D step with the blocks
STEP_MEASURES = {"dxa": "xa", "dya": "ya", "dxb": "xb", "dyb": "yb", "fdxb": "fxb", "fdyb": "fyb"}
TOP_NODES = ("xh", "xl", "b")


def step_differences(figures):
    """Each response to its step, less the drift over the same time before it."""
    missing = [f"{prefix}{index}" for prefix in STEP_MEASURES.values() for index in range(3)
               if f"{prefix}{index}" not in figures]
    if missing:
        raise BenchError("the array deck printed no " + ", ".join(missing))
    return {name: figures[f"{prefix}2"] - 2 * figures[f"{prefix}1"] + figures[f"{prefix}0"]
            for name, prefix in STEP_MEASURES.items()}


def step_sizes(path="benches/array_steps.inc"):
    """The X and D plate steps of the stepped array deck, in volts."""
    with open(path) as handle:
        text = handle.read()
    sizes = {}
    for name in ("vstep", "vstep_y"):
        match = re.search(rf"^\.param\s+{name}=(\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise BenchError(f"{path} sets no {name}")
        sizes[name] = energy.parse_value(match.group(1))
    return sizes["vstep"], sizes["vstep_y"]


def solve_array(differences, x_drive, d_drive, vstep, vstep_y):
    """Bridge, Y, X and direct D-to-X capacitances over Cu from the two steps.

    x_drive and d_drive are what the stepped plates couple to X and to Y, in Cu:
    16 and 15 units plus each plate's wiring to its own top node. The bridge is
    everything between X (with B) and Y while Sp2 is closed, so it holds the
    X-to-Y wiring. The X figures hold the direct coupling of the D plates.
    """
    dxa, dya, dxb, dyb = (differences[name] for name in ("dxa", "dya", "dxb", "dyb"))
    if min(abs(dxa), abs(dya), abs(dyb), abs(differences["fdxb"])) == 0:
        raise BenchError("a step of the array deck moved nothing")
    cy_total = d_drive * vstep_y / (dyb - dya * dxb / dxa)
    bridge = cy_total * dya / dxa
    cx_total = (x_drive * vstep + bridge * dya) / dxa
    direct = (cx_total * dxb - bridge * dyb) / vstep_y
    topplate_total = (direct * vstep_y + bridge * differences["fdyb"]) / differences["fdxb"]
    values = {
        "bridge": bridge,
        "cy": cy_total - d_drive - bridge,
        "cx_array": cx_total - x_drive - bridge,
        "topplate_cx": topplate_total - x_drive - bridge,
        "direct": direct,
    }
    if not 0.5 < bridge < 2 or values["cy"] < 0 or values["topplate_cx"] < 0:
        raise BenchError("the array's capacitances are out of range: "
                         + ", ".join(f"{name} {value:.4f}" for name, value in values.items()))
    return values


def array_wiring_ff(netlist_text):
    """Extracted wiring of one side that the model needs, in fF.

    plates: each plate's wiring to its own top node (X with B for H and L, Y for D),
    which acts as part of its group while Sp2 is closed. direct: each D plate to X
    and B. b_ground: B to every node but X, Y and the plates.
    """
    try:
        _, wiring = energy.read_extracted(netlist_text)
    except energy.EnergyError as error:
        raise BenchError(str(error)) from error

    def between(first_nodes, second_nodes):
        return sum(farads for (first, second), farads in wiring.items()
                   if (first in first_nodes and second in second_nodes)
                   or (second in first_nodes and first in second_nodes)) * 1e15

    plates = {plate: between({plate}, TOP_NODES) for plate in energy.HIGH_PLATES + energy.LOW_PLATES}
    plates.update({plate: between({plate}, {"y"}) for plate in energy.FINE_PLATES})
    direct = {plate: between({plate}, TOP_NODES) for plate in energy.FINE_PLATES}
    coupled = set(TOP_NODES) | {"y"} | set(energy.PLATES)
    b_ground = sum(farads for (first, second), farads in wiring.items()
                   if "b" in (first, second) and not {first, second} - {"b"} <= coupled) * 1e15
    if b_ground <= 0 or not all(value > 0 for value in plates.values()):
        raise BenchError("the extracted array has no wiring on B or on a plate")
    return {"plates": plates, "direct": direct, "b_ground": b_ground}


def array_network(corner, cu_ff, netlist_text):
    """The array's capacitances at the corner, in fF, from the stepped deck and the wiring."""
    wiring = array_wiring_ff(netlist_text)
    figures = corner.run("array", "benches/cdac_cap.sp", expect=["topplate_cx_over_cu"])
    vstep, vstep_y = step_sizes(os.path.join(corner.root, "benches", "array_steps.inc"))

    # What the stepped plates drive, in Cu: their units and their wiring to their own top node
    def drive(units, plates):
        return units + sum(wiring["plates"][plate] for plate in plates) / cu_ff

    drives = {
        "x_drive": drive(16, energy.HIGH_PLATES + energy.LOW_PLATES),
        "d_drive": drive(15, energy.FINE_PLATES),
        "h_drive": drive(8, energy.HIGH_PLATES),
    }
    solved = solve_array(step_differences(figures), drives["x_drive"], drives["d_drive"], vstep, vstep_y)
    log("array at the low level: bridge %.4f, Cy %.4f, top plate %.4f, direct %.4f Cu"
        % (solved["bridge"], solved["cy"], solved["topplate_cx"], solved["direct"]))
    return {"solved": solved, "wiring": wiring, **drives}


def held_over_cu(stepped_v, input_v, vref, cx_over_cu, cy_over_cu, bridge_over_cu,
                 x_drive=16.0, d_drive=15.0, h_drive=8.0):
    """Part of the top plate's capacitance that holds the input's charge, over Cu.

    After the first step the difference of the top plates is
    ((x_drive + Ch) vd - h_drive vref) / C, where C is what the X plates see with B
    joined and Y behind the bridge, and Ch holds the input's charge.
    """
    bridge_series = bridge_over_cu * (d_drive + cy_over_cu) / (d_drive + cy_over_cu + bridge_over_cu)
    total = x_drive + cx_over_cu + bridge_series
    return (stepped_v * total + h_drive * vref) / input_v - x_drive


# Held part of Cx, fitted at levels that the agreement's levels do not use
GAIN_LEVEL = 0.85


def held_charge_over_cu(corner, vref, cx_over_cu, cy_over_cu, bridge_over_cu,
                        x_drive=16.0, d_drive=15.0, h_drive=8.0):
    """Held part of Cx from both ends of the input range, each with its higher side stepped."""
    figures = corner.run("gain", "benches/model_gain.sp", expect=["stepped_high_v", "stepped_low_v"])
    drives = dict(x_drive=x_drive, d_drive=d_drive, h_drive=h_drive)
    high = held_over_cu(figures["stepped_high_v"], GAIN_LEVEL, vref, cx_over_cu, cy_over_cu, bridge_over_cu, **drives)
    low = held_over_cu(-figures["stepped_low_v"], GAIN_LEVEL, vref, cx_over_cu, cy_over_cu, bridge_over_cu, **drives)
    return (high + low) / 2


def comparator_noise_uv(corner):
    return corner.run("noise", "benches/comparator_noise.sp", expect=["noise_uvrms"])["noise_uvrms"]


def sampler_droop_lsb(corner):
    return corner.run("droop", "benches/sampler_droop.sp", expect=["droop_lsb"])["droop_lsb"]


def sampler_track_lsb(corner):
    """Worst residual of the held difference of each half pair, which is what reaches the code."""
    import sinefit

    corner.run("track", "benches/sampler_track.sp")
    held = {}
    for side in sinefit.SIDES:
        _, held[side] = sinefit.read_held(os.path.join(corner.folder, f"held_{side}.txt"))
    return max(sinefit.worst_error_lsb(held[positive] - held[negative]) for positive, negative in sinefit.PAIRS)


def comparator_delay_ns(corner):
    return corner.run("speed", "benches/comparator_speed.sp", expect=["delay_ns"])["delay_ns"]


def unit_sigma_pct(corner, seed=UNIT_SEED):
    """Spread of the MIM unit over 4096 instances of one fixed-seed mismatch draw."""
    header = mismatch_header(corner.header, seed)
    figures = corner.run("unit_mismatch", "benches/unit_mismatch.sp", header=header,
                         expect=["unit_sigma_pct", "unit_count"])
    if round(figures["unit_count"]) != UNIT_COUNT:
        raise BenchError(f"unit_mismatch: {figures['unit_count']:g} units, expected {UNIT_COUNT}")
    if not figures["unit_sigma_pct"] > 0:
        raise BenchError("unit_mismatch: no spread, so the kit's mismatch section did not load")
    return figures["unit_sigma_pct"]


def comparator_offsets_mv(corner, seed=None):
    """Offsets at 0.5, 0.24 and 0.01 V common mode, nominal or for one mismatch seed."""
    name = "offset" if seed is None else f"offset_seed{seed}"
    header = None if seed is None else mismatch_header(corner.header, seed)
    names = ["offset_cm050_mv", "offset_cm024_mv", "offset_cm001_mv"]
    figures = corner.run(name, "benches/model_offset.sp", header=header, expect=names)
    offsets = [figures[figure] for figure in names]
    if any(abs(abs(value) - OFFSET_WINDOW_MV) < 0.1 for value in offsets):
        raise BenchError(f"{name}: an offset reached the edge of the search window")
    return dict(zip(("cm050", "cm024", "cm001"), offsets))
