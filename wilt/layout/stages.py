import math
from dataclasses import dataclass
from itertools import permutations, product

import gdstk

from wilt import catalogue, tech
from wilt.layout import primitives as prim
from wilt.layout.primitives import Label, box
from wilt.layout.slice import (LayoutError, Placement, Router, Slice, _g, _runs, _touches, band_chain,
                               place, shortest_path, template_shapes)
from wilt.layout.template import TEMPLATE
from wilt.logic.stages import CLOCK_N, CLOCK_P, compile_stages, reads
from wilt.tech import RAILS, rule, snap

# routing costs per um
TURN_COST = 0.3
RESERVED_COST = 1.0
# negotiated congestion: a clash with another net costs PRESENT, which grows each round,
# and every clash leaves HISTORY on the nodes near it
PRESENT_START = 0.5
PRESENT_GROWTH = 1.6
HISTORY_COST = 0.5
# horizontal runs are cheapest in the gap at the well line, dearest beside the rails
TRACK_COST = {"n0": 2.0, "n1": 1.5, "row_a": 1.0, "row_b": 1.1, "p2": 1.2, "p1": 1.5, "p0": 2.0}
# candidates kept for each pair of end nets, and rip-up rounds
KEEP = 24
BREAK_COST = 1.0
ROUNDS = 40
# columns a stage may take past its diffusion, for its pins
SPARE = 3


@dataclass(frozen=True)
class Group:
    """Fingers on one poly bar: an input's nMOS and pMOS, or one clock device alone."""
    key: str
    stage: str
    gate: str
    n: object
    p: object

    @property
    def span(self):
        return max(d.fingers for d in (self.n, self.p) if d is not None)


# GROUPS
def stage_groups(cell, stage):
    found = {}
    for device in cell.groups[stage.name]:
        band = device.kind[0]
        if stage.kind == "transmission":
            pin = CLOCK_N if band == "n" else CLOCK_P
        else:
            pin = device.name[len(f"M{band.upper()}_{stage.name}_"):]
        n, p = found.get(pin, (None, None))
        found[pin] = (device, p) if band == "n" else (n, device)
    groups = []
    for pin, (n, p) in found.items():
        gates = {d.gate for d in (n, p) if d is not None}
        if len(gates) != 1:
            raise LayoutError(f"{stage.name} pin {pin} has gates {sorted(gates)}")
        groups.append(Group(f"{stage.name}.{pin}", stage.name, gates.pop(), n, p))
    return groups


def _devices(groups):
    return ({g.key: g.n for g in groups if g.n is not None},
            {g.key: g.p for g in groups if g.p is not None})


def _placement(groups, order, flips, start, routed, template, g):
    devices_n, devices_p = _devices(groups)
    by_key = {group.key: group for group in groups}
    windows, first = {}, start
    for key in order:
        windows[key] = (first, by_key[key].span)
        first += by_key[key].span
    order_n = [k for k in order if k in devices_n]
    order_p = [k for k in order if k in devices_p]
    chains = {"n": band_chain("n", devices_n, order_n, flips["n"], windows),
              "p": band_chain("p", devices_p, order_p, flips["p"], windows)}
    slots = [None] * first
    for key, (low, span) in windows.items():
        for s in range(low, low + span):
            slots[s] = key
    placement = Placement(tuple(order), chains, slots, windows)
    return place(placement, template, g, routed)


def _ends(chain):
    """(net, width) at the left and right end of a band's chain."""
    first, last = chain.regions[0], chain.regions[-1]
    return (first.net, first.width), (last.net, last.width)


