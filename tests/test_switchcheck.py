"""Header switch hand check tests"""

import math
import shutil
from pathlib import Path

import pytest

from kimira.benches import switchcheck

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
NETLISTS = CASES / "switchcheck"
OK = FIXTURES / "switch_tt.txt"
LIBERTY = NETLISTS / "switches.lib"

COX_N = 3.9 * 8.854e-12 / 4.148e-9
COX_P = 3.9 * 8.854e-12 / 4.23e-9
OVERLAP_N = 2.449068e-10
OVERLAP_P = 5.93202e-11


def gate(cox, overlap, width, length):
    return cox * width * length * 1e-12 + 2 * overlap * width * 1e-6


def junction(model, area, perimeter):
    per_area, per_perimeter = switchcheck.JUNCTIONS[model]
    return area * 1e-12 * per_area + perimeter * 1e-6 * per_perimeter


def stand_in_island():
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
    adder = 100e-15 + 2e-15 + gate(COX_N, OVERLAP_N, 0.5, 0.15) + junction(nfet, 0.1, 1)
    nand = 1e-15 + gate(COX_P, OVERLAP_P, 1, 0.15) + junction(pfet, 0.26, 2.52) + junction(pfet, 0.135, 1.27)
    switches = 2 * (1e-15 + junction(pfet, 0.14, 1.28))
    return 15 * adder + nand + switches, 15 * 2e-15 + 1e-15 + 2 * 1e-15


# Island capacitance of the stand-in netlists, by hand
def test_island_by_hand():
    full, wiring = switchcheck.island(NETLISTS)
    expected_full, expected_wiring = stand_in_island()
    print(f"stand-in island: {full * 1e15:.3f} fF, {wiring * 1e15:.3f} fF of wiring on VPWR")
    assert full == pytest.approx(expected_full, rel=1e-9)
    assert wiring == pytest.approx(expected_wiring, rel=1e-9)


def test_static_nets_charge_nothing():
    text = (NETLISTS / "kimira__mfa_1.spice").read_text()
    wiring, gates, junctions = switchcheck.capacitance(text, lambda net: False, "stand-in")
    assert (wiring, gates, junctions) == (0.0, 0.0, 0.0)


def test_device_without_diffusion_fails():
    text = (NETLISTS / "kimira__mfa_1.spice").read_text().replace(" ad=0.1 pd=1 as=0.2", " pd=1 as=0.2")
    with pytest.raises(ValueError, match="stand-in line 3: device has no ad"):
        switchcheck.capacitance(text, lambda net: True, "stand-in")


def test_unknown_model_fails():
    text = (NETLISTS / "sky130_fd_sc_hd__nand2_1.spice").read_text().replace("pfet_01v8_hvt", "pfet_01v8_lvt")
    with pytest.raises(ValueError, match="no hand figures for sky130_fd_pr__pfet_01v8_lvt"):
        switchcheck.capacitance(text, lambda net: True, "stand-in")


def test_netlist_without_devices_fails():
    with pytest.raises(ValueError, match="no devices found"):
        switchcheck.capacitance("Cw0 VPWR VGND 1e-15\n", lambda net: True, "stand-in")


# Hand figures
def test_hand_figures():
    assert switchcheck.hand_droop(500, 160, 1.8) == pytest.approx(500 * 160e-6 / 1.8 * 100)
    assert switchcheck.hand_wake(500, 1.5e-12) == pytest.approx(500 * 1.5e-12 * math.log(10) * 1e9)


# Tolerances, just inside and just past on both sides
@pytest.mark.parametrize("ratio, passes", [(1.249, True), (1.251, False), (1 / 1.25 + 0.001, True),
                                           (1 / 1.25 - 0.001, False)])
def test_droop_tolerance(ratio, passes):
    hand = 4.0
    if passes:
        assert switchcheck.compare("droop", ratio * hand, hand, switchcheck.DROOP_TOLERANCE) == \
            pytest.approx(ratio)
    else:
        with pytest.raises(ValueError, match="outside 0.80 to 1.25"):
            switchcheck.compare("droop", ratio * hand, hand, switchcheck.DROOP_TOLERANCE)


@pytest.mark.parametrize("ratio, passes", [(1.499, True), (1.501, False), (1 / 1.5 + 0.001, True),
                                           (1 / 1.5 - 0.001, False), (2.0, False), (0.5, False)])
def test_wake_tolerance(ratio, passes):
    hand = 1.6
    if passes:
        assert switchcheck.compare("wake-up", ratio * hand, hand, switchcheck.WAKE_TOLERANCE) == \
            pytest.approx(ratio)
    else:
        with pytest.raises(ValueError, match="outside 0.67 to 1.50"):
            switchcheck.compare("wake-up", ratio * hand, hand, switchcheck.WAKE_TOLERANCE)


# Whole check on the fixture
def test_check_on_the_fixture():
    ratios = switchcheck.check(OK.read_text(), NETLISTS, "switch_tt.txt")
    full, _ = stand_in_island()
    ron = 0.05 / 1.0477325127e-04
    assert ratios["droop_hdr1"] == pytest.approx((1.8 - 1.724333) / (ron * 1.559679e-04), rel=1e-6)
    assert ratios["wake_hdr1"] == pytest.approx((2.174260e-09 - 0.55e-9) / (ron * full * math.log(10)), rel=1e-6)
    assert set(ratios) == {"droop_hdr1", "wake_hdr1", "droop_hdr2", "wake_hdr2"}


