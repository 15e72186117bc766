"""Second simulation of the flip-flop's constraints, against faked ngspice output"""

import random
from pathlib import Path

import pytest

from kimira.char import flopcheck

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "flopcheck_small.lib"
VDD = 1.8
SETUP, SAVE = flopcheck.CONSTRAINTS
RELAXED_DELAY_NS = 0.39
PORTS = ["CLK", "D", "SAVE", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Q"]


def plan(constraint=SETUP, table_ns=0.177):
    return flopcheck.transients(constraint, flopcheck.steps(table_ns), 0.5, 0.5)


def result_line(name, value):
    return f"{name:<20}=  {value:.6e}"


def failed_line(name):
    return f" meas tran {name} when v(q)=0.9 rise=1 from=1.5n failed!"


def fake_output(transient_list, edges, order=None, drop=(), garble=()):
    """ngspice output in which each starting value of Q passes every step at and above its edge (ns).

    An edge of None passes every step.
    """
    blocks = []
    for transient in transient_list:
        tag, new = transient.tag, 1 - transient.start
        if transient.relaxed:
            delay = RELAXED_DELAY_NS
        elif edges[transient.start] is None or transient.offset >= edges[transient.start] - 1e-9:
            delay = RELAXED_DELAY_NS * 1.005
        else:
            delay = RELAXED_DELAY_NS * 1.02
        toward, away = ("qrise", "qfall") if new else ("qfall", "qrise")
        values = {f"qend_{tag}": new * VDD, f"clock_{tag}": transient.clock_ns * 1e-9,
                  f"moving_{tag}": (transient.clock_ns - transient.offset) * 1e-9,
                  f"{toward}_{tag}": (transient.clock_ns + delay) * 1e-9}
        lines = []
        for name in (f"qend_{tag}", f"qrise_{tag}", f"qfall_{tag}", f"clock_{tag}", f"moving_{tag}"):
            if name in drop:
                continue
            if name in garble:
                lines.append(f"{name:<20}=  1.8e+0x")
            elif name == f"{away}_{tag}":
                lines.append(failed_line(name))
            else:
                lines.append(result_line(name, values[name]))
        blocks.append("\n".join(lines))
    if order is not None:
        blocks = order(blocks)
    return "\n".join(blocks) + "\n"


# Agreement
@pytest.mark.parametrize("table_ns, stepped_ns, agrees", [
    (0.010, 0.0119, True), (0.010, 0.0121, False), (0.010, 0.0081, True), (0.010, 0.0079, False),
    (0.100, 0.1049, True), (0.100, 0.1051, False), (0.100, 0.0951, True), (0.100, 0.0949, False)])
def test_agreement_limit_of_2_ps_and_5_percent(table_ns, stepped_ns, agrees):
    print(f"table {table_ns} ns against stepped {stepped_ns} ns")
    assert flopcheck.agree(table_ns, stepped_ns) is agrees
    problems = flopcheck.compare("entry", table_ns, stepped_ns)
    assert (problems == []) is agrees
    if not agrees:
        assert f"{table_ns:.4f}" in problems[0] and f"{stepped_ns:.4f}" in problems[0]


def test_negative_table_value_uses_its_size():
    assert flopcheck.agree(-0.100, -0.1049)
    assert not flopcheck.agree(-0.100, -0.1051)


# Edge of the stepped range
@pytest.mark.parametrize("order", [None, lambda blocks: blocks[::-1],
                                   lambda blocks: random.Random(1).sample(blocks, len(blocks))],
                         ids=["forward", "reversed", "shuffled"])
def test_edge_is_found_in_any_output_order(order):
    transient_list = plan()
    output = fake_output(transient_list, {0: 0.180}, order)
    lines = []
    assert flopcheck.reduce(SETUP, transient_list, output, VDD, "fake", lines.append) == pytest.approx(0.180)
    assert any("stepped edge 0.1800 ns" in line for line in lines)


@pytest.mark.parametrize("reverse", [False, True])
def test_edge_takes_pairs_in_either_order(reverse):
    pairs = [(0.170 + k * 0.001, k >= 4) for k in range(11)]
    assert flopcheck.edge(pairs[::-1] if reverse else pairs) == pytest.approx(0.174)


def test_edge_stops_at_the_highest_failing_step():
    pairs = [(0.170, True), (0.171, False), (0.172, True), (0.173, True)]
    assert flopcheck.edge(pairs) == pytest.approx(0.172)


def test_larger_edge_of_the_starting_values_is_kept():
    transient_list = plan(SAVE, 0.184)
    output = fake_output(transient_list, {0: 0.186, 1: 0.175})
    assert flopcheck.reduce(SAVE, transient_list, output, VDD, "fake", print) == pytest.approx(0.186)


def test_starting_value_that_always_passes_lies_below_the_range():
    transient_list = plan(SAVE, 0.184)
    output = fake_output(transient_list, {0: None, 1: 0.180})
    assert flopcheck.reduce(SAVE, transient_list, output, VDD, "fake", print) == pytest.approx(0.180)


def test_range_where_every_step_passes_never_flips():
    transient_list = plan()
    output = fake_output(transient_list, {0: None})
    with pytest.raises(ValueError, match="never flips: every step passes"):
        flopcheck.reduce(SETUP, transient_list, output, VDD, "fake", print)


def test_range_where_every_step_fails_never_flips():
    transient_list = plan()
    output = fake_output(transient_list, {0: 1.0})
    with pytest.raises(ValueError, match=r"never flips to a pass at its top \(0 of 21"):
        flopcheck.reduce(SETUP, transient_list, output, VDD, "fake", print)


def test_range_whose_top_fails_never_flips():
    with pytest.raises(ValueError, match="never flips"):
        flopcheck.edge([(0.170, True), (0.171, True), (0.172, False)])


# Measures
def test_missing_measure_fails():
    transient_list = plan()
    output = fake_output(transient_list, {0: 0.180}, drop={"qend_s0_03"})
    with pytest.raises(ValueError, match="missing measurement qend_s0_03"):
        flopcheck.reduce(SETUP, transient_list, output, VDD, "fake", print)


def test_garbled_measure_fails():
    transient_list = plan()
    output = fake_output(transient_list, {0: 0.180}, garble={"clock_s0_05"})
    with pytest.raises(ValueError, match="clock_s0_05 is garbled"):
        flopcheck.reduce(SETUP, transient_list, output, VDD, "fake", print)


def test_failed_end_value_fails():
    transient_list = plan()
    output = fake_output(transient_list, {0: 0.180}).replace(result_line("qend_s0_02", VDD),
                                                            failed_line("qend_s0_02"))
    with pytest.raises(ValueError, match="measurement qend_s0_02 failed"):
        flopcheck.reduce(SETUP, transient_list, output, VDD, "fake", print)


def test_offset_off_the_plan_fails():
    transient_list = plan()
    moved = transient_list[4].clock_ns - transient_list[4].offset + 0.001
    output = fake_output(transient_list, {0: 0.180})
    output = output.replace(result_line("moving_s0_03", (transient_list[4].clock_ns - transient_list[4].offset)
                                        * 1e-9), result_line("moving_s0_03", moved * 1e-9))
    with pytest.raises(ValueError, match="not the planned"):
        flopcheck.reduce(SETUP, transient_list, output, VDD, "fake", print)


def test_failing_relaxed_transient_fails():
    transient_list = plan()
    output = fake_output(transient_list, {0: 0.180}).replace(result_line("qend_r0_00", VDD),
                                                            result_line("qend_r0_00", 0.5))
    with pytest.raises(ValueError, match="relaxed transient of Q from 0 fails: Q ends at 0.500 V"):
        flopcheck.reduce(SETUP, transient_list, output, VDD, "fake", print)


# Pass rule
def values_of(transient, end=VDD, rising=0.39, falling=None):
    tag = transient.tag
    return {f"qend_{tag}": end, f"clock_{tag}": transient.clock_ns * 1e-9,
            f"moving_{tag}": (transient.clock_ns - transient.offset) * 1e-9,
            f"qrise_{tag}": None if rising is None else (transient.clock_ns + rising) * 1e-9,
            f"qfall_{tag}": None if falling is None else (transient.clock_ns + falling) * 1e-9}


@pytest.mark.parametrize("share, passes", [(1.0099, True), (1.0101, False)])
def test_push_out_limit(share, passes):
    transient = plan()[1]
    outcome = flopcheck.judge(values_of(transient, rising=0.4 * share), transient, VDD, reference=0.4)
    assert outcome.passed is passes


@pytest.mark.parametrize("end, passes", [(0.91 * VDD, True), (0.89 * VDD, False)])
def test_end_value_within_10_percent(end, passes):
    transient = plan()[1]
    assert flopcheck.judge(values_of(transient, end=end), transient, VDD).passed is passes


def test_second_crossing_fails():
    transient = plan()[1]
    outcome = flopcheck.judge(values_of(transient, rising=0.3, falling=0.5), transient, VDD)
    assert not outcome.passed and "more than once" in outcome.why


def test_falling_store_reads_the_fall():
    transient = next(item for item in plan(SAVE, 0.184) if item.start == 1 and not item.relaxed)
    values = values_of(transient, end=0.0, rising=None, falling=0.52)
    outcome = flopcheck.judge(values, transient, VDD)
    assert outcome.passed and outcome.delay_ns == pytest.approx(0.52)


# Liberty
def test_table_entries_of_the_small_liberty():
    library = flopcheck.read_library(SMALL)
    assert flopcheck.table_entry(library, SETUP, "tt") == (0.5, 0.5, 0.177)
    assert flopcheck.table_entry(library, SAVE, "tt") == (0.5, 0.5, 0.184)


def without_save_fall(tmp_path):
    text = SMALL.read_text()
    start = text.index("fall_constraint", text.index('pin ("SAVE")'))
    end = text.index("}", start) + 1
    path = tmp_path / "no_save_fall.lib"
    path.write_text(text[:start] + text[end:])
    return path


def test_missing_table_fails(tmp_path):
    library = flopcheck.read_library(without_save_fall(tmp_path))
    assert flopcheck.table_entry(library, SETUP, "tt")[2] == 0.177
    with pytest.raises(ValueError, match=r"SAVE setup_rising fall_constraint at tt, entry \(1, 1\): the Liberty "
                                         r"has no fall_constraint table"):
        flopcheck.table_entry(library, SAVE, "tt")


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "other_cell.lib"
    path.write_text(SMALL.read_text().replace("kimira__rdfxtp_1", "kimira__other_1"))
    with pytest.raises(ValueError, match="Cell name must be one of"):
        flopcheck.table_entry(flopcheck.read_library(path), SETUP, "tt")


def test_other_corner_fails(tmp_path):
    path = tmp_path / "ss.lib"
    path.write_text(SMALL.read_text().replace('default_operating_conditions : "tt"',
                                              'default_operating_conditions : "ss"'))
    with pytest.raises(ValueError, match="operating conditions are ss, not tt"):
        flopcheck.table_entry(flopcheck.read_library(path), SETUP, "tt")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(SMALL.read_text()[:200])
    with pytest.raises(ValueError, match="garbled.lib"):
        flopcheck.read_library(path)


# Waveforms and deck
@pytest.mark.parametrize("constraint", flopcheck.CONSTRAINTS, ids=lambda item: item.name)
def test_waveforms_put_the_edges_at_the_planned_offsets(constraint):
    transient_list = plan(constraint, 0.180)
    assert len(transient_list) == 22 * len(constraint.starts)
    stepped = [item for item in transient_list if not item.relaxed]
    assert len({item.clock_ns for item in stepped}) == 1
    for item in transient_list:
        moving = item.waves[flopcheck.NODES[constraint.pin]]
        edge_points = moving[-2:]
        middle = (edge_points[0][0] + edge_points[1][0]) / 2
        assert item.clock_ns - middle == pytest.approx(item.offset)
        assert min(edge_points[0][0], item.waves["clk"][-2][0]) >= flopcheck.START_NS - 1e-9
        assert edge_points[1][1] == (0 if constraint.edge == "fall" else 1)


def test_save_trials_preset_the_new_value():
    item = plan(SAVE, 0.184)[0]
    assert item.start == 0
    assert item.waves["d"][-1] == (pytest.approx(1.21), 1)
    assert item.waves["save"][1:3] == [(pytest.approx(1.09), 0), (pytest.approx(1.11), 1)]


def test_instance_follows_the_netlist_port_order():
    assert flopcheck.instance(PORTS) == "X0 clk d save keep 0 0 keep vdd q kimira__rdfxtp_1"


def test_instance_with_an_unknown_port_fails():
    with pytest.raises(ValueError, match="do not match"):
        flopcheck.instance(PORTS[:-1] + ["QN"])


def test_deck_holds_one_relaxed_and_21_stepped_transients(tmp_path, monkeypatch):
    netlist = tmp_path / "flop.spice"
    netlist.write_text(f".subckt kimira__rdfxtp_1 {' '.join(PORTS)}\n.ends\n")
    monkeypatch.setattr(flopcheck, "model_library", lambda: Path("/pdk/sky130.lib.spice"))
    corner = next(corner for corner in flopcheck.corners() if corner.name == "tt")
    text = flopcheck.plain_deck(corner, netlist, SETUP, plan())
    assert text.startswith("Plain constraint deck")
    assert text.count("\ntran 1p ") == 22
    assert text.count("meas tran") == 22 * 5
    assert "X0 clk d save keep 0 0 keep vdd q kimira__rdfxtp_1" in text


# Whole check
def test_main_names_the_table_corner_and_point(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "flop.spice"
    netlist.write_text(f".subckt kimira__rdfxtp_1 {' '.join(PORTS)}\n.ends\n")
    monkeypatch.setattr(flopcheck, "model_library", lambda: Path("/pdk/sky130.lib.spice"))
    planned = []

    def record(*args):
        planned.append(plan_of(*args))
        return planned[-1]

    plan_of = flopcheck.transients
    monkeypatch.setattr(flopcheck, "transients", record)
    # The D entry agrees and the SAVE entry's range never flips
    edges = {"setup_rise": {0: 0.178}, "save_setup_fall": {0: None, 1: None}}
    monkeypatch.setattr(flopcheck, "run_ngspice",
                        lambda deck, folder, name: fake_output(planned[-1], edges[Path(folder).name]))
    status = flopcheck.main(["--lib", str(SMALL), "--netlist", str(netlist), "--run-dir", str(tmp_path / "run")])
    captured = capsys.readouterr()
    print(captured.out)
    assert status == 1
    assert "Liberty 0.1770 ns, stepped edge 0.1780 ns, difference +1.0 ps" in captured.out
    assert ("kimira__rdfxtp_1 SAVE setup_rising fall_constraint at tt, entry (1, 1) (CLK slew 0.5 ns, SAVE slew "
            "0.5 ns): the stepped range 0.1740 to 0.1940 ns never flips: every step passes") in captured.err
    assert (tmp_path / "run" / "setup_rise" / ".spiceinit").is_file()


def test_main_fails_on_a_missing_liberty(tmp_path, capsys):
    status = flopcheck.main(["--lib", str(tmp_path / "none.lib"), "--run-dir", str(tmp_path)])
    assert status == 1
    assert "none.lib" in capsys.readouterr().err
