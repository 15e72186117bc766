"""Ring structure cross-check tests"""

from pathlib import Path

import pytest

from kimira.benches import ring, ringcheck
from kimira.benches.switchcheck import JUNCTIONS

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
NETLISTS = CASES / "ringcheck"
LIBERTY = NETLISTS / "cells.lib"
POST = NETLISTS / "adder_ring_post.txt"
LOGS = {name: FIXTURES / f"ringbench_{name}_tt.txt" for name in ring.RINGS}

COX_N = 3.9 * 8.854e-12 / 4.148e-9
COX_P = 3.9 * 8.854e-12 / 4.23e-9
OVERLAP_N = 2.449068e-10
OVERLAP_P = 5.93202e-11
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"


def junction(model, area, perimeter):
    per_area, per_perimeter = JUNCTIONS[model]
    return area * 1e-12 * per_area + perimeter * 1e-6 * per_perimeter


def arguments(mfa=LOGS["mfa"], fa=LOGS["fa"], post=POST):
    return ["--mfa", str(mfa), "--fa", str(fa), "--adder-ring", str(post), "--extracted", str(NETLISTS),
            "--lib", str(LIBERTY), "--kit-lib", str(LIBERTY)]


# Hand figures of the stand-in Liberty and netlists
def test_frequency_by_hand():
    # Flat tables, so each edge's delay is its table's one value at any slew and load
    mfa = ringcheck.hand_frequency("mfa", LIBERTY, LIBERTY)
    fa = ringcheck.hand_frequency("fa", LIBERTY, LIBERTY)
    assert mfa == pytest.approx(1e3 / (2 * (15 * 0.31 + 0.10)), rel=1e-9)
    assert fa == pytest.approx(1e3 / (2 * (15 * 0.36 + 0.10)), rel=1e-9)


def test_pin_load_is_the_mean_of_both_edges():
    assert ringcheck.pin_load(LIBERTY, "kimira__mfa_1", "CIN") == pytest.approx(0.010, rel=1e-9)
    with pytest.raises(ValueError, match="no rise and fall capacitance of sky130_fd_sc_hd__fa_1 SUM"):
        ringcheck.pin_load(LIBERTY, "sky130_fd_sc_hd__fa_1", "SUM")


def test_switched_capacitance_by_hand():
    # Every carry's wiring moves; the adder's nfet has its gate on c5 and its drain on an inner
    # net, so its channel, both overlaps and its drain count; the clamp's nfet has only its gate
    # on c15; the output row's devices and wiring, on VOUT, count nothing
    wiring = (14 * 51 + 50) * 1e-15
    adder = COX_N * 0.5 * 0.15e-12 + 2 * OVERLAP_N * 0.5e-6 + junction(NFET, 0.1, 1)
    clamp = COX_N * 0.42 * 0.15e-12 + 2 * OVERLAP_N * 0.42e-6
    expected = (wiring + adder + clamp) / 15
    assert ringcheck.switched_capacitance("mfa", NETLISTS) == pytest.approx(expected, rel=1e-9)


def test_island_nets():
    for net in ("c0", "c15__a_1_2t0", "sum7", "xadder12_con", "xadder3_sp1__a_17712_846t0", "xenable_a_113_47"):
        assert ringcheck.island_net(net), net
    for net in ("VVDD__label2xt1", "KAPWR", "PA", "q1", "clamped", "xclamp_a_27_413", "xtoggle1_a_27_47", "s1",
                "OUT", "cout", "c"):
        assert not ringcheck.island_net(net), net


def test_static_nets_charge_nothing_and_fail():
    text = (NETLISTS / "kimira__mfa_1.spice").read_text()
    with pytest.raises(ValueError, match="no device touches a moving net"):
        ringcheck.switched(text, lambda net: False, "stand-in")


def test_unknown_model_fails():
    text = (NETLISTS / "kimira__mfa_1.spice").read_text().replace("pfet_01v8_hvt", "pfet_01v8_lvt")
    with pytest.raises(ValueError, match="no hand figures for sky130_fd_pr__pfet_01v8_lvt"):
        ringcheck.switched(text, lambda net: True, "stand-in")


