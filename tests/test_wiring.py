"""Switched net wiring tests"""

import shutil
from pathlib import Path

import pytest

from kimira.study import wiring

CASES = Path(__file__).parent / "cases"
CELL = "kimira__mfa_1"


def results(name):
    return wiring.measure(CASES / name, CELL)[0]


def by_net(name):
    return {entry["net"]: entry for entry in results(name)}


def folder(tmp_path, twin=True):
    """An extracted folder of the limit case, the larger adder and the twin."""
    path = tmp_path / "extracted"
    path.mkdir()
    shutil.copy(CASES / "wiring_limit.spice", path / f"{CELL}.spice")
    shutil.copy(CASES / "wiring_mfa_2.spice", path / "kimira__mfa_2.spice")
    if twin:
        shutil.copy(CASES / "wiring_twin.spice", path / f"{wiring.TWIN}.spice")
    return path


# Sums against a hand calculation
def test_sum_by_hand():
    nets = by_net("wiring_sum.spice")
    assert nets["con"]["wiring_ff"] == pytest.approx(0.46428 + 0.28149 + 0.26325 + 0.08507)
    assert nets["son"]["wiring_ff"] == pytest.approx(0.63553 + 0.1725 + 0.08507)


def test_capacitor_between_con_and_son_counts_for_both():
    totals = wiring.net_wiring([("con", "son", 1e-16), ("con", "VGND", 2e-16)])
    assert totals["con"] == pytest.approx(3e-16) and totals["son"] == pytest.approx(1e-16)


def test_suffixes():
    nets = by_net("wiring_suffix.spice")
    assert nets["con"]["wiring_ff"] == pytest.approx(1.2 + 0.5 + 1.0)
    assert nets["son"]["wiring_ff"] == pytest.approx(0.25 + 0.3)


def test_total_counts_each_capacitor_once():
    _, total = wiring.measure(CASES / "wiring_sum.spice", CELL)
    assert total == pytest.approx(0.46428 + 0.28149 + 0.26325 + 0.08507 + 0.63553 + 0.1725 + 1.02869)


# Limit of 3 fF
def test_limit():
    nets = by_net("wiring_limit.spice")
    assert nets["con"]["wiring_ff"] == pytest.approx(2.999) and nets["con"]["passed"]
    assert nets["son"]["wiring_ff"] == pytest.approx(3.001) and not nets["son"]["passed"]


# Netlists that cannot be read
@pytest.mark.parametrize("name, message", [("wiring_garbled.spice", "capacitance '0.5x-15' is not a number"),
                                           ("wiring_short.spice", "cannot read capacitor line 'Cw1 son 5e-16'"),
                                           ("wiring_no_son.spice", "no capacitor touches son"),
                                           ("wiring_resistor.spice", "resistor R0 found")])
def test_unreadable_netlist_fails(name, message):
    with pytest.raises(ValueError, match=message):
        results(name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="does not exist"):
        wiring.measure(tmp_path / "absent.spice", CELL)


def test_other_cell_fails():
    with pytest.raises(ValueError, match="not kimira__mfa_2 alone"):
        wiring.measure(CASES / "wiring_limit.spice", "kimira__mfa_2")


# Open rows of the pending list
def test_listed_miss_is_open():
    rows = wiring.listed(CASES / "wiring_pending_open.txt")
    assert rows == {f"{CELL}/son": "son's wiring runs past the limit"}
    assert wiring.verdict(results("wiring_limit.spice"), rows) == ([f"{CELL}/son"], [])


def test_unlisted_miss_fails():
    open_items, problems = wiring.verdict(results("wiring_limit.spice"), {})
    assert open_items == []
    assert problems == [f"{CELL} son carries 3.001 fF of wiring, beyond 3 fF"]


def test_stale_row_fails():
    rows = wiring.listed(CASES / "wiring_pending_stale.txt")
    open_items, problems = wiring.verdict(results("wiring_limit.spice"), rows)
    assert open_items == [f"{CELL}/son"]
    assert problems == [f"sizing:wiring:{CELL}/con passes now, so its row must leave signoff/pending"]


def test_unknown_row_fails():
    _, problems = wiring.verdict(results("wiring_limit.spice"), {f"{CELL}/son": "open", f"{CELL}/SUM": "no such net"})
    assert problems == [f"signoff/pending lists sizing:wiring:{CELL}/SUM, which is no switched net of this figure"]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="pending list"):
        wiring.listed(tmp_path / "pending")


# Whole runs
def test_run_with_open_row_passes(tmp_path, capsys):
    status = wiring.main(["--extracted", str(folder(tmp_path)), "--pending", str(CASES / "wiring_pending_open.txt")])
    out = capsys.readouterr().out
    assert status == 0
    assert "total wiring of sky130_fd_sc_hd__fa_1    0.88 fF, not judged" in out
    assert out.splitlines()[-1] == "3 of 4 switched nets within 3 fF, 1 open in signoff/pending"


def test_run_with_unlisted_miss_fails(tmp_path, capsys):
    status = wiring.main(["--extracted", str(folder(tmp_path)), "--pending", str(CASES / "wiring_pending_none.txt")])
    assert status == 1
    assert "kimira__mfa_1 son carries 3.001 fF of wiring" in capsys.readouterr().err


@pytest.mark.parametrize("twin, pending", [(False, "wiring_pending_open.txt"), (True, "absent.txt")])
def test_run_without_a_file_fails(tmp_path, capsys, twin, pending):
    status = wiring.main(["--extracted", str(folder(tmp_path, twin)), "--pending", str(CASES / pending)])
    assert status == 1
    assert "does not exist" in capsys.readouterr().err
