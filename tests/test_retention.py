"""Retention bench figure tests"""

import shutil
from pathlib import Path

import pytest

from kimira.benches import retention
from kimira.spice import read_measures

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
OK = FIXTURES / "retention_tt.txt"
FAULT = FIXTURES / "retention_slave_on_vpwr_ss.txt"
VDD = 1.8


def replace(text, name, value):
    lines = [f"{name} = {value}" if line.split("=")[0].strip() == name else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def held(text, vdd=VDD):
    return retention.figures(text, vdd)["held"]


# Figures of the tt run, read by hand from the fixture
def test_figures_by_hand():
    results = retention.figures(OK.read_text(), VDD)
    assert results["held"] == 1
    assert results["vpwr_min_v"] == pytest.approx(1.117315e-06, rel=1e-9)
    assert results["below_ns"] == pytest.approx((4.010763e-08 - 1.094413e-08) * 1e9, rel=1e-9)
    assert results["slave_one_v"] == pytest.approx(1.799999, rel=1e-9)
    assert results["slave_zero_v"] == pytest.approx(2.135589e-07, rel=1e-9)
    assert results["captures_after_wake"] == 1


def test_main_prints_every_figure(tmp_path, capsys):
    shutil.copyfile(OK, tmp_path / "run.log")
    assert retention.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 0
    printed = read_measures(capsys.readouterr().out, ["held", "vpwr_min_v", "below_ns"], "post output")
    assert printed["held"] == 1
    assert printed["below_ns"] == pytest.approx(29.1635, abs=1e-3)


# The planted fault's run: Q comes back, but neither slave holds its rails
def test_slave_on_vpwr_reads_not_held(capsys):
    text = FAULT.read_text()
    values = read_measures(text, ["q_one_after", "q_zero_after", "slave_one", "slave_zero_inverse"], "fault")
    assert values["q_one_after"] > 0.9 * 1.6
    assert values["q_zero_after"] < 0.1 * 1.6
    assert held(text, 1.6) == 0
    output = capsys.readouterr().out
    assert "copy one: the slave's stored node at the end of sleep reads 0.6820 V" in output
    assert "copy zero: the slave's other node at the end of sleep reads 0.7750 V" in output


# Judging point of 0.1 V on VPWR
def test_vpwr_just_below_the_limit_is_judged():
    assert held(replace(OK.read_text(), "vpwr_min", "0.0999")) == 1


def test_vpwr_at_the_limit_is_not_judged():
    assert held(replace(OK.read_text(), "vpwr_min", "0.1")) == 0


def test_vpwr_just_past_the_limit_is_not_judged():
    assert held(replace(OK.read_text(), "vpwr_min", "0.1001")) == 0


# Each value lost on its own
@pytest.mark.parametrize("name, value", [
    ("q_one_after", "0.2"),
    ("q_zero_after", "1.7"),
    ("slave_one", "0.7284"),
    ("slave_zero", "0.8"),
    ("slave_one_inverse", "1.0"),
    ("slave_zero_inverse", "0.8204"),
    ("q_one_before", "0.0"),
    ("q_zero_before", "1.8"),
])
def test_each_lost_value_reads_not_held(name, value):
    assert held(replace(OK.read_text(), name, value)) == 0


# Rail margin of 10% of the supply, on each side
def test_q_just_inside_its_rail_margin_is_kept():
    text = replace(OK.read_text(), "q_one_after", f"{0.9 * VDD + 1e-4:.6f}")
    text = replace(text, "q_zero_after", f"{0.1 * VDD - 1e-4:.6f}")
    assert held(text) == 1


@pytest.mark.parametrize("name, value", [("q_one_after", 0.9 * VDD - 1e-4), ("q_zero_after", 0.1 * VDD + 1e-4)])
def test_q_just_past_its_rail_margin_is_lost(name, value):
    assert held(replace(OK.read_text(), name, f"{value:.6f}")) == 0


# The capture after wake-up is reported, not folded into held
def test_missed_capture_after_wake_is_reported():
    results = retention.figures(replace(OK.read_text(), "q_zero_next", "0.0"), VDD)
    assert results["held"] == 1
    assert results["captures_after_wake"] == 0


# Missing, garbled and out-of-order input
def test_missing_measure_fails():
    with pytest.raises(ValueError, match="missing measurement slave_zero_inverse"):
        retention.figures((CASES / "retention_missing.txt").read_text(), VDD)


def test_garbled_measure_fails():
    with pytest.raises(ValueError, match=r"measurement q_zero_after is garbled"):
        retention.figures((CASES / "retention_garbled.txt").read_text(), VDD)


def test_rise_before_fall_fails():
    text = replace(OK.read_text(), "t_above", "1.0e-08")
    with pytest.raises(ValueError, match="before it falls through it"):
        retention.figures(text, VDD)


def test_missing_log_fails(tmp_path, capsys):
    assert retention.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 1
    assert "does not exist" in capsys.readouterr().err
