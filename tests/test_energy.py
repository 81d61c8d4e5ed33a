import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import energy  # noqa: E402
from energy import EnergyError  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "energy.py"
SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "cdac.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
K = 256 / 271


def unit_lines(top, plate, count, start):
    return [f"X{start + number} {top} {plate} cap_cmim l=5.7u w=5.7u" for number in range(count)]


def synthetic_netlist(parasitic_ff=1.0, drop=None, value=None):
    """An extracted-looking cdac: every unit, the bridge and one capacitor to vss on each array node."""
    lines = ["* cdac, extracted", ".subckt cdac xh xl h0 h1 h2 h3 l0 l1 l2 l3 d0 d1 d2 d3 sp2 sp3 sp4 sp5 vcm vdd vss"]
    pairs = [("xh", plate, units) for plate, units in zip(energy.HIGH_PLATES, energy.HALF_UNITS)]
    pairs += [("xl", plate, units) for plate, units in zip(energy.LOW_PLATES, energy.HALF_UNITS)]
    pairs += [("y", plate, units) for plate, units in zip(energy.FINE_PLATES, energy.FINE_UNITS)]
    pairs += [("y", "b", 1)]
    for top, plate, units in pairs:
        if (top, plate) != drop:
            lines += unit_lines(top, plate, units, len(lines))
    lines.append("X99 vss vss cap_cmim l=5.7u w=5.7u")
    for number, node in enumerate(energy.ARRAY_NODES):
        if node != drop:
            lines.append(f"Cw{number} {node} vss {value or f'{parasitic_ff}f'}")
    lines.append(".ends cdac")
    return "\n".join(lines) + "\n"


def run_script(folder, netlist_text=None, header=True, extra_env=None):
    env = {"PATH": os.environ.get("PATH", "/usr/bin:/bin"), "SIGNOFF_VREF": "1.0", "SIGNOFF_VCM": "0.5",
           "SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": str(folder / "cells.spice")}
    if netlist_text is not None:
        (folder / "cells.spice").write_text(netlist_text)
    if header:
        (folder / "header.spice").write_text(
            f".lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n.temp 27\n")
        env["SIGNOFF_HEADER"] = str(folder / "header.spice")
    env.update(extra_env or {})
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


# Single events worked by hand

def test_unit_charged_from_ground_to_vref_costs_one():
    array = energy.Array({("x", "a"): 1.0}, {"vss": ("vss", 0.0)})
    array.apply({"x": ("vss", 0.0), "a": ("vss", 0.0)})
    assert array.apply({"x": ("vss", 0.0), "a": ("vref", 1.0)})["vref"] == pytest.approx(1.0)


def test_charge_returned_to_vref_counts_negative():
    # x floats on two units: b rises by vcm, x by vcm/2, and the unit on vref gives back a quarter
    array = energy.Array({("x", "a"): 1.0, ("x", "b"): 1.0}, {})
    array.apply({"x": ("vss", 0.0), "a": ("vref", 1.0), "b": ("vss", 0.0)})
    spent = array.apply({"a": ("vref", 1.0), "b": ("vcm", 0.5)})
    assert spent["vref"] == pytest.approx(-0.25)
    assert spent["vcm"] == pytest.approx(0.125)
    assert array.level("x") == pytest.approx(0.25)


def test_floating_node_without_capacitance_fails():
    array = energy.Array({("x", "a"): 1.0}, {})
    with pytest.raises(EnergyError):
        array.apply({})


# Literature arrays, small ones worked by hand

def test_two_bit_conventional_by_hand():
    # The first trial costs 1 on each side; keeping the MSB then costs 0.5, taking it back 2.5
    assert energy.conventional_codes(2) == [(0, pytest.approx(4.5)), (1, pytest.approx(4.5)),
                                            (2, pytest.approx(2.5)), (3, pytest.approx(2.5))]
    assert energy.average_energy(energy.conventional_codes(2)) == pytest.approx(3.5)


