"""Always-on buffer characterisation: entry, deck, supply current, Liberty and Verilog"""

import itertools
from pathlib import Path

import pytest
from liberty.parser import select_cell, select_pin

from kimira.char import cells, deck, liberty, run, tables, verilog
from kimira.char.tables import CharacterisationError

CASES = Path(__file__).parent / "cases"
CORNER = deck.Corner("tt", "tt", 1.8, 25)
CELL = "kimira__aobuf_1"
PORTS = ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"]
# The small plan that made the case outputs, on the extracted buffer at tt
SLEWS = [0.01, 0.122474]
LOADS = {"X": [0.0005, 0.00809106]}
SETTLE = [1.0, 1.0]


def small_plan():
    entry = cells.cell(CELL)
    arcs = cells.arcs(entry)
    return arcs, deck.plan(entry, arcs, CORNER, SLEWS, LOADS, SETTLE)


def deck_lines(ports=PORTS):
    _, plan = small_plan()
    return deck.deck(plan, Path("/extracted/kimira__aobuf_1.spice"), ports).splitlines()


def reduce_case(name, replace=None):
    arcs, plan = small_plan()
    text = (CASES / name).read_text()
    for old, new in (replace or {}).items():
        assert old in text, old
        text = text.replace(old, new)
    return tables.reduce(plan, arcs, text, name)


def grid(base, step_row, step_column, size=4):
    return [[base + step_row * row + step_column * column for column in range(size)] for row in range(size)]


def buffer_result(size=4):
    """A result with planar tables, so that the middle entry is known."""
    arc = cells.arcs(cells.cell(CELL))[0]
    found = tables.ArcTables(arc, cell_rise=grid(0.05, 0.01, 0.1, size), cell_fall=grid(0.06, 0.02, 0.05, size),
                             rise_transition=grid(0.02, 0.001, 0.2, size),
                             fall_transition=grid(0.015, 0.002, 0.1, size),
                             rise_power=grid(0.006, 0.0, 0.0001, size), fall_power=grid(0.012, 0.0, 0.0001, size))
    slews = [0.01 * 2 ** index for index in range(size)]
    loads = {"X": [0.0005 * 2 ** index for index in range(size)]}
    return tables.CellResult(CELL, CORNER, slews, loads, [found], {"A": (0.00217, 0.00216)},
                             [({"A": 0}, 0.00276), ({"A": 1}, 0.00277)])


def adder_result():
    entry = cells.cell("kimira__mfa_1")
    found = [tables.ArcTables(arc, *([grid(0.1, 0.01, 0.01, 2)] * 6)) for arc in cells.arcs(entry)]
    states = [dict(zip(entry.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(entry.inputs))]
    return tables.CellResult("kimira__mfa_1", CORNER, [0.01, 0.1], {"COUT": [0.001, 0.01], "SUM": [0.001, 0.01]},
                             found, {pin: (0.004, 0.004) for pin in entry.inputs},
                             [(state, 0.01) for state in states])


def written(tmp_path, results):
    entries = {result.cell: cells.cell(result.cell) for result in results}
    areas = {result.cell: 6.256 for result in results}
    return liberty.write(results, entries, areas, CORNER, "a test", tmp_path / "buffer.lib")


def cell_text(path, name=CELL):
    text = path.read_text()
    start = text.index(f'cell ("{name}")')
    return text[start:text.index("\n    }\n", start)]


def group_text(text, opening):
    """One group of a cell's text, from its opening line to its closing brace."""
    start = text.index(opening)
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index + 1]
    raise AssertionError(f"{opening} is not closed")


# Entry
def test_buffer_entry_names_its_function_kit_cell_and_supply():
    entry = cells.cell(CELL)
    print(f"{CELL}: {entry.functions}, supply {entry.supply}, idle {entry.idle}, kit {entry.kit}")
    assert entry.inputs == ("A",) and entry.functions == {"X": "A"}
    assert entry.supply == "KAPWR" and entry.idle == ("VPWR",) and entry.always_on
    assert entry.kit == "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"
    assert run.entry_of(CELL) is entry


def test_buffer_has_one_unconditional_positive_arc():
    arcs = cells.arcs(cells.cell(CELL))
    assert [(arc.name, arc.states, arc.conditional) for arc in arcs] == [("A->X positive_unate", ((),), False)]


@pytest.mark.parametrize("name", ["kimira__mfa_1", "kimira__mfa_2", "sky130_fd_sc_hd__fa_1"])
def test_adders_stay_on_the_primary_supply(name):
    entry = cells.cell(name)
    assert entry.supply == "VPWR" and entry.idle == () and not entry.always_on and entry.settle_scale == 1.0


