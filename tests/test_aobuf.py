"""Always-on buffer bench figure tests"""

import shutil
from pathlib import Path

import pytest

from kimira.benches import aobuf
from kimira.spice import ROOT, read_measures

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
OK = FIXTURES / "aobuf_tt.txt"
OK_SS = FIXTURES / "aobuf_ss.txt"
FAULTS = {"tt": (FIXTURES / "aobuf_on_vpwr_tt.txt", 1.8), "ss": (FIXTURES / "aobuf_on_vpwr_ss.txt", 1.6)}
SMALL = CASES / "aobuf_small.lib"
VDD = 1.8
SLEW_NS = 0.122474
LOAD_PF = 0.00809106

# The small Liberty's tables are planes, so bilinear interpolation gives them exactly
SMALL_RISE_PS = (0.1 + 0.2 * SLEW_NS + 5 * LOAD_PF) * 1e3
SMALL_FALL_PS = (0.09 + 0.25 * SLEW_NS + 6 * LOAD_PF) * 1e3


def replace(text, name, value):
    lines = [f"{name} = {value}" if line.split("=")[0].strip() == name else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def results(text, vdd=VDD, library=SMALL):
    return aobuf.figures(text, vdd, "run.log", library)


def alive(text, vdd=VDD):
    return results(text, vdd)["alive"]


# Figures of the tt and ss runs, read by hand from the fixtures
def test_tt_figures_by_hand():
    found = results(OK.read_text())
    assert found["alive"] == 1
    assert found["x_high_v"] == pytest.approx(1.8, rel=1e-9)
    assert found["x_low_v"] == pytest.approx(6.043725e-09, rel=1e-9)
    assert found["delay_rise_ps"] == pytest.approx(163.3107, rel=1e-9)
    assert found["delay_fall_ps"] == pytest.approx(159.1401, rel=1e-9)
    assert found["liberty_rise_ps"] == pytest.approx(SMALL_RISE_PS, rel=1e-9)
    assert found["liberty_fall_ps"] == pytest.approx(SMALL_FALL_PS, rel=1e-9)
    assert found["ratio_rise"] == pytest.approx(163.3107 / SMALL_RISE_PS, rel=1e-9)
    assert found["ratio_fall"] == pytest.approx(159.1401 / SMALL_FALL_PS, rel=1e-9)
    assert found["liberty_agrees"] == 1


def test_ss_figures_by_hand():
    found = results(OK_SS.read_text(), 1.6)
    assert found["alive"] == 1
    assert found["x_high_v"] == pytest.approx(1.6, rel=1e-9)
    assert found["delay_rise_ps"] == pytest.approx(233.9602, rel=1e-9)
    assert found["delay_fall_ps"] == pytest.approx(217.5534, rel=1e-9)


def test_main_prints_every_figure(tmp_path, capsys):
    shutil.copyfile(OK, tmp_path / "run.log")
    assert aobuf.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}, library=SMALL) == 0
    names = ["alive", "x_high_v", "x_low_v", "delay_rise_ps", "delay_fall_ps", "liberty_rise_ps",
             "liberty_fall_ps", "ratio_rise", "ratio_fall", "liberty_agrees"]
    printed = read_measures(capsys.readouterr().out, names, "post output")
    assert printed["alive"] == 1
    assert printed["delay_rise_ps"] == pytest.approx(163.3107, abs=1e-3)


# The planted fault's runs: X stays at 0 V, so it never rises and is not timed
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_buffer_on_vpwr_reads_not_alive(corner, tmp_path, capsys):
    path, vdd = FAULTS[corner]
    found = aobuf.figures(path.read_text(), vdd, "run.log", None)
    assert found["alive"] == 0
    assert abs(found["x_high_v"]) < 0.02
    assert "delay_rise_ps" not in found and "delay_fall_ps" not in found
    assert "not compared with the Liberty" in capsys.readouterr().out

    # Through main, with the corner's committed Liberty named but never read
    shutil.copyfile(path, tmp_path / "run.log")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": f"{vdd:g}", "SIGNOFF_CORNER": corner}
    assert aobuf.main(environ) == 0
    assert read_measures(capsys.readouterr().out, ["alive"], "post output")["alive"] == 0


