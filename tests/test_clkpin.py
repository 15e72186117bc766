"""Clock-pin bench figure tests"""

import shutil
from pathlib import Path

import pytest

from kimira.benches import clkcheck, clkpin
from kimira.spice import read_measures

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
OK = FIXTURES / "clkpin_ok.txt"


def ok_text():
    return OK.read_text()


def replace(text, name, value):
    lines = [f"{name} = {value}" if line.split("=")[0].strip() == name else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


# Figures against a hand calculation of the fixture
def test_figures_by_hand():
    results = clkpin.figures(ok_text(), 1.8)
    flop_rise = (2.880645e-18 + 2.713580e-15) / 1.8 * 1e15
    flop_fall = (2.884631e-18 + 2.713580e-15) / 1.8 * 1e15
    kit_rise = (3.667103e-15 - 2.477477e-21) / 1.8 * 1e15
    kit_fall = (3.667103e-15 - 6.013330e-21) / 1.8 * 1e15
    assert results["cap_rise_ff"] == pytest.approx(flop_rise, rel=1e-9)
    assert results["cap_fall_ff"] == pytest.approx(flop_fall, rel=1e-9)
    assert results["cap_ff"] == pytest.approx((flop_rise + flop_fall) / 2, rel=1e-9)
    assert results["cap_dfxtp_ff"] == pytest.approx((kit_rise + kit_fall) / 2, rel=1e-9)
    assert results["ratio_dfxtp"] == pytest.approx(results["cap_ff"] / results["cap_dfxtp_ff"], rel=1e-12)
    assert results["cap_calibration_ff"] == pytest.approx(2.0, rel=1e-9)


def test_main_prints_every_figure(tmp_path, capsys):
    shutil.copyfile(OK, tmp_path / "run.log")
    assert clkpin.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 0
    printed = read_measures(capsys.readouterr().out, ["cap_ff", "ratio_dfxtp"], "post output")
    assert printed["cap_ff"] == pytest.approx(1.50915, abs=1e-5)
    assert printed["ratio_dfxtp"] == pytest.approx(0.74077, abs=1e-5)


# Missing and garbled input
def test_missing_measure_fails():
    with pytest.raises(ValueError, match="missing measurement qc_k"):
        clkpin.figures((CASES / "clkpin_missing.txt").read_text(), 1.8)


def test_garbled_measure_fails():
    with pytest.raises(ValueError, match=r"measurement qb_r is garbled \('-2.71.3580e-15'\)"):
        clkpin.figures((CASES / "clkpin_garbled.txt").read_text(), 1.8)


def test_missing_log_fails(tmp_path, capsys):
    assert clkpin.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 1
    assert "run.log does not exist" in capsys.readouterr().err


def test_missing_supply_fails(tmp_path, capsys):
    shutil.copyfile(OK, tmp_path / "run.log")
    assert clkpin.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


# Limits of the bench's own checks, just inside and just past
@pytest.mark.parametrize("value, fails", [(1.7821, False), (1.7819, True)])
def test_clock_swing_limit(value, fails):
    # The calibration capacitor follows the swing, as it would in a run
    text = replace(replace(ok_text(), "vb", value), "qb_c", -2e-15 * value)
    if fails:
        with pytest.raises(ValueError, match="CLK reads 1.7819 V at vb"):
            clkpin.figures(text, 1.8)
    else:
        clkpin.figures(text, 1.8)


@pytest.mark.parametrize("charge, fails", [(-3.6359e-15, False), (-3.6361e-15, True)])
def test_calibration_limit_on_the_rise(charge, fails):
    # The falling edge then reads the same charge back, so both edges move together
    text = replace(ok_text(), "qb_c", charge)
    if fails:
        with pytest.raises(ValueError, match="read the 2 fF capacitor as 2.0201 fF on its rise"):
            clkpin.figures(text, 1.8)
    else:
        clkpin.figures(text, 1.8)


def test_calibration_off_on_the_fall_only_fails():
    text = replace(ok_text(), "qc_c", 0.05e-15)
    with pytest.raises(ValueError, match="on its fall"):
        clkpin.figures(text, 1.8)


def test_edge_without_charge_fails():
    text = replace(ok_text(), "qb_r", 2.880645e-18)
    with pytest.raises(ValueError, match="kimira__rdfxtp_1: the rising CLK edge drew no charge"):
        clkpin.figures(text, 1.8)


# Hand sum of the CLK pin
NETLIST = """* stand-in
.subckt flop CLK D VGND VNB VPB VPWR Q
X0 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X2 q ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 CLK VNB 1e-16
Cw1 CLK ckb 5e-17
Cw2 D VNB 3e-16
.ends
"""


def test_hand_sum_by_hand():
    gates, wiring = clkcheck.hand_sum(NETLIST, "CLK", "stand-in")
    cox_n = 3.9 * 8.854e-12 / 4.148e-9
    cox_p = 3.9 * 8.854e-12 / 4.23e-9
    expected = (cox_n * 0.42e-6 * 0.15e-6 + 3 * 2.449068e-10 * 0.42e-6
                + cox_p * 0.42e-6 * 0.15e-6 + 3 * 5.93202e-11 * 0.42e-6) * 1e15
    assert gates == pytest.approx(expected, rel=1e-9)
    assert wiring == pytest.approx(0.1 + 2 * 0.05, rel=1e-9)


def test_hand_sum_without_a_gate_fails():
    with pytest.raises(ValueError, match="no device has its gate on SAVE"):
        clkcheck.hand_sum(NETLIST, "SAVE", "stand-in")


def test_hand_sum_of_an_unknown_model_fails():
    text = NETLIST.replace("pfet_01v8_hvt ad", "pfet_01v8_lvt ad")
    with pytest.raises(ValueError, match="no hand figures for sky130_fd_pr__pfet_01v8_lvt"):
        clkcheck.hand_sum(text, "CLK", "stand-in")


def test_hand_sum_of_a_garbled_value_fails():
    with pytest.raises(ValueError, match="stand-in line 6: '1e-1x6' is not a number"):
        clkcheck.hand_sum(NETLIST.replace("1e-16", "1e-1x6"), "CLK", "stand-in")


def test_missing_netlist_fails(tmp_path, capsys):
    assert clkcheck.main(["--netlist", str(tmp_path / "none.spice")]) == 1
    assert "none.spice does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("measured, fails", [(1.249, False), (1.251, True), (0.751, False), (0.749, True)])
def test_agreement_limit(measured, fails):
    if fails:
        with pytest.raises(ValueError, match="beyond 25%"):
            clkcheck.compare(measured, 0.8, 0.2)
    else:
        assert clkcheck.compare(measured, 0.8, 0.2) == pytest.approx(measured)


def flop_liberty(tmp_path, rise="0.0015", fall="0.0016"):
    path = tmp_path / "flop.lib"
    path.write_text('library ("test") {\n    cell ("kimira__rdfxtp_1") {\n        pin ("CLK") {\n'
                    f'            direction : input;\n            rise_capacitance : {rise};\n'
                    f'            fall_capacitance : {fall};\n        }}\n    }}\n}}\n')
    return path


def test_liberty_clock_reads_both_edges_in_femtofarads(tmp_path):
    assert clkcheck.liberty_clock(flop_liberty(tmp_path)) == pytest.approx((1.5, 1.6))


@pytest.mark.parametrize("mean, passes", [(1.5 * 1.049, True), (1.5 * 1.051, False), (1.5 * 0.951, True),
                                          (1.5 * 0.949, False)])
def test_liberty_clock_just_inside_and_just_past_five_percent(mean, passes):
    if passes:
        assert clkcheck.compare_liberty(1.5, mean, mean) == pytest.approx(mean / 1.5)
    else:
        with pytest.raises(ValueError, match="beyond 5%"):
            clkcheck.compare_liberty(1.5, mean, mean)


def test_liberty_clock_that_is_half_the_bench_fails():
    with pytest.raises(ValueError, match="0.500 times"):
        clkcheck.compare_liberty(3.0, 1.5, 1.5)


def test_liberty_without_the_flop_or_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        clkcheck.liberty_clock(tmp_path / "missing.lib")
    path = tmp_path / "other.lib"
    path.write_text('library ("test") {\n    cell ("other") {\n    }\n}\n')
    with pytest.raises(ValueError, match="no rise and fall capacitance"):
        clkcheck.liberty_clock(path)
    with pytest.raises(ValueError, match="no rise and fall capacitance"):
        clkcheck.liberty_clock(flop_liberty(tmp_path, rise="garbled"))