def test_plan_takes_both_edges_at_every_point_and_both_leakage_states():
    _, plan = small_plan()
    assert len(plan.runs) == len(SLEWS) * 2 * len(LOADS["X"])
    assert plan.leakage_states == [{"A": 0}, {"A": 1}]
    assert plan.supply == "KAPWR" and plan.idle == ("VPWR",)


# Deck
@pytest.mark.parametrize("ports", [PORTS, ["VPWR", "VPB", "VNB", "VGND", "KAPWR", "X", "A"]])
def test_deck_puts_kapwr_and_the_well_on_the_read_source(ports):
    lines = deck_lines(ports)
    places = {"A": "ia", "X": "ox", "KAPWR": "p", "VPB": "p", "VPWR": "rvpwr", "VGND": "0", "VNB": "0"}
    expected = f"x0 {' '.join(places[port] for port in ports)} {CELL}"
    print(f"instance line {expected}")
    assert expected in lines
    assert "vs p 0 1.8" in lines and "vvpwr rvpwr 0 1.8" in lines


def test_energy_and_leakage_are_read_from_the_kapwr_source():
    lines = deck_lines()
    _, plan = small_plan()
    energy = [line for line in lines if line.startswith(("meas tran qs_", "meas tran is_"))]
    assert len(energy) == 2 * len(plan.runs)
    assert all(" i(vs) " in line for line in energy)
    leakage = [line for line in lines if line.startswith("let leak_")]
    assert leakage == ["let leak_0 = i(vs)", "let leak_1 = i(vs)"]

    # VPWR's own source is read only to prove that it feeds nothing
    readings = [line for line in lines if "i(vvpwr)" in line]
    assert readings == ["let idle_0_vpwr = i(vvpwr)", "let idle_1_vpwr = i(vvpwr)"]


@pytest.mark.parametrize("missing", ["KAPWR", "VPWR"])
def test_deck_of_a_netlist_without_a_rail_of_the_entry_names_it(missing):
    with pytest.raises(ValueError, match=f"the subcircuit has no {missing}"):
        deck_lines([port for port in PORTS if port != missing])


def test_deck_with_a_foreign_port_names_it():
    with pytest.raises(ValueError, match="port VDDIO is neither a signal nor one of KAPWR, VPWR, VPB, VGND, VNB"):
        deck_lines(PORTS + ["VDDIO"])


# Deck output
def test_case_output_gives_tables_capacitance_and_leakage():
    found = reduce_case("aobufchar_output.txt")
    tables_ = found.arcs[0]
    print(f"cell_rise {tables_.cell_rise}, cell_fall {tables_.cell_fall}, A {found.capacitance['A']}")
    assert tables_.cell_rise[0][0] == pytest.approx(0.1645550 - (0.1 + 0.01 / 0.6 / 2))
    assert tables_.rise_transition[0][0] == pytest.approx(0.1799013 - 0.1529894)
    assert tables_.cell_fall[1][1] == pytest.approx(0.3611415 - (0.1 + 0.122474 / 0.6 / 2))
    assert found.capacitance["A"] == pytest.approx((3.909481e-15 / 1.8 * 1e12, (3.909432e-15 - 1.931986e-25)
                                                    / 1.8 * 1e12))
    assert found.leakage == [({"A": 0}, pytest.approx(1.531642868e-12 * 1.8e9)),
                             ({"A": 1}, pytest.approx(1.531649807e-12 * 1.8e9))]


def test_case_energy_is_the_kapwr_charge_less_leakage_and_the_load():
    _, plan = small_plan()
    found = reduce_case("aobufchar_output.txt")
    rise = plan.runs[0]
    window = (rise.stop_ns - rise.start_ns) * 1e-9
    expected = (-1.8 * (-4.22862e-15 + 5.128101e-12 * window) - 0.0005e-12 * 1.800008 * 1.8) * 1e12
    assert found.arcs[0].rise_power[0][0] == pytest.approx(expected, rel=1e-9)
    fall = plan.runs[2]
    expected = -1.8 * (-7.07686e-15 + 5.127583e-12 * window) * 1e12
    assert (fall.edge, found.arcs[0].fall_power[0][0]) == ("fall", pytest.approx(expected, rel=1e-9))


