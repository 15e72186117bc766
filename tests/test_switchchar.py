"""Header switch characterisation: deck, capacitance, leakage, Liberty and Verilog"""

from pathlib import Path

import pytest
from liberty.parser import select_cell, select_pin

from kimira.char import deck, liberty, run, switch, verilog
from kimira.char.tables import CharacterisationError

CASES = Path(__file__).parent / "cases"
CORNER = deck.Corner("tt", "tt", 1.8, 25)
CELL = "kimira__hdr_1"
ENTRY = switch.switch(CELL)
SLEWS = [0.01, 0.1224, 1.5]
LOADS = [0.0005, 0.008, 0.13]
TIMING = switch.Timing(0.1224)
PORTS = ("SLEEP", "KAPWR", "VGND", "VPWR")
VALUES = {"lk_sleep_vk": -1.35e-11, "lk_sleep_vp": 1.35e-11, "lk_awake_vk": 4.4e-16, "lk_awake_vp": -6e-18,
          "q0": 0.0, "q1h": -1.967e-14, "q1": -1.967e-14, "q2h": -3e-20, "q2": -3e-20}


def reduce_case(name, ports=PORTS):
    text = (CASES / name).read_text()
    return switch.reduce(ENTRY, CORNER, ports, SLEWS, LOADS, TIMING, text, name)


def result(ports=PORTS, capacitance=(0.0109, 0.0108), leakage=((1, 0.0244), (0, 0.0))):
    return switch.SwitchResult(CELL, CORNER, SLEWS, LOADS, TIMING.slew, {"SLEEP": capacitance},
                               [({"SLEEP": level}, power) for level, power in leakage], tuple(ports))


def written(tmp_path, results=None):
    results = results or [result()]
    entries = {item.cell: switch.switch(item.cell) for item in results}
    areas = {item.cell: 13.7632 for item in results}
    return liberty.write(results, entries, areas, CORNER, "a test", tmp_path / "switch.lib")


def cell_text(path, name=CELL):
    text = path.read_text()
    start = text.index(f'cell ("{name}")')
    return text[start:text.index("\n    }\n", start)]


def test_every_switch_has_an_entry_and_an_unknown_one_fails():
    assert set(switch.SWITCHES) == {"kimira__hdr_1", "kimira__hdr_2"}
    assert run.entry_of("kimira__hdr_2") == switch.switch("kimira__hdr_2")
    with pytest.raises(ValueError, match="kimira__hdr_9"):
        switch.switch("kimira__hdr_9")


@pytest.mark.parametrize("ports", [PORTS, ("VPWR", "VGND", "KAPWR", "SLEEP"), ("SLEEP", "KAPWR", "VGND", "VNB",
                                                                               "VPB", "VPWR")])
def test_deck_follows_the_port_order_of_the_subcircuit(ports):
    text = switch.deck(ENTRY, CORNER, Path("/extracted/kimira__hdr_1.spice"), ports, TIMING)
    print(f"instance line for {' '.join(ports)}")
    places = {"SLEEP": "isleep", "KAPWR": "k", "VPB": "k", "VPWR": "p", "VGND": "0", "VNB": "0"}
    assert f"x0 {' '.join(places[port] for port in ports)} {CELL}" in text.splitlines()


def test_deck_takes_both_leakage_states_and_one_charge_transient():
    text = switch.deck(ENTRY, CORNER, Path("/extracted/kimira__hdr_1.spice"), PORTS, TIMING)
    lines = text.splitlines()
    assert lines.count("op") == 2 and sum(line.startswith("tran ") for line in lines) == 1
    # The island is off while SLEEP is high, and back at the supply before the charge transient
    assert lines.index("alter vp dc = 0") < lines.index("alter vp dc = 1.8", lines.index("alter vp dc = 0"))
    assert "alter @vsleep[pulse] = [ 1.8 1.8 0n 0.001n 0.001n 1 2 ]" in lines
    ramp = 0.1224 / 0.6
    assert f"alter @vsleep[pulse] = [ 0 1.8 0.1n {ramp:g}n {ramp:g}n 1n 1 ]" in lines
    assert text.count("meas tran q") == 5


@pytest.mark.parametrize("ports, missing", [(("SLEEP", "KAPWR", "VGND"), "VPWR"),
                                            (("KAPWR", "VGND", "VPWR"), "SLEEP")])
def test_deck_without_a_port_names_it(ports, missing):
    with pytest.raises(ValueError, match=f"no {missing}"):
        switch.nodes(ENTRY, list(ports))


