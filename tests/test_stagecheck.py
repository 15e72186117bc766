"""Carry stage check tests"""

from pathlib import Path

import pytest

from kimira.study import ringsweep, stagecheck
from kimira.spice import read_measures

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
SWEPT = {"period_ns": 5.0, "energy_fj": 100.0}


def chain_values(path, name="mfa_c1_f3"):
    return read_measures(path.read_text(), stagecheck.MEASURES, f"stage check {name}")


def scaled(factor, key):
    return {figure: value * factor if figure == key else value for figure, value in SWEPT.items()}


# Prediction against a hand calculation
def test_prediction_by_hand():
    figures = stagecheck.predict("mfa_c1_f3", chain_values(FIXTURES / "stage_mfa_c1_f3.txt"))
    adder = (215.6908 + 218.2068) / 2
    nand = (129.0192 + 85.30453) / 2
    assert figures["period_ns"] == pytest.approx(2 * (15 * adder + nand) / 1000, rel=1e-6)
    assert figures["energy_fj"] == pytest.approx(78.7154 * 1.8, rel=1e-6)


def test_swapped_edges_keep_the_period():
    values = chain_values(FIXTURES / "stage_fa_1.txt", "fa_1")
    period = stagecheck.predict("fa_1", values)["period_ns"]
    values["adder_rise"], values["adder_fall"] = values["adder_fall"], values["adder_rise"]
    values["nand_rise"], values["nand_fall"] = values["nand_fall"], values["nand_rise"]
    assert stagecheck.predict("fa_1", values)["period_ns"] == pytest.approx(period, rel=1e-12)


def test_twin_fixture_against_its_sweep_row():
    reference = stagecheck.swept(ringsweep.load_sweep(CASES / "stage_sweep_short.csv"), "fa_1")
    predicted = stagecheck.predict("fa_1", chain_values(FIXTURES / "stage_fa_1.txt", "fa_1"))
    results = stagecheck.compare("fa_1", predicted, reference)
    assert stagecheck.failures(results) == []
    assert all(abs(entry["ratio"] - 1) < 0.02 for entry in results)


# Limit of 10% on each side of each figure
@pytest.mark.parametrize("key", ["period_ns", "energy_fj"])
@pytest.mark.parametrize("factor", [0.91, 1.09])
def test_ratio_just_inside_passes(key, factor):
    results = stagecheck.compare("mfa_c1_f3", scaled(factor, key), SWEPT)
    assert stagecheck.failures(results) == []
    assert {entry["figure"]: entry["ratio"] for entry in results}[key] == pytest.approx(factor)


@pytest.mark.parametrize("key", ["period_ns", "energy_fj"])
@pytest.mark.parametrize("factor", [0.89, 1.11])
def test_ratio_just_past_fails(key, factor):
    problems = stagecheck.failures(stagecheck.compare("fa_1", scaled(factor, key), SWEPT))
    assert len(problems) == 1
    assert problems[0].startswith(f"ring fa_1: {key} predicted")
    assert f"ratio {factor:.3f}" in problems[0]


def test_factor_of_two_fails_both_ways():
    assert len(stagecheck.failures(stagecheck.compare("fa_1", scaled(2.0, "energy_fj"), SWEPT))) == 1
    assert len(stagecheck.failures(stagecheck.compare("fa_1", scaled(0.5, "period_ns"), SWEPT))) == 1


def test_non_positive_swept_figure_fails():
    with pytest.raises(ValueError, match="ring fa_1: swept period_ns is not a positive number"):
        stagecheck.compare("fa_1", SWEPT, {"period_ns": 0.0, "energy_fj": 100.0})


# Sweep table
def test_missing_sweep_row_fails():
    rows = ringsweep.load_sweep(CASES / "stage_sweep_short.csv")
    with pytest.raises(ValueError, match="sweep table has no row for ring mfa_c1_f3"):
        stagecheck.swept(rows, "mfa_c1_f3")