def test_two_and_three_bit_monotonic_by_hand():
    # Dropping the 2-unit capacitor costs 1, the next drop 0.25 on the same side or 0.75 on the other
    assert energy.average_energy(energy.monotonic_codes(2)) == pytest.approx(0.5)
    by_code = dict(energy.monotonic_codes(3))
    assert [by_code[code] for code in range(8)] == pytest.approx([1.25, 1.25, 1.75, 1.75, 1.75, 1.75, 1.25, 1.25])


def test_ten_bit_literature_averages():
    assert energy.average_energy(energy.conventional_codes(10)) == pytest.approx(1363.3, abs=0.05)
    assert energy.average_energy(energy.monotonic_codes(10)) == pytest.approx(255.5, abs=0.005)


def test_missing_code_fails():
    with pytest.raises(EnergyError):
        energy.average_energy([(0, 1.0), (0, 1.0)])


# This design's sequence

def test_bridge_scales_the_held_input_by_256_over_271():
    # Equation 1 of the paper, and its energy: vref gives 8 (1 - K) vin and vcm takes the same back
    array = energy.Array(energy.both_sides(energy.ideal_side()), {"vcm": ("vcm", 0.5)})
    plates = {}
    for side in energy.SIDES:
        plates.update({f"{side}.{plate}": ("vref", 1.0) for plate in energy.HIGH_PLATES})
        plates.update({f"{side}.{plate}": ("vss", 0.0) for plate in energy.LOW_PLATES})
        plates.update({f"{side}.{plate}": ("vcm", 0.5) for plate in energy.FINE_PLATES})
    held = {"p.xh": ("vin", 0.3), "p.xl": ("vin", 0.3), "p.b": ("vss", 0.0), "p.y": ("vcm", 0.5),
            "n.xh": ("vin", 0.3), "n.xl": ("vin", 0.3), "n.b": ("vss", 0.0), "n.y": ("vcm", 0.5)}
    array.apply({**plates, **held})
    spent = array.apply(plates, [["p.xh", "p.xl", "p.b"], ["n.xh", "n.xl", "n.b"]])
    assert array.level("p.xl") == pytest.approx(K * 0.3)
    assert spent["vref"] == pytest.approx(2 * 8 * (1 - K) * 0.3)
    assert spent["vcm"] == pytest.approx(-spent["vref"])


def test_ideal_array_gives_every_code_and_the_plan_figure():
    average, codes = energy.sweep(energy.ideal_side(), 0.5)
    assert codes == list(range(energy.CODES))
    assert energy.reference_energy(average, "conversion") == pytest.approx(2.80, abs=0.005)


def test_ideal_reset_costs_vref_nothing():
    average, _ = energy.sweep(energy.ideal_side(), 0.5)
    assert average["reset"]["vref"] == pytest.approx(0.0, abs=1e-9)
    assert average["sampling"]["vref"] > 1.0


def test_paper_order_gives_the_same_codes():
    _, codes = energy.sweep(energy.ideal_side(), 0.5, sequence="lower_up")
    assert codes == list(range(energy.CODES))


def test_bottom_plate_parasitic_costs_its_charge_from_vref():
    # Every unit's 0.15 Cu to ground is charged by half of Vref whenever a group steps up from vcm
    ideal, _ = energy.sweep(energy.ideal_side(), 0.5)
    bottom, _ = energy.sweep(energy.paper_side(top_fraction=0.0), 0.5)
    rise = energy.reference_energy(bottom, "conversion") - energy.reference_energy(ideal, "conversion")
    assert rise == pytest.approx(0.825, abs=0.05)


def test_power_fast_window_of_one_level_is_that_level_in_steady_state():
    converter = energy.Converter(energy.ideal_side(), 0.5)
    for _ in range(2):
        _, parts = converter.convert(0.65, 0.35)
    steady = sum(parts[part]["vref"] for part in ("sampling", "conversion", "reset"))
    window = energy.power_fast_energy(energy.ideal_side(), 0.5, [0.3] * 5)
    assert window["vref"] == pytest.approx(steady)


