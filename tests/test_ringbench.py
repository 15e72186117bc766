"""Ring structure bench figure tests"""

import shutil
from pathlib import Path

import pytest

from kimira.benches import ring, ringdeck, ringload
from kimira.spice import read_measures, read_outcomes

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
ROOT = Path(__file__).resolve().parents[1]
OK = FIXTURES / "ringbench_mfa_tt.txt"
VDD = 1.8
FIGURES = ("freq_mhz", "power_per_stage_uw", "energy_per_stage_fj", "wake_hdr1_ns", "droop_hdr1_pct",
           "wake_hdr2_ns", "droop_hdr2_pct", "osc_start_ns")
# Binding rows of the specification, as locked
LIMITS = {"wake_hdr1_ns": 5.0, "wake_hdr2_ns": 5.0, "droop_hdr1_pct": 5.0, "droop_hdr2_pct": 2.5}


def ok_text():
    return OK.read_text()


def ok_values():
    return read_outcomes(ok_text(), ring.names(), "ringbench_mfa_tt.txt")


def one_run(values, run, vdd=VDD):
    return ring.run_figures(run, values, vdd, "test")


def printed(capsys):
    return read_measures(capsys.readouterr().out, list(FIGURES), "post output")


# Figures against a hand calculation of the fixture
def test_figures_by_hand():
    results = ring.figures(ok_text(), VDD, "mfa")
    period = 2.459122e-08 - 1.413925e-08
    assert results["freq_mhz"] == pytest.approx(1e-6 / period, rel=1e-9)
    assert results["power_per_stage_uw"] == pytest.approx(1.361300e-04 * 1.8 / 15 * 1e6, rel=1e-9)
    assert results["energy_per_stage_fj"] == pytest.approx(1.361300e-04 * 1.8 * period / 15 * 1e15, rel=1e-9)
    assert results["wake_hdr1_ns"] == pytest.approx(5.897071 - 2.55, rel=1e-9)
    assert results["wake_hdr2_ns"] == pytest.approx(3.580826 - 2.55, rel=1e-9)
    assert results["droop_hdr1_pct"] == pytest.approx((1.8 - 1.725427) / 1.8 * 100, rel=1e-9)
    assert results["droop_hdr2_pct"] == pytest.approx((1.8 - 1.761246) / 1.8 * 100, rel=1e-9)
    # SLEEP falling to the end of OUT's first full cycle after EN, behind kimira__hdr_1
    assert results["osc_start_ns"] == pytest.approx(26.28952 - 2.55, rel=1e-9)


def test_twin_fixture_reads():
    results = ring.figures((FIXTURES / "ringbench_fa_tt.txt").read_text(), VDD, "fa")
    print(f"twin at tt: {results['freq_mhz']:.2f} MHz, {results['energy_per_stage_fj']:.2f} fJ per stage")
    assert results["freq_mhz"] < ring.figures(ok_text(), VDD, "mfa")["freq_mhz"]


