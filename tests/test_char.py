"""Characteriser: arcs, deck layout, tables, Liberty and Verilog"""

import pytest

from kimira.char import cells, deck, liberty, tables, verilog
from kimira.char.deck import output_rises

CORNER = deck.Corner("tt", "tt", 1.8, 25)
SLEWS = [0.01, 0.1]
LOADS = {"COUT": [0.001, 0.01], "SUM": [0.001, 0.01]}
CELL = "kimira__mfa_1"


def small_plan():
    entry = cells.cell(CELL)
    arcs = cells.arcs(entry)
    return entry, arcs, deck.plan(entry, arcs, CORNER, SLEWS, LOADS, [1.0, 1.0])


QUIET = -1e-6
CHARGE = {"rise": -1.8e-14, "fall": -2.0e-14}


def fake_output(plan, delay_of=None, skip=(), replace=None, end_of=None, slew_of=None, leak=-1e-11, order=1):
    """ngspice-like lines for every measurement of a plan.

    The quiet supply current is far above a real cell's, so that the leakage
    term shows in the energy, and the pin charge differs by edge.
    """
    vdd = plan.corner.vdd
    lines = [f"leak_{code} = {leak * (code + 1):.6e}" for code in range(len(plan.leakage_states))]
    for run in plan.runs:
        state = dict(run.state)
        tag = f"{run.number}"
        values = {f"qs_{tag}": -2e-14, f"is_{tag}": QUIET}
        if deck.takes_charge(run):
            values[f"qa_{tag}"] = 3e-15
            values[f"qb_{tag}"] = 3e-15 + CHARGE[run.edge]
        for output, arc in run.arcs.items():
            delay = delay_of(run, arc, state) if delay_of else 0.1 + 0.01 * run.load
            slew = slew_of(run, arc, state) if slew_of else 0.05 + 0.02 * run.load
            middle = (run.crossing_ns + delay) * 1e-9
            rises = output_rises(arc, run.edge)
            sign = order if rises else -order
            end = vdd if rises else 0.0
            if end_of:
                end = end_of(run, output, end)
            name = f"{tag}_{output.lower()}"
            values.update({f"tm_{name}": middle, f"tl_{name}": middle - sign * slew / 2 * 1e-9,
                           f"th_{name}": middle + sign * slew / 2 * 1e-9, f"ve_{name}": end})
        for name, value in values.items():
            if name in skip:
                continue
            text = replace.get(name, f"{value:.9e}") if replace else f"{value:.9e}"
            lines.append(f"{name:20s} = {text}")
    return "\n".join(lines)


def test_full_adder_arcs():
    arcs = cells.arcs(cells.cell(CELL))
    names = sorted(arc.name for arc in arcs)
    assert len(arcs) == 9
    assert "A->COUT positive_unate" in names and "A->SUM negative_unate" in names
    sum_arcs = [arc for arc in arcs if arc.output == "SUM"]
    assert all(arc.conditional and len(arc.states) == 2 for arc in sum_arcs)
    carry = [arc for arc in arcs if arc.output == "COUT"]
    assert all(not arc.conditional and arc.sense == "positive_unate" for arc in carry)


def test_when_lists_every_side_state():
    arc = next(arc for arc in cells.arcs(cells.cell(CELL)) if arc.name == "A->SUM negative_unate")
    assert arc.when() == "(!B & CIN) | (B & !CIN)"


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="nokit_fa_1"):
        cells.cell("nokit_fa_1")


def test_plan_gives_each_edge_slew_load_and_side_state_its_own_run():
    entry, arcs, plan = small_plan()
    # Four side states of each input, for 2 slews, 2 edges and 2 loads
    assert len(plan.runs) == 3 * len(SLEWS) * 2 * 2 * 4
    keys = {(run.related, run.slew, run.edge, run.load, run.state) for run in plan.runs}
    assert len(keys) == len(plan.runs)
    carry = [run for run in plan.runs if run.related == "A" and "COUT" in run.arcs]
    assert len(carry) == len(SLEWS) * 2 * 2 * 2
    assert [run.number for run in plan.runs] == list(range(len(plan.runs)))


def test_slowest_takes_the_larger_in_both_orders():
    assert tables.slowest([0.2, 0.3]) == (0.3, 1)
    assert tables.slowest([0.3, 0.2]) == (0.3, 0)


def test_slowest_of_nothing_fails():
    with pytest.raises(tables.CharacterisationError):
        tables.slowest([])


@pytest.mark.parametrize("slow_state", [{"B": 0, "CIN": 1}, {"B": 1, "CIN": 0}])
def test_tables_give_the_slowest_side_state(slow_state):
    entry, arcs, plan = small_plan()

    def delay_of(run, arc, state):
        base = 0.1 + 0.01 * run.load
        return base + (0.05 if state == slow_state and arc.output == "COUT" and run.related == "A" else 0.0)

    def slew_of(run, arc, state):
        # The slow state has the faster edge, so a slew table that took the largest would differ
        return 0.04 if state == slow_state else 0.06

    result = tables.reduce(plan, arcs, fake_output(plan, delay_of, slew_of=slew_of), "fake")
    carry = next(item for item in result.arcs if item.arc.name == "A->COUT positive_unate")
    assert carry.cell_rise[0][0] == pytest.approx(0.15)
    assert carry.rise_transition[0][0] == pytest.approx(0.04)
    assert carry.cell_fall[1][1] == pytest.approx(0.16)
    other = next(item for item in result.arcs if item.arc.name == "B->COUT positive_unate")
    assert other.cell_rise[0][0] == pytest.approx(0.1)


