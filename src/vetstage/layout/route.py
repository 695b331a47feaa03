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
HALO_COST = 6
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
        self.shielded = set()
        self.shield_nodes = set()
        self.halo = set()
        self.partners = {}
        self.flip = None
        self.sensitive = set()
        self.reach = 1
        self.guarded = set()
        self.exclusion = set()
        self.lopsided = False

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

    def shield(self, nets):
        """Keep other nets off the track beside the routes of nets and their long pins, where a way round exists.

        A wire beside a shielded net would couple into it; a crossing costs nothing more.
        Such a track costs HALO_COST a node rather than being closed, because a device's
        other terminals beside a shielded pin may have no other way out.
        """
        self.shielded = set(nets)
        for net, shapes in self.pin_shapes:
            if net in self.shielded:
                for layer_name, box in shapes:
                    if max(box.width(), box.height()) < 2 * PITCH:
                        continue
                    layer = LAYERS.index(layer_name)
                    self.shield_nodes.update(node for node in self._around(layer, box, PITCH)
                                             if gap(self.pad(node), box) < PITCH)

    def mirror(self, pairs, axis):
        """Route the second net of each pair as the mirror image of the first about x = axis nm.

        axis must lie on a grid line or halfway between two, and the pins of the
        two nets must be mirror images.
        """
        if (2 * axis) % PITCH:
            raise ValueError(f"a mirror at x = {axis} nm maps no grid line onto another")
        self.flip = 2 * axis // PITCH
        for a, b in pairs:
            self.partners[a], self.partners[b] = b, a

    def guard(self, nets, tracks=1):
        """Keep every part of a route that is not its own mirror image so many tracks clear of nets.

        Only a net's mirror-image part may come near a route or a pin of nets, so that
        whatever couples into one side couples into the other alike.
        """
        self.sensitive = set(nets)
        self.reach = tracks
        for net, shapes in self.pin_shapes:
            if net in self.sensitive:
                for layer_name, box in shapes:
                    for layer in (0, 1):
                        self.guarded.update(node for node in self._around(layer, box, tracks * PITCH)
                                            if gap(self.pad(node), box) < tracks * PITCH)
        self.exclusion = set(self.guarded)

    def image(self, node):
        layer, i, j = node
        return (layer, self.flip - i, j)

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
        if self.lopsided and node in self.exclusion and net not in self.sensitive:
            return False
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

    def _open_both(self, node, net, partner):
        image = self.image(node)
        if partner == net:
            return self._open(node, net) and (image == node or self._open(image, net)) and node[1] <= self.flip / 2
        return image != node and self._open(node, net) and self._open(image, partner)

    def _search(self, net, tree, targets, partner=None):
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
                if not (self._open_both(step, net, partner) if partner else self._open(step, net)):
                    continue
                total = spent + price
                if net not in self.shielded and (step in self.halo or step in self.shield_nodes):
                    total += HALO_COST
                if total < cost.get(step, total + 1):
                    cost[step] = total
                    came[step] = node
                    heapq.heappush(queue, (total, step))
        return None

    def connect(self, net):
        """Join every pin of net by a tree of shortest paths, nearest pin first.

        A net with a partner is routed together with the partner's mirror image.
        """
        partner = self.partners.get(net)
        self.lopsided = False
        if partner in self.routes:
            return
        pins = self.pins.get(net, [])
        if partner:
            self._connect_pair(net, partner)
            return
        if len(pins) < 2:
            return
        nodes, edges = set(), []
        pairs = self._self_pairs(net) if self.flip is not None else []
        if pairs:
            tree = self._symmetric_tree(net, pins, pairs, nodes, edges)
            waiting = {node: index for index in pins for node in self.pin_nodes[index] if not self.pin_nodes[index] & tree}
        else:
            tree = set(self.pin_nodes[pins[0]])
            waiting = {node: index for index in pins[1:] for node in self.pin_nodes[index]}
        self.lopsided = True
        self._grow(net, tree, waiting, nodes, edges)
        self._commit(net, nodes, edges)

    def _grow(self, net, tree, waiting, nodes, edges, partner=None):
        """Paths from tree to every pin in waiting ({node: pin}), added to nodes and edges."""
        while waiting:
            path = self._search(net, tree, waiting, partner)
            if path is None:
                self.lopsided = False
                raise RoutingError(f"net {net} has pins that no path reaches", net)
            reached = waiting[path[0]]
            nodes.update(path)
            edges.extend(zip(path, path[1:]))
            tree.update(path)
            tree.update(self.pin_nodes[reached])
            waiting = {node: index for node, index in waiting.items() if index != reached}
        self.lopsided = False
        return tree

    def _connect_pair(self, net, partner):
        """net's pins on the left joined with the partner's on the right as mirror images, then
        each net's pins on the far side joined to its own tree, where the two cannot mirror."""
        near = [index for index in self.pins.get(net, []) if all(i < self.flip / 2 for _, i, _ in self.pin_nodes[index])]
        nodes, edges, tree = set(), [], set()
        if near:
            usable = lambda node: self._open_both(node, net, partner)
            tree = {node for node in self.pin_nodes[near[0]] if usable(node)}
            waiting = {node: index for index in near[1:] for node in self.pin_nodes[index] if usable(node)}
            self._grow(net, tree, waiting, nodes, edges, partner)
            if any(not self.pin_nodes[index] & tree for index in near):
                raise RoutingError(f"net {net} has pins that no mirrored path reaches", net)
        images = {self.image(node) for node in tree}
        image_edges = [(self.image(a), self.image(b)) for a, b in edges]
        self._commit(net, nodes, edges)
        self._commit(partner, {self.image(node) for node in nodes}, image_edges)

        # the far side, lopsided
        for name, grown in ((net, tree), (partner, images)):
            far = {node: index for index in self.pins.get(name, []) for node in self.pin_nodes[index]
                   if not self.pin_nodes[index] & grown}
            if not far:
                continue
            if not grown:
                first = far[next(iter(far))]
                grown = set(self.pin_nodes[first])
                far = {node: index for node, index in far.items() if index != first}
            more, more_edges = set(), []
            self.lopsided = True
            self._grow(name, grown, far, more, more_edges)
            self._commit(name, more, more_edges)

    def _self_pairs(self, net):
        """Pins of net that are mirror images, of each other or of themselves, the left one first,
        with the nodes of the left one whose images touch the right one."""
        pins = self.pins.get(net, [])
        found = []
        for k in pins:
            for m in pins:
                nodes = {node for node in self.pin_nodes[k] if self.image(node) in self.pin_nodes[m] and node[1] <= self.flip / 2}
                if nodes and (m != k or any(node[1] < self.flip / 2 for node in nodes)):
                    found.append((k, m, nodes))
        return found

    def _symmetric_tree(self, net, pins, pairs, nodes, edges):
        """Join the left pins of pairs and the axis by paths whose mirror images are routed too."""
        # Both halves meet on the axis, outside the guarded nets' surroundings where the rest
        # of the net must still reach the tree.
        paired = {index for k, m, _ in pairs for index in (k, m)}
        lopsided = any(index not in paired for index in pins)
        axis = {(layer, self.flip // 2, j) for layer in (0, 1) for j in range(self.j0, self.j1 + 1) if self.flip % 2 == 0}
        axis = {node for node in axis if self._open(node, net) and not (lopsided and node in self.exclusion)}
        if not axis:
            raise RoutingError(f"net {net}: no node on the mirror's axis where both halves can meet", net)
        tree = {node for node in pairs[0][2] if self._open_image(node, net)}
        waiting = {node: k for k, _, usable in pairs[1:] for node in usable if self._open_image(node, net)}
        waiting.update({node: "axis" for node in axis})
        left = {pairs[0][0]} if tree else set()
        while waiting:
            path = self._search(net, tree, waiting, net)
            if path is None:
                break
            reached = waiting[path[0]]
            nodes.update(path)
            edges.extend(zip(path, path[1:]))
            tree.update(path)
            tree.update(node for node, k in waiting.items() if k == reached and reached != "axis")
            left.add(reached)
            waiting = {node: k for node, k in waiting.items() if k != reached}
        if waiting or any(k not in left for k, _, _ in pairs):
            raise RoutingError(f"net {net} has mirrored pins that no mirrored path reaches", net)
        images = {self.image(node) for node in nodes}
        edges.extend([(self.image(a), self.image(b)) for a, b in edges])
        nodes.update(images)
        for k, m, _ in pairs:
            tree.update(self.pin_nodes[k] | self.pin_nodes[m])
        return tree | nodes

    def _open_image(self, node, net):
        image = self.image(node)
        return image == node or (self._open(node, net) and self._open(image, net))

    def _commit(self, net, nodes, edges):
        """Take nodes for net, adding to any route it has."""
        for node in nodes:
            self.used[node] = net
        if net in self.shielded:
            for layer, i, j in nodes:
                self.halo.update((layer, i + di, j + dj) for di, dj in ((-1, 0), (1, 0), (0, -1), (0, 1)))
        if net in self.sensitive:
            reach = range(-self.reach, self.reach + 1)
            for layer, i, j in nodes:
                self.exclusion.update((other, i + di, j + dj) for other in (0, 1) for di in reach for dj in reach
                                      if abs(di) + abs(dj) <= self.reach)
        old_nodes, old_edges = self.routes.get(net, (set(), []))
        self.routes[net] = (old_nodes | nodes, old_edges + edges)

    def route(self, order):
        """Route nets in order; a net that fails moves to the front and all start again."""
        order, failed = list(order), None
        for _ in range(RETRIES):
            self.used, self.routes, self.halo, self.exclusion = {}, {}, set(), set(self.guarded)
            try:
                for net in order:
                    self.connect(net)
                return order
            except RoutingError as error:
                # shielded nets stay ahead of the rest, so that their halo holds for every other net
                failed = error.net
                order.remove(failed)
                order.insert(0 if failed in self.shielded else len(self.shielded & set(order)), failed)
        raise RoutingError(f"no order of {len(order)} nets routes; last to fail: {failed}")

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