def stage_candidates(groups, routed, template, g):
    """Orders and orientations of one stage, the narrowest few for each pair of end nets."""
    devices_n, devices_p = _devices(groups)
    best = {}
    for order in permutations([group.key for group in groups]):
        keys_n = [k for k in order if k in devices_n]
        keys_p = [k for k in order if k in devices_p]
        for flips_n in product((False, True), repeat=len(keys_n)):
            for flips_p in product((False, True), repeat=len(keys_p)):
                flips = {"n": dict(zip(keys_n, flips_n)), "p": dict(zip(keys_p, flips_p))}
                placement = _placement(groups, order, flips, 0, routed, template, g)
                left_n, right_n = _ends(placement.chains["n"])
                left_p, right_p = _ends(placement.chains["p"])
                segments = sum(c.segments for c in placement.chains.values())
                key = (left_n, left_p, right_n, right_p)
                # a break inside a stage usually leaves a net that must cross another
                cost = snap(placement.estimate + BREAK_COST * (segments - 2))
                score = (cost, segments, placement.chains["n"].text, placement.chains["p"].text)
                best.setdefault(key, []).append((score, order, flips))
    ranked = []
    for key, found in sorted(best.items(), key=lambda item: min(item[1])[0]):
        # the narrowest of each pair of end nets that routes on its own
        for score, order, flips in sorted(found)[:KEEP]:
            placement = _placement(groups, order, flips, 0, routed, template, g)
            if routes_alone(placement, groups, template, g):
                ranked.append((key, (score, order, flips)))
                break
        if len(ranked) == KEEP:
            break
    if not ranked:
        raise LayoutError(f"stage {groups[0].stage} does not route on its own")
    return ranked


def routes_alone(placement, groups, template, g):
    """Whether a stage's own nets route inside it, a first test of a stage candidate."""
    nets = []
    for chain in placement.chains.values():
        for region in chain.regions:
            if region.contact and region.net not in RAILS.values() and region.net not in nets:
                nets.append(region.net)
    nets += sorted({group.gate for group in groups} - set(nets))
    columns = math.ceil(placement.estimate / template.column - 1e-9) + 1
    try:
        _, pads = gate_pads(placement, groups, g)
    except LayoutError:
        return False
    router, _ = route(placement, groups, pads, template, g, columns, nets, [], rounds=4)
    return router is not None


# GATE PADS
def gate_pads(placement, groups, g, spread=0.0):
    """Gate contact centre of each bar, nearest its middle where poly spacing allows."""
    half_pad = g["cont"] / 2 + g["cont_poly"]
    bars = {}
    for group in groups:
        start, span = placement.groups[group.key]
        xs = [placement.x[s] for s in range(start, start + span)]
        bars[group.key] = (xs[0] - g["gate"] / 2, xs[-1] + g["gate"] / 2)
    keys = [group.key for group in groups]
    options = {}
    for key in keys:
        low, high = bars[key]
        middle = (low + high) / 2
        reach = max(0.0, (high - low) / 2 - g["gate"] / 2) + half_pad
        steps = int(reach / 0.005 + 1e-9)
        centres = sorted({snap(middle + d * 0.005) for d in range(-steps, steps + 1)},
                         key=lambda c: (abs(c - middle - spread), c))
        options[key] = centres
    pads = {}

    def fits(key, c):
        pad = (c - half_pad, c + half_pad)
        if pad[0] < g["poly_space"] / 2 - 1e-9:
            return False
        for other in keys:
            if other == key:
                continue
            for o in [bars[other]] + ([(pads[other] - half_pad, pads[other] + half_pad)] if other in pads else []):
                if pad[0] < o[1] + g["poly_space"] - 1e-9 and o[0] < pad[1] + g["poly_space"] - 1e-9:
                    return False
        return True

    def search(index):
        if index == len(keys):
            return True
        key = keys[index]
        for c in options[key]:
            if fits(key, c):
                pads[key] = c
                if search(index + 1):
                    return True
                del pads[key]
        return False

    if not search(0):
        raise LayoutError("no room for the gate contacts")
    return bars, pads


