"""Flip-flop characterisation: trials, judging, the constraint search and the Liberty"""

import pytest

from kimira.char import deck, flop, flopcompare, liberty, tables, verilog

CORNER = deck.Corner("tt", "tt", 1.8, 25)
ENTRY = flop.flop("kimira__rdfxtp_1")
INDEX = flop.Index(slews=[0.01, 0.1], loads=[0.001, 0.002, 0.004], related=[0.01, 0.5, 1.5],
                   constrained=[0.01, 0.5, 1.5], pulse=[0.01, 0.5, 1.5], settle=[1.0, 1.2],
                   constraint_settle=[0.5, 0.6], load_settle=[0.3, 0.4, 0.5])
TABLES = {table.name: table for table in flop.tables_of(ENTRY)}
VDD = 1.8


def trial_values(trial, stores_new, glitch=False, delay=0.3, end=None):
    """Measures of one trial as judge reads them."""
    new = 1 - trial.start
    tag = trial.number
    values = {f"ve_{tag}": end if end is not None else (new if stores_new else trial.start) * VDD,
              f"tr_{tag}": None, f"tf_{tag}": None, f"hi_{tag}": VDD, f"lo_{tag}": 0.0}
    if stores_new:
        crossing = ((trial.reference_ns or trial.begin_ns) + delay) * 1e-9
        values[f"tr_{tag}" if new else f"tf_{tag}"] = crossing
        if glitch:
            values[f"tf_{tag}" if new else f"tr_{tag}"] = crossing + 1e-10
    return values


class FakeCharacteriser(flop.Characteriser):
    """A cell whose trials pass from a fixed offset on, in either sense."""

    def __init__(self, edge_ns, pass_above=True, tables_=None):
        super().__init__(ENTRY, CORNER, INDEX, session=None, log=lambda text: None)
        self.edge_ns = edge_ns
        self.pass_above = pass_above

    def simulate(self, trials):
        values = {}
        for trial in trials:
            good = trial.offset >= self.edge_ns if self.pass_above else trial.offset <= self.edge_ns
            values.update(trial_values(trial, trial.stores == good))
        self.trials += len(trials)
        return values

    def run_searches(self, searches):
        self.advance(searches)


def search(table, pass_above=True, low=-1.0, high=2.0):
    low, high = (low, high) if pass_above else (high, low)
    return flop.Search(TABLES[table], (1, 1), 0, low, high, flop.rounds_for(abs(high - low)), False,
                       pass_above=pass_above)


@pytest.mark.parametrize("pass_above", [True, False])
def test_search_finds_the_same_edge_in_either_sense(pass_above):
    characteriser = FakeCharacteriser(0.1234, pass_above)
    found = search("setup_rise", pass_above)
    characteriser.run_searches([found])
    assert abs(found.high - 0.1234) <= flop.RESOLUTION_NS
    assert abs(found.high - found.low) <= flop.RESOLUTION_NS
    # The passing side is kept
    assert (found.high >= 0.1234) if pass_above else (found.high <= 0.1234)


def test_search_that_keeps_q_finds_its_edge():
    characteriser = FakeCharacteriser(-0.3)
    found = search("save_setup_rise")
    characteriser.run_searches([found])
    assert found.high == pytest.approx(-0.3, abs=flop.RESOLUTION_NS)


@pytest.mark.parametrize("outcomes", [
    [(0.0, False), (0.5, False), (1.0, True), (1.5, True)],
    [(1.5, True), (1.0, True), (0.5, False), (0.0, False)],
])
def test_narrow_takes_the_pair_around_the_edge_in_any_order(outcomes):
    assert flop.narrow(outcomes) == (0.5, 1.0)
    swapped = [(-offset, passed) for offset, passed in outcomes]
    assert flop.narrow(swapped, pass_above=False) == (-0.5, -1.0)


def test_narrow_closes_on_the_largest_failure():
    outcomes = [(0.0, False), (0.5, True), (1.0, False), (1.5, True), (2.0, True)]
    assert flop.narrow(outcomes) == (1.0, 1.5)


@pytest.mark.parametrize("outcomes", [[(0.0, True), (1.0, True)], [(0.0, False), (1.0, False)]])
def test_narrow_without_a_flip_gives_nothing(outcomes):
    assert flop.narrow(outcomes) is None


