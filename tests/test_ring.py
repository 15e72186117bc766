"""Ring structure layout and schematic"""

from pathlib import Path

import pytest

from kimira.structures import ring

CASES = Path(__file__).parent / "cases" / "ring"


def widths():
    macros = ring.load_macros({ring.ADDERS["kimira__ring_mfa"], ring.ADDERS["kimira__ring_fa"], ring.NAND,
                               ring.ISOLATION, ring.FLOP, ring.INVERTER, ring.BUFFER, ring.ISLAND_TAP,
                               ring.OUTPUT_TAP, *ring.SWITCHES, ring.ALWAYS_ON_BUFFER})
    return {name: macro.width for name, macro in macros.items()}


@pytest.fixture(scope="module", params=sorted(ring.ADDERS))
def placed(request):
    instances, width = ring.instance_list(request.param, widths())
    return request.param, instances, width


# Instance list
def test_fifteen_adders_in_a_chain(placed):
    structure, instances, _ = placed
    adders = sorted((i for i in instances if i.cell == ring.ADDERS[structure]), key=lambda i: int(i.name[5:]))
    assert len(adders) == 15
    assert [a.pins["CIN"] for a in adders] == [f"c{k}" for k in range(15)]
    assert [a.pins["COUT"] for a in adders] == [f"c{k}" for k in range(1, 16)]
    assert all(a.pins["A"] == "PA" and a.pins["B"] == "PB" and a.pins["VPB"] == "KAPWR" for a in adders)


def loop_order(instances):
    """The ring row's adders and NAND from left to right."""
    row = sorted((i for i in instances if i.row == "ring"), key=lambda i: i.x)
    return [i.name for i in row if i.name.startswith("adder") or i.name == "enable"]


def test_loop_is_folded(placed):
    _, instances, _ = placed
    loop = [f"adder{k}" for k in range(1, 16)] + ["enable"]
    folded = [name for pair in zip(loop[:8], reversed(loop[8:])) for name in pair]
    assert loop_order(instances) == folded
    assert folded[:4] == ["adder1", "enable", "adder2", "adder15"]


def test_no_loop_net_passes_over_more_than_one_cell(placed):
    _, instances, _ = placed
    places = {name: index for index, name in enumerate(loop_order(instances))}
    loop = [f"adder{k}" for k in range(1, 16)] + ["enable"]
    for driver, load in zip(loop, loop[1:] + loop[:1]):
        assert abs(places[driver] - places[load]) <= 2, (driver, load)


def test_adders_mirrored_to_run_their_half_of_the_loop(placed):
    structure, instances, _ = placed
    adders = {i.name: i for i in instances if i.cell == ring.ADDERS[structure]}
    # kimira__mfa_1 carries left to right as drawn and fa_1 right to left
    natural = structure == "kimira__ring_mfa"
    for stage in range(1, 16):
        rightward = stage <= 8
        assert adders[f"adder{stage}"].flip == (natural != rightward), stage


def test_taps_within_the_platform_spacing(placed):
    _, instances, width = placed
    for row, tap in (("ring", ring.ISLAND_TAP), ("output", ring.OUTPUT_TAP)):
        cells = sorted((i for i in instances if i.row == row), key=lambda i: i.x)
        taps = [i.x for i in cells if i.cell == tap]
        assert taps[0] == cells[0].x
        assert all(later - earlier <= 2 * ring.TAP_DISTANCE + 1e-9 for earlier, later in zip(taps, taps[1:]))
        end = max(i.x + i.width for i in cells)
        assert end - taps[-1] <= 2 * ring.TAP_DISTANCE + 1e-9
    assert not any(i.cell == ring.OUTPUT_TAP for i in instances if i.row == "ring")


def test_switches_and_buffers_in_the_middle(placed):
    structure, instances, _ = placed
    ring_row = [i for i in sorted(instances, key=lambda i: i.x) if i.row == "ring" and i.cell != ring.ISLAND_TAP]
    names = [i.name for i in ring_row]
    start = names.index("adder13") + 1
    assert names[start:start + 4] == ["switch1", "sleep1", "sleep2", "switch2"]
    assert names[start + 4] == "adder5"
    assert len(names[:start]) == len(names[start + 4:]) == 8


def test_output_row_starts_under_adder15(placed):
    _, instances, width = placed
    adder15 = next(i for i in instances if i.name == "adder15")
    output = sorted((i for i in instances if i.row == "output"), key=lambda i: i.x)
    assert output[0].x == adder15.x
    assert next(i for i in output if i.cell != ring.OUTPUT_TAP).name == "clamp"
    assert output[-1].x + output[-1].width <= width


