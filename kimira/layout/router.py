"""Grid router for li1 and met1 inside a cell"""

import heapq
from dataclasses import dataclass, field

LI = 0
MET1 = 1


class RouteError(RuntimeError):
    """A net that the router could not connect without a conflict."""


@dataclass
class Net:
    name: str
    terminals: list = field(default_factory=list)  # (whole, frozenset of li nodes)
    routed: set = field(default_factory=set)  # (layer, i, j) nodes added by routing
    chosen: list = field(default_factory=list)  # node reached for each terminal

    @property
    def fixed(self):
        nodes = set()
        for whole, members in self.terminals:
            if whole:
                nodes |= members
        return nodes


class Router:
    """PathFinder-style negotiated routing on a slot grid.

    li1 nodes sit on every slot (i) and every row (j); two nets' li1 nodes must
    differ by two steps in i or j. met1 nodes sit on even slots and odd rows; a
    via joins li1 and met1 at such a node, and no two vias may share a column on
    neighbouring met1 rows.
    """

    def __init__(self, columns, rows, li_allowed, met_allowed, step_x, step_y, via_allowed=None):
        self.columns = columns
        self.via_allowed = via_allowed or (lambda i, j: True)
        self.rows = rows
        self.li_allowed = li_allowed
        self.met_allowed = met_allowed
        self.step_x = step_x
        self.step_y = step_y
        self.nets = {}
        self.history = {}

    def add_net(self, net):
        if net.name in self.nets:
            raise RouteError(f"net {net.name} added twice")
        self.nets[net.name] = net

    # Ownership maps
    def _li_owners(self, exclude=None):
        owners = {}
        for net in self.nets.values():
            if net.name == exclude:
                continue
            for node in net.fixed:
                owners.setdefault(node, set()).add((net.name, True))
            for layer, i, j in net.routed:
                if layer == LI:
                    owners.setdefault((i, j), set()).add((net.name, False))
        return owners

    def _met_owners(self, exclude=None):
        owners = {}
        for net in self.nets.values():
            if net.name == exclude:
                continue
            for layer, i, j in net.routed:
                if layer == MET1:
                    owners.setdefault((i, j), set()).add(net.name)
        return owners

    def _vias(self, net):
        return {(i, j) for layer, i, j in net.routed if layer == MET1
                and (LI, i, j) in net.routed | {(LI,) + node for node in net.fixed}}

    def _via_owners(self, exclude=None):
        owners = {}
        for net in self.nets.values():
            if net.name == exclude:
                continue
            for node in self._vias(net):
                owners.setdefault(node, set()).add(net.name)
        return owners

    # Costs
    def _li_cost(self, net, i, j, li_owners, present):
        if not self.li_allowed(i, j):
            return None
        penalty = 0.0
        for di in (-1, 0, 1):
            for dj in (-1, 0, 1):
                for owner, fixed in li_owners.get((i + di, j + dj), ()):
                    if owner == net.name:
                        continue
                    if fixed:
                        return None
                    penalty += 1.0
        base = 1.0 + self.history.get((LI, i, j), 0.0)
        return base * (1.0 + present * penalty)

    def _met_cost(self, net, i, j, met_owners, present):
        if not self.met_allowed(i, j):
            return None
        penalty = sum(1.0 for owner in met_owners.get((i, j), ()) if owner != net.name)
        base = 1.0 + self.history.get((MET1, i, j), 0.0)
        return base * (1.0 + present * penalty)

    def _via_cost(self, net, i, j, via_owners, present, own_vias):
        if not self.via_allowed(i, j):
            return None
        penalty = 0.0
        for dj in (-2, 2):
            if (i, j + dj) in own_vias:
                return None
            penalty += len(via_owners.get((i, j + dj), ()))
        return 2.5 * (1.0 + present * penalty)

    def _route_net(self, net, present):
        li_owners = self._li_owners(exclude=net.name)
        met_owners = self._met_owners(exclude=net.name)
        via_owners = self._via_owners(exclude=net.name)
        net.routed = set()
        net.chosen = [None] * len(net.terminals)
        if not net.terminals:
            return

        # Seed from the first terminal
        whole, members = net.terminals[0]
        if whole:
            tree = {(LI,) + node for node in members}
            sources = tree
        else:
            tree = set()
            sources = {(LI,) + node for node in members}
        pending = list(range(1, len(net.terminals)))
        if not pending and not whole:
            node = min(node for node in members if self.li_allowed(*node))
            net.chosen[0] = node
            net.routed = {(LI,) + node}
            return

        while pending:
            targets = {}
            for index in pending:
                for node in net.terminals[index][1]:
                    targets[(LI,) + node] = index
            path = self._search(net, sources, targets, present, li_owners, met_owners, via_owners, tree)
            if path is None:
                raise RouteError(f"net {net.name}: no path to its terminals")
            reached = targets[path[-1]]
            pending.remove(reached)
            net.chosen[reached] = path[-1][1:]
            if not tree:
                net.chosen[0] = path[0][1:]
            tree |= set(path)
            if net.terminals[reached][0]:
                tree |= {(LI,) + node for node in net.terminals[reached][1]}
            sources = tree
        if whole:
            net.chosen[0] = min(members)

        net.routed = tree - {(LI,) + node for node in net.fixed}

    def _search(self, net, sources, targets, present, li_owners, met_owners, via_owners, tree):
        own_vias = {(i, j) for layer, i, j in tree if layer == MET1 and (LI, i, j) in tree}
        dist = {}
        previous = {}
        queue = []
        for node in sources:
            if node[0] == LI and self._li_cost(net, node[1], node[2], li_owners, present) is None:
                continue
            dist[node] = 0.0
            heapq.heappush(queue, (0.0, node))

        while queue:
            cost, node = heapq.heappop(queue)
            if cost > dist.get(node, float("inf")):
                continue
            if node in targets and node not in sources:
                path = [node]
                while path[-1] in previous:
                    path.append(previous[path[-1]])
                return path[::-1]
            layer, i, j = node
            for neighbour, step in self._neighbours(layer, i, j):
                n_layer, n_i, n_j = neighbour
                if n_layer == LI:
                    node_cost = self._li_cost(net, n_i, n_j, li_owners, present)
                else:
                    node_cost = self._met_cost(net, n_i, n_j, met_owners, present)
                if node_cost is None:
                    continue
                if n_layer != layer:
                    via = self._via_cost(net, i, j, via_owners, present, own_vias)
                    if via is None:
                        continue
                    node_cost += via
                total = cost + step * node_cost
                if total < dist.get(neighbour, float("inf")):
                    dist[neighbour] = total
                    previous[neighbour] = node
                    heapq.heappush(queue, (total, neighbour))
        return None

    def _neighbours(self, layer, i, j):
        if layer == LI:
            for di, dj, step in ((1, 0, 1.0), (-1, 0, 1.0), (0, 1, 0.8), (0, -1, 0.8)):
                n_i, n_j = i + di, j + dj
                if 0 <= n_i < self.columns and 0 <= n_j < self.rows:
                    yield (LI, n_i, n_j), step
            if self.met_allowed(i, j):
                yield (MET1, i, j), 1.0
        else:
            for di, dj, step in ((2, 0, 1.2), (-2, 0, 1.2), (0, 2, 1.0), (0, -2, 1.0)):
                n_i, n_j = i + di, j + dj
                if 0 <= n_i < self.columns and 0 <= n_j < self.rows:
                    yield (MET1, n_i, n_j), step
            yield (LI, i, j), 1.0

    # Conflicts between routed nets
    def conflicts(self):
        found = {}
        li_owners = self._li_owners()
        for (i, j), owners in li_owners.items():
            names = {name for name, _ in owners}
            for di in (-1, 0, 1):
                for dj in (-1, 0, 1):
                    for other, _ in li_owners.get((i + di, j + dj), ()):
                        for name in names:
                            if other != name:
                                found[(LI, i, j)] = found.get((LI, i, j), 0) + 1
        for (i, j), owners in self._met_owners().items():
            if len(owners) > 1:
                found[(MET1, i, j)] = len(owners)
        vias = {}
        for net in self.nets.values():
            for node in self._vias(net):
                vias.setdefault(node, []).append(net.name)
        for (i, j), names in vias.items():
            if len(names) > 1 or (i, j + 2) in vias:
                found[(MET1, i, j)] = found.get((MET1, i, j), 0) + 1
        return found

    def run(self, order, iterations=150, log=None):
        present = 0.5
        for iteration in range(1, iterations + 1):
            for name in order:
                self._route_net(self.nets[name], present)
            found = self.conflicts()
            if log:
                log(f"routing pass {iteration}: {len(found)} conflicts")
            if not found:
                return iteration
            for node in found:
                self.history[node] = self.history.get(node, 0.0) + 1.0
            present *= 1.3
        raise RouteError(f"{len(found)} conflicts left after {iterations} passes: "
                         + ", ".join(str(node) for node in sorted(found)[:8]))