# Rail margin of 10% of the supply, at both rails and on both sides of each
@pytest.mark.parametrize("name, value", [
    ("x_high", 0.9 * VDD + 1e-4),
    ("x_high", 1.1 * VDD - 1e-4),
    ("x_low", 0.1 * VDD - 1e-4),
    ("x_low", -0.1 * VDD + 1e-4),
    ("x_start", 0.1 * VDD - 1e-4),
])
def test_x_just_inside_its_rail_margin_is_alive(name, value):
    assert alive(replace(OK.read_text(), name, f"{value:.6f}")) == 1


@pytest.mark.parametrize("name, value", [
    ("x_high", 0.9 * VDD - 1e-4),
    ("x_high", 1.1 * VDD + 1e-4),
    ("x_low", 0.1 * VDD + 1e-4),
    ("x_low", -0.1 * VDD - 1e-4),
    ("x_start", 0.1 * VDD + 1e-4),
])
def test_x_just_past_its_rail_margin_is_not_alive(name, value):
    assert alive(replace(OK.read_text(), name, f"{value:.6f}")) == 0


def test_ss_rail_margin_follows_the_corner_supply():
    text = OK_SS.read_text()
    assert alive(replace(text, "x_high", f"{0.9 * 1.6 + 1e-4:.6f}"), 1.6) == 1
    assert alive(replace(text, "x_high", f"{0.9 * 1.6 - 1e-4:.6f}"), 1.6) == 0


# Each edge lost on its own, with the deck's delay lines still in the log
def test_x_never_rises_reads_not_alive(capsys):
    found = results(replace(OK.read_text(), "x_high", "0.0012"))
    assert found["alive"] == 0
    assert "delay_rise_ps" not in found and "delay_fall_ps" not in found
    assert "X did not rise through half supply" in capsys.readouterr().out


def test_x_never_falls_reads_not_alive(capsys):
    found = results(replace(OK.read_text(), "x_low", "1.7988"))
    assert found["alive"] == 0
    assert found["delay_rise_ps"] == pytest.approx(163.3107, rel=1e-9)
    assert "delay_fall_ps" not in found and "liberty_agrees" not in found
    assert "X did not fall through half supply" in capsys.readouterr().out


def test_x_high_before_the_rising_edge_reads_not_alive():
    found = results(replace(OK.read_text(), "x_start", "1.7990"))
    assert found["alive"] == 0
    assert "delay_rise_ps" not in found


# Missing, garbled and impossible input
def test_missing_measure_fails():
    with pytest.raises(ValueError, match="missing measurement x_low"):
        results((CASES / "aobuf_missing.txt").read_text())


def test_garbled_measure_fails():
    with pytest.raises(ValueError, match="measurement x_high is garbled"):
        results((CASES / "aobuf_garbled.txt").read_text())


@pytest.mark.parametrize("case", ["aobuf_missing.txt", "aobuf_garbled.txt"])
def test_main_prints_no_figure_for_bad_input(case, tmp_path, capsys):
    shutil.copyfile(CASES / case, tmp_path / "run.log")
    assert aobuf.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}, library=SMALL) == 1
    captured = capsys.readouterr()
    assert "alive =" not in captured.out
    assert "aobuf failed" in captured.err


def test_missing_delay_of_a_crossed_edge_fails():
    text = "\n".join(line for line in OK.read_text().splitlines() if not line.startswith("delay_fall"))
    with pytest.raises(ValueError, match="missing measurement delay_fall"):
        results(text)


def test_negative_delay_fails():
    with pytest.raises(ValueError, match="delay_rise .* is not positive"):
        results(replace(OK.read_text(), "delay_rise", "-1.0e-11"))


@pytest.mark.parametrize("name, value, message", [
    ("kapwr", "1.6", "KAPWR is 1.6000 V"),
    ("vpwr", "1.8", "VPWR is 1.8000 V"),
    ("load_ff", "0", "load_ff"),
])
def test_wrong_bench_conditions_fail(name, value, message):
    with pytest.raises(ValueError, match=message):
        results(replace(OK.read_text(), name, value))


def test_missing_log_fails(tmp_path, capsys):
    assert aobuf.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}) == 1
    assert "does not exist" in capsys.readouterr().err


# Corner and its committed Liberty
@pytest.mark.parametrize("corner, vdd, name", [("tt", 1.8, "kimira__tt_025C_1v80.lib"),
                                               ("ss", 1.6, "kimira__ss_100C_1v60.lib")])