def test_output_row_on_vout(placed):
    _, instances, _ = placed
    output = [i for i in instances if i.row == "output"]
    cells = [i.cell for i in output if i.cell != ring.OUTPUT_TAP]
    assert cells.count(ring.FLOP) == 4 and cells.count(ring.INVERTER) == 4
    assert cells.count(ring.BUFFER) == 2 and cells.count(ring.ISOLATION) == 1
    assert all(i.pins["VPWR"] == "VOUT" for i in output)
    clamp = next(i for i in output if i.cell == ring.ISOLATION)
    assert clamp.pins == {"A": "c15", "SLEEP": "ISO", "X": "clamped", "VPWR": "VOUT", "VPB": "VOUT",
                          "VGND": "VGND", "VNB": "VGND"}


def test_inner_nets_never_shadow_ports(placed):
    _, instances, _ = placed
    ports = {port.lower() for port in ring.PORTS}
    inner = {net for i in instances for net in i.pins.values()} - set(ring.PORTS)
    assert not {net.lower() for net in inner} & ports


# Schematic
def test_schematic_lists_every_instance(placed):
    structure, instances, _ = placed
    text = ring.schematic_text(structure, instances)
    assert text.splitlines()[0].startswith(f"* {structure}, generated by kimira.structures.ring")
    assert f".subckt {structure} {' '.join(ring.PORTS)}" in text
    assert sum(1 for line in text.splitlines() if line.startswith("X")) == len(instances)


def test_schematic_with_an_unknown_pin_fails():
    instances, _ = ring.instance_list("kimira__ring_mfa", widths())
    instances[0].pins["NOPE"] = "x"
    with pytest.raises(ring.RingError, match="has no port NOPE"):
        ring.schematic_text("kimira__ring_mfa", instances)


# Tracks
def read_nets(name="tracks.txt"):
    nets = []
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, exit, *points = line.split()
        nets.append(ring.Net(name, [tuple(float(v) for v in point.split(",")) for point in points],
                             "" if exit == "-" else exit))
    return nets


def test_nets_share_a_track_only_where_they_do_not_overlap():
    rules = ring.Rules()
    nets = {net.name: net for net in ring.assign_tracks(read_nets(), [3.0, 2.37, 1.74], ring.Obstacles(), rules,
                                                        50.0)}
    # Nets choose from left to right, each the free track nearest its vias
    assert nets["long"].track == 0
    assert nets["short_left"].track == 1
    assert nets["short_right"].track == 1
    assert nets["crossing"].track == 2


def test_folded_carries_fit_two_tracks():
    rules = ring.Rules()
    nets = ring.assign_tracks(read_nets("tracks_chain.txt"), [3.0, 2.37], ring.Obstacles(), rules, 100.0)
    assert [net.track for net in nets] == [0, 1, 0, 1, 0]
    for first in nets:
        for second in nets:
            if first is not second and first.track == second.track:
                low1, high1 = ring.track_extent(first, rules, 100.0)
                low2, high2 = ring.track_extent(second, rules, 100.0)
                assert high1 + rules.met3_space <= low2 or high2 + rules.met3_space <= low1


def test_too_few_tracks_fail():
    with pytest.raises(ring.RingError, match="no free met3 track"):
        ring.assign_tracks(read_nets(), [3.0], ring.Obstacles(), ring.Rules(), 50.0)


# Access points
def test_pin_under_met1_has_no_access_point():
    macro = ring.read_macros(CASES / "no_access.lef")["blocked_1"]
    instance = ring.Instance("blocked", "blocked_1", "ring", {"A": "a", "Y": "y"})
    obstacles = ring.Obstacles()
    rules = ring.Rules()
    for layer, net, _, shape in ring.instance_shapes(instance, macro, rules.height):
        obstacles.add(layer, net, shape)
    assert ring.find_access(instance, "Y", macro, obstacles, rules, rules.height, "y")
    with pytest.raises(ring.RingError, match="no access point on pin A"):
        ring.find_access(instance, "A", macro, obstacles, rules, rules.height, "a")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ring.RingError, match="no such LEF file"):
        ring.read_macros(tmp_path / "none.lef")


def test_kit_cells_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ring.RingError, match="PDK_ROOT is not set"):
        ring.cell_files(ring.NAND, "build/gds")
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(ring.RingError, match="holds no sky130A"):
        ring.cell_files(ring.NAND, "build/gds")