# ROUTER
class StageRouter(Router):
    """Metal1 on the seven tracks of one stage, with a Via1 and a Metal2 bar for each pin."""

    BUCKET = 0.5

    def __init__(self, placement, groups, pads, template, g, columns, pin_nets):
        super().__init__(placement, template, g, columns)
        self.groups = groups
        self.pads = pads
        self.pin_nets = pin_nets
        self.pin_columns = {}
        self.index = {}
        self.space = {tech.METAL1: rule("M1_b"), tech.METAL2: rule("Mn_b"), tech.VIA1: rule("V1_b")}
        self.row_b = 3
        self.reserved = {}
        self.history = {}
        self.routing = None
        self.owned = {}
        self.routed = set()
        self.trees = {}
        self.negotiating = False
        self.present = 0.0
        self.fixed_index = {}
        self.routed_index = {}
        self.passages = {}
        self.column_xs = [template.column_x(k) for k in range(columns)]

    # SHAPE INDEX
    def add(self, shape):
        self.shapes.append(shape)
        if self.routing is not None:
            self.owned.setdefault(self.routing, []).append(shape)
            self.routed.add(id(shape))
        for b in range(math.floor(shape.x0 / self.BUCKET), math.floor(shape.x1 / self.BUCKET) + 1):
            self.index.setdefault((shape.layer, b), []).append(shape)
            side = self.routed_index if self.routing is not None else self.fixed_index
            side.setdefault((shape.layer, b), []).append(shape)

    def near(self, layer, x0, x1, index=None):
        seen = set()
        index = self.index if index is None else index
        for b in range(math.floor((x0 - 0.3) / self.BUCKET), math.floor((x1 + 0.3) / self.BUCKET) + 1):
            for shape in index.get((layer, b), ()):
                if id(shape) not in seen:
                    seen.add(id(shape))
                    yield shape

    def remove_net(self, net):
        gone = {id(shape) for shape in self.owned.pop(net, [])}
        self.routed -= gone
        self.trees.pop(net, None)
        self.shapes = [shape for shape in self.shapes if id(shape) not in gone]
        if gone:
            for index in (self.index, self.routed_index):
                for key, shapes in index.items():
                    index[key] = [shape for shape in shapes if id(shape) not in gone]
        self.labels = [label for label in self.labels if label.text != net]
        self.pins.pop(net, None)
        self.pin_columns = {x: n for x, n in self.pin_columns.items() if n != net}

    def keep(self, net):
        if net not in self.trees:
            return None
        pin = [(x, n) for x, n in self.pin_columns.items() if n == net]
        labels = [label for label in self.labels if label.text == net]
        return list(self.owned[net]), set(self.trees[net]), self.pins.get(net), pin, labels

    def restore(self, net, kept):
        shapes, tree, pin, columns, labels = kept
        self.routing = net
        for shape in shapes:
            self.add(shape)
        self.routing = None
        self.trees[net] = tree
        if pin is not None:
            self.pins[net] = pin
        self.pin_columns.update(dict(columns))
        self.labels += labels

    def soft(self, other, net):
        """Whether another net's routed shape is only a cost, while nets negotiate."""
        return self.negotiating and other.net != net and id(other) in self.routed

    def clashes(self):
        """Pairs of routed shapes of different nets closer than their spacing."""
        found = []
        for net in sorted(self.owned):
            for shape in self.owned[net]:
                space = self.space.get(shape.layer)
                if space is None:
                    continue
                for other in self.near(shape.layer, shape.x0, shape.x1):
                    if other.net > net and shape.spacing(other) < space - 1e-9:
                        found.append((shape, other))
        return found

    def conflicts(self, shape, net, own=True):
        space = self.space.get(shape.layer)
        if space is None:
            return False
        for other in self.near(shape.layer, shape.x0, shape.x1):
            if self.soft(other, net):
                continue
            gap = shape.spacing(other)
            if shape.layer == tech.VIA1:
                if gap < space - 1e-9 and (other.net != net or other != shape):
                    return True
            elif other.net != net:
                if gap < space - 1e-9:
                    return True
            elif own and (1e-9 < gap < space - 1e-9 or (gap <= 1e-9 and not _touches(shape, other))):
                return True
        return False

    # SHAPES
    def via_shapes(self, x, t, net):
        half = self.g["via"] / 2
        across, along = half + self.g["via_m1"], half + self.g["via_cap"]
        y = self.tracks[t].y
        return [self.m1(x - along, y - across, x + along, y + across, net), prim.via1(x, y, net)]

    def pin_bar(self, x, net):
        y0, y1 = self.t.pin_span
        half = self.t.pin_width / 2
        return box(tech.METAL2, x - half, y0, x + half, y1, net)

    def edge_shape(self, a, b, net):
        (xa, ta, _), (xb, tb, _) = a, b
        if ta == tb:
            track = self.tracks[ta]
            ext = max(track.half, self.g["m1"] / 2)
            return self.m1(min(xa, xb) - ext, track.y - track.half, max(xa, xb) + ext, track.y + track.half, net)
        lo, hi = self.tracks[min(ta, tb)], self.tracks[max(ta, tb)]
        half = self.g["m1"] / 2
        return self.m1(xa - half, lo.y - lo.half, xa + half, hi.y + hi.half, net)

    # FIXED PARTS
    def rails_and_straps(self):
        for band, chain in self.p.chains.items():
            rail = RAILS["nmos" if band == "n" else "pmos"]
            track = self.tracks[0 if band == "n" else 6]
            for region in chain.regions:
                if region.net != rail:
                    continue
                x, shapes = self.rail_strap(region, track, rail)
                for shape in shapes:
                    if self.conflicts(shape, rail):
                        raise LayoutError(f"{rail} strap at x = {x} clashes")
                    self.add(shape)
                self.add(prim.contact(x, track.y, rail))

    def gate_contacts(self):
        track = self.tracks[self.row_b]
        for group in self.groups:
            c = self.pads[group.key]
            shape = self.contact_pad(c, track, group.gate)
            if self.conflicts(shape, group.gate):
                raise LayoutError(f"gate contact of {group.key} clashes")
            self.add(shape)
            self.add(prim.contact(c, track.y, group.gate))

    # TERMINALS
    def region_nodes(self, region):
        xs = [region.low]
        if region.high > region.low:
            xs += [region.high, snap((region.low + region.high) / 2)]
            xs += [x for x in self.column_xs if region.low <= x <= region.high]
        nodes = []
        for i, track in enumerate(self.tracks):
            if track.band != region.band or not track.contacts:
                continue
            if region.band == "n":
                bottom, top = self.t.nmos_band[0], self.t.nmos_band[0] + region.width
            else:
                bottom, top = self.t.pmos_band[1] - region.width, self.t.pmos_band[1]
            reach = self.g["cont"] / 2 + self.g["cont_activ"]
            if track.y - reach >= bottom - 1e-9 and track.y + reach <= top + 1e-9:
                nodes += [(x, i, 1) for x in sorted(set(xs))]
        return nodes

    def endpoint_shapes(self, node, kind, net):
        x, t, _ = node
        if kind == "region":
            return [self.contact_pad(x, self.tracks[t], net)]
        if kind == "pin":
            return self.via_shapes(x, t, net) + [self.pin_bar(x, net)]
        return []

    def endpoint_ok(self, node, kind, net):
        if kind == "pin" and node[0] in self.pin_columns:
            return False
        return not any(self.conflicts(s, net) for s in self.endpoint_shapes(node, kind, net))

    def commit_endpoint(self, node, kind, net):
        x, t, _ = node
        if kind == "region":
            self.add(prim.contact(x, self.tracks[t].y, net))
        elif kind == "pin":
            y0, y1 = self.t.pin_span
            half = self.t.pin_width / 2
            shapes, label = prim.pin("Metal2", x - half, y0, x + half, y1, net)
            for shape in shapes[1:]:
                self.add(shape)
            self.labels.append(label)
            self.pins[net] = (x, y0, y1)
            self.pin_columns[x] = net

    # MAZE
    def neighbours(self, node):
        x, t, layer = node
        steps = []
        i = self.x_index[x]
        if i > 0:
            steps.append((self.xs[i - 1], t, layer))
        if i + 1 < len(self.xs):
            steps.append((self.xs[i + 1], t, layer))
        if t > 0:
            steps.append((x, t - 1, layer))
        if t + 1 < len(self.tracks):
            steps.append((x, t + 1, layer))
        return steps

    def step_cost(self, a, b, net):
        if a[1] == b[1]:
            cost = abs(a[0] - b[0]) * TRACK_COST[self.tracks[a[1]].name]
        else:
            cost = abs(self.tracks[a[1]].y - self.tracks[b[1]].y) + TURN_COST
        # keep off the contacts that other nets still need
        if self.reserved.get(b[:2], net) != net:
            cost += RESERVED_COST
        return cost + HISTORY_COST * self.history.get(b, 0)

    def passage(self, a, b, net):
        """None where the step is barred, else the extra cost of the routed nets it runs into."""
        if (a, b) in self.blocked or (b, a) in self.blocked:
            return None
        if not self.negotiating:
            shapes = [self.edge_shape(a, b, net)]
            return None if any(self.conflicts(shape, net, own=False) for shape in shapes) else 0.0
        # the fixed shapes never move, so their verdict on a step is kept
        key = (a, b, net)
        shapes = self.passages.get(key)
        if shapes is None:
            shapes = [self.edge_shape(a, b, net)]
            if any(other.net != net and shape.spacing(other) < self.space.get(shape.layer, 0.0) - 1e-9
                   for shape in shapes
                   for other in self.near(shape.layer, shape.x0, shape.x1, self.fixed_index)):
                shapes = ()
            self.passages[key] = shapes
        if not shapes:
            return None
        return self.clash_cost(shapes, net)

    def clash_cost(self, shapes, net):
        """Present cost of the routed nets that shapes come too near."""
        if not self.negotiating:
            return 0.0
        found = set()
        for shape in shapes:
            space = self.space.get(shape.layer, 0.0)
            for other in self.near(shape.layer, shape.x0, shape.x1, self.routed_index):
                if other.net != net and other.net not in found and shape.spacing(other) < space - 1e-9:
                    found.add(other.net)
        return self.present * len(found)

    def dijkstra(self, net, sources, targets):
        def moves(node):
            for step in self.neighbours(node):
                extra = self.passage(node, step, net)
                if extra is not None:
                    yield step, (self.step_cost(node, step, net), extra)
        return shortest_path(sources, targets, lambda node, kind: self.endpoint_ok(node, kind, net), moves)

    def path_shapes(self, path, net):
        runs = _runs(path) if len(path) > 1 else []
        return [self.edge_shape(run[0], run[-1], net) for run in runs]

    def fill_notches(self, new, net):
        """Bridge a gap under the spacing between two pieces of the net that face each other."""
        for _ in range(4):
            filled = []
            for i, shape in enumerate(new):
                space = self.space.get(shape.layer)
                if shape.layer != tech.METAL1:
                    continue
                placed = [s for s in self.near(shape.layer, shape.x0, shape.x1) if s.net == net]
                for other in placed + [s for s in new[:i] if s.layer == shape.layer]:
                    gap = shape.spacing(other)
                    if not (1e-9 < gap < space - 1e-9):
                        continue
                    bridge = _bridge(shape, other, rule("M1_a"))
                    if bridge is not None and not self.conflicts(bridge, net, own=False):
                        filled.append(bridge)
            if not filled:
                return new
            new = new + filled
        return new

    def self_conflict(self, new, net):
        for i, shape in enumerate(new):
            space = self.space.get(shape.layer)
            if space is None:
                continue
            placed = [s for s in self.near(shape.layer, shape.x0, shape.x1) if s.net == net]
            for other in placed + [s for s in new[:i] if s.layer == shape.layer]:
                gap = shape.spacing(other)
                if shape.layer == tech.VIA1:
                    if gap < space - 1e-9 and other != shape:
                        return i
                elif 1e-9 < gap < space - 1e-9 or (gap <= 1e-9 and not _touches(shape, other)):
                    return i
        return None

    def route_net(self, net, terminals, xs):
        self.routing = net
        self.owned.setdefault(net, [])
        try:
            return self._route_net(net, terminals, xs)
        finally:
            self.routing = None

    def _route_net(self, net, terminals, xs):
        self.xs = sorted(set(xs))
        self.x_index = {x: i for i, x in enumerate(self.xs)}
        self.blocked = set()
        tree = set()
        remaining = [list(t) for t in terminals]
        first = remaining.pop(0)
        starts = [(x, t, l) for x, t, l, kind in first if self.endpoint_ok((x, t, l), kind, net)]
        first_kind = {(x, t, l): kind for x, t, l, kind in first}
        if not starts:
            self.why = "no start"
            return False
        attempts = 0
        while remaining:
            targets = {}
            for index, terminal in enumerate(remaining):
                for x, t, l, kind in terminal:
                    targets.setdefault((x, t, l), []).append((index, kind))
            found = self.dijkstra(net, tree if tree else set(starts), targets)
            if found is None:
                self.why = f"no path to {[t[0][:2] for t in remaining]} after {attempts} retries, {len(self.blocked)} blocked"
                return False
            path, (index, kind) = found
            head = [] if tree else self.endpoint_shapes(path[0], first_kind[path[0]], net)
            body = self.path_shapes(path, net)
            tail = self.endpoint_shapes(path[-1], kind, net)
            new = head + body + tail
            new = self.fill_notches(new, net)
            bad = self.self_conflict(new, net)
            if bad is not None:
                attempts += 1
                if attempts > 60:
                    self.why = "notches"
                    return False
                if bad < len(head):
                    starts = [n for n in starts if n != path[0]]
                    if not starts:
                        return False
                elif bad < len(new) - len(tail):
                    self._block_clash(path, net, new[bad])
                else:
                    remaining[index] = [n for n in remaining[index] if (n[0], n[1], n[2]) != path[-1]]
                    if not remaining[index]:
                        return False
                continue
            for shape in new:
                self.add(shape)
            if not tree:
                self.commit_endpoint(path[0], first_kind[path[0]], net)
            tree.update(path)
            self.trees[net] = set(tree)
            self.commit_endpoint(path[-1], kind, net)
            remaining.pop(index)
        return True

    def _block_clash(self, path, net, shape):
        self.blocked.discard((path[0], path[1]))
        for a, b in zip(path, path[1:]):
            part = self.edge_shape(a, b, net)
            if part.overlaps(shape) or part.spacing(shape) < 1e-9:
                self.blocked.add((a, b))
                return
        self.blocked.add((path[0], path[1]))


