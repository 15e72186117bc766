"""P/n ratio search tests"""

from pathlib import Path

import pytest

from kimira.study import pnratio
from kimira.spice import read_measures

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
RATIOS = [2.0 + 0.3 * k for k in range(pnratio.COPIES)]


def parsed(name):
    return pnratio.read_delays((FIXTURES / name if (FIXTURES / name).exists() else CASES / name).read_text(), name)


# Parsing of the ngspice output
def test_delays_from_log():
    rise, fall = parsed("pn_round_ok.txt")
    assert rise[0] == pytest.approx(103.0755e-12)
    assert fall[10] == pytest.approx(69.10233e-12)


def test_missing_delay_fails():
    with pytest.raises(ValueError, match="missing measurement rise7"):
        parsed("pn_round_missing.txt")


def test_garbled_delay_fails():
    with pytest.raises(ValueError, match="measurement fall3 is garbled"):
        parsed("pn_round_garbled.txt")


def test_currents_from_log():
    values = read_measures((FIXTURES / "pn_round_ok.txt").read_text(), pnratio.CURRENTS, "case")
    ratios = pnratio.current_ratios(values)
    assert ratios["saturation"] == pytest.approx(1.853741 / 0.5544185)


def test_non_positive_delay_fails():
    text = (FIXTURES / "pn_round_ok.txt").read_text().replace("=  6.546450e-11", "= -6.546450e-11")
    with pytest.raises(ValueError, match="fall4 is not a positive delay"):
        pnratio.read_delays(text, "case")


# Crossing of the rise and fall delays
def test_crossing_from_log():
    rise, fall = parsed("pn_round_ok.txt")
    ratio, delay = pnratio.crossing(RATIOS, rise, fall)
    assert 3.2 < ratio < 3.5
    assert delay == pytest.approx(65.8e-12, abs=0.3e-12)


def test_crossing_by_hand():
    ratio, delay = pnratio.crossing([3.0, 3.5], [70e-12, 60e-12], [64e-12, 66e-12])
    assert ratio == pytest.approx(3.25)
    assert delay == pytest.approx(65e-12)


def test_slower_rise_moves_ratio_up():
    rise, fall = parsed("pn_round_ok.txt")
    base, _ = pnratio.crossing(RATIOS, rise, fall)
    slower, _ = pnratio.crossing(RATIOS, [value * 1.05 for value in rise], fall)
    faster, _ = pnratio.crossing(RATIOS, [value * 0.95 for value in rise], fall)
    assert faster < base < slower


def test_reversed_order_crosses_at_same_point():
    rise, fall = parsed("pn_round_ok.txt")
    ratio, _ = pnratio.crossing(RATIOS, rise, fall)
    swapped, _ = pnratio.crossing(RATIOS[::-1], rise[::-1], fall[::-1])
    assert swapped == pytest.approx(ratio)


def test_fall_above_rise_at_low_ratio():
    ratio, _ = pnratio.crossing([1.0, 2.0, 3.0], [50e-12, 60e-12, 70e-12], [65e-12, 65e-12, 65e-12])
    assert ratio == pytest.approx(2.5)


def test_no_crossing_fails():
    with pytest.raises(ValueError, match="do not cross"):
        pnratio.crossing([1.0, 2.0, 3.0], [90e-12, 80e-12, 70e-12], [60e-12, 61e-12, 62e-12])


# Second round grid
def test_finer_grid_spans_the_bracket():
    rise, fall = parsed("pn_round_ok.txt")
    low, step = pnratio.finer_grid(RATIOS, rise, fall)
    assert low == pytest.approx(3.2)
    assert low + (pnratio.COPIES - 1) * step == pytest.approx(3.5)


def test_deck_grid_line_is_rewritten():
    text = pnratio.deck_text(3.2, 0.03)
    assert ".param rlo=3.2 rstep=0.03" in text.splitlines()
    assert text.splitlines()[0].startswith("P/n ratio study")


def test_deck_without_grid_line_fails(tmp_path, monkeypatch):
    deck = tmp_path / "pn_ratio.sp"
    deck.write_text("P/n ratio study without its grid line\n.end\n")
    monkeypatch.setattr(pnratio, "DECK", deck)
    with pytest.raises(RuntimeError, match="rlo"):
        pnratio.deck_text(2.0, 0.3)