def test_deck_with_a_foreign_port_names_it():
    with pytest.raises(ValueError, match="port VDDIO"):
        switch.nodes(ENTRY, ["SLEEP", "KAPWR", "VGND", "VPWR", "VDDIO"])


def test_case_log_gives_capacitance_and_leakage():
    found = reduce_case("switchchar_output.txt")
    rise, fall = found.capacitance["SLEEP"]
    print(f"SLEEP rise {rise * 1000:.3f} fF, fall {fall * 1000:.3f} fF")
    assert rise == pytest.approx(1.967102e-14 / 1.8 * 1e12)
    assert fall == pytest.approx((1.967102e-14 - 2.692251e-20) / 1.8 * 1e12)
    assert found.leakage[0] == ({"SLEEP": 1}, pytest.approx(1.354954343e-11 * 1.8 * 1e9))
    assert found.leakage[1] == ({"SLEEP": 0}, 0.0)
    assert found.ports == PORTS and found.slew == TIMING.slew


def test_missing_capacitance_measure_fails_with_its_name():
    with pytest.raises(CharacterisationError, match="missing measurement q1$"):
        reduce_case("switchchar_missing.txt")


def test_garbled_capacitance_measure_fails_with_its_name():
    with pytest.raises(CharacterisationError, match="measurement q1 is garbled"):
        reduce_case("switchchar_garbled.txt")


def test_charge_that_still_moves_fails():
    values = dict(VALUES, q1h=-1.94e-14)
    with pytest.raises(CharacterisationError, match="charge of the rise still moves by 1.4%"):
        switch.charge_figures(ENTRY, CORNER, values, "moving")


def test_charge_just_inside_the_drift_limit_passes():
    values = dict(VALUES, q1h=-1.967e-14 * 0.991)
    rise, _ = switch.charge_figures(ENTRY, CORNER, values, "settled")["SLEEP"]
    assert rise == pytest.approx(1.967e-14 / 1.8 * 1e12)


@pytest.mark.parametrize("changes, message", [({"q1h": 0.0, "q1": 0.0}, "no charge on its rise"),
                                              ({"q2h": -3.9e-14, "q2": -3.9e-14}, "the same way")])
def test_charge_of_no_pin_or_of_one_sign_fails(changes, message):
    with pytest.raises(CharacterisationError, match=message):
        switch.charge_figures(ENTRY, CORNER, dict(VALUES, **changes), "odd")


def test_leakage_of_both_states():
    values = dict(VALUES, lk_awake_vk=-2e-12, lk_awake_vp=-1e-12)
    found, notes = switch.leakage_figures(ENTRY, CORNER, values, "both")
    print(f"leakage {found}")
    # With SLEEP high only KAPWR counts, since VPWR is held at 0 V; with SLEEP low both rails are at 1.8 V
    assert found == [({"SLEEP": 1}, pytest.approx(1.35e-11 * 1.8e9)), ({"SLEEP": 0}, pytest.approx(3e-12 * 1.8e9))]
    assert notes == []


def test_awake_residue_within_the_floor_is_written_as_zero_with_a_note():
    found, notes = switch.leakage_figures(ENTRY, CORNER, VALUES, "residue")
    assert found[1] == ({"SLEEP": 0}, 0.0)
    assert len(notes) == 1 and "SLEEP at 0" in notes[0] and "written as 0" in notes[0]


@pytest.mark.parametrize("current, written", [(-5.5e-14, 0.0), (-5.6e-14, 5.6e-14 * 1.8e9)])
def test_awake_reading_just_inside_and_just_past_the_floor(current, written):
    found, notes = switch.leakage_figures(ENTRY, CORNER, dict(VALUES, lk_awake_vk=current, lk_awake_vp=0.0), "floor")
    assert found[1][1] == pytest.approx(written)
    assert len(notes) == (1 if written == 0 else 0)


@pytest.mark.parametrize("current, passes", [(-5.5e-14, False), (-5.6e-14, True)])
def test_sleeping_reading_just_inside_and_just_past_the_floor(current, passes):
    values = dict(VALUES, lk_sleep_vk=current, lk_sleep_vp=-current)
    if passes:
        found, _ = switch.leakage_figures(ENTRY, CORNER, values, "floor")
        assert found[0][1] == pytest.approx(-current * 1.8e9)
    else:
        with pytest.raises(CharacterisationError, match="not above the floor"):
            switch.leakage_figures(ENTRY, CORNER, values, "floor")


