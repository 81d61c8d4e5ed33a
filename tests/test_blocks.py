import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import agreement  # noqa: E402
import blocks  # noqa: E402
import model_bench  # noqa: E402
from conversions import BenchError  # noqa: E402

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
"""


def ideal_stepped(held_over_cu, cx_over_cu, cy_over_cu, bridge_over_cu, vd=0.95, vref=1.0):
    series = bridge_over_cu * (15 + cy_over_cu) / (15 + cy_over_cu + bridge_over_cu)
    return ((16 + held_over_cu) * vd - 8 * vref) / (16 + cx_over_cu + series)


def test_held_charge_of_an_ideal_array_is_zero():
    stepped = ideal_stepped(0.0, 0.0, 0.0, 1.0)
    assert blocks.held_over_cu(stepped, 0.95, 1.0, 0.0, 0.0, 1.0) == pytest.approx(0.0, abs=1e-9)


def test_held_charge_is_recovered_and_not_doubled():
    stepped = ideal_stepped(0.6, 0.8, 0.2, 1.03)
    held = blocks.held_over_cu(stepped, 0.95, 1.0, 0.8, 0.2, 1.03)
    assert held == pytest.approx(0.6, abs=1e-9)
    assert blocks.held_over_cu(stepped, 0.95, 2.0, 0.8, 0.2, 1.03) == pytest.approx(0.6 + 8 / 0.95, abs=1e-9)
    assert blocks.held_over_cu(stepped, 1.9, 1.0, 0.8, 0.2, 1.03) < 0


def test_a_smaller_held_difference_means_less_held_charge():
    larger = blocks.held_over_cu(0.44, 0.95, 1.0, 0.8, 0.2, 1.03)
    smaller = blocks.held_over_cu(0.43, 0.95, 1.0, 0.8, 0.2, 1.03)
    assert smaller < larger


def test_mismatch_header_names_the_mismatch_sections_and_the_seed():
    text = blocks.mismatch_header(HEADER, 4)
    assert "mos_tt_mismatch" in text and "cap_typ_mismatch" in text and "res_typ_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert "seed=4" in text and "seed=1" not in text
    assert blocks.mismatch_header(text, 5).count("_mismatch_mismatch") == 0


def test_mismatch_header_without_libraries_fails():
    with pytest.raises(BenchError):
        blocks.mismatch_header(".temp 27\n", 1)


PLATES = ("h0", "h1", "h2", "h3", "l0", "l1", "l2", "l3", "d0", "d1", "d2", "d3")

ARRAY = "* one side\n.subckt cdac xh xl b y\n" + "".join(
    f"Cp{index} {plate} {'y' if plate.startswith('d') else 'x' + plate[0]} {index + 1}e-16\n"
    for index, plate in enumerate(PLATES)) + """Cd0 d0 xl 2e-16
