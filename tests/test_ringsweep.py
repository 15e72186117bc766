"""Ring sweep tests"""

import copy
from pathlib import Path

import pytest

from kimira import sizing
from kimira.study import estimate, ringsweep
from kimira.study import widths as stack_widths
from kimira.spice import read_measures

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


def ring_values(name):
    return read_measures((FIXTURES / name if (FIXTURES / name).exists() else CASES / name).read_text(), ringsweep.MEASURES, "ring mfa_c1_f3")


# Figures against a hand calculation
def test_figures_by_hand():
    row = ringsweep.figures("mfa_c1_f3", ring_values("ring_ok.txt"))
    period = (47.97608 - 21.18485) / 4
    power = 175.9196 * 1.8
    assert row["period_ns"] == pytest.approx(period, rel=1e-6)
    assert row["freq_mhz"] == pytest.approx(1000 / period, rel=1e-6)
    assert row["adder_power_uw"] == pytest.approx(power, rel=1e-6)
    assert row["energy_fj"] == pytest.approx(power * period / 15, rel=1e-6)
    assert row["stage_delay_ps"] == pytest.approx(period * 1000 / 32, rel=1e-6)
    assert row["edd_fj_ns2"] == pytest.approx(power * period / 15 * (period / 32) ** 2, rel=1e-6)


def test_missing_measurement_names_the_ring():
    with pytest.raises(ValueError, match="ring mfa_c1_f3: missing measurement tstop"):
        ring_values("ring_missing.txt")


def test_missing_value_in_figures_names_the_ring():
    values = ring_values("ring_ok.txt")
    del values["iadders"]
    with pytest.raises(ValueError, match="ring mfa_f2: missing measurement iadders"):
        ringsweep.figures("mfa_f2", values)


def test_flat_ring_fails():
    with pytest.raises(ValueError, match="ring mfa_f5 does not oscillate"):
        ringsweep.figures("mfa_f5", ring_values("ring_flat.txt"))


def test_swing_just_inside_and_outside():
    values = ring_values("ring_ok.txt")
    values["vhigh"], values["vlow"] = 1.63, 0.17
    ringsweep.figures("mfa_f5", values)
    values["vhigh"] = 1.61
    with pytest.raises(ValueError, match="does not oscillate"):
        ringsweep.figures("mfa_f5", values)
    values["vhigh"], values["vlow"] = 1.63, 0.19
    with pytest.raises(ValueError, match="does not oscillate"):
        ringsweep.figures("mfa_f5", values)


def test_reversed_window_fails():
    values = ring_values("ring_ok.txt")
    values["tstart"], values["tstop"] = values["tstop"], values["tstart"]
    with pytest.raises(ValueError, match="not after tstart"):
        ringsweep.figures("mfa_f5", values)


# Choice of the lowest energy times delay squared
def test_choice_from_table():
    rows = ringsweep.load_sweep(CASES / "sweep_grid.csv")
    assert (rows and ringsweep.choose(rows)["ring"]) == "mfa_c1_f3"


def test_choice_ignores_row_order():
    rows = ringsweep.load_sweep(CASES / "sweep_grid.csv")
    assert ringsweep.choose(rows[::-1])["ring"] == "mfa_c1_f3"


def test_choice_follows_swapped_values():
    rows = copy.deepcopy(ringsweep.load_sweep(CASES / "sweep_grid.csv"))
    by_ring = {row["ring"]: row for row in rows}
    first, second = by_ring["mfa_c1_f3"], by_ring["mfa_c1_f4"]
    first["edd_fj_ns2"], second["edd_fj_ns2"] = second["edd_fj_ns2"], first["edd_fj_ns2"]
    assert ringsweep.choose(rows)["ring"] == "mfa_c1_f4"


def test_choice_skips_the_twin():
    rows = ringsweep.load_sweep(CASES / "sweep_grid.csv")
    assert ringsweep.choose(rows)["adder"] == "kimira__mfa_1"


# A score within the tie of the lowest wins when it is faster
def test_tie_goes_to_the_faster():
    rows = ringsweep.load_sweep(CASES / "sweep_tie.csv")
    assert ringsweep.choose(rows)["ring"] == "mfa_c1.25_f3"
    assert ringsweep.choose(rows[::-1])["ring"] == "mfa_c1.25_f3"


