"""Second simulation of the flip-flop's CLK-to-Q output transition, against written and real ngspice output"""

from pathlib import Path

import pytest

from kimira.char import flopslew

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"
SMALL = CASES / "flopslew_small.lib"
REAL = FIXTURES / "flopslew_ss.txt"
VDD = 1.6
ROW = flopslew.ROWS[0]
FALL = flopslew.Row("clk_q_fall_transition", "ss", "fall", (0, 0))


def library(text=None):
    return flopslew.liberty.parse_liberty(text if text is not None else SMALL.read_text())


def edited(old, new):
    text = SMALL.read_text()
    assert old in text
    return library(text.replace(old, new, 1))


def output(first_ns, later_ns, early=0.0025, end=VDD, drop=(), garble=()):
    """ngspice output of both transients of the rise row, with the given transitions (ns)."""
    lines = []
    for tag, span, edge in (("a", first_ns, 6.4), ("b", later_ns, 11.4)):
        values = {f"first_{tag}": edge * 1e-9, f"second_{tag}": (edge + span) * 1e-9,
                  f"early_{tag}": early, f"end_{tag}": end}
        for name, value in values.items():
            if name in drop:
                continue
            lines.append(f"{name:<20}=  1.6e+0x" if name in garble else f"{name:<20}=  {value:.6e}")
    return "\n".join(lines)


def test_entry_of_the_row():
    entry = flopslew.table_entry(library(), ROW, "case")
    assert (entry.slew_ns, entry.load_pf, entry.value_ns) == (0.01, 0.0005, 0.0612)
    assert (entry.lower, entry.upper) == (0.2, 0.8)
    assert flopslew.table_entry(library(), FALL, "case").value_ns == 0.09


def test_other_corner_fails():
    with pytest.raises(ValueError, match="operating conditions are tt, not ss"):
        flopslew.table_entry(edited('default_operating_conditions : "ss"', 'default_operating_conditions : "tt"'),
                             ROW, "case")


