"""Codes and figures written by the whole-converter benches."""

import re

CLOCK_NS = 31.25
DONE_CYCLE = 14.5
DONE_TOLERANCE_NS = 5.0
SAMPLE_OFFSET_NS = 109.375
LSB_PER_VOLT_AT_1V = 512.0

# Fast-mode schedule of the whole-converter decks: the first conversion starts at 93.75 ns,
# after power-down is released at 50 ns, and one follows every 500 ns
FIRST_START_NS = 93.75
PERIOD_NS = 500.0


class BenchError(Exception):
    pass


def conversion_starts(count, first_ns=FIRST_START_NS, period_ns=PERIOD_NS):
    """Start times of count conversions in a row, in ns."""
    return [first_ns + index * period_ns for index in range(count)]


def done_time(start_ns):
    """Time at which done rises for a conversion that starts at start_ns."""
    return start_ns + DONE_CYCLE * CLOCK_NS


def read_figures(log_text):
    """Every 'name = number' line of a log, as a dictionary."""
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
    found = {}
    for line in log_text.splitlines():
        match = pattern.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"unreadable figure: {line.strip()}") from error
    return found


def read_run_logs(folder):
    """Text of a run's simulator log and its post script's log, empty if neither exists."""
    import os

    text = ""
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            with open(path, errors="replace") as handle:
                text += handle.read() + "\n"
    return text


def netlist_words(config_path):
    """How a configuration simulates the array: extracted where cdac has a layout."""
    import tomllib

    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    if any(cell.get("layout") for cell in config.get("cell", [])):
        return "the extracted array and the other blocks' schematics"
    return "the schematics"


def read_codes(code_text, starts_ns):
    """One code for each conversion start in starts_ns, matched by the time of done."""
    codes = [None] * len(starts_ns)
    for line in code_text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"unreadable code line: {line!r}")
        try:
            time_ns, code = float(fields[0]), int(fields[1])
        except ValueError as error:
            raise BenchError(f"unreadable code line: {line!r}") from error
        if not 0 <= code <= 1023:
            raise BenchError(f"code out of range: {line!r}")
        matches = [index for index, start in enumerate(starts_ns)
                   if abs(time_ns - done_time(start)) <= DONE_TOLERANCE_NS]
        if not matches:
            raise BenchError(f"done at {time_ns} ns belongs to no conversion")
        index = matches[0]
        if codes[index] is not None:
            raise BenchError(f"two codes for conversion {index}")
        codes[index] = code
    missing = [index for index, code in enumerate(codes) if code is None]
    if missing:
        raise BenchError(f"no code for conversions {missing}")
    return codes


def load_table(path, what):
    """Columns of numbers from a file, or BenchError naming what the file should hold."""
    import numpy as np

    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable {what}") from error


def read_inputs(path, times_ns):
    """Differential input at each time, from a wrdata file of the two source nodes."""
    import numpy as np

    data = load_table(path, "input record")
    if data.shape[1] != 4 or data.shape[0] < 2:
        raise BenchError(f"{path}: expected time and value columns of vinp and vinn")
    time_ns = data[:, 0] * 1e9
    if min(times_ns) < time_ns[0] or max(times_ns) > time_ns[-1]:
        raise BenchError(f"{path}: sampling instants outside the record")
    vinp = np.interp(times_ns, time_ns, data[:, 1])
    vinn = np.interp(times_ns, data[:, 2] * 1e9, data[:, 3])
    return vinp - vinn


def read_run(run_dir, starts_ns):
    """Held differential input and code of each conversion of a whole-converter run."""
    import os

    inputs = read_inputs(os.path.join(run_dir, "inputs.txt"), [t + SAMPLE_OFFSET_NS for t in starts_ns])
    with open(os.path.join(run_dir, "codes.txt")) as handle:
        codes = read_codes(handle.read(), starts_ns)
    return inputs, codes


def ideal_code(differential_v, vref):
    """Offset-binary code of an ideal converter with a full scale of +-vref."""
    value = 512.0 + differential_v * 1024.0 / (2.0 * vref)
    return min(1023, max(0, int(value // 1)))