def _bridge(a, b, width):
    """Rectangle filling the gap between two facing rectangles, at least width across."""
    x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
    y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
    if x1 - x0 > 1e-9:
        # one above the other
        if x1 - x0 < width:
            middle = (x0 + x1) / 2
            x0, x1 = middle - width / 2, middle + width / 2
        low, high = (a, b) if a.y1 <= b.y0 else (b, a)
        if x0 < min(low.x0, high.x0) - 1e-9 or x1 > max(low.x1, high.x1) + 1e-9:
            return None
        return box(a.layer, x0, low.y1, x1, high.y0, a.net)
    if y1 - y0 > 1e-9:
        if y1 - y0 < width:
            middle = (y0 + y1) / 2
            y0, y1 = middle - width / 2, middle + width / 2
        left, right = (a, b) if a.x1 <= b.x0 else (b, a)
        if y0 < min(left.y0, right.y0) - 1e-9 or y1 > max(left.y1, right.y1) + 1e-9:
            return None
        return box(a.layer, left.x1, y0, right.x0, y1, a.net)
    return None


def terminals_of(router, placement, groups, net, pin_nets):
    terminals, xs = [], list(router.column_xs)
    for chain in placement.chains.values():
        for region in chain.regions:
            xs += [region.low, region.high]
            if region.net == net and region.contact:
                nodes = router.region_nodes(region)
                if not nodes:
                    return None, xs
                terminals.append([(x, t, l, "region") for x, t, l in nodes])
                xs += [x for x, _, _ in nodes]
    for group in groups:
        c = router.pads[group.key]
        xs.append(c)
        if group.gate == net:
            terminals.append([(c, router.row_b, 1, "gate")])
    if net in pin_nets:
        terminals.append([(x, router.row_b, 1, "pin") for x in router.column_xs])
    return terminals, xs


