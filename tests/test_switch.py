"""Header switch bench figure tests"""

import shutil
from pathlib import Path

import pytest

from kimira.benches import switch
from kimira.spice import read_measures, read_outcomes
from kimira.study.switchsize import choose_fingers

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
OK = FIXTURES / "switch_tt.txt"
VDD = 1.8
LIMITS = {1: 5.0, 2: 2.5}


def ok_text():
    return OK.read_text()


def ok_values():
    return read_outcomes(ok_text(), switch.names(), "switch_tt.txt")


def replace(text, name, value):
    lines = [f"{name} = {value}" if line.split("=")[0].strip() == name else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def one_switch(values, number, vdd=VDD):
    return switch.switch_figures(number, values, vdd, values["ron_drop"], "test")


# Figures against a hand calculation of the fixture
def test_figures_by_hand():
    results = switch.figures(ok_text(), VDD)
    assert results["droop_hdr1_pct"] == pytest.approx((1.8 - 1.724333) / 1.8 * 100, rel=1e-9)
    assert results["droop_hdr2_pct"] == pytest.approx((1.8 - 1.762381) / 1.8 * 100, rel=1e-9)
    assert results["wake_hdr1_ns"] == pytest.approx(2.174260 - 0.55, rel=1e-9)
    assert results["wake_hdr2_ns"] == pytest.approx(1.366067 - 0.55, rel=1e-9)
    assert results["ron_hdr1_ohm"] == pytest.approx(0.05 / 1.0477325127e-04, rel=1e-9)
    assert results["ron_hdr2_ohm"] == pytest.approx(0.05 / 2.2118797491e-04, rel=1e-9)
    assert results["off_leak_hdr1_na"] == pytest.approx(0.02973455, rel=1e-9)
    assert results["off_leak_hdr2_na"] == pytest.approx(0.06277303, rel=1e-9)
    assert results["gate_hdr1_fc"] == pytest.approx(20.47649, rel=1e-6)
    assert results["gate_hdr2_fc"] == pytest.approx(43.61512, rel=1e-6)
    assert results["inrush_hdr1_ma"] == pytest.approx(1.300359, rel=1e-9)
    assert results["inrush_hdr2_ma"] == pytest.approx(2.685371, rel=1e-9)
    assert results["period_hdr1_ns"] == pytest.approx(20.92782 - 13.08949, rel=1e-9)
    assert results["period_hdr2_ns"] == pytest.approx(19.65630 - 12.14150, rel=1e-9)
    assert results["current_hdr1_ua"] == pytest.approx(155.9679, rel=1e-9)
    assert results["current_hdr2_ua"] == pytest.approx(167.6227, rel=1e-9)
    assert results["ripple_hdr1_mv"] == pytest.approx((1.733299 - 1.712102) * 1e3, rel=1e-9)


def test_main_prints_every_figure(tmp_path, capsys):
    shutil.copyfile(OK, tmp_path / "run.log")
    assert switch.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 0
    wanted = [f"{quantity}_hdr{number}_{unit}" for number in (1, 2) for quantity, unit in (
        ("droop", "pct"), ("wake", "ns"), ("ron", "ohm"), ("off_leak", "na"), ("gate", "fc"), ("inrush", "ma"),
        ("period", "ns"), ("current", "ua"))]
    printed = read_measures(capsys.readouterr().out, wanted, "post output")
    assert printed["droop_hdr1_pct"] == pytest.approx(4.20372, abs=1e-5)
    assert printed["wake_hdr2_ns"] == pytest.approx(0.816067, abs=1e-6)


# Missing, garbled and failed measures
def test_missing_measure_fails():
    with pytest.raises(ValueError, match="missing measurement current_2"):
        switch.figures((CASES / "switch_missing.txt").read_text(), VDD)


def test_garbled_measure_fails():
    with pytest.raises(ValueError, match=r"measurement vvdd_1 is garbled \('1.72.4333e\+00'\)"):
        switch.figures((CASES / "switch_garbled.txt").read_text(), VDD)


def test_missing_supply_line_fails():
    text = "\n".join(line for line in ok_text().splitlines() if not line.startswith("ron_drop"))
    with pytest.raises(ValueError, match="missing measurement ron_drop"):
        switch.figures(text, VDD)


def test_vvdd_below_ninety_percent_fails():
    # A run behind two fingers of kimira__hdr_1, whose VVDD stays near 1.5 V
    with pytest.raises(ValueError, match="kimira__hdr_1: VVDD never reached 90% of VDD before the droop window "
                                         r"\(awake_1 failed\)"):
        switch.figures((CASES / "switch_no_wake.txt").read_text(), VDD)


def test_failed_wake_is_never_read_as_zero():
    values = ok_values()
    values["awake_2"] = None
    with pytest.raises(ValueError, match=r"VVDD never reached 90% .*\(awake_2 failed\)"):
        one_switch(values, 2)


def test_failed_window_fails():
    values = ok_values()
    values["tstart_1"] = None
    with pytest.raises(ValueError, match=r"never finished its settling cycle \(tstart_1 failed\)"):
        one_switch(values, 1)


def test_window_backwards_fails():
    values = ok_values()
    values["tstart_2"], values["tstop_2"] = values["tstop_2"], values["tstart_2"]
    with pytest.raises(ValueError, match="tstop_2 .* is not after tstart_2"):
        one_switch(values, 2)


def test_wake_after_the_window_fails():
    values = ok_values()
    values["awake_1"] = values["tstart_1"] + 1e-9
    with pytest.raises(ValueError, match="not between SLEEP falling"):
        one_switch(values, 1)


# Droop on each side of its row's limit, read exactly and chosen by the width study
@pytest.mark.parametrize("number", [1, 2])
@pytest.mark.parametrize("offset, meets", [(-0.001, True), (0.001, False)])
def test_droop_either_side_of_its_limit(number, offset, meets):
    droop = LIMITS[number] + offset
    print(f"kimira__hdr_{number}: droop {droop:.3f}% against {LIMITS[number]:g}%")
    values = ok_values()
    mean = VDD * (1 - droop / 100)
    values[f"vvdd_{number}"] = mean
    values[f"vvdd_low_{number}"] = min(values[f"vvdd_low_{number}"], mean)
    found = one_switch(values, number)
    assert found["droop_pct"] == pytest.approx(droop, abs=1e-9)
    if meets:
        assert choose_fingers({9: found["droop_pct"]}, LIMITS[number]) == 9
    else:
        with pytest.raises(ValueError, match="no finger count meets"):
            choose_fingers({9: found["droop_pct"]}, LIMITS[number])


def test_mean_vvdd_outside_its_range_fails():
    values = ok_values()
    values["vvdd_1"] = values["vvdd_high_1"] + 0.001
    with pytest.raises(ValueError, match="lies outside its own range"):
        one_switch(values, 1)


def test_vvdd_above_kapwr_fails():
    values = ok_values()
    values["vvdd_2"] = VDD + 0.001
    values["vvdd_high_2"] = VDD + 0.002
    with pytest.raises(ValueError, match="is above KAPWR"):
        one_switch(values, 2)


# Ring swing within 10% of its rails
@pytest.mark.parametrize("vdd", [1.8, 1.6])
@pytest.mark.parametrize("offset, fails", [(0.001, False), (-0.001, True)])
def test_ring_high_limit(vdd, offset, fails):
    values = ok_values()
    values["kapwr_v"] = vdd
    values["ring_high_1"] = 0.9 * vdd + offset
    values["vvdd_1"] = values["vvdd_low_1"] = values["vvdd_high_1"] = 0.95 * vdd
    if fails:
        with pytest.raises(ValueError, match=r"ring_high_1 .* is not within 10% of"):
            one_switch(values, 1, vdd)
    else:
        one_switch(values, 1, vdd)


@pytest.mark.parametrize("offset, fails", [(-0.001, False), (0.001, True)])
def test_ring_low_limit(offset, fails):
    values = ok_values()
    values["ring_low_2"] = 0.1 * VDD + offset
    if fails:
        with pytest.raises(ValueError, match=r"ring_low_2 .* is not within 10% of 0 V"):
            one_switch(values, 2)
    else:
        one_switch(values, 2)


# Currents and charge of the wrong sign
@pytest.mark.parametrize("name, value, message", [
    ("current_1", -1.5e-4, "the ring's current does not flow from KAPWR"),
    ("current_2", 0.0, "the ring's current does not flow from KAPWR"),
    ("leak_1", -3e-11, "the leakage does not flow from KAPWR"),
    ("inrush_2", -2.7e-3, "the in-rush does not flow from KAPWR"),
    ("ron_current_1", -1e-4, "the fully-on copy does not conduct from KAPWR"),
    ("charge_stop_2", -4.4e-14, "SLEEP gave no charge as it fell"),
])
def test_wrong_sign_fails(name, value, message):
    number = int(name[-1])
    values = ok_values()
    values[name] = value
    with pytest.raises(ValueError, match=message):
        one_switch(values, number)


# Supply of the run against the corner's
def test_supply_of_another_corner_fails():
    with pytest.raises(ValueError, match="KAPWR is 1.8000 V, not the corner's 1.6 V"):
        switch.figures(ok_text(), 1.6)


def test_no_drop_on_the_copies_fails():
    with pytest.raises(ValueError, match="ron_drop .* is not positive"):
        switch.figures(replace(ok_text(), "ron_drop", "0.000000e+00"), VDD)


# Environment of the post step
def test_missing_run_log_fails(tmp_path, capsys):
    assert switch.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 1
    assert "run.log does not exist" in capsys.readouterr().err


def test_garbled_log_exits_non_zero(tmp_path, capsys):
    shutil.copyfile(CASES / "switch_garbled.txt", tmp_path / "run.log")
    assert switch.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 1
    assert "switch failed" in capsys.readouterr().err