def test_tie_just_inside_and_outside():
    rows = copy.deepcopy(ringsweep.load_sweep(CASES / "sweep_tie.csv"))
    by_ring = {row["ring"]: row for row in rows}
    by_ring["mfa_c1.25_f3"]["edd_fj_ns2"] = str(5.772 * 1.049)
    assert ringsweep.choose(rows)["ring"] == "mfa_c1.25_f3"
    by_ring["mfa_c1.25_f3"]["edd_fj_ns2"] = str(5.772 * 1.051)
    assert ringsweep.choose(rows)["ring"] == "mfa_c1_f4"


def test_no_tie_keeps_the_lowest_score():
    rows = ringsweep.load_sweep(CASES / "sweep_tie.csv")
    assert ringsweep.choose(rows, tie=0.0)["ring"] == "mfa_c1_f4"


def test_choice_missing_value_fails():
    with pytest.raises(ValueError, match="ring mfa_c1_f3: edd_fj_ns2 is not a number"):
        ringsweep.choose(ringsweep.load_sweep(CASES / "sweep_missing_value.csv"))


def test_choice_garbled_value_fails():
    with pytest.raises(ValueError, match="ring mfa_c1_f4: edd_fj_ns2 is not a number"):
        ringsweep.choose(ringsweep.load_sweep(CASES / "sweep_garbled_value.csv"))


def test_sweep_missing_column_fails():
    with pytest.raises(ValueError, match="missing column edd_fj_ns2"):
        ringsweep.load_sweep(CASES / "sweep_missing_column.csv")


def test_sweep_short_row_fails():
    with pytest.raises(ValueError, match="row 3: wrong count of fields"):
        ringsweep.load_sweep(CASES / "sweep_short_row.csv")


def test_choice_without_mirror_rows_fails():
    rows = [row for row in ringsweep.load_sweep(CASES / "sweep_grid.csv") if row["ring"] == "fa_1"]
    with pytest.raises(ValueError, match="no simulated kimira__mfa_1 rings"):
        ringsweep.choose(rows)


def test_refused_points_are_never_chosen():
    rows = ringsweep.load_sweep(CASES / "sweep_grid.csv")
    best = ringsweep.choose(rows)
    for row in rows:
        if row is not best and row["adder"] == ringsweep.MIRROR:
            row["status"] = "refused: 37 sites, over the budget of 36"
    assert ringsweep.choose(rows) is best
    best["status"] = "refused: 37 sites, over the budget of 36"
    with pytest.raises(ValueError, match="no simulated"):
        ringsweep.choose(rows)


# Points judged before any ring runs (review rows M2 and M3)
@pytest.fixture(scope="module")
def widths():
    return stack_widths.load_table(stack_widths.TABLE)


def test_point_over_budget_is_refused_before_the_path_check(tmp_path, widths):
    rows, count, status = ringsweep.admit(1.25, 3, 3.34, 0.4, widths, tmp_path)
    assert count == 45 and status == "refused: 45 sites, over the budget of 36"
    assert not (tmp_path / "paths").exists()


def test_unmeasured_strength_is_refused(tmp_path, widths):
    rows, count, status = ringsweep.admit(0.8, 3, 3.34, 0.4, widths, tmp_path)
    assert rows is None and status.startswith("refused: the widths table has no carry")


# Deck preparation without ngspice
def test_prepared_deck_has_no_placeholder(tmp_path, extracted):
    calibration = estimate.load_calibration()
    rows = sizing.load_table(estimate.TABLE)
    netlist = ringsweep.estimated_netlist(tmp_path, rows, calibration)
    text = ringsweep.prepare("mfa_c1_f3", tmp_path, netlist, ringsweep.MIRROR)
    assert "@" not in text.replace("$&", "")
    assert text.count(" kimira__mfa_1\n") == 15
    assert netlist.read_text().startswith("* Estimated parasitics by kimira.study.estimate")
    assert (tmp_path / "sky130_fd_sc_hd__nand2_1.spice").read_text() == \
        (extracted / "sky130_fd_sc_hd__nand2_1.spice").read_text()


def test_missing_extraction_names_the_command(tmp_path, monkeypatch):
    monkeypatch.setattr(ringsweep, "EXTRACTED", tmp_path)
    with pytest.raises(FileNotFoundError, match="signoff extract signoff/kimira.toml sky130_fd_sc_hd__nand2_1"):
        ringsweep.prepare("fa_1", tmp_path / "run", tmp_path / "absent.spice", ringsweep.TWIN)