def route(placement, groups, pads, template, g, columns, nets, pin_nets, rounds=None):
    """Route the nets in turn; a net that fails rips up the nets in its way, at most rounds times."""
    router = StageRouter(placement, groups, pads, template, g, columns, pin_nets)
    router.rails_and_straps()
    router.gate_contacts()
    router.request = {}
    for net in nets:
        terminals, xs = terminals_of(router, placement, groups, net, pin_nets)
        if terminals is None:
            return None, [net]
        router.request[net] = (terminals, xs)
        for terminal in terminals:
            for x, t, _, kind in terminal:
                if kind == "region" and len(terminal) <= 4:
                    router.reserved[(x, t)] = net
    queue = [net for net in nets if len(router.request[net][0]) > 1]
    # every net is ripped up and routed again each round, through the others at a price
    router.negotiating = True
    router.present = PRESENT_START
    fought = []
    for round_ in range(rounds or ROUNDS):
        for net in queue:
            kept = router.keep(net)
            router.remove_net(net)
            if not router.route_net(net, *router.request[net]):
                router.remove_net(net)
                # the notch search can shut a net in: it keeps last round's way
                if kept is None:
                    return None, [net]
                router.restore(net, kept)
        clashes = router.clashes()
        if not clashes:
            router.negotiating = False
            return router, nets
        fought = sorted({shape.net for pair in clashes for shape in pair})
        for a, b in clashes:
            x0, x1 = min(a.x0, b.x0) - 0.2, max(a.x1, b.x1) + 0.2
            y0, y1 = min(a.y0, b.y0) - 0.2, max(a.y1, b.y1) + 0.2
            for net in (a.net, b.net):
                for node in router.trees.get(net, ()):
                    if x0 <= node[0] <= x1 and y0 <= router.tracks[node[1]].y <= y1:
                        router.history[node] = router.history.get(node, 0) + 1
        router.present *= PRESENT_GROWTH
    return None, fought


