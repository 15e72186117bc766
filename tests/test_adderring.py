"""Adder ring figure tests"""

import shutil
from pathlib import Path

import pytest

from kimira.benches import adderring
from kimira.spice import read_measures

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
NAMES = [name for ring in adderring.RINGS for name in adderring.measures(ring)]


def ok_values():
    return read_measures((FIXTURES / "adder_ring_ok.txt").read_text(), NAMES, "adder_ring_ok.txt")


def ring_values(values, ring):
    return {name: values[name] for name in adderring.measures(ring)}


# Figures against a hand calculation
def test_figures_by_hand():
    results = adderring.figures((FIXTURES / "adder_ring_ok.txt").read_text(), 1.8)
    period_mfa = (62.91742 - 27.59997) / 4
    period_fa = (62.00167 - 27.16391) / 4
    energy_mfa = 181.4524 * 1.8 * period_mfa / 15
    energy_fa = 65.89461 * 1.8 * period_fa / 15
    assert results["period_mfa_ns"] == pytest.approx(period_mfa, rel=1e-6)
    assert results["period_fa_ns"] == pytest.approx(period_fa, rel=1e-6)
    assert results["energy_mfa_fj"] == pytest.approx(energy_mfa, rel=1e-6)
    assert results["energy_fa_fj"] == pytest.approx(energy_fa, rel=1e-6)
    assert results["period_ratio"] == pytest.approx(period_mfa / period_fa, rel=1e-6)
    assert results["energy_ratio"] == pytest.approx(energy_mfa / energy_fa, rel=1e-6)


def test_main_prints_every_figure(tmp_path, capsys):
    shutil.copyfile(FIXTURES / "adder_ring_ok.txt", tmp_path / "run.log")
    assert adderring.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 0
    printed = read_measures(capsys.readouterr().out, ["period_ratio", "energy_ratio"], "post output")
    assert printed["period_ratio"] == pytest.approx((62.91742 - 27.59997) / (62.00167 - 27.16391), rel=1e-5)
    assert printed["energy_ratio"] > 0


# Missing and garbled measures
def test_missing_twin_measure_fails():
    with pytest.raises(ValueError, match="adder ring fa: missing measurement tstop_fa"):
        adderring.figures((CASES / "adder_ring_missing_twin.txt").read_text(), 1.8)


def test_garbled_value_fails():
    with pytest.raises(ValueError, match=r"measurement vhigh_fa is garbled \('1.8305.40e\+00'\)"):
        adderring.figures((CASES / "adder_ring_garbled.txt").read_text(), 1.8)


def test_dropped_number_fails():
    values = ring_values(ok_values(), "mfa")
    del values["iadders_mfa"]
    with pytest.raises(ValueError, match="adder ring mfa .*missing measurement iadders_mfa"):
        adderring.ring_figures("mfa", values, 1.8)


def test_window_backwards_fails():
    values = ring_values(ok_values(), "fa")
    values["tstart_fa"], values["tstop_fa"] = values["tstop_fa"], values["tstart_fa"]
    with pytest.raises(ValueError, match="tstop_fa .* is not after tstart_fa"):
        adderring.ring_figures("fa", values, 1.8)


# Swing within 10% of each rail
@pytest.mark.parametrize("vdd", [1.8, 1.6])
def test_swing_just_inside_passes(vdd):
    values = ring_values(ok_values(), "mfa")
    values["vhigh_mfa"] = 0.9 * vdd + 0.001
    values["vlow_mfa"] = 0.1 * vdd - 0.001
    period, energy = adderring.ring_figures("mfa", values, vdd)
    assert period > 0 and energy > 0


@pytest.mark.parametrize("vdd", [1.8, 1.6])
def test_high_just_past_fails(vdd):
    values = ring_values(ok_values(), "fa")
    values["vhigh_fa"] = 0.9 * vdd - 0.001
    with pytest.raises(ValueError, match="adder ring fa .*vhigh_fa .* is not within 10%"):
        adderring.ring_figures("fa", values, vdd)


@pytest.mark.parametrize("vdd", [1.8, 1.6])
def test_low_just_past_fails(vdd):
    values = ring_values(ok_values(), "mfa")
    values["vlow_mfa"] = 0.1 * vdd + 0.001
    with pytest.raises(ValueError, match="adder ring mfa .*vlow_mfa .* is not within 10% of 0 V"):
        adderring.ring_figures("mfa", values, vdd)


# Supply current direction and order
@pytest.mark.parametrize("current", [0.0, 1e-4])
def test_current_into_supply_fails(current):
    values = ring_values(ok_values(), "fa")
    values["iadders_fa"] = current
    with pytest.raises(ValueError, match="iadders_fa .* does not flow out of the adders' supply"):
        adderring.ring_figures("fa", values, 1.8)


@pytest.mark.parametrize("mirror, twin", [(-3e-4, -1e-4), (-1e-4, -3e-4)])
def test_energy_ratio_follows_the_mirror(mirror, twin):
    values = ok_values()
    values["iadders_mfa"], values["iadders_fa"] = mirror, twin
    text = "\n".join(f"{name} = {value:.9e}" for name, value in values.items())
    results = adderring.figures(text, 1.8)
    periods = results["period_mfa_ns"] / results["period_fa_ns"]
    assert results["energy_ratio"] == pytest.approx(mirror / twin * periods, rel=1e-6)
    assert results["energy_mfa_fj"] == pytest.approx(-mirror * 1.8 * results["period_mfa_ns"] / 15 * 1e6, rel=1e-6)


# Environment of the post step
def test_missing_run_log_fails(tmp_path, capsys):
    assert adderring.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 1
    assert "run.log does not exist" in capsys.readouterr().err


def test_missing_folder_fails(capsys):
    assert adderring.main({"SIGNOFF_VDD": "1.8"}) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


@pytest.mark.parametrize("environ, message", [
    ({}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_VDD": "1.8 V"}, "SIGNOFF_VDD is not a number"),
    ({"SIGNOFF_VDD": "-1.8"}, "SIGNOFF_VDD is not a positive voltage"),
])
def test_bad_supply_fails(tmp_path, capsys, environ, message):
    shutil.copyfile(FIXTURES / "adder_ring_ok.txt", tmp_path / "run.log")
    assert adderring.main({"SIGNOFF_DIR": str(tmp_path), **environ}) == 1
    assert message in capsys.readouterr().err