def test_power_fast_levels_are_read_from_the_deck(tmp_path):
    assert energy.power_fast_levels() == [0.1, 0.3, -0.6, 0.15, -0.45]
    deck = tmp_path / "power_fast.sp"
    deck.write_text(".param lv0=0.1 lv1=0.3 lv2=-0.6 lv4=-0.45\n")
    with pytest.raises(EnergyError):
        energy.power_fast_levels(deck)


# Sequences, one step at a time

def leaning(sequence, p_higher):
    """A converter whose p comparator input sits above n's, or below it."""
    converter = energy.Converter(energy.ideal_side(), 0.5, sequence=sequence)
    converter.array.voltage[converter.array.index["p.xl"]] = 0.3 if p_higher else 0.2
    converter.array.voltage[converter.array.index["n.xl"]] = 0.2 if p_higher else 0.3
    return converter


def plates(converter, side, names):
    return [converter.plates[side][name] for name in names]


def test_first_step_drops_the_higher_side():
    converter = leaning("project", True)
    assert converter.first_step("p", "n") == "n"
    assert plates(converter, "p", energy.HIGH_PLATES) == ["vss"] * 4
    assert plates(converter, "n", energy.HIGH_PLATES) == ["vref"] * 4
    assert plates(converter, "n", energy.LOW_PLATES) == ["vss"] * 4


def test_first_step_of_the_paper_text_moves_side_n_either_way():
    converter = leaning("paper_literal", True)
    assert converter.first_step("p", "n") == "p"
    assert plates(converter, "n", energy.LOW_PLATES) == ["vref"] * 4
    assert plates(converter, "p", energy.LOW_PLATES) == ["vss"] * 4
    converter = leaning("paper_literal", False)
    assert converter.first_step("n", "p") == "p"
    assert plates(converter, "n", energy.HIGH_PLATES) == ["vss"] * 4
    assert plates(converter, "p", energy.HIGH_PLATES) == ["vref"] * 4


def test_coarse_steps_move_h_down_and_l_up_by_half_of_vref():
    converter = leaning("paper_reading", True)
    converter.coarse_step("p", energy.HIGH_PLATES, 0)
    converter.coarse_step("p", energy.HIGH_PLATES, 0)
    assert converter.plates["p"]["h0"] == "vss"
    with pytest.raises(EnergyError):
        converter.coarse_step("p", energy.HIGH_PLATES, 0)
    converter = leaning("paper_reading", True)
    converter.coarse_step("n", energy.LOW_PLATES, 1)
    assert converter.plates["n"]["l1"] == "vcm"
    assert plates(converter, "n", energy.HIGH_PLATES) == ["vref"] * 4


def test_project_coarse_step_takes_the_moved_half_to_a_rail():
    converter = leaning("project", True)
    converter.coarse_step("n", energy.LOW_PLATES, 2)
    assert converter.plates["n"]["l2"] == "vref"
    converter.coarse_step("p", energy.HIGH_PLATES, 2)
    assert converter.plates["p"]["h2"] == "vss"


def test_paper_reading_fine_step_drops_the_higher_side():
    for p_higher, higher in ((True, "p"), (False, "n")):
        converter = leaning("paper_reading", p_higher)
        converter.fine_step("n", "d1")
        lower = "n" if higher == "p" else "p"
        assert converter.plates[higher]["d1"] == "vss"
        assert converter.plates[lower]["d1"] == "vcm"
        with pytest.raises(EnergyError):
            converter.fine_step("n", "d1")


def test_project_fine_step_moves_the_tracking_side():
    converter = leaning("project", True)
    converter.fine_step("n", "d0")
    converter.fine_step("p", "d3")
    assert converter.plates["n"]["d0"] == "vref"
    assert converter.plates["p"]["d3"] == "vss"


def test_unknown_or_garbled_sequence_fails():
    with pytest.raises(EnergyError):
        energy.Converter(energy.ideal_side(), 0.5, sequence="paper")
    with pytest.raises(EnergyError):
        energy.sweep(energy.ideal_side(), 0.5, sequence="Project ")
    with pytest.raises(EnergyError):
        energy.Sequence("higher_down", "h_up_l_down", "tracking")
    with pytest.raises(EnergyError):
        energy.Sequence("side_p", "moved_half", "tracking")
    with pytest.raises(EnergyError):
        energy.paper_side(bottom="floating")