Cd1 xh d1 5e-17
Cb1 b vss 4e-15
Cb2 g2 b 5e-16
Cb3 b y 8e-16
Cb4 b l0 3e-17
Cx1 xl vss 9e-15
.ends
"""


def test_array_wiring_sorts_plates_direct_couplings_and_b_to_ground():
    print("checking the wiring of a small extracted side")
    wiring = blocks.array_wiring_ff(ARRAY)
    assert wiring["plates"]["h0"] == pytest.approx(0.1)
    assert wiring["plates"]["l0"] == pytest.approx(0.5 + 0.03)
    assert wiring["plates"]["d0"] == pytest.approx(0.9)
    assert wiring["direct"]["d0"] == pytest.approx(0.2)
    assert wiring["direct"]["d1"] == pytest.approx(0.05)
    assert wiring["direct"]["d3"] == 0.0
    assert wiring["b_ground"] == pytest.approx(4.5)


def test_array_wiring_without_a_plate_or_with_a_garbled_value_fails():
    with pytest.raises(BenchError):
        blocks.array_wiring_ff(ARRAY.replace("Cp11 d3 y 12e-16\n", ""))
    with pytest.raises(BenchError):
        blocks.array_wiring_ff(ARRAY.replace("4e-15", "four"))


def stepped(x_drive, d_drive, cx, cy, bridge, direct, vstep=0.5, vstep_y=0.25):
    """X and Y responses of an ideal network to the X step and to the D step."""
    cx_total = x_drive + cx + bridge + direct
    cy_total = d_drive + cy + bridge
    determinant = cx_total * cy_total - bridge ** 2
    dxa, dya = x_drive * vstep * cy_total / determinant, x_drive * vstep * bridge / determinant
    dxb = (direct * vstep_y * cy_total + bridge * d_drive * vstep_y) / determinant
    dyb = (cx_total * d_drive * vstep_y + bridge * direct * vstep_y) / determinant
    return {"dxa": dxa, "dya": dya, "dxb": dxb, "dyb": dyb, "fdxb": dxb, "fdyb": dyb}


def test_solve_array_recovers_a_known_network():
    print("checking the array solve on a network with known parts")
    solved = blocks.solve_array(stepped(16.2, 15.1, 0.7, 0.22, 1.04, 0.006), 16.2, 15.1, 0.5, 0.25)
    assert solved["bridge"] == pytest.approx(1.04, rel=1e-9)
    assert solved["cy"] == pytest.approx(0.22, rel=1e-9)
    assert solved["direct"] == pytest.approx(0.006, rel=1e-9)
    assert solved["cx_array"] == pytest.approx(0.706, rel=1e-9)
    assert solved["topplate_cx"] == pytest.approx(0.706, rel=1e-9)


def test_solve_array_tells_a_long_bridge_from_a_large_y():
    long_bridge = blocks.solve_array(stepped(16, 15, 0.7, 0.2, 1.3, 0.0), 16, 15, 0.5, 0.25)
    large_y = blocks.solve_array(stepped(16, 15, 0.7, 0.5, 1.0, 0.0), 16, 15, 0.5, 0.25)
    assert long_bridge["bridge"] == pytest.approx(1.3) and long_bridge["cy"] == pytest.approx(0.2)
    assert large_y["bridge"] == pytest.approx(1.0) and large_y["cy"] == pytest.approx(0.5)


def test_solve_array_with_a_dead_step_fails():
    differences = stepped(16, 15, 0.7, 0.2, 1.0, 0.0)
    differences["dya"] = 0.0
    with pytest.raises(BenchError):
        blocks.solve_array(differences, 16, 15, 0.5, 0.25)


def test_step_differences_take_the_second_difference_and_need_every_measure():
    figures = {f"{prefix}{index}": value for prefix in blocks.STEP_MEASURES.values()
               for index, value in enumerate((0.30, 0.31, 0.52))}
    differences = blocks.step_differences(figures)
    assert differences["dxa"] == pytest.approx(0.20)
    del figures["fyb2"]
    with pytest.raises(BenchError):
        blocks.step_differences(figures)


def test_worst_draw_in_either_order():
    first = {"sndr_db": 59.5, "dnl_lsb": 0.3, "shift_mv": 0.2}
    second = {"sndr_db": 60.1, "dnl_lsb": 0.45, "shift_mv": 0.6}
    assert model_bench.worst_draw([first, second]) == (59.5, 0.45, 0.6)
    assert model_bench.worst_draw([second, first]) == (59.5, 0.45, 0.6)
    with pytest.raises(BenchError):
        model_bench.worst_draw([])


def test_offset_shift_takes_the_larger_size_in_either_order():
    assert model_bench.offset_shift({"cm050": 1.0, "cm024": 1.3, "cm001": 0.2}) == pytest.approx(0.8)
    assert model_bench.offset_shift({"cm050": 1.0, "cm024": 0.2, "cm001": 1.3}) == pytest.approx(0.8)


def test_code_difference_in_either_order():
    assert agreement.code_difference([7, 140, 299], [7, 141, 296]) == 3
    assert agreement.code_difference([7, 141, 296], [7, 140, 299]) == 3
    with pytest.raises(BenchError):
        agreement.code_difference([7, 140], [7])