def test_bracket_that_never_flips_names_the_cell_table_and_point():
    characteriser = FakeCharacteriser(5.0)
    with pytest.raises(tables.CharacterisationError,
                       match=r"kimira__rdfxtp_1 at tt, save_setup_rise, CLK slew 0.5 ns, SAVE slew 0.5 ns, Q from 0: "
                             r"the bracket -1.0000 to 2.0000 ns never flips \(0 of 3 offsets pass\)"):
        characteriser.run_searches([search("save_setup_rise")])


def test_relaxed_trial_that_fails_names_the_point():
    characteriser = FakeCharacteriser(5.0)
    with pytest.raises(tables.CharacterisationError,
                       match=r"setup_rise, CLK slew 0.5 ns, D slew 0.5 ns: the relaxed trial fails"):
        characteriser.run_searches([search("setup_rise")])


def test_neighbour_bracket_that_misses_falls_back_to_the_wide_one():
    characteriser = FakeCharacteriser(1.2)
    found = flop.Search(TABLES["setup_rise"], (1, 1), 0, 0.0, 0.5, flop.rounds_for(0.5), True)
    characteriser.run_searches([found])
    assert found.high == pytest.approx(1.2, abs=flop.RESOLUTION_NS)


def test_rounds_reach_the_resolution():
    assert flop.rounds_for(0.5) == 9
    assert 4.0 / 2 ** flop.rounds_for(4.0) <= flop.RESOLUTION_NS < 4.0 / 2 ** (flop.rounds_for(4.0) - 1)
    assert flop.rounds_for(0.001) == flop.LEAST_ROUNDS


def builder():
    return flop.Builder(ENTRY, CORNER, INDEX)


def test_judge_takes_a_clean_store():
    trial = builder().constraint(TABLES["setup_rise"], 0.01, 0.01, 0.3, 0)
    outcome = flop.judge(trial, trial_values(trial, True, delay=0.3), VDD, reference=0.3)
    assert outcome.passed and outcome.delay_ns == pytest.approx(0.3)


@pytest.mark.parametrize("delay, passed", [(0.3 * 1.0099, True), (0.3 * 1.0101, False)])
def test_push_out_just_inside_and_just_past_one_percent(delay, passed):
    trial = builder().constraint(TABLES["setup_rise"], 0.01, 0.01, 0.3, 0)
    assert flop.judge(trial, trial_values(trial, True, delay=delay), VDD, reference=0.3).passed == passed


def test_glitch_past_half_swing_fails_a_store():
    trial = builder().constraint(TABLES["setup_fall"], 0.01, 0.01, 0.3, 1)
    outcome = flop.judge(trial, trial_values(trial, True, glitch=True), VDD)
    assert not outcome.passed and "twice" in outcome.why


def test_crossing_fails_a_trial_that_must_keep_q():
    trial = builder().constraint(TABLES["save_setup_rise"], 0.01, 0.01, 0.3, 0)
    assert trial.stores is False
    assert not flop.judge(trial, trial_values(trial, True), VDD).passed
    assert flop.judge(trial, trial_values(trial, False), VDD).passed


@pytest.mark.parametrize("end, passed", [(1.8 - 0.17, True), (1.8 - 0.19, False)])
def test_end_value_just_inside_and_just_past_the_settle_margin(end, passed):
    trial = builder().constraint(TABLES["setup_rise"], 0.01, 0.01, 0.3, 0)
    assert flop.judge(trial, trial_values(trial, True, end=end), VDD).passed == passed


def test_setup_trial_moves_d_before_the_clock_and_hold_after():
    setup = builder().constraint(TABLES["setup_rise"], 0.5, 0.5, 0.2, 0)
    data = setup.waves["D"]
    clock_time = setup.reference_ns
    assert data.at(clock_time - 0.2) == pytest.approx(0.5)
    assert data.at(0.0) == 0 and data.at(setup.stop_ns) == 1

    hold = builder().constraint(TABLES["hold_rise"], 0.01, 0.01, 0.2, 1)
    data = hold.waves["D"]
    # D stores 0 into a Q that starts at 1, then rises after the clock
    assert data.at(hold.reference_ns) == 0
    assert data.at(hold.reference_ns + 0.2) == pytest.approx(0.5)
    assert data.at(hold.stop_ns) == 1