# Sequences over every code

SWEEPS = {}


def swept(sequence, bottom=None):
    """Average parts of one sequence, ideal or with the paper's parasitics placed as bottom says."""
    key = (sequence, bottom)
    if key not in SWEEPS:
        side = energy.ideal_side() if bottom is None else energy.paper_side(bottom=bottom)
        SWEEPS[key] = energy.sweep(side, 0.5, sequence=sequence)
    return SWEEPS[key]


@pytest.mark.parametrize("sequence", list(energy.SEQUENCES))
def test_every_sequence_gives_every_code(sequence):
    _, codes = swept(sequence)
    assert sorted(codes) == list(range(energy.CODES))


@pytest.mark.parametrize("sequence, ideal, parasitic", [
    ("project", 2.80, 3.77),
    ("h_down_l_up", 1.93, 2.85),
    ("paper_literal", 2.15, 3.91),
    ("paper_reading", 1.27, 1.35),
])
def test_conversion_of_each_sequence(sequence, ideal, parasitic):
    assert energy.reference_energy(swept(sequence)[0], "conversion") == pytest.approx(ideal, rel=0.01)
    assert energy.reference_energy(swept(sequence, "ground")[0], "conversion") == pytest.approx(parasitic, rel=0.01)


def test_project_sequence_is_the_default():
    default, _ = energy.sweep(energy.ideal_side(), 0.5)
    assert energy.period_energy(default) == pytest.approx(energy.period_energy(swept("project")[0]))


def test_paper_reading_with_bottom_plates_in_the_capacitors():
    # Cpb only in each capacitor, then in each capacitor and to ground; the paper states 1.54
    capacitor = energy.reference_energy(swept("paper_reading", "capacitor")[0], "conversion")
    both = energy.reference_energy(swept("paper_reading", "both")[0], "conversion")
    assert capacitor == pytest.approx(1.31, rel=0.01)
    assert both == pytest.approx(1.52, rel=0.01)


@pytest.mark.parametrize("sequence, period", [("project", 8.80), ("h_down_l_up", 9.68)])
def test_whole_period_of_each_sequence(sequence, period):
    assert energy.period_energy(swept(sequence)[0]) == pytest.approx(period, rel=0.01)


def test_whole_period_adds_reset_and_sampling():
    average, _ = swept("paper_reading")
    parts = [energy.reference_energy(average, part) for part in ("conversion", "reset", "sampling")]
    assert energy.period_energy(average) == pytest.approx(sum(parts))
    assert min(parts) > 0.1


def test_period_of_missing_parts_counts_only_what_is_there():
    assert energy.period_energy({"conversion": {"vref": 1.0, "vss": 5.0}, "reset": {"vcm": 0.5}}) == pytest.approx(1.5)


# Reading the extracted array

def test_extracted_capacitors_in_units_of_the_mim():
    mims, wiring = energy.read_extracted(synthetic_netlist(parasitic_ff=2.5))
    energy.check_extracted(mims, wiring)
    side, unit_ff = energy.extracted_side(mims, wiring, {(5.7e-6, 5.7e-6): 50.0})
    assert unit_ff == pytest.approx(50.0)
    assert side[("xh", "h0")] == pytest.approx(4.0)
    assert side[("y", "b")] == pytest.approx(1.0)
    assert side[("b", "vss")] == pytest.approx(0.05)


def test_extracted_paper_parasitics_give_the_paper_figure():
    unit_ff = 50.0
    lines = [".subckt cdac xh xl vss"]
    for number, ((first, second), value) in enumerate(energy.paper_side().items()):
        if second == "vss":
            lines.append(f"C{number} {first} {second} {value * unit_ff}f")
        else:
            lines += [f"X{number}_{copy} {first} {second} cap_cmim w=5.7u l=5.7u" for copy in range(int(value))]
    lines.append(".ends")
    mims, wiring = energy.read_extracted("\n".join(lines))
    side, _ = energy.extracted_side(mims, wiring, {(5.7e-6, 5.7e-6): unit_ff})
    extracted, _ = energy.sweep(side, 0.5)
    paper, _ = energy.sweep(energy.paper_side(), 0.5)
    for part in ("conversion", "reset", "sampling"):
        assert energy.reference_energy(extracted, part) == pytest.approx(energy.reference_energy(paper, part))