def test_unknown_model_on_static_nets_is_skipped():
    # The stand-in's output row holds a special_nfet_01v8, which has no hand figures
    text = (NETLISTS / "kimira__ring_mfa.spice").read_text()
    assert "special_nfet_01v8" in text
    ringcheck.switched(text, ringcheck.island_net, "stand-in")
    with pytest.raises(ValueError, match="no hand figures for sky130_fd_pr__special_nfet_01v8"):
        ringcheck.switched(text, lambda net: True, "stand-in")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="kimira__ring_mfa.spice does not exist"):
        ringcheck.switched_capacitance("mfa", tmp_path)


# The structure's own wiring on the carries
def test_wiring_loads_by_hand():
    # mfa: carries of 51 fF against the cell's 45 fF on CIN and none on COUT; c0 of 50 fF
    # against 45 fF and the NAND's 1 fF on Y. fa: 24 fF against 20 fF; c0 25 fF against 21 fF
    mfa = ringcheck.wiring_loads("mfa", NETLISTS)
    fa = ringcheck.wiring_loads("fa", NETLISTS)
    assert mfa == pytest.approx((6e-15, 4e-15), rel=1e-9)
    assert fa == pytest.approx((4e-15, 4e-15), rel=1e-9)


def copy_netlists(tmp_path, change=None):
    for path in NETLISTS.glob("*.spice"):
        text = path.read_text()
        if change and path.name == "kimira__ring_mfa.spice":
            text = change(text)
        (tmp_path / path.name).write_text(text)
    return tmp_path


def test_carry_missing_from_the_structure_fails(tmp_path):
    folder = copy_netlists(tmp_path, lambda text: text.replace("Cw7 c7 VGND 51e-15\n", ""))
    with pytest.raises(ValueError, match="kimira__ring_mfa: no capacitance on c7"):
        ringcheck.wiring_loads("mfa", folder)


@pytest.mark.parametrize("carry, fails", [("44.99e-15", True), ("45.01e-15", False)])
def test_structure_below_the_cells_own_fails(tmp_path, carry, fails):
    # Every carry just under or just over the cell's own 45 fF
    def change(text):
        text = text.replace("Cw0 c1__a_10_20n0 VGND 30e-15", "Cw0 c1__a_10_20n0 VGND 24e-15")
        for k in range(2, 15):
            text = text.replace(f"Cw{k} c{k} VGND 51e-15", f"Cw{k} c{k} VGND {carry}")
        return text.replace("Cw1 c1 VGND 21e-15", f"Cw1 c1 VGND {float(carry) - 24e-15!r}")
    folder = copy_netlists(tmp_path, change)
    if fails:
        with pytest.raises(ValueError, match="an adder's carry has -0.01 fF of wiring"):
            ringcheck.wiring_loads("mfa", folder)
    else:
        assert ringcheck.wiring_loads("mfa", folder)[0] == pytest.approx(0.01e-15, rel=1e-6)


def test_garbled_capacitor_fails(tmp_path):
    folder = copy_netlists(tmp_path, lambda text: text.replace("Cw5 c5 VGND 51e-15", "Cw5 c5 VGND 5x1e-15"))
    with pytest.raises(ValueError):
        ringcheck.wiring_loads("mfa", folder)


def test_wiring_slows_the_hand_ring():
    # fa_1's rise delay grows by 1 ns from 1 fF to 100 fF in this copy of the stand-in Liberty
    sloped = NETLISTS / "sloped.lib"
    bare = ringcheck.hand_frequency("fa", sloped, sloped)
    loaded = ringcheck.hand_frequency("fa", sloped, sloped, (4e-15, 4e-15))
    rise = 0.35 + (0.005 + 0.004 - 0.001) / 0.099
    assert loaded == pytest.approx(1e3 / (2 * (15 * (rise + 0.37) / 2 + 0.10)), rel=1e-9)
    assert loaded < bare


# Adder ring periods
def test_adder_ring_periods():
    assert ringcheck.adder_ring_periods(POST.read_text(), "post") == {"period_mfa_ns": 7.3, "period_fa_ns": 8.7}


def test_adder_ring_period_missing_fails():
    text = "\n".join(line for line in POST.read_text().splitlines() if not line.startswith("period_fa_ns"))
    with pytest.raises(ValueError, match="missing measurement period_fa_ns"):
        ringcheck.adder_ring_periods(text, "post")