def energy(run, load, rising_load):
    """Expected internal energy (pJ) of a copy with the fake measurements."""
    window = (run.stop_ns - run.start_ns) * 1e-9
    return (-1.8 * (-2e-14 - QUIET * window) - rising_load * 1.8 * 1.8) * 1e12


def test_tables_read_slews_energy_capacitance_and_leakage():
    entry, arcs, plan = small_plan()
    result = tables.reduce(plan, arcs, fake_output(plan), "fake")
    carry = result.arcs[0]
    assert carry.arc.name == "A->COUT positive_unate"
    assert carry.rise_transition[0][1] == pytest.approx(0.07)

    # Less the quiet current over the window and the 1 fF load of whichever output
    # rises, since SUM falls as COUT rises and rises as COUT falls
    rise_run = next(run for run in plan.runs if (run.related, run.slew, run.edge) == ("A", 0, "rise"))
    fall_run = next(run for run in plan.runs if (run.related, run.slew, run.edge) == ("A", 0, "fall"))
    assert carry.rise_power[0][0] == pytest.approx(energy(rise_run, 0, 1e-15), rel=1e-6)
    assert carry.fall_power[0][0] == pytest.approx(energy(fall_run, 0, 1e-15), rel=1e-6)
    plain = next(item for item in result.arcs if item.arc.name == "A->SUM positive_unate")
    assert plain.fall_power[0][0] == pytest.approx(energy(fall_run, 0, 0.0), rel=1e-6)

    # Pin charge over swing, each edge on its own
    assert result.capacitance["A"] == pytest.approx((1.8e-14 / 1.8 * 1e12, 2.0e-14 / 1.8 * 1e12))
    assert result.leakage[0][1] == pytest.approx(1e-11 * 1.8 * 1e9)
    assert result.leakage[7][1] == pytest.approx(8e-11 * 1.8 * 1e9)


def test_output_short_of_its_rail_is_charged_for_its_end_value():
    entry, arcs, plan = small_plan()

    def end_of(run, output, end):
        return end - 0.09 if end > 0 else end

    result = tables.reduce(plan, arcs, fake_output(plan, end_of=end_of), "fake")
    rise_run = next(run for run in plan.runs if (run.related, run.slew, run.edge) == ("A", 0, "rise"))
    window = (rise_run.stop_ns - rise_run.start_ns) * 1e-9
    expected = (-1.8 * (-2e-14 - QUIET * window) - 1e-15 * 1.71 * 1.8) * 1e12
    assert result.arcs[0].rise_power[0][0] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("current", [0.0, 1e-12])
def test_leakage_that_does_not_leave_the_supply_fails(current):
    entry, arcs, plan = small_plan()
    with pytest.raises(tables.CharacterisationError, match="does not flow out of the supply"):
        tables.reduce(plan, arcs, fake_output(plan, leak=current), "fake")


def test_crossings_out_of_order_fail():
    entry, arcs, plan = small_plan()
    with pytest.raises(tables.CharacterisationError, match="out of order"):
        tables.reduce(plan, arcs, fake_output(plan, order=-1), "fake")


def test_pin_charge_is_taken_at_the_first_slew_and_load_only(tmp_path):
    entry, arcs, plan = small_plan()
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt kimira__mfa_1 A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n")
    text = deck.deck(plan, netlist, cells.ports(netlist, CELL))
    taken = [line.split()[2] for line in text.splitlines() if line.startswith("meas tran qb_")]
    expected = [f"qb_{run.number}" for run in plan.runs if run.slew == 0 and run.load == 0]
    assert taken == expected and len(expected) == 3 * 2 * 4


def test_meters_sit_on_every_input_and_each_run_sets_its_load(tmp_path):
    entry, arcs, plan = small_plan()
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt kimira__mfa_1 A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n")
    lines = deck.deck(plan, netlist, cells.ports(netlist, CELL)).splitlines()
    meters = [line for line in lines if line.startswith("f")]
    assert meters == ["fa 0 qa va 1", "fb 0 qb vb 1", "fcin 0 qcin vcin 1"]
    assert lines.count("x0 ia ib icin 0 0 p p ocout osum kimira__mfa_1") == 1
    reads = [line for line in lines if line.startswith("meas tran qa_0 ")]
    assert reads == [f"meas tran qa_0 find v(q{plan.runs[0].related.lower()}) at={plan.runs[0].start_ns / 2:g}n"]
    last = plan.runs[-1]
    block = lines[lines.index(f"* run {last.number}: {last.related} {last.edge}, slew {SLEWS[last.slew]:g} ns, "
                              f"load index {last.load}, {dict(last.state)}"):]
    assert f"alter ccout = {LOADS['COUT'][last.load]:g}p" in block[:8]
    assert sum(1 for line in lines if line.startswith("tran ")) == len(plan.runs)
    assert sum(1 for line in lines if line == "op") == 8