def test_missing_unit_fails():
    mims, wiring = energy.read_extracted(synthetic_netlist(drop=("y", "b")))
    with pytest.raises(EnergyError, match="y-b"):
        energy.check_extracted(mims, wiring)


def test_schematic_without_parasitics_fails():
    mims, wiring = energy.read_extracted(SCHEMATIC.read_text())
    with pytest.raises(EnergyError, match="no parasitic"):
        energy.check_extracted(mims, wiring)


def test_garbled_value_fails():
    with pytest.raises(EnergyError):
        energy.read_extracted(synthetic_netlist(value="lots"))


def test_values_with_suffixes():
    assert energy.parse_value("1.586e-17") == pytest.approx(1.586e-17)
    assert energy.parse_value("15.86a") == pytest.approx(1.586e-17)
    assert energy.parse_value("5.7u") == pytest.approx(5.7e-6)
    assert energy.parse_value("2meg") == pytest.approx(2e6)


def test_netlist_without_cdac_fails():
    with pytest.raises(EnergyError):
        energy.read_extracted(".subckt other a b\nC1 a b 1f\n.ends\n")


# The command as signoff runs it

def test_script_prints_every_figure(tmp_path):
    result = run_script(tmp_path, synthetic_netlist(parasitic_ff=0.001))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["conventional_cu_vref2"] == pytest.approx(1363.33, abs=0.01)
    assert found["monotonic_cu_vref2"] == pytest.approx(255.5, abs=0.01)
    assert found["unit_cap_ff"] == pytest.approx(1.5 * 5.7 * 5.7 + 0.04 * 4 * 5.7, rel=1e-3)
    assert found["conversion_ideal_cu_vref2"] == pytest.approx(2.80, abs=0.005)
    assert found["conversion_extracted_cu_vref2"] == pytest.approx(found["conversion_ideal_cu_vref2"], abs=0.001)
    for name in ("reset_extracted_cu_vref2", "sampling_extracted_cu_vref2", "total_extracted_pj",
                 "vref_pj_power_fast_inputs", "vcm_pj_power_fast_inputs", "conversion_paper_parasitic_cu_vref2"):
        assert name in found
    assert found["conversion_project_ideal_cu_vref2"] == pytest.approx(found["conversion_ideal_cu_vref2"])
    assert found["conversion_paper_literal_ideal_cu_vref2"] == pytest.approx(2.15, rel=0.01)
    assert found["conversion_paper_reading_ideal_cu_vref2"] == pytest.approx(1.27, rel=0.01)
    assert found["conversion_paper_reading_paper_parasitic_cu_vref2"] == pytest.approx(1.35, rel=0.01)
    assert found["conversion_paper_reading_bottom_in_capacitor_and_ground_cu_vref2"] == pytest.approx(1.52, rel=0.01)
    assert found["period_project_ideal_cu_vref2"] == pytest.approx(8.80, rel=0.01)
    assert found["period_h_down_l_up_ideal_cu_vref2"] == pytest.approx(9.68, rel=0.01)
    for sequence in energy.REPORTED:
        for part in ("conversion", "period"):
            assert f"{part}_{sequence}_paper_parasitic_cu_vref2" in found
    assert "note:" in result.stderr
    assert all("=" not in line for line in result.stderr.splitlines())


def test_missing_netlist_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "netlist" in result.stderr


def test_netlist_without_bridge_fails(tmp_path):
    assert run_script(tmp_path, synthetic_netlist(drop=("y", "b"))).returncode != 0


def test_missing_header_fails(tmp_path):
    assert run_script(tmp_path, synthetic_netlist(), header=False).returncode != 0


def test_broken_header_fails(tmp_path):
    result = run_script(tmp_path, synthetic_netlist(), extra_env={"SIGNOFF_HEADER": str(tmp_path / "none.spice")})
    assert result.returncode != 0
