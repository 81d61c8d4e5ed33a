#!/usr/bin/env python3
"""Switching energy of the capacitor array"""

import os
import re
import subprocess
import sys
from pathlib import Path

# Keep the small solves on one thread, since benches run side by side
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CODES = 1024

# Units of one side, in the order of the groups' plates
HALF_UNITS = (4, 2, 1, 1)
FINE_UNITS = (8, 4, 2, 1)
HIGH_PLATES = ("h0", "h1", "h2", "h3")
LOW_PLATES = ("l0", "l1", "l2", "l3")
FINE_PLATES = ("d0", "d1", "d2", "d3")
PLATES = HIGH_PLATES + LOW_PLATES + FINE_PLATES
ARRAY_NODES = ("xh", "xl", "b", "y") + PLATES
SIDES = ("p", "n")

# Parasitics of the paper's Section 5.2
PAPER_TOP_FRACTION = 0.1
PAPER_BOTTOM_PER_UNIT = 0.15
BOTTOM_PLACEMENTS = ("ground", "capacitor", "both")

# Figures the results are set against
PLAN_CONVERSION = 2.80
PAPER_IDEAL = 1.3
PAPER_PARASITIC = 1.54

# Fixed nets of the extracted array. Every other net outside the array (vdd,
# logic and gate nets) is held during each event, and its charge is no reference's.
FIXED_NETS = ("vss", "vcm")
HELD = "held"

# power_fast converts five levels and averages its pins over the last four periods
POWER_FAST_DECK = ROOT / "benches" / "power_fast.sp"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class EnergyError(Exception):
    pass


def say(message):
    print(f"energy: {message}", file=sys.stderr, flush=True)


class Array:
    """A capacitor network whose nodes are either driven by a source or float."""

    def __init__(self, capacitors, fixed):
        names = set(fixed)
        for first, second in capacitors:
            names.update((first, second))
        self.nodes = sorted(names)
        self.index = {name: position for position, name in enumerate(self.nodes)}
        size = len(self.nodes)
        coupling = np.zeros((size, size))
        for (first, second), value in capacitors.items():
            if first == second:
                continue
            a, b = self.index[first], self.index[second]
            coupling[a, b] += value
            coupling[b, a] += value
        self.matrix = np.diag(coupling.sum(axis=1)) - coupling
        self.fixed = dict(fixed)
        self.voltage = np.zeros(size)
        for name, (_, level) in self.fixed.items():
            self.voltage[self.index[name]] = level

    def charge(self):
        return self.matrix @ self.voltage

    def level(self, name):
        return self.voltage[self.index[name]]

    def apply(self, driven, joined=()):
        """Move to a new state and return the energy each source delivered.

        driven maps a node to (source, level). Every other node floats with the
        charge it held, alone or with the nodes it is joined to.
        """
        driven = {**self.fixed, **driven}
        before = self.charge()
        after_voltage = self.voltage.copy()
        for name, (_, level) in driven.items():
            after_voltage[self.index[name]] = level

        # Group the floating nodes
        group_of = {}
        groups = []
        for members in joined:
            floating = [name for name in members if name not in driven]
            if floating:
                groups.append([self.index[name] for name in floating])
                for name in floating:
                    group_of[name] = len(groups) - 1
        for name in self.nodes:
            if name not in driven and name not in group_of:
                group_of[name] = len(groups)
                groups.append([self.index[name]])

        # Conserve each group's charge
        if groups:
            incidence = np.zeros((len(self.nodes), len(groups)))
            for number, members in enumerate(groups):
                incidence[members, number] = 1.0
            floating_rows = incidence.any(axis=1)
            known = after_voltage.copy()
            known[floating_rows] = 0.0
            system = incidence.T @ self.matrix @ incidence
            target = incidence.T @ (before - self.matrix @ known)
            try:
                solution = np.linalg.solve(system, target)
            except np.linalg.LinAlgError as error:
                raise EnergyError("a floating node has no capacitance to anything driven") from error
            after_voltage = known + incidence @ solution

        self.voltage = after_voltage
        delivered = self.charge() - before
        energy = {}
        for name, (source, level) in driven.items():
            energy[source] = energy.get(source, 0.0) + level * delivered[self.index[name]]
        return energy