def test_missing_measurement_fails_with_its_name():
    entry, arcs, plan = small_plan()
    with pytest.raises(tables.CharacterisationError, match="tm_3_sum"):
        tables.reduce(plan, arcs, fake_output(plan, skip={"tm_3_sum"}), "fake")


def test_garbled_measurement_fails():
    entry, arcs, plan = small_plan()
    with pytest.raises(tables.CharacterisationError, match="garbled"):
        tables.reduce(plan, arcs, fake_output(plan, replace={"th_1_sum": "1.2.3e-9"}), "fake")


def test_output_that_does_not_settle_names_the_arc_and_point():
    entry, arcs, plan = small_plan()

    def end_of(run, output, end):
        return 0.9 if (run.related, run.edge, run.slew, run.load) == ("B", "fall", 0, 0) and output == "COUT" else end

    with pytest.raises(tables.CharacterisationError,
                       match=r"B fall, slew 0.01 ns, load index 0 \(0.001 pF on COUT\), arc B->COUT"):
        tables.reduce(plan, arcs, fake_output(plan, end_of=end_of), "fake")


def test_output_just_inside_the_settle_margin_passes():
    entry, arcs, plan = small_plan()

    def end_of(run, output, end):
        return end - 0.17 if end > 0 else end + 0.17

    tables.reduce(plan, arcs, fake_output(plan, end_of=end_of), "fake")


def test_output_just_past_the_settle_margin_fails():
    entry, arcs, plan = small_plan()

    def end_of(run, output, end):
        return end - 0.19 if end > 0 else end + 0.19

    with pytest.raises(tables.CharacterisationError, match="not within 10%"):
        tables.reduce(plan, arcs, fake_output(plan, end_of=end_of), "fake")


def written_library(tmp_path):
    entry, arcs, plan = small_plan()
    result = tables.reduce(plan, arcs, fake_output(plan), "fake")
    path = liberty.write([result], {CELL: entry}, {CELL: 50.048}, CORNER, "a test", tmp_path / "test.lib")
    return result, path


def test_liberty_round_trip(tmp_path):
    result, path = written_library(tmp_path)
    assert path.read_text().splitlines()[0] == "/* Generated by a test */"
    library = liberty.read(path)
    for tables_ in result.arcs:
        arc = tables_.arc
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            read = liberty.arc_table(library, CELL, arc.output, arc.related, arc.sense, name)
            written = getattr(tables_, name)
            assert len(read) == len(written)
            for read_row, written_row in zip(read, written):
                assert read_row == pytest.approx(written_row, rel=1e-6)


def test_liberty_name_follows_the_corner():
    assert liberty.file_name(deck.Corner("ss", "ss", 1.6, 100)) == "kimira__ss_100C_1v60.lib"
    assert liberty.file_name(CORNER) == "kimira__tt_025C_1v80.lib"


def test_verilog_delays_come_from_the_table(tmp_path, monkeypatch):
    entry, arcs, plan = small_plan()

    def delay_of(run, arc, state):
        return 0.1 + 0.01 * run.load + (0.05 if output_rises(arc, run.edge) else 0.0)

    result = tables.reduce(plan, arcs, fake_output(plan, delay_of), "fake")
    path = liberty.write([result], {CELL: entry}, {CELL: 50.048}, CORNER, "a test", tmp_path / "test.lib")
    monkeypatch.setattr(verilog, "SPECIFY_POINT", (1, 1))
    text = verilog.model(liberty.read(path), CELL, "a test")
    assert text.splitlines()[0] == "// Generated by a test"
    # Rise first, then fall, and a conditional arc keeps its when
    assert "    (A +=> COUT) = (0.1600:0.1600:0.1600, 0.1100:0.1100:0.1100);" in text
    assert "    if ((~B & CIN) | (B & ~CIN)) (A -=> SUM) = (0.1600:0.1600:0.1600, 0.1100:0.1100:0.1100);" in text
    assert "assign SUM = (A&~B&~CIN) | (~A&B&~CIN) | (~A&~B&CIN) | (A&B&CIN);" in text


def test_verilog_point_just_past_the_grid_fails(tmp_path, monkeypatch):
    result, path = written_library(tmp_path)
    monkeypatch.setattr(verilog, "SPECIFY_POINT", (2, 1))
    with pytest.raises(ValueError, match="too small"):
        verilog.model(liberty.read(path), CELL, "a test")


def test_missing_arc_in_the_liberty_fails(tmp_path):
    result, path = written_library(tmp_path)
    with pytest.raises(ValueError, match="no negative_unate arc from A to COUT"):
        liberty.arc_table(liberty.read(path), CELL, "COUT", "A", "negative_unate", "cell_rise")