# The reading of the extracted buffer with both pfets moved onto VPWR, and one just past the floor
@pytest.mark.parametrize("current", ["-7.304833821e-14", "6.0e-15"])
def test_vpwr_that_carries_current_fails(current):
    with pytest.raises(CharacterisationError, match="VPWR carries .* so KAPWR is not the only supply"):
        reduce_case("aobufchar_output.txt", {"idle_0_vpwr = 0.0000000000e+00": f"idle_0_vpwr = {current}"})


def test_vpwr_residue_within_the_floor_passes():
    found = reduce_case("aobufchar_output.txt", {"idle_1_vpwr = 0.0000000000e+00": "idle_1_vpwr = -5.0e-15"})
    assert len(found.leakage) == 2


def test_missing_measure_fails_with_its_name():
    with pytest.raises(CharacterisationError, match="missing measurement qs_5$"):
        reduce_case("aobufchar_missing.txt")


def test_garbled_measure_fails_with_its_name():
    with pytest.raises(CharacterisationError, match="measurement idle_1_vpwr is garbled"):
        reduce_case("aobufchar_garbled.txt")


def test_output_short_of_its_rail_fails():
    with pytest.raises(CharacterisationError, match="output ends at 1.500 V"):
        reduce_case("aobufchar_output.txt", {"ve_5_x              =  1.800000e+00": "ve_5_x = 1.5"})


# Liberty
def test_liberty_writes_the_buffer_as_an_always_on_cell(tmp_path):
    text = cell_text(written(tmp_path, [buffer_result()]))
    print(text[:600])
    assert '        always_on : "true";' in text
    kapwr = group_text(text, 'pg_pin ("KAPWR")')
    assert 'pg_type : "backup_power";' in kapwr and "related_bias_pin" not in kapwr
    vpwr = group_text(text, 'pg_pin ("VPWR")')
    assert 'pg_type : "primary_power";' in vpwr and 'related_bias_pin : "VPB";' in vpwr
    for pin in ("A", "X"):
        pin_text = group_text(text, f'pin ("{pin}")')
        assert 'related_power_pin : "KAPWR";' in pin_text and 'related_ground_pin : "VGND";' in pin_text
    output = group_text(text, 'pin ("X")')
    assert 'power_down_function : "(!KAPWR + VGND)";' in output and 'function : "A";' in output
    assert "VPWR" not in text.replace(vpwr, "")


def test_liberty_of_the_buffer_reads_back(tmp_path):
    library = liberty.read(written(tmp_path, [adder_result(), buffer_result()]))
    cell_group = select_cell(library, CELL)
    assert liberty.unquote(cell_group["always_on"]) == "true"
    kinds = {liberty.unquote(group.args[0]): liberty.unquote(group["pg_type"])
             for group in cell_group.get_groups("pg_pin")}
    assert kinds == {"KAPWR": "backup_power", "VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell",
                     "VNB": "pwell"}
    assert liberty.unquote(select_pin(cell_group, "A")["related_power_pin"]) == "KAPWR"
    power = select_pin(cell_group, "X").get_groups("internal_power")
    assert len(power) == 1 and liberty.unquote(power[0]["related_pin"]) == "A"
    assert liberty.arc_table(library, CELL, "X", "A", "positive_unate", "cell_rise")[3][3] == pytest.approx(0.38)


def test_adder_in_the_same_library_stays_on_vpwr(tmp_path):
    text = cell_text(written(tmp_path, [adder_result(), buffer_result()]), "kimira__mfa_1")
    assert "always_on" not in text and "KAPWR" not in text and "backup_power" not in text
    assert text.count('related_power_pin : "VPWR";') == 5


# Verilog
def test_verilog_of_the_buffer_has_kapwr_and_the_middle_delays(tmp_path):
    text = verilog.model(liberty.read(written(tmp_path, [buffer_result()])), CELL, "a test")
    print(text)
    assert "// Always-on buffer, x1: X follows A, fed from KAPWR" in text
    assert ("    output wire X\n`ifdef USE_POWER_PINS\n    ,\n    inout  wire KAPWR,\n    inout  wire VPWR,\n"
            "    inout  wire VGND,\n    inout  wire VPB,\n    inout  wire VNB\n`endif") in text
    assert "  assign X = A;" in text
    assert "    (A +=> X) = (0.3800:0.3800:0.3800, 0.2700:0.2700:0.2700);" in text


def test_verilog_of_a_buffer_with_small_tables_fails(tmp_path):
    with pytest.raises(ValueError, match="too small for entry"):
        verilog.model(liberty.read(written(tmp_path, [buffer_result(size=3)])), CELL, "a test")