def add_energy(total, part, energy, weight=1.0):
    bucket = total.setdefault(part, {})
    for source, value in energy.items():
        bucket[source] = bucket.get(source, 0.0) + weight * value


def reference_energy(parts, part, sources=("vref", "vcm")):
    return sum(parts.get(part, {}).get(source, 0.0) for source in sources)


# Literature arrays

def binary_sides(weights):
    """Both sides of a binary array, each capacitor from the top plate x to its own plate."""
    return {(f"{side}.x", f"{side}.c{position}"): float(weight)
            for side in SIDES for position, weight in enumerate(weights)}


def centre_inputs(code, bits, vcm):
    """Inputs of each side at the centre of a code, full scale +-1 about vcm."""
    differential = (code + 0.5 - 2 ** (bits - 1)) * 2.0 / 2 ** bits
    return {"p": vcm + differential / 2, "n": vcm - differential / 2}


def conventional_codes(bits):
    """Conventional switching of a differential binary array, 2^bits units a side.

    The bottom plates sample the input with the top plates at vcm. Each cycle tries
    the next bit on both sides in opposite senses and takes it back if it overshoots.
    Returns the codes and the vref energy of each conversion.
    """
    weights = [2 ** (bits - 1 - position) for position in range(bits)] + [1]
    capacitors = binary_sides(weights)
    results = []
    for code in range(2 ** bits):
        inputs = centre_inputs(code, bits, 0.5)
        array = Array(capacitors, {})

        # Sample on the bottom plates
        driven = {}
        for side in SIDES:
            driven[f"{side}.x"] = ("vcm", 0.5)
            for position in range(len(weights)):
                driven[f"{side}.c{position}"] = ("vin", inputs[side])
        array.apply(driven)

        # Try each bit in turn
        decided = []
        energy = 0.0
        for trial in range(bits):
            driven = {}
            for position in range(len(weights)):
                if position < trial:
                    high = decided[position]
                else:
                    high = position == trial
                for side in SIDES:
                    up = high if side == "p" else not high
                    driven[f"{side}.c{position}"] = ("vref", 1.0) if up else ("vss", 0.0)
            energy += array.apply(driven).get("vref", 0.0)
            decided.append(array.level("p.x") < array.level("n.x"))
        results.append((int(sum(bit << (bits - 1 - place) for place, bit in enumerate(decided))), energy))
    return results


def monotonic_codes(bits):
    """Monotonic switching with top-plate sampling, 2^(bits-1) units a side.

    Every bottom plate starts at vref, and after each decision the higher side
    drops its next capacitor to ground. Returns the codes and the vref energy.
    """
    weights = [2 ** (bits - 2 - position) for position in range(bits - 1)] + [1]
    capacitors = binary_sides(weights)
    results = []
    for code in range(2 ** bits):
        inputs = centre_inputs(code, bits, 0.5)
        high = {side: [True] * len(weights) for side in SIDES}
        array = Array(capacitors, {})

        def plates():
            return {f"{side}.c{position}": ("vref", 1.0) if high[side][position] else ("vss", 0.0)
                    for side in SIDES for position in range(len(weights))}

        # Sample on the top plates
        array.apply({**plates(), "p.x": ("vin", inputs["p"]), "n.x": ("vin", inputs["n"])})

        # Drop one capacitor of the higher side after each decision but the last
        decided = []
        energy = 0.0
        for position in range(bits):
            decided.append(array.level("p.x") > array.level("n.x"))
            if position == bits - 1:
                break
            high["p" if decided[-1] else "n"][position] = False
            energy += array.apply(plates()).get("vref", 0.0)
        results.append((int(sum(bit << (bits - 1 - place) for place, bit in enumerate(decided))), energy))
    return results


def average_energy(results):
    codes = sorted(code for code, _ in results)
    if codes != list(range(len(results))):
        raise EnergyError("the conversions did not give every code once")
    return sum(energy for _, energy in results) / len(results)