def test_duplicate_sweep_row_fails():
    rows = ringsweep.load_sweep(CASES / "stage_sweep_garbled.csv")
    with pytest.raises(ValueError, match="2 rows for ring mfa_c1_f3"):
        stagecheck.swept(rows + rows[1:2], "mfa_c1_f3")


def test_garbled_sweep_number_fails():
    rows = ringsweep.load_sweep(CASES / "stage_sweep_garbled.csv")
    with pytest.raises(ValueError, match="ring fa_1: energy_fj is not a number"):
        stagecheck.swept(rows, "fa_1")


def test_missing_sweep_row_stops_the_command(tmp_path, capsys):
    code = stagecheck.main(["--sweep", str(CASES / "stage_sweep_short.csv"), "--run-dir", str(tmp_path),
                            "--carry", "1", "--fanout", "5"])
    assert code == 1
    assert "no row for ring mfa_c1_f5" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# Measurements
def test_missing_measurement_fails():
    with pytest.raises(ValueError, match="stage check mfa_c1_f3: missing measurement adder_fall"):
        chain_values(CASES / "stage_missing.txt")


def test_missing_measurement_in_prediction_fails():
    values = chain_values(FIXTURES / "stage_mfa_c1_f3.txt")
    del values["nand_rise"]
    with pytest.raises(ValueError, match="stage check mfa_c1_f3: missing measurement nand_rise"):
        stagecheck.predict("mfa_c1_f3", values)


def test_garbled_measurement_fails():
    with pytest.raises(ValueError, match="measurement qmid is garbled"):
        chain_values(CASES / "stage_garbled.txt")


def test_charge_into_the_supply_fails():
    values = chain_values(FIXTURES / "stage_mfa_c1_f3.txt")
    values["qmid"] = -values["qmid"]
    with pytest.raises(ValueError, match="does not flow out of the measured adder's supply"):
        stagecheck.predict("mfa_c1_f3", values)


def test_negative_delay_fails():
    values = chain_values(FIXTURES / "stage_mfa_c1_f3.txt")
    values["adder_rise"] = -values["adder_rise"]
    with pytest.raises(ValueError, match="adder_rise is not a positive delay"):
        stagecheck.predict("mfa_c1_f3", values)


def test_unsettled_output_fails():
    values = chain_values(FIXTURES / "stage_mfa_c1_f3.txt")
    values["vend"] = 0.5
    with pytest.raises(ValueError, match="does not settle"):
        stagecheck.predict("mfa_c1_f3", values)


# Deck preparation without ngspice
def test_chosen_ring_names():
    assert stagecheck.rings(1.25, 3) == {"mfa_c1.25_f3": "kimira__mfa_1", "fa_1": "sky130_fd_sc_hd__fa_1"}


def test_mirror_deck_uses_the_estimated_table(tmp_path, extracted):
    folder, text = stagecheck.prepare("mfa_c1_f3", "kimira__mfa_1", tmp_path)
    assert "@" not in text
    assert text.count(" kimira__mfa_1\n") == 7
    netlist = (folder / "kimira__mfa_1.spice").read_text()
    assert netlist.startswith("* Estimated parasitics by kimira.study.estimate from kimira__mfa.sizing.csv")
    assert "Cwire_CIN CIN VGND" in netlist


def test_twin_deck_uses_the_extracted_adder(tmp_path, extracted):
    folder, text = stagecheck.prepare("fa_1", "sky130_fd_sc_hd__fa_1", tmp_path)
    assert text.count(" sky130_fd_sc_hd__fa_1\n") == 7
    assert "kimira__mfa_1" not in text
    assert (folder / "sky130_fd_sc_hd__fa_1.spice").read_text() == \
        (extracted / "sky130_fd_sc_hd__fa_1.spice").read_text()


def test_unknown_adder_fails(tmp_path):
    with pytest.raises(ValueError, match="unknown adder nokit_adder"):
        stagecheck.prepare("nokit", "nokit_adder", tmp_path)