def test_main_passes_on_the_fixture(capsys):
    assert switchcheck.main([str(OK), "--extracted", str(NETLISTS), "--lib", str(LIBERTY)]) == 0
    assert "wake_hdr2 bench over hand" in capsys.readouterr().out


def test_wiring_alone_is_too_small(tmp_path, capsys):
    # With only the adders' wiring left the island is a tenth of its size, as the VPWR sum alone would be
    for path in NETLISTS.glob("*.spice"):
        shutil.copyfile(path, tmp_path / path.name)
    adder = tmp_path / "kimira__mfa_1.spice"
    adder.write_text(adder.read_text().replace("Cw0 CIN VGND 1e-13", "Cw0 CIN VGND 1e-14"))
    assert switchcheck.main([str(OK), "--extracted", str(tmp_path), "--lib", str(LIBERTY)]) == 1
    assert "kimira__hdr_1 wake-up: the bench's" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    for path in NETLISTS.glob("*.spice"):
        if path.name != "kimira__hdr_2.spice":
            shutil.copyfile(path, tmp_path / path.name)
    assert switchcheck.main([str(OK), "--extracted", str(tmp_path), "--lib", str(LIBERTY)]) == 1
    assert "kimira__hdr_2.spice does not exist" in capsys.readouterr().err


def test_missing_run_log_fails(tmp_path, capsys):
    assert switchcheck.main([str(tmp_path / "run.log"), "--extracted", str(NETLISTS), "--lib", str(LIBERTY)]) == 1
    assert "run.log does not exist" in capsys.readouterr().err


def test_bench_failure_fails_the_check(capsys):
    assert switchcheck.main([str(CASES / "switch_missing.txt"), "--extracted", str(NETLISTS), "--lib", str(LIBERTY)]) == 1
    assert "missing measurement current_2" in capsys.readouterr().err


# SLEEP's capacitance between its hand bounds
CHANNEL = COX_P * 1e-6 * 0.15e-6 * 1e15
FIXED = 2 * OVERLAP_P * 1e-6 * 1e15


def test_sleep_bounds_by_hand():
    lower, upper = switchcheck.sleep_bounds((NETLISTS / "kimira__hdr_1.spice").read_text(), "hdr")
    assert upper == pytest.approx(CHANNEL + FIXED)
    assert lower == pytest.approx(CHANNEL * (1 - 0.86 / 1.8) + FIXED)


def test_sleep_wiring_counts_once():
    text = (NETLISTS / "kimira__hdr_1.spice").read_text().replace(".ends", "Cw2 SLEEP VGND 1e-15\n.ends")
    lower, upper = switchcheck.sleep_bounds(text, "hdr")
    assert upper == pytest.approx(CHANNEL + FIXED + 1.0)


def write_lib(path, first, second):
    text = LIBERTY.read_text().replace("0.001;", f"{first / 1000};").replace("0.0011;", f"{second / 1000};")
    path.write_text(text)
    return path


@pytest.mark.parametrize("first, second, passes", [
    (CHANNEL + FIXED - 0.001, 1.0, True),
    (CHANNEL + FIXED + 0.001, 1.0, False),
    (1.0, CHANNEL * (1 - 0.86 / 1.8) + FIXED + 0.001, True),
    (1.0, CHANNEL * (1 - 0.86 / 1.8) + FIXED - 0.001, False),
])
def test_sleep_just_inside_and_past_each_bound(tmp_path, first, second, passes):
    lib = write_lib(tmp_path / "switches.lib", first, second)
    if passes:
        ratios = switchcheck.check_sleep(lib, NETLISTS)
        assert set(ratios) == {"sleep_hdr1", "sleep_hdr2"}
    else:
        with pytest.raises(ValueError, match="outside the hand bounds"):
            switchcheck.check_sleep(lib, NETLISTS)


def test_factor_of_two_on_sleep_fails(tmp_path):
    for factor in (0.5, 2.0):
        lib = write_lib(tmp_path / "switches.lib", 1.0 * factor, 1.0)
        with pytest.raises(ValueError, match="kimira__hdr_1 SLEEP capacitance"):
            switchcheck.check_sleep(lib, NETLISTS)


def test_missing_liberty_fails(tmp_path, capsys):
    assert switchcheck.main([str(OK), "--extracted", str(NETLISTS), "--lib", str(tmp_path / "none.lib")]) == 1
    assert "none.lib does not exist" in capsys.readouterr().err


def test_switch_missing_from_the_liberty_fails(tmp_path):
    lib = tmp_path / "switches.lib"
    lib.write_text(LIBERTY.read_text().replace('cell ("kimira__hdr_2")', 'cell ("kimira__other")'))
    with pytest.raises(ValueError, match="kimira__hdr_2"):
        switchcheck.check_sleep(lib, NETLISTS)


def test_switch_without_sleep_gates_fails():
    text = (NETLISTS / "kimira__hdr_1.spice").read_text().replace(" SLEEP KAPWR KAPWR", " VGND KAPWR KAPWR")
    with pytest.raises(ValueError, match="no device has its gate on SLEEP"):
        switchcheck.sleep_bounds(text, "hdr")