def test_corner_names_its_committed_liberty(corner, vdd, name):
    assert aobuf.library_path({"SIGNOFF_CORNER": corner}, vdd) == ROOT / "lib" / name


@pytest.mark.parametrize("environ, vdd, message", [
    ({}, 1.8, "SIGNOFF_CORNER is not set"),
    ({"SIGNOFF_CORNER": "ff"}, 1.8, "not a corner"),
    ({"SIGNOFF_CORNER": "ss"}, 1.8, "not the supply of corner ss"),
])
def test_bad_corner_fails(environ, vdd, message):
    with pytest.raises(ValueError, match=message):
        aobuf.library_path(environ, vdd)


# Liberty tolerance of 10% on each side, which is reported and does not fail the post
@pytest.mark.parametrize("name, listed, ratio, agrees", [
    ("delay_rise", SMALL_RISE_PS, 1.0999, 1),
    ("delay_rise", SMALL_RISE_PS, 1.1001, 0),
    ("delay_fall", SMALL_FALL_PS, 0.9001, 1),
    ("delay_fall", SMALL_FALL_PS, 0.8999, 0),
])
def test_liberty_tolerance(name, listed, ratio, agrees):
    found = results(replace(OK.read_text(), name, f"{listed * ratio * 1e-12:.9e}"))
    edge = name.split("_")[1]
    assert found[f"ratio_{edge}"] == pytest.approx(ratio, rel=1e-7)
    assert found["liberty_agrees"] == agrees
    assert found["alive"] == 1


def test_liberty_disagreement_still_prints_alive(tmp_path, capsys):
    text = replace(OK.read_text(), "delay_rise", f"{SMALL_RISE_PS * 1.5e-12:.9e}")
    (tmp_path / "run.log").write_text(text)
    assert aobuf.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}, library=SMALL) == 0
    printed = read_measures(capsys.readouterr().out, ["alive", "liberty_agrees"], "post output")
    assert printed == {"alive": 1, "liberty_agrees": 0}


def test_liberty_without_the_cell_fails(tmp_path, capsys):
    with pytest.raises(ValueError, match="has no cell kimira__aobuf_1"):
        results(OK.read_text(), library=CASES / "aobuf_no_cell.lib")
    shutil.copyfile(OK, tmp_path / "run.log")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    assert aobuf.main(environ, library=CASES / "aobuf_no_cell.lib") == 1
    assert "alive =" not in capsys.readouterr().out


@pytest.mark.parametrize("line", ["slew_lower_threshold_pct_rise : 10;", "output_threshold_pct_fall : 40;"])
def test_liberty_measured_at_other_thresholds_fails(line, tmp_path):
    library = tmp_path / "thresholds.lib"
    library.write_text(SMALL.read_text().replace('    time_unit : "1ns";', f'    time_unit : "1ns";\n    {line}'))
    with pytest.raises(ValueError, match=line.split()[0]):
        results(OK.read_text(), library=library)


def test_liberty_in_ps_and_ff_gives_the_same_delays(tmp_path):
    library = tmp_path / "units.lib"
    text = SMALL.read_text()
    for old, new in [('"1ns"', '"1ps"'), ('(1, "pf")', '(1, "ff")'), ('"0.1, 0.2"', '"100, 200"'),
                     ('"0.005, 0.01"', '"5, 10"'), ('"0.145, 0.17"', '"145, 170"'), ('"0.165, 0.19"', '"165, 190"'),
                     ('"0.145, 0.175"', '"145, 175"'), ('"0.17, 0.2"', '"170, 200"')]:
        assert old in text
        text = text.replace(old, new)
    library.write_text(text)
    found = results(OK.read_text(), library=library)
    assert found["liberty_rise_ps"] == pytest.approx(SMALL_RISE_PS, rel=1e-9)
    assert found["liberty_fall_ps"] == pytest.approx(SMALL_FALL_PS, rel=1e-9)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="does not exist"):
        results(OK.read_text(), library=tmp_path / "absent.lib")


def test_point_outside_the_liberty_index_fails():
    with pytest.raises(ValueError, match="lies outside index_1"):
        results(OK.read_text(), library=CASES / "aobuf_narrow.lib")


def test_no_liberty_for_a_timed_buffer_fails():
    with pytest.raises(ValueError, match="no Liberty"):
        results(OK.read_text(), library=None)
