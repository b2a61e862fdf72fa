# ============================================================================
# route.py    grid maze router on met2 and met3
# ============================================================================

import dataclasses
import heapq

from daysizer.layout import rules
from daysizer.layout.shapes import LayoutError, RoutingError, box, draw

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# Columns carry met2 and rows carry met3. A met3 node keeps the nodes beside
# it in its row free of other nets, because two met3 wires one column apart
# would stand closer than met3 spacing.
COLUMN_PITCH = 450
ROW_PITCH    = 670
MET2_HALF    = 150   # met2 wire, 300 wide
MET2_CAP     = 185   # met2 beyond a via2 centre, 85 past the cut
MET3_HALF    = 185   # met3 wire and the end beyond a via2 centre
VIA1_MARGIN  = rules.VIA1_SIZE // 2 + rules.MET1_VIA1

MET2, MET3 = 0, 1

# ----------------------------------------------------------------------------
# Costs
# ----------------------------------------------------------------------------

STEP_COST = {(MET2, 0): 3 * COLUMN_PITCH, (MET2, 1): ROW_PITCH,
             (MET3, 0): COLUMN_PITCH, (MET3, 1): 3 * ROW_PITCH}
VIA_COST     = 1500
PIN_COST     = 2500   # met2 over a node that another net's pin may still need
ATTEMPTS     = 8


@dataclasses.dataclass
class Access:
    """A via1 from a terminal rectangle up to met2 at column k, with met2 over rows j and j + 1."""

    k: int
    j: int
    y: int

    def nodes(self):
        return [(MET2, self.k, self.j), (MET2, self.k, self.j + 1)]


@dataclasses.dataclass
class Wiring:
    nodes: set = dataclasses.field(default_factory=set)
    edges: set = dataclasses.field(default_factory=set)
    stubs: list = dataclasses.field(default_factory=list)