# Arrays of this design, one side in units of Cu

def ideal_side():
    capacitors = {}
    for plates, top in ((HIGH_PLATES, "xh"), (LOW_PLATES, "xl")):
        for plate, units in zip(plates, HALF_UNITS):
            capacitors[(top, plate)] = float(units)
    for plate, units in zip(FINE_PLATES, FINE_UNITS):
        capacitors[("y", plate)] = float(units)
    capacitors[("y", "b")] = 1.0
    return capacitors


def paper_side(top_fraction=PAPER_TOP_FRACTION, bottom_per_unit=PAPER_BOTTOM_PER_UNIT, bottom="ground"):
    """The ideal side with the paper's top-plate and bottom-plate parasitics.

    The top-plate parasitic is 0.1 of the array to ground, shared by XH, XL and Y
    in proportion to the units on each. Every unit's bottom plate adds 0.15 Cu to
    ground ("ground"), to its own capacitor as the paper's equation 6 writes
    C + Cpb ("capacitor"), or to both ("both").
    """
    if bottom not in BOTTOM_PLACEMENTS:
        raise EnergyError(f"unknown bottom-plate placement '{bottom}'")
    capacitors = ideal_side()
    on_top = {"xh": 0.0, "xl": 0.0, "y": 0.0}
    for (top, plate), units in list(capacitors.items()):
        on_top[top] += units
        if bottom in ("ground", "both"):
            capacitors[(plate, "vss")] = bottom_per_unit * units
        if bottom in ("capacitor", "both"):
            capacitors[(top, plate)] = units * (1.0 + bottom_per_unit)
    for top, units in on_top.items():
        capacitors[(top, "vss")] = top_fraction * units
    return capacitors


def both_sides(side_capacitors):
    """Two copies of one side, with the nets outside the array shared."""
    capacitors = {}
    for side in SIDES:
        for (first, second), value in side_capacitors.items():
            key = tuple(f"{side}.{name}" if name in ARRAY_NODES else name for name in (first, second))
            capacitors[key] = capacitors.get(key, 0.0) + value
    return capacitors


# Reading the extracted array

