"""Wake-up plot reading tests"""

import pytest

from kimira.benches import ringplot

DECK = """title
.control
tran 50p 90n
meas tran a when v(out)=0.9 fall=1
alter vwake2 dc=0
tran 50p 90n
meas tran b when v(out)=0.9 fall=1
tran 50p 90n
.endc
.end
"""


def test_dump_after_the_second_transient_cuts_the_rest():
    text = ringplot.with_dump(DECK, "wake.txt").splitlines()
    assert text[-4:] == ["tran 50p 90n", "wrdata wake.txt v(sleep1) v(vvdd) v(en) v(out)", ".endc", ".end"]
    assert sum(1 for line in text if line.startswith("tran ")) == 2


def test_deck_with_one_transient_fails():
    with pytest.raises(ringplot.PlotError, match="the deck has 1 transients, fewer than 2"):
        ringplot.with_dump("title\n.control\ntran 50p 90n\n.endc\n.end\n", "wake.txt")


def test_deck_without_its_end_fails():
    with pytest.raises(ringplot.PlotError, match="does not end its control block"):
        ringplot.with_dump(DECK.replace(".endc\n", ""), "wake.txt")


def test_read_dump(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text(" 0 0 0 0.1 0 0 0 0\n 1e-9 1.8 1e-9 1.7 1e-9 1.8 1e-9 0.9\n")
    time, (sleep, vvdd, enable, output) = ringplot.read_dump(path)
    assert time == pytest.approx([0.0, 1.0])
    assert vvdd == [0.1, 1.7] and output == [0.0, 0.9] and sleep == [0.0, 1.8] and enable == [0.0, 1.8]


@pytest.mark.parametrize("text, message", [(" 0 0 0 0.1\n", "4 columns, expected 8"),
                                           (" 0 0 0 x 0 0 0 0\n 1 0 1 0 1 0 1 0\n", "not a number"),
                                           (" 0 0 0 0 0 0 0 0\n", "no waveform")])
def test_garbled_dump_fails(tmp_path, text, message):
    path = tmp_path / "wake.txt"
    path.write_text(text)
    with pytest.raises(ringplot.PlotError, match=message):
        ringplot.read_dump(path)


def test_missing_dump_fails(tmp_path):
    with pytest.raises(ringplot.PlotError, match="does not exist"):
        ringplot.read_dump(tmp_path / "wake.txt")