@pytest.mark.parametrize("smallest", [0.3, 0.6])
def test_presets_and_edges_wait_for_the_corner_to_settle(smallest):
    index = flop.Index(**{**INDEX.__dict__, "load_settle": [smallest, 1.0, 2.0]})
    made = flop.Builder(ENTRY, CORNER, index)
    wait = flop.WAIT_SHARE * smallest
    trials = [made.delay("CLK", 0, 0, 0), made.delay("CLK", 0, 2, 1), made.pin_energy("D", 0),
              made.constraint(TABLES["setup_rise"], 0.01, 0.01, 0.0, 0),
              made.constraint(TABLES["hold_fall"], 0.01, 0.01, -0.05, 0)]
    for trial in trials:
        assert trial.preset_ns - trial.fall_ns == pytest.approx(wait)
        assert trial.begin_ns - trial.preset_ns == pytest.approx(wait)
        # After the first pulse, D may move at its preset, and every other edge of D or CLK waits for begin
        for pin in ("CLK", "D"):
            for begin, _, _ in trial.waves[pin].ramps:
                if begin <= trial.fall_ns or begin == pytest.approx(trial.preset_ns - flop.FAST_NS / 2):
                    continue
                assert begin >= trial.begin_ns - 1e-9, (trial.number, pin, begin)


def test_wait_grows_with_the_corner():
    slow = flop.Builder(ENTRY, CORNER, flop.Index(**{**INDEX.__dict__, "load_settle": [0.6, 1.0, 2.0]}))
    fast = flop.Builder(ENTRY, CORNER, flop.Index(**{**INDEX.__dict__, "load_settle": [0.3, 1.0, 2.0]}))
    assert slow.wait_ns() == pytest.approx(2 * fast.wait_ns())
    assert slow.delay("CLK", 0, 0, 0).reference_ns > fast.delay("CLK", 0, 0, 0).reference_ns


def test_falling_save_is_released_before_the_rising_clock():
    trial = builder().constraint(TABLES["save_setup_fall"], 0.01, 0.5, 0.3, 0)
    save = trial.waves["SAVE"]
    assert save.at(trial.begin_ns) == 1
    assert save.at(trial.reference_ns - 0.3) == pytest.approx(0.5)
    assert TABLES["save_setup_fall"].timing_type == "setup_rising"
    assert TABLES["save_setup_fall"].constraint == "fall_constraint"
    assert TABLES["save_hold_fall"].timing_type == "hold_falling"


def test_pulse_shorter_than_its_edges_stays_a_triangle():
    wave = flop.Wave(0)
    flop.edge(wave, 1.0, 0.6, 0, 1)
    flop.edge(wave, 1.8, 0.6, 1, 0)
    # Ramps of 1 ns whose 50% points are 0.8 ns apart peak at 80% of the swing
    assert max(wave.at(time_ns) for time_ns in wave.times()) == pytest.approx(0.8)
    assert wave.at(3.0) == 0
    text = wave.pwl(1.8)
    assert text.startswith("[ 0n 0 ") and text.endswith(" ]")


def test_points_that_print_at_one_time_are_merged():
    wave = flop.Wave(0)
    flop.edge(wave, 1.0, 0.6, 0, 1)
    flop.edge(wave, 2.0 + 1e-9, 0.6, 1, 0)
    times = wave.pwl(1.0)[2:-2].split()[::2]
    assert times == sorted(set(times), key=times.index)
    assert times.count("1.5n") == 1


def test_leakage_trial_holds_its_state():
    state = {"CLK": 1, "D": 0, "SAVE": 1, "Q": 1}
    trial = builder().leakage(state)
    assert trial.leakage and trial.stop_ns > 1000
    assert trial.waves["CLK"].at(trial.stop_ns) == 1
    assert trial.waves["D"].at(0.0) == 1 and trial.waves["D"].at(trial.stop_ns) == 0
    assert trial.waves["SAVE"].at(trial.stop_ns) == 1