def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise EnergyError(f"unreadable value '{text}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def subcircuit_lines(text, name="cdac"):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    body = None
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            body = []
        elif body is not None and words[0] == ".ends":
            return body
        elif body is not None:
            body.append(line)
    raise EnergyError(f"no subcircuit {name} in the netlist")


def read_extracted(text):
    """Capacitors of one extracted side.

    Returns the MIM instances as (top, bottom, width, length) and the other
    capacitors as farads by node pair.
    """
    mims = []
    wiring = {}
    for line in subcircuit_lines(text):
        words = line.lower().split()
        kind = words[0][0]
        if kind == "x" and "cap_cmim" in words:
            nodes = words[1:words.index("cap_cmim")]
            sizes = dict(re.findall(r"(\w+)=(\S+)", " ".join(words[words.index("cap_cmim") + 1:])))
            if len(nodes) != 2 or "w" not in sizes or "l" not in sizes:
                raise EnergyError(f"unreadable MIM capacitor: {line}")
            mims.append((nodes[0], nodes[1], parse_value(sizes["w"]), parse_value(sizes["l"])))
        elif kind == "c":
            if len(words) < 4:
                raise EnergyError(f"unreadable capacitor: {line}")
            value = parse_value(words[3].split("=")[-1])
            pair = (words[1], words[2])
            wiring[pair] = wiring.get(pair, 0.0) + value
    return mims, wiring


def check_extracted(mims, wiring):
    """Fail unless the netlist holds every unit, the bridge and the parasitics the model needs."""
    expected = {}
    for plates, top in ((HIGH_PLATES, "xh"), (LOW_PLATES, "xl")):
        for plate, units in zip(plates, HALF_UNITS):
            expected[(top, plate)] = units
    for plate, units in zip(FINE_PLATES, FINE_UNITS):
        expected[("y", plate)] = units
    expected[("y", "b")] = 1
    found = {}
    for first, second, _, _ in mims:
        pair = (first, second) if (first, second) in expected else (second, first)
        found[pair] = found.get(pair, 0) + 1
    missing = [f"{top}-{plate} has {found.get((top, plate), 0)} of {units}"
               for (top, plate), units in expected.items() if found.get((top, plate), 0) != units]
    if missing:
        raise EnergyError("MIM units missing or extra: " + ", ".join(missing))
    touched = {node for pair in wiring for node in pair}
    bare = [node for node in ARRAY_NODES if node not in touched]
    if bare:
        raise EnergyError("no parasitic capacitor on " + ", ".join(bare))


def mim_capacitance_ff(header, sizes, folder):
    """Capacitance of each MIM size at the corner, from a ramp in ngspice."""
    lines = ["MIM capacitance at the corner", f".include {Path(header).resolve()}"]
    for number, (width, length) in enumerate(sizes):
        lines.append(f"Vramp{number} top{number} 0 PWL(0 0 1u 1)")
        lines.append(f"Xcap{number} top{number} 0 cap_cmim w={width * 1e6:.4f}u l={length * 1e6:.4f}u")
    lines += [".tran 10n 1u", ".control", "set num_threads=1", "run"]
    for number in range(len(sizes)):
        lines.append(f"meas tran current{number} avg i(Vramp{number}) from=0.2u to=0.8u")
        lines.append(f"let cap{number} = -current{number} * 1e9")
        lines.append(f'echo "mim{number} $&cap{number}"')
    lines += [".endc", ".end"]
    deck = Path(folder) / "mim.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "mim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise EnergyError("ngspice failed on the MIM deck, see mim.log")
    values = {}
    for number, size in enumerate(sizes):
        match = re.search(rf"^mim{number} (\S+)\s*$", result.stdout, re.MULTILINE)
        if not match:
            raise EnergyError("the MIM deck printed no capacitance, see mim.log")
        values[size] = float(match.group(1))
        if not values[size] > 0:
            raise EnergyError(f"the MIM deck gave {values[size]} fF")
    return values


def extracted_side(mims, wiring, mim_ff):
    """One side in units of the array's mean MIM unit, and that unit in fF."""
    array_values = [mim_ff[(width, length)] for top, bottom, width, length in mims
                    if top in ARRAY_NODES and bottom in ARRAY_NODES]
    unit_ff = sum(array_values) / len(array_values)
    capacitors = {}

    def net(name):
        if name in ARRAY_NODES or name in FIXED_NETS:
            return name
        return HELD

    for top, bottom, width, length in mims:
        pair = (net(top), net(bottom))
        capacitors[pair] = capacitors.get(pair, 0.0) + mim_ff[(width, length)] / unit_ff
    for (first, second), farads in wiring.items():
        pair = (net(first), net(second))
        capacitors[pair] = capacitors.get(pair, 0.0) + farads * 1e15 / unit_ff
    return capacitors, unit_ff


# The conversion sequence of this design

# The first step drops the higher side's H groups ("higher_down"), lifts the
# lower side's L groups ("lower_up"), or moves side n either way ("side_n"). In b3
# to b5 the half moved in b2 goes either way ("moved_half"), or H groups only step
# down and L groups only up, each by half of vref ("h_down_l_up"). In b6 to b9 the
# tracking side's D groups go either way ("tracking"), or the higher side's drop
# to vss ("higher_down").
RULES = {
    "first": ("higher_down", "lower_up", "side_n"),
    "coarse": ("moved_half", "h_down_l_up"),
    "fine": ("tracking", "higher_down"),
}


class Sequence:
    """Switching rules of one conversion: the first step, b3 to b5 and b6 to b9."""

    def __init__(self, first, coarse, fine):
        for step, rule in (("first", first), ("coarse", coarse), ("fine", fine)):
            if rule not in RULES[step]:
                raise EnergyError(f"unknown {step} rule '{rule}'")
        self.first = first
        self.coarse = coarse
        self.fine = fine


SEQUENCES = {
    "project": Sequence("higher_down", "moved_half", "tracking"),
    "lower_up": Sequence("lower_up", "moved_half", "tracking"),
    "h_down_l_up": Sequence("higher_down", "h_down_l_up", "tracking"),
    "paper_literal": Sequence("side_n", "h_down_l_up", "tracking"),
    "paper_reading": Sequence("higher_down", "h_down_l_up", "higher_down"),
}
# Sequences reported over the conversion and the whole period. lower_up, the first step
# of the paper's figure 2 with this design's other steps, only splits the first step's cost.
REPORTED = ("project", "h_down_l_up", "paper_literal", "paper_reading")
STEP_DOWN = {"vref": "vcm", "vcm": "vss"}
STEP_UP = {"vss": "vcm", "vcm": "vref"}


class Converter:
    """Both sides of the array stepped through the cycles of one conversion."""

    def __init__(self, side_capacitors, vcm, sequence="project"):
        if sequence not in SEQUENCES:
            raise EnergyError(f"unknown sequence '{sequence}'")
        rules = SEQUENCES[sequence]
        self.first = rules.first
        self.coarse = rules.coarse
        self.fine = rules.fine
        fixed = {"vss": ("vss", 0.0), "vcm": ("vcm", vcm), HELD: (HELD, 0.0)}
        self.vcm = vcm
        self.array = Array(both_sides(side_capacitors), fixed)
        self.rest()

    def rest(self):
        self.plates = {side: {} for side in SIDES}
        for side in SIDES:
            self.plates[side].update({plate: "vref" for plate in HIGH_PLATES})
            self.plates[side].update({plate: "vss" for plate in LOW_PLATES})
            self.plates[side].update({plate: "vcm" for plate in FINE_PLATES})

    def source(self, name):
        return {"vref": 1.0, "vcm": self.vcm, "vss": 0.0}[name]

    def step(self, parts, part, driven=None, joined=(), cycle=None):
        plates = {f"{side}.{plate}": (level, self.source(level))
                  for side in SIDES for plate, level in self.plates[side].items()}
        energy = self.array.apply({**plates, **(driven or {})}, joined)
        add_energy(parts, part, energy)
        if cycle is not None:
            add_energy(parts, f"cycle {cycle}", energy)

    def above(self):
        return self.array.level("p.xl") > self.array.level("n.xl")

    def tracker_above(self, tracker):
        return self.above() == (tracker == "p")

    def move(self, side, plate, table):
        level = self.plates[side][plate]
        if level not in table:
            raise EnergyError(f"{side}.{plate} cannot step on from {level}")
        self.plates[side][plate] = table[level]

    def first_step(self, higher, lower):
        """Switch the first side after b1 and return the side that tracks in b2 to b5."""
        if self.first == "higher_down":
            for plate in HIGH_PLATES:
                self.plates[higher][plate] = "vss"
            return lower
        if self.first == "lower_up":
            for plate in LOW_PLATES:
                self.plates[lower][plate] = "vref"
            return higher
        if self.first == "side_n":
            if higher == "n":
                for plate in HIGH_PLATES:
                    self.plates["n"][plate] = "vss"
            else:
                for plate in LOW_PLATES:
                    self.plates["n"][plate] = "vref"
            return "p"
        raise EnergyError(f"unknown first step '{self.first}'")

    def coarse_step(self, tracker, half, position):
        down = self.tracker_above(tracker)
        if self.coarse == "moved_half":
            self.plates[tracker][half[position]] = "vss" if down else "vref"
        elif self.coarse == "h_down_l_up":
            if down:
                self.move(tracker, HIGH_PLATES[position], STEP_DOWN)
            else:
                self.move(tracker, LOW_PLATES[position], STEP_UP)
        else:
            raise EnergyError(f"unknown rule '{self.coarse}' for b3 to b5")

    def fine_step(self, tracker, plate):
        if self.fine == "tracking":
            self.plates[tracker][plate] = "vss" if self.tracker_above(tracker) else "vref"
        elif self.fine == "higher_down":
            self.move("p" if self.above() else "n", plate, {"vcm": "vss"})
        else:
            raise EnergyError(f"unknown rule '{self.fine}' for b6 to b9")

    def convert(self, vinp, vinn):
        """One conversion from the state the last one left. Returns the code and the energy by part."""
        parts = {}
        inputs = {"p": vinp, "n": vinn}
        apart = [[f"{side}.{node}"] for side in SIDES for node in ("xh", "xl", "b", "y")]
        bridged = [[f"{side}.xh", f"{side}.xl", f"{side}.b"] for side in SIDES]

        # Track the input on both halves (from the falling edge of cycle 15)
        tracking = {}
        for side in SIDES:
            tracking[f"{side}.xh"] = ("vin", inputs[side])
            tracking[f"{side}.xl"] = ("vin", inputs[side])
            tracking[f"{side}.b"] = ("vss", 0.0)
            tracking[f"{side}.y"] = ("vcm", self.vcm)
        self.step(parts, "sampling", tracking)

        # Hold with Sp4 closed and Sp5 open (cycle 3), then open Sp3 (cycle 4)
        grounded = {f"{side}.b": ("vss", 0.0) for side in SIDES}
        self.step(parts, "sampling", grounded, [[f"{side}.xh", f"{side}.xl"] for side in SIDES])

        # Switch one side after b1 and bridge X to Y (cycle 4)
        decisions = [self.above()]
        higher, lower = ("p", "n") if decisions[0] else ("n", "p")
        tracker = self.first_step(higher, lower)
        self.step(parts, "conversion", joined=bridged, cycle=4)

        # Move one half of the tracking side to vcm (cycle 5)
        decisions.append(self.above())
        half = HIGH_PLATES if self.tracker_above(tracker) else LOW_PLATES
        for plate in half:
            self.plates[tracker][plate] = "vcm"
        self.step(parts, "conversion", joined=bridged, cycle=5)

        # Step the 4, 2 and 1 unit groups (cycles 6 to 8)
        for position, cycle in enumerate(range(6, 9)):
            decisions.append(self.above())
            self.coarse_step(tracker, half, position)
            self.step(parts, "conversion", joined=bridged, cycle=cycle)

        # Step D0 to D3 through the bridge (cycles 9 to 12)
        for cycle, plate in enumerate(FINE_PLATES, start=9):
            decisions.append(self.above())
            self.fine_step(tracker, plate)
            self.step(parts, "conversion", joined=bridged, cycle=cycle)

        # Take the last decision, then open Sp2 and Sp4 (cycle 13)
        decisions.append(self.above())
        self.step(parts, "reset", joined=apart)

        # Return every plate to its sampling level with the top nodes apart (cycle 14)
        self.rest()
        self.step(parts, "reset", joined=apart)

        # Ground B, then tie Y to vcm (cycle 15)
        self.step(parts, "reset", grounded, apart)
        tied = {**grounded, **{f"{side}.y": ("vcm", self.vcm) for side in SIDES}}
        self.step(parts, "reset", tied, apart)

        code = int(sum(bit << (9 - place) for place, bit in enumerate(decisions)))
        return code, parts


def code_input(code, vcm):
    inputs = centre_inputs(code, 10, vcm)
    return inputs["p"], inputs["n"]


def sweep(side_capacitors, vcm, sequence="project"):
    """Average energy by part and source over one conversion of each code's centre.

    The codes run in order after a warm-up conversion of the last, so each
    sampling starts from the previous conversion's reset state. The charge is
    linear in the node voltages, so the average is that of independent inputs.
    """
    converter = Converter(side_capacitors, vcm, sequence)
    converter.convert(*code_input(CODES - 1, vcm))
    average = {}
    codes = []
    for code in range(CODES):
        result, parts = converter.convert(*code_input(code, vcm))
        codes.append(result)
        for part, energy in parts.items():
            add_energy(average, part, energy, 1.0 / CODES)
    return average, codes


def period_energy(parts):
    """Conversion, reset and the next sampling: the reference energy of one whole period."""
    return sum(reference_energy(parts, part) for part in ("conversion", "reset", "sampling"))


def power_fast_levels(path=POWER_FAST_DECK):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise EnergyError(f"cannot read {path}: {error}") from error
    found = dict(re.findall(r"\blv(\d)\s*=\s*([-+.\deE]+)", text))
    if sorted(found) != [str(number) for number in range(5)]:
        raise EnergyError(f"{path} does not set lv0 to lv4")
    return [float(found[str(number)]) for number in range(5)]


def power_fast_energy(side_capacitors, vcm, levels):
    """Energy per conversion in power_fast's window, by source.

    The window holds conversions 1 to 4 and the sampling that follows each of
    them, the last of which takes level 4 again. Conversion 0 only sets the state.
    """
    converter = Converter(side_capacitors, vcm)
    total = {}
    for number, level in enumerate(levels + [levels[-1]]):
        _, parts = converter.convert(vcm + level / 2, vcm - level / 2)
        if number >= 2:
            add_energy(total, "window", parts["sampling"])
        if 1 <= number <= len(levels) - 1:
            add_energy(total, "window", parts["conversion"])
            add_energy(total, "window", parts["reset"])
    conversions = len(levels) - 1
    return {source: value / conversions for source, value in total["window"].items()}


def main():
    vref_text = os.environ.get("SIGNOFF_VREF")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    header = os.environ.get("SIGNOFF_HEADER")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not vref_text or not netlist or not header:
        raise EnergyError("SIGNOFF_VREF, SIGNOFF_NETLIST and SIGNOFF_HEADER must be set")
    vref = float(vref_text)
    vcm = float(os.environ.get("SIGNOFF_VCM", vref / 2)) / vref

    # Read the extracted array before any long step
    say(f"reading {netlist}")
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise EnergyError(f"cannot read the netlist: {error}") from error
    mims, wiring = read_extracted(text)
    check_extracted(mims, wiring)
    levels = power_fast_levels()

    # Reproduce the literature's averages
    say("conventional and monotonic 10-bit arrays")
    conventional = average_energy(conventional_codes(10))
    monotonic = average_energy(monotonic_codes(10))
    print(f"conventional_cu_vref2 = {conventional:.2f}")
    print(f"monotonic_cu_vref2 = {monotonic:.2f}")

    # Measure the MIM sizes at this corner
    sizes = sorted({(width, length) for _, _, width, length in mims})
    say(f"measuring {len(sizes)} MIM size(s) in ngspice at this corner")
    extracted, unit_ff = extracted_side(mims, wiring, mim_capacitance_ff(header, sizes, folder))
    print(f"unit_cap_ff = {unit_ff:.3f}")

    # Sweep every code on the three arrays
    results = {}
    for name, side in (("ideal", ideal_side()), ("paper_parasitic", paper_side()), ("extracted", extracted)):
        say(f"sweeping {CODES} codes on the {name.replace('_', ' ')} array")
        average, codes = sweep(side, vcm)
        results[name] = average
        if name == "ideal" and sorted(codes) != list(range(CODES)):
            raise EnergyError("the ideal array did not give every code once")
        for part in ("conversion", "reset", "sampling"):
            print(f"{part}_{name}_cu_vref2 = {reference_energy(average, part):.4f}")
        for part in ("conversion", "reset", "sampling"):
            split = ", ".join(f"{source} {average[part].get(source, 0.0):.3f}" for source in ("vref", "vcm"))
            say(f"{name.replace('_', ' ')} {part}: {split}")

    total = period_energy(results["extracted"])
    print(f"total_extracted_cu_vref2 = {total:.4f}")
    print(f"total_extracted_pj = {total * unit_ff * vref ** 2 * 1e-3:.5f}")

    # Energy of power_fast's own conversions
    window = power_fast_energy(extracted, vcm, levels)
    scale = unit_ff * vref ** 2 * 1e-3
    print(f"vref_pj_power_fast_inputs = {window.get('vref', 0.0) * scale:.5f}")
    print(f"vcm_pj_power_fast_inputs = {window.get('vcm', 0.0) * scale:.5f}")

    # Count every sequence over its conversion and its whole period; the project's own
    # sequence on the ideal and paper arrays is the sweep above
    reading = {}
    for name in REPORTED:
        arrays = [("ideal", ideal_side()), ("paper_parasitic", paper_side())]
        if name == "paper_reading":
            arrays += [("bottom_in_capacitor", paper_side(bottom="capacitor")),
                       ("bottom_in_capacitor_and_ground", paper_side(bottom="both"))]
        for array, side in arrays:
            if name == "project":
                average = results[array]
            else:
                say(f"sweeping {CODES} codes of the {name} sequence on the {array.replace('_', ' ')} array")
                average, codes = sweep(side, vcm, sequence=name)
                if array == "ideal" and sorted(codes) != list(range(CODES)):
                    raise EnergyError(f"the {name} sequence did not give every code once")
            conversion = reference_energy(average, "conversion")
            print(f"conversion_{name}_{array}_cu_vref2 = {conversion:.4f}")
            print(f"period_{name}_{array}_cu_vref2 = {period_energy(average):.4f}")
            if name == "paper_reading":
                reading[array] = conversion

    # Work the paper's order and its parasitics apart
    say("sweeping the ideal array in the paper's order and with bottom-plate parasitics alone")
    paper_order, _ = sweep(ideal_side(), vcm, sequence="lower_up")
    bottom_only, _ = sweep(paper_side(top_fraction=0.0), vcm)
    explain(results["ideal"], results["paper_parasitic"], paper_order, bottom_only)
    say(f"note: the paper_reading sequence gives {reading['ideal']:.2f} Cu Vref^2 in cycles 4 to 12 against the "
        f"paper's {PAPER_IDEAL}. With Cpb to ground it gives {reading['paper_parasitic']:.2f}, with Cpb in each "
        f"capacitor as equation 6 writes it {reading['bottom_in_capacitor']:.2f}, and with Cpb in each capacitor "
        f"and to ground {reading['bottom_in_capacitor_and_ground']:.2f}, against the paper's {PAPER_PARASITIC}.")
    return 0


def cycles_energy(parts, first, last):
    return sum(reference_energy(parts, f"cycle {cycle}") for cycle in range(first, last + 1))


def explain(ideal, parasitic, paper_order, bottom_only):
    """Set the conversion figures against the plan and the paper, with the reason for the gap."""
    conversion = reference_energy(ideal, "conversion")
    redistribution = cycles_energy(ideal, 4, 4)
    coarse = cycles_energy(ideal, 5, 8)
    fine = cycles_energy(ideal, 9, 12)
    with_parasitics = reference_energy(parasitic, "conversion")
    bottom = reference_energy(bottom_only, "conversion") - conversion
    say(f"note: conversion with ideal capacitors is {conversion:.2f} Cu Vref^2 ({PLAN_CONVERSION:.2f} in the plan) "
        f"against {PAPER_IDEAL} in the paper (Section 4.1). Cycle 4, which the paper counts as free, gives only "
        f"{redistribution:.2f} ({cycles_energy(paper_order, 4, 4):.2f} in the paper's order), cycles 5 to 8 give "
        f"{coarse:.2f}, and the fine steps of cycles 9 to 12 give {fine:.2f}, because a D step swings Y by up to "
        f"a quarter of Vref (Section 2, equation 4) and its plates pay for that swing while X moves by 1/17 of it. "
        f"The paper's figure would need the fine steps at {PAPER_IDEAL - (conversion - fine):.2f}, which the "
        f"accounting that reproduces 1363.3 and 255.5 does not give.")
    say(f"note: with the paper's parasitics (Section 5.2) conversion is {with_parasitics:.2f} against its "
        f"{PAPER_PARASITIC}, and {bottom:.2f} of the rise comes from the bottom plates, whose 0.15 Cu a unit "
        f"moves by half of Vref at every step.")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (EnergyError, OSError, ValueError) as error:
        print(f"energy: {error}", file=sys.stderr)
        sys.exit(1)