@pytest.mark.parametrize("old, new, message", [
    ("rise_transition (", "rise_slew (", "0 tables, not one"),
    ('"0.0612, 0.08"', '"0.0612"', "unreadable table"),
    ('"0.0612, 0.08", \\\n"0.07, 0.09"', '"0.0612", "0.07"', "values are 2 by 1, not 2 by 2"),
    ('"0.0612, 0.08"', '"0.0612, 0.0x8"', "unreadable table"),
    ('"0.0612, 0.08"', '"0, 0.08"', "a transition of 0 ns"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;", "slew_derate_from_library is 0.5"),
    ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 10;", "slew_upper_threshold_pct_rise is 10"),
    ("variable_2 : total_output_net_capacitance;", "variable_2 : input_net_transition;", "template's variables"),
    ("capacitive_load_unit (1, pf);", "", "capacitive_load_unit is missing"),
    ('time_unit : "1ns";', 'time_unit : "1 fortnight";', "time_unit"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "0 rising_edge groups"),
    ('cell ("kimira__rdfxtp_1")', 'cell ("nokit__dfxtp_1")', "no cell kimira__rdfxtp_1"),
])
def test_garbled_liberty_fails(old, new, message):
    with pytest.raises(ValueError, match=message):
        flopslew.table_entry(edited(old, new), ROW, "case")


def test_liberty_in_other_units_reads_the_same_entry():
    text = SMALL.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";')
    text = text.replace("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);")
    text = text.replace('"0.0612, 0.08"', '"61.2, 80"').replace('"0.01, 0.5");\n                    index_2("0.0005, 0.01")',
                                                                '"10, 500");\n                    index_2("0.5, 10")')
    entry = flopslew.table_entry(library(text), ROW, "case")
    assert (entry.slew_ns, entry.load_pf, entry.value_ns) == pytest.approx((0.01, 0.0005, 0.0612))


def test_thresholds_left_out_are_liberty_defaults():
    text = SMALL.read_text().replace("slew_lower_threshold_pct_rise : 20;", "")
    assert flopslew.table_entry(library(text), ROW, "case").lower == 0.2


def test_entry_past_the_table_fails():
    with pytest.raises(ValueError, match="past the 2 by 2 table"):
        flopslew.table_entry(library(), flopslew.Row("far", "ss", "rise", (2, 0)), "case")


def test_missing_library_file_fails(tmp_path):
    with pytest.raises(OSError):
        flopslew.read_library(tmp_path / "nokit.lib")


def test_clock_ramp_takes_the_index_slew_between_the_thresholds():
    entry = flopslew.table_entry(library(), ROW, "case")
    begin, end = flopslew.edge_times(entry, False)
    assert end - begin == pytest.approx(0.01 / 0.6)
    assert (begin + end) / 2 == pytest.approx(flopslew.EDGE_NS)
    later = flopslew.edge_times(entry, True)
    assert later[0] - begin == pytest.approx(flopslew.LATER_NS)


def test_deck_lines_measure_the_row_edge():
    entry = flopslew.table_entry(library(), ROW, "case")
    text = flopslew.transient_lines(ROW, entry, VDD)
    assert "when v(q)=0.32 rise=1" in text and "when v(q)=1.28 rise=1" in text
    falling = flopslew.transient_lines(FALL, flopslew.table_entry(library(), FALL, "case"), VDD)
    assert "when v(q)=1.28 fall=1" in falling and "when v(q)=0.32 fall=1" in falling
    assert "min v(q)" in falling


def test_real_run_reads_and_fails_the_liberty_of_the_unsettled_characterisation():
    # The committed ss Liberty before the characteriser waited for the flop to settle gave 61.2 ps
    simulated = flopslew.reduce(REAL.read_text(), ROW, VDD, str(REAL))
    assert simulated * 1000 == pytest.approx(53.60, abs=0.01)
    assert flopslew.compare("row", 0.0612, simulated)
    assert flopslew.compare("row", 0.0546, simulated) == []


@pytest.mark.parametrize("table_ns, simulated_ns, passes", [
    (0.100, 0.1049, True), (0.100, 0.1051, False),  # 5% of the Liberty's figure, either side
    (0.100, 0.0951, True), (0.100, 0.0949, False),
    (0.020, 0.0219, True), (0.020, 0.0221, False),  # 2 ps where 5% is less
    (0.020, 0.0181, True), (0.020, 0.0179, False),
])
def test_agreement_bound(table_ns, simulated_ns, passes):
    assert (flopslew.compare("row", table_ns, simulated_ns) == []) == passes


def test_two_transients_must_agree_in_both_orders():
    assert flopslew.reduce(output(0.0536, 0.0539), ROW, VDD, "fake") == pytest.approx(0.0539)
    with pytest.raises(ValueError, match="had not settled"):
        flopslew.reduce(output(0.0536, 0.0542), ROW, VDD, "fake")
    with pytest.raises(ValueError, match="had not settled"):
        flopslew.reduce(output(0.0542, 0.0536), ROW, VDD, "fake")


def test_q_moving_before_the_edge_fails():
    with pytest.raises(ValueError, match="left its starting value"):
        flopslew.reduce(output(0.0536, 0.0536, early=0.2), ROW, VDD, "fake")


def test_q_not_reaching_its_new_value_fails():
    with pytest.raises(ValueError, match="ends at 1.400 V"):
        flopslew.reduce(output(0.0536, 0.0536, end=1.4), ROW, VDD, "fake")


def test_crossings_out_of_order_fail():
    with pytest.raises(ValueError, match="out of order"):
        flopslew.reduce(output(-0.01, -0.01), ROW, VDD, "fake")


@pytest.mark.parametrize("name", ["first_a", "second_b", "early_a", "end_b"])
def test_missing_measure_fails(name):
    with pytest.raises(ValueError, match=f"missing measurement {name}"):
        flopslew.reduce(output(0.0536, 0.0536, drop=(name,)), ROW, VDD, "fake")


def test_garbled_measure_fails():
    with pytest.raises(ValueError):
        flopslew.reduce(output(0.0536, 0.0536, garble=("second_a",)), ROW, VDD, "fake")


def test_failed_measure_fails():
    text = output(0.0536, 0.0536, drop=("second_a",)) + "\n meas tran second_a when v(q)=1.28 rise=1 from=6n failed!"
    with pytest.raises(ValueError, match="second_a failed"):
        flopslew.reduce(text, ROW, VDD, "fake")


def test_missing_netlist_fails(tmp_path, capsys):
    assert flopslew.main(["--lib-dir", str(tmp_path), "--netlist", str(tmp_path / "none.spice"),
                          "--run-dir", str(tmp_path / "run")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_missing_library_fails(tmp_path, capsys):
    netlist = tmp_path / "kimira__rdfxtp_1.spice"
    netlist.write_text(".subckt kimira__rdfxtp_1 CLK D SAVE KAPWR VGND VNB VPB VPWR Q\n.ends\n")
    assert flopslew.main(["--lib-dir", str(tmp_path), "--netlist", str(netlist),
                          "--run-dir", str(tmp_path / "run")]) == 1
    assert "clk_q_rise_transition" in capsys.readouterr().err