def test_last_measure_of_a_leakage_trial_lies_inside_its_transient():
    trial = builder().leakage({"CLK": 0, "D": 1, "SAVE": 0, "Q": 0})
    lines = flop.trial_lines(trial, ENTRY, VDD)
    stop = float(next(line for line in lines if line.startswith("tran ")).split()[2].rstrip("n"))
    last = float(next(line for line in lines if line.startswith("meas tran ve_")).split("at=")[1].rstrip("n"))
    assert stop > 50000 and last < stop


def test_missing_and_garbled_measures_fail():
    from kimira.spice import read_outcomes
    with pytest.raises(ValueError, match="missing measurement tr_3"):
        read_outcomes("ve_3 = 1.8\n", ["ve_3", "tr_3"], "fake")
    with pytest.raises(ValueError, match="garbled"):
        read_outcomes("ve_3 = 1.8.1\n", ["ve_3"], "fake")
    found = read_outcomes("ve_3 = 1.8\n meas tran tr_3 when v(oq)=0.9 rise=1 from=1.5n failed!\n",
                          ["ve_3", "tr_3"], "fake", optional={"tr_3"})
    assert found == {"ve_3": 1.8, "tr_3": None}


def flop_result():
    rows = [[0.1 * (i + 1) + 0.01 * j for j in range(len(INDEX.loads))] for i in range(len(INDEX.slews))]
    delays = {}
    for pin in ("CLK", "SAVE"):
        for edge in ("rise", "fall"):
            delays[(pin, edge)] = {"delay": rows, "slew": rows, "energy": rows}
    constraints = {}
    for table in flop.tables_of(ENTRY):
        if table.pin == "CLK":
            constraints[table.name] = [[0.2], [0.3], [0.4]]
        else:
            constraints[table.name] = [[0.01 * (i + j) for j in range(3)] for i in range(3)]
    energy = {pin: ([0.01] * 2, [0.02] * 2) for pin in ENTRY.inputs}
    capacitance = {pin: (0.0015, 0.0016) for pin in ENTRY.inputs}
    leakage = [({"CLK": 0, "D": 0, "SAVE": 0, "Q": 0}, 0.02)]
    return flop.FlopResult(ENTRY.name, CORNER, INDEX, delays, constraints, capacitance, energy, leakage)


def test_flop_liberty_round_trip(tmp_path):
    path = liberty.write([flop_result()], {ENTRY.name: ENTRY}, {ENTRY.name: 28.7776}, CORNER, "a test",
                         tmp_path / "flop.lib")
    text = path.read_text()
    assert 'clocked_on : "CLK&!SAVE";' in text and 'pg_type : "backup_power";' in text
    library = liberty.read(path)
    from liberty.parser import select_cell, select_pin
    cell = select_cell(library, ENTRY.name)
    assert liberty.unquote(select_pin(cell, "CLK")["related_power_pin"]) == "KAPWR"
    assert liberty.unquote(select_pin(cell, "D")["related_power_pin"]) == "VPWR"
    kinds = sorted(liberty.unquote(group["timing_type"]) for group in select_pin(cell, "SAVE").get_groups("timing"))
    assert kinds == ["hold_falling", "hold_rising", "setup_rising"]
    setup = next(group for group in select_pin(cell, "SAVE").get_groups("timing")
                 if liberty.unquote(group["timing_type"]) == "setup_rising")
    assert setup.get_group("fall_constraint").get_array("values").tolist()[2][1] == pytest.approx(0.03)


@pytest.mark.parametrize("point, fails", [((2, 2), False), ((3, 0), True), ((0, 3), True)])
def test_constraint_entry_just_inside_and_just_past_the_index(tmp_path, monkeypatch, point, fails):
    path = liberty.write([flop_result()], {ENTRY.name: ENTRY}, {ENTRY.name: 28.7776}, CORNER, "a test",
                         tmp_path / "flop.lib")
    monkeypatch.setattr(verilog, "SPECIFY_POINT", (1, 1))
    monkeypatch.setattr(verilog, "CONSTRAINT_POINT", point)
    if fails:
        with pytest.raises(ValueError, match="too small"):
            verilog.model(liberty.read(path), ENTRY.name, "a test")
    else:
        text = verilog.model(liberty.read(path), ENTRY.name, "a test")
        assert "$setuphold(posedge CLK, posedge D, 0.0400, 0.0400, notifier);" in text
        assert "(posedge CLK => (Q +: D)) = (0.2100:0.2100:0.2100, 0.2100:0.2100:0.2100);" in text
        assert "wire clock = CLK & ~SAVE;" in text


