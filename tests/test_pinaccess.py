"""Pin access tests"""

import os
import stat
from pathlib import Path

import pytest

from kimira import pinaccess
from kimira.pinaccess import ORIENTATIONS, SITE_NM, TRACK_CLASSES, PinAccessError, main, misses, placements, read_macro

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "pinaccess"
OLD_MFA_2 = CASES / "kimira__mfa_2_square_pins.lef"
# The router takes every core that the run may use: with 6 threads the committed cell's
# pin access took 29 s against 53 s with 2 (`taskset -c 2-7`)
THREADS = len(os.sched_getaffinity(0))


def test_read_macro():
    name, width, signals = read_macro(ROOT / "lef" / "kimira__mfa_1.lef")
    assert name == "kimira__mfa_1"
    assert width == 35 * SITE_NM
    assert signals == ["A", "B", "CIN", "COUT", "SUM"]


def test_every_track_offset_is_placed():
    macros = [read_macro(ROOT / "lef" / f"kimira__mfa_{drive}.lef") for drive in (1, 2)]
    placed, width, height = placements(macros)
    assert len(placed) == 2 * len(ORIENTATIONS) * TRACK_CLASSES
    for cell in ("kimira__mfa_1", "kimira__mfa_2"):
        for orientation in ORIENTATIONS:
            residues = {x // SITE_NM % TRACK_CLASSES for _, name, _, turn, x, _ in placed
                        if name == cell and turn == orientation}
            assert residues == set(range(TRACK_CLASSES))
    for _, _, _, _, x, y in placed:
        assert 0 < x and x + 47 * SITE_NM < width and 0 < y < height


def test_offsets_out_of_range_fail():
    macros = [read_macro(ROOT / "lef" / "kimira__mfa_1.lef")]
    with pytest.raises(PinAccessError, match="track offsets"):
        placements(macros, 0)
    with pytest.raises(PinAccessError, match="track offsets"):
        placements(macros, TRACK_CLASSES + 1)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(PinAccessError, match="no such LEF file"):
        read_macro(tmp_path / "absent.lef")


@pytest.mark.parametrize("text, message", [
    ("VERSION 5.8 ;\nEND LIBRARY\n", "0 MACRO statements"),
    ("MACRO a\n  SIZE 0.460 BY 2.720 ;\nEND a\nMACRO b\nEND b\n", "2 MACRO statements"),
    ("MACRO a\n  SIZE 0.500 BY 2.720 ;\n  PIN A\n    USE SIGNAL ;\n  END A\nEND a\n", "not a whole number"),
    ("MACRO a\n  PIN A\n    USE SIGNAL ;\n  END A\nEND a\n", "no SIZE"),
    ("MACRO a\n  SIZE 0.460 BY 2.720 ;\n  PIN VPWR\n    USE POWER ;\n  END VPWR\nEND a\n", "no signal pin"),
])
def test_garbled_lef_fails(tmp_path, text, message):
    path = tmp_path / "garbled.lef"
    path.write_text(text)
    with pytest.raises(PinAccessError, match=message):
        read_macro(path)


def test_misses_are_read():
    output = ("[ERROR DRT-0073] No access point for u_a/CIN (kimira__mfa_2).\n"
              "[ERROR DRT-0073] No access point for u_b/A (kimira__mfa_1).\n")
    assert misses(output) == [("u_a/CIN", "kimira__mfa_2"), ("u_b/A", "kimira__mfa_1")]
    assert misses("[INFO DRT-0166] Complete pin access.\n") == []


def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PinAccessError, match="openroad is not on PATH"):
        pinaccess.run([ROOT / "lef" / "kimira__mfa_1.lef"], tmp_path / "run", offsets=1, log=lambda _: None)


def test_missing_platform_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(PinAccessError, match="FLOW_HOME is not set"):
        pinaccess.run([ROOT / "lef" / "kimira__mfa_1.lef"], tmp_path / "run", offsets=1, log=lambda _: None)


def test_committed_cell_passes(tmp_path):
    count = pinaccess.run([ROOT / "lef" / "kimira__mfa_1.lef"], tmp_path, threads=THREADS, offsets=1,
                          log=lambda _: None)
    assert count == len(ORIENTATIONS)


def test_square_pins_fail(tmp_path, capsys):
    assert main([str(OLD_MFA_2), "--run-dir", str(tmp_path), "--threads", str(THREADS)]) == 1
    assert "/CIN of kimira__mfa_2" in capsys.readouterr().err


@pytest.mark.parametrize("status, printed", [(0, "[INFO DRT-0165] Start pin access."), (1, "Error: crashed")])
def test_openroad_stopping_early_fails(tmp_path, monkeypatch, status, printed):
    fake = tmp_path / "bin" / "openroad"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\necho '{printed}'\nexit {status}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", str(fake.parent))
    with pytest.raises(PinAccessError, match="before pin access finished"):
        pinaccess.run([ROOT / "lef" / "kimira__mfa_1.lef"], tmp_path / "run", offsets=1, log=lambda _: None)