def test_sleeping_switch_that_does_not_leak_fails():
    values = dict(VALUES, lk_sleep_vk=-1e-15, lk_sleep_vp=1e-15)
    with pytest.raises(CharacterisationError, match="not above the floor"):
        switch.leakage_figures(ENTRY, CORNER, values, "open rail")


def test_current_into_the_supplies_fails():
    values = dict(VALUES, lk_awake_vk=1e-12)
    with pytest.raises(CharacterisationError, match="flows into the supplies"):
        switch.leakage_figures(ENTRY, CORNER, values, "backwards")


def test_liberty_cell_of_a_switch(tmp_path):
    text = cell_text(written(tmp_path))
    print(text)
    for line in ("area : 13.7632;", "switch_cell_type : coarse_grain;", "dont_touch : true;", "dont_use : true;",
                 'pg_pin ("KAPWR")', 'pg_type : "primary_power";', 'pg_pin ("VPWR")', 'pg_type : "internal_power";',
                 "direction : output;", 'pg_function : "KAPWR";', 'switch_function : "!SLEEP";', 'pg_pin ("VGND")',
                 'pg_type : "primary_ground";', 'pin ("SLEEP")', "switch_pin : true;", "capacitance : 0.0109;",
                 "rise_capacitance : 0.0109;", "fall_capacitance : 0.0108;", 'related_power_pin : "KAPWR";',
                 'when : "SLEEP";', 'when : "!SLEEP";'):
        assert line in text, line
    assert "timing ()" not in text and "nwell" not in text


def test_liberty_of_a_switch_reads_back(tmp_path):
    library = liberty.read(written(tmp_path))
    cell_group = select_cell(library, CELL)
    pg_pins = {liberty.unquote(group.args[0]): group for group in cell_group.get_groups("pg_pin")}
    assert list(pg_pins) == ["KAPWR", "VPWR", "VGND"]
    assert liberty.unquote(pg_pins["VPWR"]["switch_function"]) == "!SLEEP"
    assert float(select_pin(cell_group, "SLEEP")["capacitance"]) == pytest.approx(0.0109)
    leakage = {liberty.unquote(group["when"]): float(group["value"])
               for group in cell_group.get_groups("leakage_power")}
    assert leakage == {"SLEEP": pytest.approx(0.0244), "!SLEEP": 0.0}


def test_wells_of_the_netlist_become_pg_pins(tmp_path):
    text = cell_text(written(tmp_path, [result(ports=("SLEEP", "KAPWR", "VGND", "VNB", "VPB", "VPWR"))]))
    assert 'pg_pin ("VPB")' in text and 'pg_type : "nwell";' in text and 'related_bias_pin : "VPB";' in text


def test_library_of_switches_alone_takes_the_kit_index(tmp_path):
    text = written(tmp_path, [result(), switch.SwitchResult("kimira__hdr_2", CORNER, SLEWS, LOADS, TIMING.slew,
                                                            {"SLEEP": (0.023, 0.023)}, [({"SLEEP": 1}, 0.05),
                                                                                        ({"SLEEP": 0}, 0.0)],
                                                            PORTS)]).read_text()
    assert 'cell ("kimira__hdr_2")' in text
    assert "default_max_transition : 1.5;" in text


def test_library_of_nothing_fails(tmp_path):
    with pytest.raises(ValueError, match="no characterised cell"):
        liberty.write([], {}, {}, CORNER, "a test", tmp_path / "empty.lib")


def test_verilog_of_a_switch_has_no_delays(tmp_path):
    text = verilog.model(liberty.read(written(tmp_path)), CELL, "a test")
    print(text)
    assert "specify" not in text
    assert "    input  wire SLEEP\n`ifdef USE_POWER_PINS\n    ,\n    inout  wire KAPWR," in text
    assert "`ifdef USE_POWER_PINS\n  bufif0 (VPWR, KAPWR, SLEEP);\n`endif" in text


def test_verilog_of_a_switch_with_a_timing_group_fails(tmp_path):
    path = written(tmp_path)
    text = path.read_text().replace("            switch_pin : true;\n",
                                    "            switch_pin : true;\n            timing () {\n"
                                    "                related_pin : \"SLEEP\";\n            }\n")
    path.write_text(text)
    with pytest.raises(ValueError, match="pin SLEEP has timing groups"):
        verilog.model(liberty.read(path), CELL, "a test")


def test_verilog_of_a_switch_missing_from_the_liberty_fails(tmp_path):
    with pytest.raises(ValueError, match="no cell kimira__hdr_2"):
        verilog.model(liberty.read(written(tmp_path)), "kimira__hdr_2", "a test")
