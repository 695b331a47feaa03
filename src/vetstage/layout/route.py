"""Grid router for drawn cells: met2 runs east-west, met3 north-south."""

import heapq
from math import ceil, floor, hypot

import klayout.db as db

from vetstage.layout.primitives import MET2, MET3, VIA2

PITCH = 800
LAYERS = (MET2, MET3)

# half sizes of a wire or via pad at a node, x and y, in nm
PAD = {MET2: (185, 160), MET3: (170, 170)}
SPACE = {MET2: 140, MET3: 300}
VIA_COST = 3
RETRIES = 30
ACCESS_NODES = 3


class RoutingError(RuntimeError):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


def gap(a, b):
    """Euclidean distance between two boxes, 0 when they touch or overlap."""
    dx = max(a.left - b.right, b.left - a.right, 0)
    dy = max(a.bottom - b.top, b.bottom - a.top, 0)
    return hypot(dx, dy)


def touches(a, b):
    return a.left <= b.right and b.left <= a.right and a.bottom <= b.top and b.bottom <= a.top


class Router:
    """Nodes every PITCH nm on two layers.

    A node next to a pin shape is either the pin's own (its pad would touch the
    shape) or closed to every net, its owner included, so that no route leaves
    a gap under the spacing rule against any shape, of its own net or another.
    """

    def __init__(self, area):
        self.i0, self.i1 = ceil(area.left / PITCH), floor(area.right / PITCH)
        self.j0, self.j1 = ceil(area.bottom / PITCH), floor(area.top / PITCH)
        self.touching = {}
        self.near = {}
        self.closed = {}
        self.pin_shapes = []
        self.pins = {}
        self.owner = {}
        self.pin_nodes = []
        self.used = {}
        self.routes = {}

    # nodes
    def pad(self, node):
        layer, i, j = node
        hx, hy = PAD[LAYERS[layer]]
        x, y = i * PITCH, j * PITCH
        return db.Box(x - hx, y - hy, x + hx, y + hy)

    def _around(self, layer, box, reach):
        hx, hy = PAD[LAYERS[layer]]
        for i in range(max(self.i0, floor((box.left - hx - reach) / PITCH)),
                       min(self.i1, ceil((box.right + hx + reach) / PITCH)) + 1):
            for j in range(max(self.j0, floor((box.bottom - hy - reach) / PITCH)),
                           min(self.j1, ceil((box.top + hy + reach) / PITCH)) + 1):
                yield (layer, i, j)

    # shapes
    def pin(self, net, shapes):
        """Register metal of net that a route may land on, as [(layer, box in nm)]."""
        index = len(self.pin_shapes)
        self.pin_shapes.append((net, shapes))
        self.pins.setdefault(net, []).append(index)
        for layer_name, box in shapes:
            layer = LAYERS.index(layer_name)
            for node in self._around(layer, box, SPACE[layer_name]):
                pad = self.pad(node)
                if touches(pad, box):
                    self.touching.setdefault(node, set()).add((net, index))
                elif gap(pad, box) < SPACE[layer_name]:
                    self.near.setdefault(node, set()).add(net)

    def keep_out(self, layer_name, box, space, allow=None):
        """Close nodes within space of box, except those that touch a pin of net allow."""
        layer = LAYERS.index(layer_name)
        for node in self._around(layer, box, space):
            pad = self.pad(node)
            if touches(pad, box) or gap(pad, box) < space:
                self.closed.setdefault(node, set()).add(allow)

    def settle(self):
        """Decide the owner of every node near a shape; every pin must keep one node."""
        self.blocked = set()
        for node in set(self.touching) | set(self.near) | set(self.closed):
            nets = {net for net, _ in self.touching.get(node, ())}
            near = self.near.get(node, set())
            allowed = self.closed.get(node, set())
            if (len(nets) > 1 or near - nets or (near and not nets)
                    or any(net is None or net not in nets for net in allowed)):
                self.blocked.add(node)
            elif nets:
                self.owner[node] = next(iter(nets))
        self.pin_nodes = [set() for _ in self.pin_shapes]
        for node, found in self.touching.items():
            if node not in self.blocked:
                for _, index in found:
                    self.pin_nodes[index].add(node)
        lost = [self.pin_shapes[index] for index, nodes in enumerate(self.pin_nodes) if not nodes]
        if lost:
            raise RoutingError(f"pins with no free node: {lost[:4]}")

        # Keep met3 over a small met2 pin for its own net, or a route passing
        # over it early can seal the pin in.
        for index, nodes in enumerate(self.pin_nodes):
            net = self.pin_shapes[index][0]
            if len(nodes) <= ACCESS_NODES:
                for layer, i, j in nodes:
                    above = (1, i, j)
                    if layer == 0 and above not in self.blocked and above not in self.owner:
                        self.owner[above] = net

    # search
    def _open(self, node, net):
        _, i, j = node
        return (self.i0 <= i <= self.i1 and self.j0 <= j <= self.j1 and node not in self.blocked
                and self.owner.get(node, net) == net and self.used.get(node, net) == net)

    def _steps(self, node):
        layer, i, j = node
        if layer == 0:
            yield (0, i - 1, j), 1
            yield (0, i + 1, j), 1
        else:
            yield (1, i, j - 1), 1
            yield (1, i, j + 1), 1
        yield (1 - layer, i, j), VIA_COST

    def _search(self, net, tree, targets):
        cost = {node: 0 for node in tree}
        came = {}
        queue = [(0, node) for node in tree]
        heapq.heapify(queue)
        while queue:
            spent, node = heapq.heappop(queue)
            if spent > cost[node]:
                continue
            if node in targets:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path
            for step, price in self._steps(node):
                if not self._open(step, net):
                    continue
                total = spent + price
                if total < cost.get(step, total + 1):
                    cost[step] = total
                    came[step] = node
                    heapq.heappush(queue, (total, step))
        return None

    def connect(self, net):
        """Join every pin of net by a tree of shortest paths, nearest pin first."""
        pins = self.pins.get(net, [])
        if len(pins) < 2:
            return
        tree = set(self.pin_nodes[pins[0]])
        waiting = {node: index for index in pins[1:] for node in self.pin_nodes[index]}
        nodes, edges = set(), []
        while waiting:
            path = self._search(net, tree, waiting)
            if path is None:
                raise RoutingError(f"net {net} has pins that no path reaches", net)
            reached = waiting[path[0]]
            nodes.update(path)
            edges.extend(zip(path, path[1:]))
            tree.update(path)
            tree.update(self.pin_nodes[reached])
            waiting = {node: index for node, index in waiting.items() if index != reached}
        for node in nodes:
            self.used[node] = net
        self.routes[net] = (nodes, edges)

    def route(self, order):
        """Route nets in order; a net that fails moves to the front and all start again."""
        order = list(order)
        for _ in range(RETRIES):
            self.used, self.routes = {}, {}
            try:
                for net in order:
                    self.connect(net)
                return order
            except RoutingError as error:
                order.remove(error.net)
                order.insert(0, error.net)
        raise RoutingError(f"no order of {len(order)} nets routes; last to fail: {order[0]}")

    # drawing
    def draw(self, cell):
        layout = cell.layout()
        shapes = {layer: cell.shapes(layout.layer(*layer)) for layer in (MET2, MET3, VIA2)}
        for net, (nodes, edges) in self.routes.items():
            for node in nodes:
                shapes[LAYERS[node[0]]].insert(self.pad(node))
            for a, b in edges:
                if a[0] != b[0]:
                    x, y = a[1] * PITCH, a[2] * PITCH
                    shapes[VIA2].insert(db.Box(x - 100, y - 100, x + 100, y + 100))
                    continue
                first, last = self.pad(min(a, b)), self.pad(max(a, b))
                shapes[LAYERS[a[0]]].insert(first + last)