# AREA FILL
def metal1_islands(shapes):
    """Connected Metal1 pieces of each net, as lists of shapes."""
    by_net = {}
    for shape in shapes:
        if shape.layer == tech.METAL1 and shape.net not in RAILS.values():
            by_net.setdefault(shape.net, []).append(shape)
    islands = []
    for net, members in by_net.items():
        parent = list(range(len(members)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i
        for i, a in enumerate(members):
            for j in range(i + 1, len(members)):
                if a.spacing(members[j]) < 1e-9:
                    parent[find(i)] = find(j)
        pieces = {}
        for i, shape in enumerate(members):
            pieces.setdefault(find(i), []).append(shape)
        islands += [(net, piece) for piece in pieces.values()]
    return islands


def union_area(shapes):
    polygons = gdstk.boolean([gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in shapes], [], "or")
    return sum(p.area() for p in polygons)


def fill_metal1(router):
    """Widen a Metal1 piece under the minimum area along its track."""
    area = rule("M1_d")
    for net, piece in metal1_islands(router.shapes):
        if union_area(piece) >= area - 1e-9:
            continue
        done = False
        for shape in sorted(piece, key=lambda s: (-(s.width * s.height), s.x0, s.y0)):
            for grow in (0.05, 0.1, 0.15, 0.2):
                for left, right in ((grow, grow), (0.0, 2 * grow), (2 * grow, 0.0)):
                    wide = box(tech.METAL1, shape.x0 - left, shape.y0, shape.x1 + right, shape.y1, net)
                    if wide.x0 < router.t.side_clearance - 1e-9:
                        continue
                    if union_area(piece + [wide]) < area - 1e-9 or router.conflicts(wide, net):
                        continue
                    router.add(wide)
                    done = True
                    break
                if done:
                    break
            if done:
                break
        if not done:
            raise LayoutError(f"Metal1 of {net} near x = {piece[0].x0} is under M1_d and cannot grow")


# SLICE
def stage_cell_of(entry, stage):
    """One stage of a multi-stage cell as a cell of its own, every net it touches a pin."""
    inputs = tuple(dict.fromkeys(reads(stage)))
    return compile_stages(stage.name, inputs, (stage.nets["Y"],), (stage,), entry.r, entry.drive,
                          catalogue.WN)


def prepare(stage_cell, template, g, groups, routed, candidate):
    """Placement and nets in routing order for one candidate of a one-stage cell."""
    _, order, flips = candidate[1]
    placement = _placement(groups, order, flips, 0, routed, template, g)
    nets = []
    for chain in placement.chains.values():
        for region in chain.regions:
            if region.contact and region.net not in RAILS.values() and region.net not in nets:
                nets.append(region.net)
    for group in groups:
        if group.gate not in nets:
            nets.append(group.gate)

    def span(net):
        xs = [r.low for c in placement.chains.values() for r in c.regions if r.net == net]
        xs += [placement.x[placement.groups[gr.key][0]] for gr in groups if gr.gate == net]
        return (max(xs) - min(xs), net)
    # pins first, so that no strap takes a column a pin needs
    nets.sort(key=lambda net: (net not in stage_cell.inputs + stage_cell.outputs, span(net)))
    return placement, nets


def draw_stage(stage_cell, template=TEMPLATE):
    """Slice of a one-stage cell: the narrowest candidate that routes, with up to SPARE more columns."""
    template.check()
    g = _g()
    (stage,) = stage_cell.stages
    groups = stage_groups(stage_cell, stage)
    pin_nets = list(stage_cell.inputs) + list(stage_cell.outputs)
    routed = tuple(sorted(set(pin_nets)))
    candidates = stage_candidates(groups, routed, template, g)
    for spare in range(SPARE + 1):
        for candidate in candidates:
            placement, nets = prepare(stage_cell, template, g, groups, routed, candidate)
            columns = math.ceil(placement.estimate / template.column - 1e-9) + spare
            bars, pads = gate_pads(placement, groups, g)
            router, _ = route(placement, groups, pads, template, g, columns, nets, pin_nets)
            if router is not None:
                fill_metal1(router)
                return _finish(stage_cell.name, stage_cell, placement, groups, bars, pads, router,
                               template, g, columns)
    raise LayoutError(f"stage {stage.name}: none of {len(candidates)} candidates routes "
                      f"with up to {SPARE} spare columns")


def _finish(name, stage_cell, placement, groups, bars, pads, router, template, g, columns):
    width = snap(columns * template.column)
    shapes = list(router.shapes)
    labels = list(router.labels)
    half = g["gate"] / 2

    # DIFFUSION
    reach = g["cont"] / 2 + g["cont_activ"]
    for band, chain in placement.chains.items():
        by_segment = {}
        for region in chain.regions:
            by_segment.setdefault(region.segment, []).append(region)
        for segment, regions in sorted(by_segment.items()):
            x0, x1 = regions[0].low - reach, regions[-1].high + reach
            w = regions[0].width
            y0 = template.nmos_band[0] if band == "n" else template.pmos_band[1] - w
            shapes.append(box(tech.ACTIV, x0, y0, x1, y0 + w))

    # GATES
    bar_bottom = template.row_b - g["cont"] / 2 - g["cont_poly"]
    bar_top = template.row_b + g["cont"] / 2 + g["cont_poly"]
    n_slots = {f.slot for f in placement.chains["n"].fingers}
    p_slots = {f.slot for f in placement.chains["p"].fingers}
    gate_of = {group.key: group.gate for group in groups}
    for slot, x in enumerate(placement.x):
        bottom, top = bar_bottom, bar_top
        if slot in n_slots:
            bottom = template.nmos_band[0] - g["cap"]
        if slot in p_slots:
            top = template.pmos_band[1] + g["cap"]
        shapes.append(box(tech.GATPOLY, x - half, bottom, x + half, top, gate_of[placement.slots[slot]]))
    pad_half = g["cont"] / 2 + g["cont_poly"]
    for key, (low, high) in bars.items():
        c = pads[key]
        shapes.append(box(tech.GATPOLY, min(low, c - pad_half), bar_bottom,
                          max(high, c + pad_half), bar_top, gate_of[key]))

    # TEMPLATE LAYERS
    shapes += template_shapes(width, template)
    labels += [Label(tech.METAL1_TEXT, "VDD", snap(width / 2), template.height),
               Label(tech.METAL1_TEXT, "VSS", snap(width / 2), 0.0)]

    for x, net in router.pin_columns.items():
        template.check_pin(x, router.pins[net][1], router.pins[net][2], width, net)
    record = {
        "stages": [stage.name for stage in stage_cell.stages],
        "order": list(placement.order),
        "nmos": placement.chains["n"].text,
        "pmos": placement.chains["p"].text,
        "slots": placement.x,
        "columns": columns,
    }
    record["gate_um2"], record["diffusion_um2"] = _antenna(stage_cell, placement, g)
    return Slice(name, width, template.height, shapes, labels, dict(router.pins), record)


def _antenna(stage_cell, placement, g):
    """Drawn gate area on each input pin and Activ area on each output pin, in um2."""
    half = g["gate"] / 2
    reach = g["cont"] / 2 + g["cont_activ"]
    x = placement.x
    gate = {pin: 0.0 for pin in stage_cell.inputs}
    diffusion = {pin: 0.0 for pin in stage_cell.outputs}
    for chain in placement.chains.values():
        for finger in chain.fingers:
            if finger.device.gate in gate:
                gate[finger.device.gate] += finger.device.finger_width * g["gate"]
        for region in chain.regions:
            if region.net not in diffusion:
                continue
            left = region.low - reach if region.left is None else x[region.left] + half
            right = region.high + reach if region.right is None else x[region.right] - half
            diffusion[region.net] += (right - left) * region.width
    return ({pin: round(a, 4) for pin, a in gate.items()},
            {pin: round(a, 4) for pin, a in diffusion.items()})
