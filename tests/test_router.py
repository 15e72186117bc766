"""In-cell grid router"""

import pytest

from kimira.layout.router import LI, MET1, Net, RouteError, Router


def make_router(columns=9, rows=9):
    return Router(columns, rows,
                  li_allowed=lambda i, j: 0 <= i < columns and 0 <= j < rows,
                  met_allowed=lambda i, j: i % 2 == 0 and j % 2 == 1,
                  step_x=0.215, step_y=0.17)


def test_crossing_nets_use_met1_without_conflict():
    router = make_router()
    across = Net("across", [(True, frozenset({(0, 4)})), (True, frozenset({(8, 4)}))])
    wall = Net("wall", [(True, frozenset({(4, 0), (4, 1)})), (True, frozenset({(4, 7), (4, 8)}))])
    router.add_net(across)
    router.add_net(wall)
    router.run(["across", "wall"], iterations=30)
    assert router.conflicts() == {}
    layers = {layer for layer, _, _ in across.routed | wall.routed}
    assert MET1 in layers


def test_pad_terminal_takes_one_alternative():
    router = make_router()
    gate = Net("gate", [(True, frozenset({(0, 2), (0, 3)})), (False, frozenset({(6, 3), (6, 5)}))])
    router.add_net(gate)
    router.run(["gate"])
    assert gate.chosen[1] in {(6, 3), (6, 5)}
    assert (LI,) + gate.chosen[1] in gate.routed


def test_enclosed_terminal_fails():
    router = make_router()
    fence = {(i, j) for i in range(2, 7) for j in range(2, 7)} - {(4, 4), (3, 3), (3, 4), (3, 5), (4, 3), (4, 5), (5, 3), (5, 4), (5, 5)}
    router.add_net(Net("fence", [(True, frozenset(fence))]))
    router.add_net(Net("inside", [(True, frozenset({(4, 4)})), (True, frozenset({(0, 0)}))]))
    with pytest.raises(RouteError, match="inside"):
        router.run(["inside", "fence"], iterations=3)


def test_net_added_twice_fails():
    router = make_router()
    router.add_net(Net("a"))
    with pytest.raises(RouteError, match="added twice"):
        router.add_net(Net("a"))
