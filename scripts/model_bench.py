#!/usr/bin/env python3
"""Model bench: block figures at the corner, then the real-number model."""

import os
import subprocess
import sys

import blocks
from conversions import BenchError, read_figures

# Fixed mismatch draws of the comparator and the array
SEEDS = (1, 2, 3, 4, 5, 6)
MODEL_IMAGE = "build/model/model.vvp"


def write_parameters(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value}\n")


def read_code_list(path):
    with open(path) as handle:
        words = handle.read().split()
    if not words:
        raise BenchError(f"{path} holds no codes")
    return [int(word) for word in words]


def run_model(folder, name, parameters, mode, extra=()):
    """Run one mode of the model and return the path of its codes."""
    params_path = os.path.join(folder, f"{name}.{mode}.params")
    codes_path = os.path.join(folder, f"{name}.{mode}.codes")
    write_parameters(params_path, parameters)
    blocks.log(f"running the model, {name}, {mode}")
    pins = [f"+vref={os.environ['SIGNOFF_VREF']}", f"+vcm={os.environ['SIGNOFF_VCM']}"]
    result = subprocess.run(["vvp", "-n", MODEL_IMAGE, f"+params={params_path}", f"+mode={mode}",
                             f"+codes={codes_path}"] + pins + list(extra), capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.{mode}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    # A model check that reports an error (a driver conflict, say) voids the run
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise BenchError(f"the model failed in {name}.{mode}.log")
    return codes_path


def measure(script, codes_path, figure):
    result = subprocess.run([sys.executable, script, codes_path], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{script} failed on {codes_path}")
    figures = read_figures(result.stdout)
    if figure not in figures:
        raise BenchError(f"{script} printed no {figure}")
    return figures[figure]


def worst_draw(results):
    """Lowest SNDR, highest DNL and largest offset shift over the draws."""
    if not results:
        raise BenchError("no draws")
    return (min(result["sndr_db"] for result in results),
            max(result["dnl_lsb"] for result in results),
            max(result["shift_mv"] for result in results))


def offset_shift(offsets):
    """Larger size of the offset shifts from 0.5 V common mode."""
    return max(abs(offsets["cm024"] - offsets["cm050"]), abs(offsets["cm001"] - offsets["cm050"]))


def corner_parameters(corner):
    """Every parameter of the model that does not depend on the mismatch draw."""
    with open(corner.netlist_path) as handle:
        netlist = handle.read()
    vref = float(os.environ["SIGNOFF_VREF"])
    cu_ff = blocks.unit_capacitance_ff(corner)
    array = blocks.array_network(corner, cu_ff, netlist)
    solved, wiring = array["solved"], array["wiring"]
    drives = {name: array[name] for name in ("x_drive", "d_drive", "h_drive")}
    held_over_cu = blocks.held_charge_over_cu(corner, vref, solved["topplate_cx"], solved["cy"],
                                              solved["bridge"], **drives)

    # The top-plate figure is taken with Sp2 closed, so it holds B's capacitance to ground
    # as well. B's couplings to X, Y and the plates are in the bridge, the groups and Cx.
    parameters = {
        "vref_v": vref,
        "temp_c": float(os.environ["SIGNOFF_TEMP"]),
        "cu_ff": cu_ff,
        "cx_ff": solved["topplate_cx"] * cu_ff - wiring["b_ground"],
        "cx_hold_ff": held_over_cu * cu_ff,
        "cy_ff": solved["cy"] * cu_ff,
        "cb_ff": wiring["b_ground"],
        "bridge_ff": solved["bridge"] * cu_ff,
        "cap_sigma_pct": blocks.unit_sigma_pct(corner),
        "track_error_lsb": blocks.sampler_track_lsb(corner),
        "track_freq_hz": blocks.TRACK_FREQ_HZ,
        "track_amplitude_v": blocks.TRACK_AMPLITUDE_V,
        "droop_lsb": blocks.sampler_droop_lsb(corner),
        "noise_uv": blocks.comparator_noise_uv(corner),
        "decision_delay_ns": blocks.comparator_delay_ns(corner),
    }
    for plate, value in wiring["plates"].items():
        parameters[f"wiring_ff_{plate}"] = value
    for plate, value in wiring["direct"].items():
        parameters[f"direct_ff_{plate}"] = value
    return parameters


def main():
    corner = blocks.Corner.from_environment()
    for name in ("SIGNOFF_VREF", "SIGNOFF_VCM", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    if not os.path.isfile(MODEL_IMAGE):
        raise BenchError(f"no model image at {MODEL_IMAGE}; run make build")

    base = corner_parameters(corner)
    for name, value in base.items():
        print(f"{name} = {value:.6g}")

    # Draw the comparator's mismatch and the array's together
    results = []
    for seed in SEEDS:
        offsets = blocks.comparator_offsets_mv(corner, seed)
        parameters = dict(base)
        parameters.update({
            "mismatch_seed": seed,
            "noise_seed": seed,
            "offset_mv_cm050": offsets["cm050"],
            "offset_mv_cm024": offsets["cm024"],
            "offset_mv_cm001": offsets["cm001"],
        })
        draw = f"draw{seed}"
        sndr = measure("scripts/model_spectrum.py", run_model(corner.folder, draw, parameters, "sine"), "sndr_db")

        # Take DNL from the static transfer, since noise in 16 hits a code would swamp it
        parameters.update({"noise_uv": 0.0, "temp_c": -273.15})
        dnl = measure("scripts/model_dnl.py", run_model(corner.folder, draw, parameters, "ramp"), "dnl_lsb")
        blocks.log(f"{draw}: offsets {offsets['cm050']:.3f}, {offsets['cm024']:.3f}, "
                   f"{offsets['cm001']:.3f} mV, SNDR {sndr:.2f} dB, DNL {dnl:.3f} LSB")
        results.append({"sndr_db": sndr, "dnl_lsb": dnl, "shift_mv": offset_shift(offsets)})

    worst_sndr, worst_dnl, largest_shift = worst_draw(results)
    print(f"shift_mv = {largest_shift:.4f}")
    print(f"sndr_db = {worst_sndr:.3f}")
    print(f"dnl_lsb = {worst_dnl:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