def test_adder_ring_period_garbled_fails():
    text = POST.read_text().replace("period_mfa_ns = 7.3", "period_mfa_ns = 7..3")
    with pytest.raises(ValueError, match=r"measurement period_mfa_ns is garbled \('7..3'\)"):
        ringcheck.adder_ring_periods(text, "post")


# Bands, just inside and just past on both sides, bench faster and slower than hand
@pytest.mark.parametrize("band", [ringcheck.FREQUENCY_BAND, ringcheck.POWER_BAND, ringcheck.PERIOD_BAND])
@pytest.mark.parametrize("side, step, passes", [(0, 0.001, True), (0, -0.001, False), (1, -0.001, True),
                                                (1, 0.001, False)])
def test_band_edges(band, side, step, passes):
    ratio = band[side] + step
    if passes:
        assert ringcheck.compare("figure", ratio * 10, 10, band) == pytest.approx(ratio)
    else:
        with pytest.raises(ValueError, match="outside"):
            ringcheck.compare("figure", ratio * 10, 10, band)


@pytest.mark.parametrize("band", [ringcheck.FREQUENCY_BAND, ringcheck.POWER_BAND, ringcheck.PERIOD_BAND])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_bands_catch_a_factor_of_two(band, factor):
    with pytest.raises(ValueError, match="outside"):
        ringcheck.compare("figure", factor * 10, 10, band)


def test_hand_figure_of_zero_fails():
    with pytest.raises(ValueError, match="is not a positive number"):
        ringcheck.compare("figure", 1, 0.0, ringcheck.POWER_BAND)


# Mirror over twin, with the faster ring in either place
def test_mirror_over_twin_in_both_orders():
    faster = ring.figures(LOGS["mfa"].read_text(), 1.8, "mfa")
    slower = ring.figures(LOGS["fa"].read_text(), 1.8, "fa")
    forward = ringcheck.mirror_over_twin(faster, slower)
    backward = ringcheck.mirror_over_twin(slower, faster)
    print(f"mirror over twin: frequency {forward['freq_mirror_over_twin']:.3f}, "
          f"energy {forward['energy_mirror_over_twin']:.3f}")
    assert forward["freq_mirror_over_twin"] == pytest.approx(faster["freq_mhz"] / slower["freq_mhz"], rel=1e-12)
    assert forward["freq_mirror_over_twin"] > 1
    assert backward["freq_mirror_over_twin"] == pytest.approx(1 / forward["freq_mirror_over_twin"], rel=1e-12)
    assert backward["energy_mirror_over_twin"] == pytest.approx(1 / forward["energy_mirror_over_twin"], rel=1e-12)


# The whole check on the stand-ins
def test_main_passes_on_the_stand_ins(capsys):
    assert ringcheck.main(arguments()) == 0
    out = capsys.readouterr().out
    assert "ringcheck: freq_mirror_over_twin 1.090" in out
    assert "ringcheck: energy_mirror_over_twin 2.052" in out


def test_main_with_the_rings_swapped_fails(capsys):
    # The slower ring's log given as the mirror's draws half the mirror's hand power
    assert ringcheck.main(arguments(mfa=LOGS["fa"], fa=LOGS["mfa"])) == 1
    assert "kimira__ring_mfa power per stage in uW: the bench's 7.301 is 0.472 times" in capsys.readouterr().err


def test_period_far_from_the_adder_ring_fails(tmp_path, capsys):
    post = tmp_path / "post.log"
    post.write_text(POST.read_text().replace("period_fa_ns = 8.7", "period_fa_ns = 4.35"))
    assert ringcheck.main(arguments(post=post)) == 1
    assert "kimira__ring_fa period in ns against the adder ring's" in capsys.readouterr().err


def test_stalled_ring_fails(capsys):
    assert ringcheck.main(arguments(mfa=CASES / "ring_bench_stalled.txt")) == 1
    assert "the ring never oscillated" in capsys.readouterr().err


@pytest.mark.parametrize("which", ["mfa", "fa", "post"])
def test_missing_input_fails(tmp_path, capsys, which):
    missing = tmp_path / "run.log"
    kwargs = {which: missing}
    assert ringcheck.main(arguments(**kwargs)) == 1
    assert f"{missing} does not exist" in capsys.readouterr().err