class Router:
    """Connects the met1 terminals of each net through met2 columns and met3 rows."""

    def __init__(self, bounds):
        self.x0 = rules.snap_down(bounds.left)
        self.y0 = rules.snap_down(bounds.bottom) - ROW_PITCH
        self.columns = (bounds.right - self.x0) // COLUMN_PITCH + 1
        self.rows = (bounds.top - self.y0) // ROW_PITCH + 2
        self.terminals = {}
        self.owner = {}
        self.wiring = {}

    def x(self, k):
        return self.x0 + k * COLUMN_PITCH

    def y(self, j):
        return self.y0 + j * ROW_PITCH

    def add(self, net, rects):
        """One terminal of net, as the met1 rectangles that may take its via1."""
        self.terminals.setdefault(net, []).append(list(rects))

    def accesses(self, rects):
        found = []
        for rect in rects:
            centre_y = rect.center().y
            j = (centre_y - self.y0) // ROW_PITCH
            first = -(-(rect.left + VIA1_MARGIN - self.x0) // COLUMN_PITCH)
            last = (rect.right - VIA1_MARGIN - self.x0) // COLUMN_PITCH
            found += [Access(k, j, centre_y) for k in range(max(first, 0), min(last, self.columns - 1) + 1)]
        return found

    # ------------------------------------------------------------------
    # Occupancy
    # ------------------------------------------------------------------

    def free(self, node, net):
        if self.owner.get(node, net) != net:
            return False
        layer, k, j = node
        if not (0 <= k < self.columns and 0 <= j < self.rows):
            return False
        if layer == MET3:
            for side in (k - 1, k + 1):
                if self.owner.get((MET3, side, j), net) != net:
                    return False
        return True

    def usable(self, access, net):
        return all(self.free(node, net) for node in access.nodes())

    def claim(self, nodes, net):
        for node in nodes:
            self.owner[node] = net

    # ------------------------------------------------------------------
    # Search
    # ------------------------------------------------------------------

    def _neighbours(self, node):
        layer, k, j = node
        yield (layer, k - 1, j), STEP_COST[(layer, 0)]
        yield (layer, k + 1, j), STEP_COST[(layer, 0)]
        yield (layer, k, j - 1), STEP_COST[(layer, 1)]
        yield (layer, k, j + 1), STEP_COST[(layer, 1)]
        yield (1 - layer, k, j), VIA_COST

    def _search(self, net, sources, targets, crowded):
        """Cheapest path from any source node to any target node, or None."""
        best = {node: 0 for node in sources}
        heap = [(0, node) for node in sorted(sources)]
        heapq.heapify(heap)
        back = {}
        while heap:
            cost, node = heapq.heappop(heap)
            if cost > best.get(node, cost):
                continue
            if node in targets:
                path = [node]
                while path[-1] in back:
                    path.append(back[path[-1]])
                return path[::-1]
            for after, step in self._neighbours(node):
                if not self.free(after, net):
                    continue
                total = cost + step + PIN_COST * crowded.get(after, 0)
                if total < best.get(after, total + 1):
                    best[after] = total
                    back[after] = node
                    heapq.heappush(heap, (total, after))
        return None

    def _crowding(self, nets):
        """How many terminals of the nets still to come may need each met2 node."""
        crowded = {}
        for net in nets:
            for rects in self.terminals[net]:
                for access in self.accesses(rects):
                    for node in access.nodes():
                        crowded[node] = crowded.get(node, 0) + 1
        return crowded

    def _sites(self, rects, net):
        """{met2 node: access} over the free accesses of one terminal."""
        return {node: access for access in self.accesses(rects) if self.usable(access, net)
                for node in access.nodes()}

    def _connect(self, net, terminals, crowded):
        """Join the terminals of net, nearest first; None, with nothing claimed, when one fails."""
        if not all(self.accesses(rects) for rects in terminals):
            raise LayoutError(f"a terminal of net {net!r} has no room for a via1 on the router grid")
        wiring = Wiring()
        centres = [rects[0].center() for rects in terminals]
        joined, remaining = [0], list(range(1, len(terminals)))
        while remaining:
            index = min(remaining, key=lambda index: min(
                abs(centres[index].x - centres[other].x) + abs(centres[index].y - centres[other].y)
                for other in joined))
            targets = self._sites(terminals[index], net)
            sources = dict.fromkeys(wiring.nodes) if wiring.nodes else self._sites(terminals[0], net)
            path = self._search(net, set(sources), set(targets), crowded)
            if path is None:
                for node in wiring.nodes:
                    if self.owner.get(node) == net:
                        del self.owner[node]
                return None
            if not wiring.nodes:
                self._stub(wiring, sources[path[0]], net)
            self._stub(wiring, targets[path[-1]], net)
            wiring.edges.update(zip(path, path[1:]))
            wiring.nodes.update(path)
            self.claim(path, net)
            joined.append(index)
            remaining.remove(index)
        return wiring

    def _stub(self, wiring, access, net):
        self.claim(access.nodes(), net)
        wiring.nodes.update(access.nodes())
        wiring.stubs.append(access)

    def route(self, order=None):
        """Route every net; nets that found no room go first in the next attempt."""
        nets = [net for net in (order or self.terminals) if len(self.terminals.get(net, [])) > 1]
        nets += [net for net in self.terminals if net not in nets and len(self.terminals[net]) > 1]
        for _ in range(ATTEMPTS):
            self.owner, self.wiring = {}, {}
            failed = []
            for position, net in enumerate(nets):
                wiring = self._connect(net, self.terminals[net], self._crowding(nets[position + 1:]))
                if wiring is None:
                    failed.append(net)
                else:
                    self.wiring[net] = wiring
            if not failed:
                return
            nets = failed + [net for net in nets if net not in failed]
        raise RoutingError(f"no room to route the nets {', '.join(failed)}")

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    def draw(self, cell):
        via1, via2 = rules.VIA1_SIZE // 2, rules.VIA2_SIZE // 2
        for wiring in self.wiring.values():
            path_nodes = {node for edge in wiring.edges for node in edge}
            for access in wiring.stubs:
                x = self.x(access.k)
                low, high = self.y(access.j) - MET2_CAP, self.y(access.j + 1) + MET2_CAP
                draw(cell, rules.MET2, box(x - MET2_HALF, low, x + MET2_HALF, high))
                draw(cell, rules.VIA1, box(x - via1, access.y - via1, x + via1, access.y + via1))
            for layer, k, j in path_nodes:
                x, y = self.x(k), self.y(j)
                if layer == MET2:
                    draw(cell, rules.MET2, box(x - MET2_HALF, y - MET2_CAP, x + MET2_HALF, y + MET2_CAP))
                else:
                    draw(cell, rules.MET3, box(x - MET3_HALF, y - MET3_HALF, x + MET3_HALF, y + MET3_HALF))
            for before, after in wiring.edges:
                (layer, k, j), (_, k2, j2) = before, after
                x, y, x2, y2 = self.x(k), self.y(j), self.x(k2), self.y(j2)
                if layer != after[0]:
                    draw(cell, rules.VIA2, box(x - via2, y - via2, x + via2, y + via2))
                elif layer == MET2:
                    half = MET2_HALF
                    draw(cell, rules.MET2, box(min(x, x2) - half, min(y, y2) - half, max(x, x2) + half, max(y, y2) + half))
                else:
                    half = MET3_HALF
                    draw(cell, rules.MET3, box(min(x, x2) - half, min(y, y2) - half, max(x, x2) + half, max(y, y2) + half))