class StartCharacteriser(FakeCharacteriser):
    """A cell whose edge depends on Q's starting value."""

    def __init__(self, edges):
        super().__init__(0.0)
        self.edges = edges

    def simulate(self, trials):
        values = {}
        for trial in trials:
            good = trial.offset >= self.edges[trial.start]
            values.update(trial_values(trial, trial.stores == good))
        self.trials += len(trials)
        return values


@pytest.mark.parametrize("edges, kept", [({0: 0.1, 1: 0.2}, 1), ({0: 0.2, 1: 0.1}, 0)])
def test_constraints_keep_the_starting_value_with_the_larger_edge(edges, kept):
    characteriser = StartCharacteriser(edges)
    found = characteriser.constraints()
    # Tables tried from both starting values take the larger edge, in either order
    assert found["save_hold_rise"][2][2] == pytest.approx(0.2, abs=flop.RESOLUTION_NS)
    assert found["pulse_low"][1][0] == pytest.approx(0.2, abs=flop.RESOLUTION_NS)
    assert f"save_hold_rise: Q from {kept} kept after the first point" in characteriser.notes
    # Tables with one starting value take its own edge
    assert found["setup_rise"][1][1] == pytest.approx(edges[0], abs=flop.RESOLUTION_NS)
    assert found["setup_fall"][1][1] == pytest.approx(edges[1], abs=flop.RESOLUTION_NS)


def test_comparison_reads_the_written_flop(tmp_path, monkeypatch):
    monkeypatch.setattr(flopcompare, "DELAY_POINT", (1, 1))
    path = liberty.write([flop_result()], {ENTRY.name: ENTRY}, {ENTRY.name: 28.7776}, CORNER, "a test",
                         tmp_path / "flop.lib")
    figures = flopcompare.figures(liberty.read(path), ENTRY.name)
    assert figures["area (um2)"] == pytest.approx(28.7776)
    assert figures["CLK capacitance (fF)"] == pytest.approx(1.6)
    assert figures["setup of D rise, entry 1,1 (ns)"] == pytest.approx(0.02)
    assert figures["CLK high pulse (ns)"] == pytest.approx(0.3)
    assert figures["CLK to Q rise (ns)"] == pytest.approx(0.21)
    assert figures["CLK to Q energy, rise plus fall (fJ)"] == pytest.approx(200)


def test_comparison_entry_past_the_table_fails(tmp_path, monkeypatch):
    path = liberty.write([flop_result()], {ENTRY.name: ENTRY}, {ENTRY.name: 28.7776}, CORNER, "a test",
                         tmp_path / "flop.lib")
    monkeypatch.setattr(flopcompare, "DELAY_POINT", (2, 0))
    with pytest.raises(ValueError, match="too small for entry"):
        flopcompare.figures(liberty.read(path), ENTRY.name)


def test_only_optional_measures_may_fail():
    from kimira.spice import read_outcomes
    text = "ve_3 = 1.8\n meas tran hi_3 max v(oq) from=1.5n to=3n failed!\n"
    with pytest.raises(ValueError, match="measurement hi_3 failed"):
        read_outcomes(text, ["ve_3", "hi_3"], "fake", optional={"tr_3"})


@pytest.mark.parametrize("line, stops", [
    ("Error: no such device or model name vnope", True),
    ("Error: no such parameter pwlx.", True),
    ("Error on line 12 :", True),
    ("Error: measure  tr_9  when(WHEN) : out of interval", False),
    (" meas tran tr_9 when v(oq)=0.9 rise=1 from=1.5n failed!", False),
    ("ve_3                =  1.800000e+00", False),
])
def test_errors_other_than_a_measure_stop_a_run(line, stops):
    from kimira.spice import fatal
    assert fatal(line) == stops