@pytest.mark.parametrize("name", sorted(ring.RINGS))
def test_main_prints_every_figure(tmp_path, capsys, name):
    shutil.copyfile(FIXTURES / f"ringbench_{name}_tt.txt", tmp_path / "run.log")
    assert ring.main([name], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 0
    values = printed(capsys)
    assert set(values) == set(FIGURES)


# Missing, garbled and failed measures
def test_missing_measure_fails():
    with pytest.raises(ValueError, match="missing measurement current_both"):
        ring.figures((CASES / "ring_bench_missing.txt").read_text(), VDD, "mfa")


def test_garbled_measure_fails():
    with pytest.raises(ValueError, match=r"measurement vvdd_1 is garbled \('1.72.5427e\+00'\)"):
        ring.figures((CASES / "ring_bench_garbled.txt").read_text(), VDD, "mfa")


@pytest.mark.parametrize("case", ["ring_bench_missing.txt", "ring_bench_garbled.txt"])
def test_bad_log_exits_non_zero(tmp_path, capsys, case):
    shutil.copyfile(CASES / case, tmp_path / "run.log")
    assert ring.main(["mfa"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 1
    captured = capsys.readouterr()
    assert "ring mfa failed" in captured.err
    assert "freq_mhz" not in captured.out


def test_missing_run_log_fails(tmp_path, capsys):
    assert ring.main(["fa"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 1
    assert "run.log does not exist" in capsys.readouterr().err


# A ring that never oscillates fails and is never read as 0 MHz
def test_stalled_ring_fails():
    # A run of the structure with PB held high, so every COUT stays high after EN rises
    with pytest.raises(ValueError, match=r"the ring never oscillated: OUT never fell after EN rose "
                                         r"\(tstart_both failed\)"):
        ring.figures((CASES / "ring_bench_stalled.txt").read_text(), VDD, "mfa")


def test_stalled_ring_prints_no_frequency(tmp_path, capsys):
    shutil.copyfile(CASES / "ring_bench_stalled.txt", tmp_path / "run.log")
    assert ring.main(["mfa"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 1
    assert "freq_mhz" not in capsys.readouterr().out


@pytest.mark.parametrize("run", sorted(ring.RUNS))
@pytest.mark.parametrize("name", ["tstart", "tstop"])
def test_failed_window_fails(run, name):
    values = ok_values()
    values[f"{name}_{run}"] = None
    with pytest.raises(ValueError, match=rf"\({name}_{run} failed\)"):
        one_run(values, run)


@pytest.mark.parametrize("run", sorted(ring.RUNS))
def test_en_never_rising_fails(run):
    values = ok_values()
    values[f"enabled_{run}"] = None
    with pytest.raises(ValueError, match=rf"EN never rose: the chain never came to rest at all ones "
                                         rf"\(enabled_{run} failed\)"):
        one_run(values, run)


@pytest.mark.parametrize("offset, fails", [(-1e-12, False), (1e-12, True)])
def test_window_must_start_after_en(offset, fails):
    # OUT's first fall just after and just before EN's rise
    values = ok_values()
    values["enabled_both"] = values["tstart_both"] + offset
    if fails:
        with pytest.raises(ValueError, match="EN rises at .* not between SLEEP falling"):
            one_run(values, "both")
    else:
        one_run(values, "both")


def test_en_before_sleep_falls_fails():
    values = ok_values()
    values["enabled_2"] = values["asleep_2"] - 1e-12
    with pytest.raises(ValueError, match="EN rises at .* not between SLEEP falling"):
        one_run(values, "2")


def test_window_backwards_fails():
    values = ok_values()
    values["tstart_both"], values["tstop_both"] = values["tstop_both"], values["tstart_both"]
    with pytest.raises(ValueError, match="tstop_both .* is not after tstart_both"):
        one_run(values, "both")


# VVDD must reach 90% before the window, from below 0.1 V
@pytest.mark.parametrize("run", sorted(ring.RUNS))
def test_vvdd_never_at_ninety_percent_fails(run):
    values = ok_values()
    values[f"awake_{run}"] = None
    with pytest.raises(ValueError, match=rf"VVDD never reached 90% of VDD before the window \(awake_{run} failed\)"):
        one_run(values, run)


def test_wake_after_the_window_fails():
    values = ok_values()
    values["awake_1"] = values["tstart_1"] + 1e-9
    with pytest.raises(ValueError, match="not between SLEEP falling"):
        one_run(values, "1")


@pytest.mark.parametrize("floor, fails", [(0.099, False), (0.101, True)])
def test_island_down_before_the_edge(floor, fails):
    values = ok_values()
    values["vvdd_asleep_2"] = floor
    if fails:
        with pytest.raises(ValueError, match=r"VVDD is 0.101 V as SLEEP falls, not below 0.1 V"):
            one_run(values, "2")
    else:
        one_run(values, "2")


def test_supply_of_another_corner_fails():
    with pytest.raises(ValueError, match="KAPWR is 1.8000 V, not the corner's 1.6 V"):
        ring.figures(ok_text(), 1.6, "mfa")


# Binding figures just inside and just past their limits, printed exactly
def shifted(figure, value):
    """Fixture values moved so that one binding figure takes a value."""
    values = ok_values()
    run = figure.split("_")[1][-1]
    if figure.startswith("wake"):
        values[f"awake_{run}"] = values[f"asleep_{run}"] + value * 1e-9
        values[f"tstart_{run}"] = max(values[f"tstart_{run}"], values[f"awake_{run}"] + 1e-9)
        values[f"tstop_{run}"] = values[f"tstart_{run}"] + 8e-9
    else:
        mean = VDD * (1 - value / 100)
        values[f"vvdd_{run}"] = mean
    return values


@pytest.mark.parametrize("figure", sorted(LIMITS))
@pytest.mark.parametrize("offset", [-0.001, 0.001])
def test_binding_figure_either_side_of_its_limit(tmp_path, capsys, figure, offset):
    value = LIMITS[figure] + offset
    print(f"{figure}: {value:.3f} against the limit {LIMITS[figure]:g}")
    values = shifted(figure, value)
    lines = [f"{name} = {number:.10e}" for name, number in values.items()]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert ring.main(["mfa"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 0
    found = printed(capsys)[figure]
    assert found == pytest.approx(value, abs=1e-9)
    assert (found <= LIMITS[figure]) == (offset < 0)


@pytest.mark.parametrize("figure", sorted(LIMITS))
def test_failed_measure_of_a_binding_figure_fails(tmp_path, capsys, figure):
    run = figure.split("_")[1][-1]
    name = f"awake_{run}" if figure.startswith("wake") else f"vvdd_{run}"
    text = "\n".join(f" meas tran {line.split()[0]} avg v(vvdd) from=1n to=2n failed!"
                     if line.startswith(f"{name} ") else line for line in ok_text().splitlines())
    (tmp_path / "run.log").write_text(text + "\n")
    assert ring.main(["mfa"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}) == 1
    captured = capsys.readouterr()
    assert f"({name} failed)" in captured.err
    assert figure not in captured.out


# Swing of the ring and of OUT within 10% of their rails
@pytest.mark.parametrize("vdd", [1.8, 1.6])
@pytest.mark.parametrize("net", ["ring", "out"])
@pytest.mark.parametrize("offset, fails", [(0.001, False), (-0.001, True)])
def test_high_swing_limit(vdd, net, offset, fails):
    values = ok_values()
    values["kapwr_1"] = vdd
    values[f"{net}_high_1"] = 0.9 * vdd + offset
    values["vvdd_1"] = 0.95 * vdd
    if fails:
        with pytest.raises(ValueError, match=rf"{net}_high_1 .* is not within 10% of"):
            one_run(values, "1", vdd)
    else:
        one_run(values, "1", vdd)


@pytest.mark.parametrize("net", ["ring", "out"])
@pytest.mark.parametrize("offset, fails", [(-0.001, False), (0.001, True)])
def test_low_swing_limit(net, offset, fails):
    values = ok_values()
    values[f"{net}_low_both"] = 0.1 * VDD + offset
    if fails:
        with pytest.raises(ValueError, match=rf"{net}_low_both .* is not within 10% of 0 V"):
            one_run(values, "both")
    else:
        one_run(values, "both")


# Current of the wrong sign, and a mean VVDD above KAPWR
@pytest.mark.parametrize("run", sorted(ring.RUNS))
@pytest.mark.parametrize("current", [-1.7e-4, 0.0])
def test_wrong_sign_current_fails(run, current):
    values = ok_values()
    values[f"current_{run}"] = current
    with pytest.raises(ValueError, match="does not flow from KAPWR into the switches"):
        one_run(values, run)


def test_vvdd_above_kapwr_fails():
    values = ok_values()
    values["vvdd_2"] = VDD + 0.001
    with pytest.raises(ValueError, match="is not between 0 V and KAPWR"):
        one_run(values, "2")


def test_unknown_ring_is_refused():
    with pytest.raises(SystemExit):
        ring.main(["fa_2"], {"SIGNOFF_DIR": "/nonexistent", "SIGNOFF_VDD": "1.8"})


# Twin deck
def test_committed_twin_deck_matches():
    mirror = (ROOT / ringdeck.SOURCE).read_text()
    assert (ROOT / ringdeck.TARGET).read_text() == ringdeck.twin(mirror)


def test_twin_deck_names_the_twin_only():
    mirror = (ROOT / ringdeck.SOURCE).read_text()
    text = ringdeck.twin(mirror)
    assert ringdeck.MIRROR not in text
    assert text.splitlines()[0] == "Ring oscillator kimira__ring_fa behind its header switches"


def test_twin_deck_refuses_a_changed_source():
    mirror = (ROOT / ringdeck.SOURCE).read_text()
    with pytest.raises(ValueError, match="names kimira__ring_mfa 3 times, not 2"):
        ringdeck.twin(mirror + "* kimira__ring_mfa\n")
    with pytest.raises(ValueError, match="already names kimira__ring_fa"):
        ringdeck.twin(mirror + "* kimira__ring_fa\n")


def test_deck_loads_are_stated():
    mirror = (ROOT / ringdeck.SOURCE).read_text()
    assert "Cload_out out 0 0.25p" in mirror
    assert "Cload_out16 out16 0 2p" in mirror


# Output loads, with and without
def test_strip_loads_removes_both_loads():
    mirror = (ROOT / ringdeck.SOURCE).read_text()
    stripped = ringload.strip_loads(mirror)
    assert "Cload_" not in stripped
    assert len(mirror.splitlines()) - len(stripped.splitlines()) == 2


def test_strip_loads_refuses_a_deck_without_them():
    with pytest.raises(ValueError, match="the deck has 0 output load lines, not 2"):
        ringload.strip_loads("title\nR1 a 0 1\n")


@pytest.mark.parametrize("unloaded, passes", [(20.5181, True), (20.5103 * 1.0049, True), (20.5103 * 1.0051, False),
                                              (20.5103 * 0.9949, False), (20.5103 * 0.9951, True)])
def test_power_without_loads(unloaded, passes):
    loaded = {"power_per_stage_uw": 20.5103}
    if passes:
        ringload.compare(loaded, {"power_per_stage_uw": unloaded})
    else:
        with pytest.raises(ValueError, match="power per stage moves by"):
            ringload.compare(loaded, {"power_per_stage_uw": unloaded})
