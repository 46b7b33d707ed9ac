import copy
import heapq
import math
from dataclasses import dataclass, field
from itertools import permutations, product

from wilt import tech
from wilt.layout import primitives as prim
from wilt.layout.primitives import Label, box
from wilt.layout.template import TEMPLATE
from wilt.tech import RAILS, rule, snap

# bands are named by the first letter of their devices' kind
BANDS = {kind[0]: kind for kind in RAILS}


class LayoutError(ValueError):
    pass


@dataclass
class Finger:
    band: str
    device: object
    slot: int


@dataclass
class Region:
    band: str
    net: str
    left: object
    right: object
    segment: int
    width: float
    contact: bool = False
    low: float = 0.0
    high: float = 0.0


@dataclass
class Chain:
    band: str
    fingers: list
    regions: list
    segments: int
    text: str


@dataclass
class Placement:
    order: tuple
    chains: dict
    slots: list
    groups: dict
    x: list = field(default_factory=list)
    estimate: float = 0.0


@dataclass
class Slice:
    name: str
    width: float
    height: float
    shapes: list
    labels: list
    pins: dict
    record: dict


# GEOMETRY FROM RULES
def _g():
    return {
        "gate": rule("Gat_a"),
        "poly_space": rule("Gat_b"),
        "cap": rule("Gat_c"),
        "poly_activ": rule("Gat_d"),
        "cont": rule("Cnt_a"),
        "cont_space": rule("Cnt_b"),
        "cont_activ": rule("Cnt_c"),
        "cont_poly": rule("Cnt_d"),
        "cont_gate": rule("Cnt_f"),
        "activ_space": rule("Act_b"),
        "m1": rule("M1_a"),
        "m1_space": rule("M1_b"),
        "m1_cap": rule("M1_c1"),
        "m1_area": rule("M1_d"),
        "via": rule("V1_a"),
        "via_m1": rule("V1_c"),
        "via_cap": rule("V1_c1"),
        "psd_activ": rule("pSD_c"),
    }


def pitches(g):
    end = g["cont_gate"] + g["cont"] + g["cont_activ"]
    return {
        "contacted": g["gate"] + 2 * g["cont_gate"] + g["cont"],
        "plain": g["gate"] + g["poly_space"],
        "break": g["gate"] + 2 * end + g["activ_space"],
        "end": end,
        "pad": g["gate"] + (g["cont"] + 2 * g["cont_poly"] - g["gate"]) + g["poly_space"],
    }


# CHAINS
def band_chain(band, devices, order, flips, windows):
    """Lay one band's fingers on the shared slots, group by group.

    A group's fingers sit left in its window when the diffusion runs on from
    the group before, right when it runs on into the next, else left.
    """
    runs = []
    for gate in order:
        device = devices[gate]
        a, b = (device.lower, device.upper) if flips[gate] else (device.upper, device.lower)
        nets = [a if i % 2 == 0 else b for i in range(device.fingers + 1)]
        runs.append((gate, device, nets))

    joins = []
    for (gate, device, nets), following in zip(runs, runs[1:] + [None]):
        if following is None:
            joins.append(False)
            continue
        same_width = abs(device.finger_width - following[1].finger_width) < 1e-9
        joins.append(same_width and nets[-1] == following[2][0])

    fingers, regions, segment, text = [], [], 0, []
    for index, (gate, device, nets) in enumerate(runs):
        first, span = windows[gate]
        joined_before = index > 0 and joins[index - 1]
        if joined_before or not joins[index]:
            offset = 0
        else:
            offset = span - device.fingers
        slots = [first + offset + i for i in range(device.fingers)]
        if not joined_before:
            if index > 0:
                segment += 1
                text.append("|")
            regions.append(Region(band, nets[0], None, slots[0], segment, device.finger_width))
            text.append(nets[0])
        else:
            regions[-1].right = slots[0]
        for i, slot in enumerate(slots):
            fingers.append(Finger(band, device, slot))
            right = slots[i + 1] if i + 1 < len(slots) else None
            regions.append(Region(band, nets[i + 1], slot, right, segment, device.finger_width))
            text += [gate, nets[i + 1]]
    return Chain(band, fingers, regions, segment + 1, " ".join(text))


def candidates(cell):
    devices = {"n": {}, "p": {}}
    for device in cell.devices:
        band = device.kind[0]
        if device.gate in devices[band]:
            raise LayoutError(f"input {device.gate} drives two {device.kind} devices")
        devices[band][device.gate] = device
    inputs = list(cell.inputs)
    result = []
    for order in permutations(inputs):
        windows, first = {}, 0
        for gate in order:
            span = max(devices["n"][gate].fingers, devices["p"][gate].fingers)
            windows[gate] = (first, span)
            first += span
        for flips_n in product((False, True), repeat=len(order)):
            chain_n = band_chain("n", devices["n"], order, dict(zip(order, flips_n)), windows)
            for flips_p in product((False, True), repeat=len(order)):
                chain_p = band_chain("p", devices["p"], order, dict(zip(order, flips_p)), windows)
                slots = [None] * first
                for gate, (start, span) in windows.items():
                    for s in range(start, start + span):
                        slots[s] = gate
                # place() writes contact windows into the regions: each placement gets its own
                result.append(Placement(order, {"n": copy.deepcopy(chain_n), "p": chain_p},
                                        slots, windows))
    return result


# X PLACEMENT
def place(placement, template, g, routed=("Y",), gaps=None):
    pitch = pitches(g)
    half = g["gate"] / 2
    for chain in placement.chains.values():
        counts = {}
        for region in chain.regions:
            counts[region.net] = counts.get(region.net, 0) + 1
        for region in chain.regions:
            region.contact = (region.net in (*routed, RAILS[BANDS[chain.band]])
                              or counts[region.net] > 1
                              or region.left is None or region.right is None)

    occupied = {band: {} for band in "np"}
    for band, chain in placement.chains.items():
        for finger in chain.fingers:
            occupied[band][finger.slot] = finger
    between = {band: {} for band in "np"}
    for band, chain in placement.chains.items():
        for region in chain.regions:
            if region.left is not None and region.right is not None:
                between[band][region.right] = (region.left, region.contact)

    n_slots = len(placement.slots)
    margins = {"n": rule("Act_b") / 2,
               "p": max(rule("Act_b") / 2, g["psd_activ"] - template.ptap_psd_over)}
    x = []
    for slot in range(n_slots):
        low = 0.0
        if slot > 0:
            low = x[slot - 1] + pitch["plain"]
            previous_gate = placement.slots[slot - 1]
            if previous_gate != placement.slots[slot]:
                start, span = placement.groups[previous_gate]
                if span == 1 and slot - 1 > 0 and x[slot - 1] - x[slot - 2] < pitch["pad"] - 1e-9:
                    low = max(low, x[slot - 1] + pitch["pad"])
        for band in "np":
            if slot not in occupied[band]:
                continue
            if slot in between[band]:
                left, contacted = between[band][slot]
                step = pitch["contacted"] if contacted else pitch["plain"]
                low = max(low, x[left] + step)
            else:
                earlier = [s for s in occupied[band] if s < slot]
                if earlier:
                    low = max(low, x[max(earlier)] + pitch["break"])
                low = max(low, margins[band] + pitch["end"] + half)
        x.append(snap(low + (gaps or {}).get(slot, 0.0)))
    placement.x = x

    # contact windows
    for band, chain in placement.chains.items():
        for region in chain.regions:
            if region.left is None:
                region.low = region.high = snap(x[region.right] - half - g["cont_gate"] - g["cont"] / 2)
            elif region.right is None:
                region.low = region.high = snap(x[region.left] + half + g["cont_gate"] + g["cont"] / 2)
            else:
                low = x[region.left] + half + g["cont_gate"] + g["cont"] / 2
                high = x[region.right] - half - g["cont_gate"] - g["cont"] / 2
                if region.contact and high < low - 1e-9:
                    raise LayoutError("contacted region narrower than a contact")
                middle = snap((low + high) / 2)
                region.low, region.high = (snap(low), snap(high)) if region.contact else (middle, middle)

    right = 0.0
    for band, chain in placement.chains.items():
        for region in chain.regions:
            if region.right is None:
                right = max(right, region.high + g["cont"] / 2 + g["cont_activ"] + margins[band])
    right = max(right, x[-1] + half + g["poly_space"] / 2)
    placement.estimate = snap(right)
    return placement


# ROUTING GRID
@dataclass
class Track:
    name: str
    y: float
    half: float
    band: str
    contacts: bool


def tracks_of(template, g):
    """The seven Metal1 tracks, from VSS up."""
    n0, n1 = template.nmos_tracks
    p0, p1, p2 = template.pmos_tracks
    m1 = g["m1"] / 2
    return [
        Track("n0", n0, m1, "n", True),
        Track("n1", n1, m1, "n", True),
        Track("row_a", template.row_a, m1, "", False),
        Track("row_b", template.row_b, template.via_pad_height / 2, "", False),
        Track("p2", p2, m1, "p", True),
        Track("p1", p1, m1, "p", True),
        Track("p0", p0, m1, "p", True),
    ]


class Router:
    def __init__(self, placement, template, g, width_columns):
        self.p = placement
        self.t = template
        self.g = g
        self.columns = width_columns
        self.shapes = []
        self.labels = []
        self.pins = {}
        self.used_columns = {}
        self.tracks = tracks_of(template, g)
        self.track_index = {t.name: i for i, t in enumerate(self.tracks)}

    # SHAPES
    def conflicts(self, shape, net, own=True):
        space = self.g["m1_space"]
        for other in self.shapes:
            if other.layer != shape.layer:
                continue
            gap = shape.spacing(other)
            if other.net != net:
                if gap < space - 1e-9:
                    return True
            elif not own:
                continue
            elif 1e-9 < gap < space - 1e-9:
                return True
            elif gap <= 1e-9 and not _touches(shape, other):
                return True
        return False

    def m1(self, x0, y0, x1, y1, net):
        return box(tech.METAL1, x0, y0, x1, y1, net)

    def contact_pad(self, x, track, net):
        hx = self.g["cont"] / 2 + self.g["m1_cap"]
        return self.m1(x - hx, track.y - track.half, x + hx, track.y + track.half, net)

    def via_pad(self, x, net, vertical=False):
        half = self.g["via"] / 2
        across, along = half + self.g["via_m1"], half + self.g["via_cap"]
        y = self.t.row_b
        if vertical:
            return self.m1(x - across, y - along, x + across, y + along, net)
        return self.m1(x - along, y - across, x + along, y + across, net)

    def edge_shape(self, a, b, net):
        (xa, ta), (xb, tb) = a, b
        if ta == tb:
            track = self.tracks[ta]
            x0, x1 = min(xa, xb), max(xa, xb)
            return self.m1(x0 - track.half if track.half > self.g["m1"] / 2 else x0 - self.g["m1"] / 2,
                           track.y - track.half,
                           x1 + (track.half if track.half > self.g["m1"] / 2 else self.g["m1"] / 2),
                           track.y + track.half, net)
        lo, hi = self.tracks[min(ta, tb)], self.tracks[max(ta, tb)]
        half = self.g["m1"] / 2
        return self.m1(xa - half, lo.y - lo.half, xa + half, hi.y + hi.half, net)

    # FIXED PARTS
    def rails_and_straps(self):
        for band, chain in self.p.chains.items():
            rail = RAILS[BANDS[band]]
            track = self.tracks[self.track_index[band + "0"]]
            for region in chain.regions:
                if region.net != rail:
                    continue
                x, shapes = self.rail_strap(region, track, rail)
                for shape in shapes:
                    if self.conflicts(shape, rail):
                        return False
                    self.shapes.append(shape)
                self.shapes.append(prim.contact(x, track.y, rail))
        return True

    def rail_strap(self, region, track, rail):
        """Contact column of a rail region, its strap to the rail and its contact pad."""
        x = region.low if region.low == region.high else snap((region.low + region.high) / 2)
        half = self.g["m1"] / 2
        if region.band == "n":
            strap = self.m1(x - half, 0.0, x + half, track.y + track.half, rail)
        else:
            strap = self.m1(x - half, track.y - track.half, x + half, self.t.height, rail)
        return x, (strap, self.contact_pad(x, track, rail))

    # TERMINALS
    def region_nodes(self, region):
        xs = [region.low]
        if region.high > region.low:
            xs += [region.high, snap((region.low + region.high) / 2)]
            xs += [self.t.column_x(k) for k in range(self.columns)
                   if region.low <= self.t.column_x(k) <= region.high]
        band = region.band
        nodes = []
        for i, track in enumerate(self.tracks):
            if track.band != band or not track.contacts:
                continue
            if band == "n":
                bottom, top = self.t.nmos_band[0], self.t.nmos_band[0] + region.width
            else:
                bottom, top = self.t.pmos_band[1] - region.width, self.t.pmos_band[1]
            reach = self.g["cont"] / 2 + self.g["cont_activ"]
            if track.y - reach >= bottom - 1e-9 and track.y + reach <= top + 1e-9:
                nodes += [(x, i) for x in sorted(set(xs))]
        return nodes

    def free_columns(self):
        return [self.t.column_x(k) for k in range(self.columns)
                if self.t.column_x(k) not in self.used_columns]

    # MAZE
    def route_net(self, net, terminals, xs):
        """Join terminal sets on the track grid, nearest terminal first."""
        xs = sorted(set(xs))
        x_index = {x: i for i, x in enumerate(xs)}
        tree = set()
        remaining = [list(t) for t in terminals]
        self.blocked = set()

        def endpoint_ok(node, kind):
            shapes = self.endpoint_shapes(node, kind, net)
            return all(not self.conflicts(s, net) for s in shapes)

        first = remaining.pop(0)
        first_kind = first[0][2]
        starts = [(n[0], n[1]) for n in first if endpoint_ok((n[0], n[1]), n[2])]
        if not starts:
            return False
        attempts = 0
        while remaining:
            targets = {}
            for index, terminal in enumerate(remaining):
                for x, t, kind in terminal:
                    targets.setdefault((x, t), []).append((index, kind))
            sources = tree if tree else set(starts)
            found = self.dijkstra(net, sources, targets, xs, x_index, endpoint_ok)
            if found is None:
                return False
            path, (index, kind) = found
            head = self.endpoint_shapes(path[0], first_kind, net) if not tree else []
            runs = _runs(path)
            tail = self.endpoint_shapes(path[-1], kind, net)
            new = head + [self.edge_shape(run[0], run[-1], net) for run in runs] + tail
            edges = [(run[0], run[1]) for run in runs]
            bad = self.self_conflict(new, net)
            if bad is not None:
                # a notch between pieces of one path: forbid that piece and search again
                attempts += 1
                if attempts > 60:
                    return False
                if bad < len(head):
                    starts = [n for n in starts if n != path[0]]
                    if not starts:
                        return False
                elif bad < len(head) + len(edges):
                    self.blocked.add(edges[bad - len(head)])
                else:
                    remaining[index] = [n for n in remaining[index] if (n[0], n[1]) != path[-1]]
                    if not remaining[index]:
                        return False
                continue
            self.shapes += new
            if not tree:
                self.commit_endpoint(path[0], first_kind, net)
            tree.update(path)
            self.commit_endpoint(path[-1], kind, net)
            remaining.pop(index)
        return True

    def self_conflict(self, new, net):
        """Index of the first new shape that makes a notch with the net's own metal."""
        space = self.g["m1_space"]
        placed = [s for s in self.shapes if s.net == net and s.layer == tech.METAL1]
        for i, shape in enumerate(new):
            for other in placed + new[:i]:
                gap = shape.spacing(other)
                if 1e-9 < gap < space - 1e-9 or (gap <= 1e-9 and not _touches(shape, other)):
                    return i
        return None

    def dijkstra(self, net, sources, targets, xs, x_index, endpoint_ok):
        def moves(node):
            x, t = node
            i = x_index[x]
            steps = []
            if i > 0:
                steps.append((xs[i - 1], t))
            if i + 1 < len(xs):
                steps.append((xs[i + 1], t))
            if t > 0:
                steps.append((x, t - 1))
            if t + 1 < len(self.tracks):
                steps.append((x, t + 1))
            for step in steps:
                if not self.may_use(node, step, net):
                    continue
                if step[1] == t:
                    yield step, (abs(step[0] - x),)
                else:
                    yield step, (abs(self.tracks[step[1]].y - self.tracks[t].y) + 0.3,)
        return shortest_path(sources, targets, endpoint_ok, moves)

    def may_use(self, a, b, net):
        if (a, b) in self.blocked or (b, a) in self.blocked:
            return False
        # A step is shorter than a run, so beside the net's own metal it looks like
        # a notch and a run could never leave its pad. route_net checks whole runs.
        return not self.conflicts(self.edge_shape(a, b, net), net, own=False)

    def endpoint_shapes(self, node, kind, net):
        x, t = node
        track = self.tracks[t]
        if kind == "region":
            return [self.contact_pad(x, track, net)]
        if kind == "via":
            return [self.via_pad(x, net)]
        raise LayoutError(kind)

    def commit_endpoint(self, node, kind, net):
        x, t = node
        track = self.tracks[t]
        if kind == "region":
            self.shapes.append(prim.contact(x, track.y, net))
        elif kind == "via":
            self.add_pin(net, x)

    def add_pin(self, net, x):
        y0, y1 = self.t.pin_span
        half = self.t.pin_width / 2
        shapes, label = prim.pin("Metal2", x - half, y0, x + half, y1, net)
        self.shapes += shapes
        self.shapes.append(prim.via1(x, self.t.row_b, net))
        self.labels.append(label)
        self.pins[net] = (x, y0, y1)
        self.used_columns[x] = net

    # INPUTS
    def gate_contacts(self, order):
        """Gate contact of each input in row B, joined to its pin by a short Metal1 bar."""
        g = self.g
        half_pad = g["cont"] / 2 + g["cont_poly"]
        bars = {}
        for gate in order:
            start, span = self.p.groups[gate]
            xs = [self.p.x[s] for s in range(start, start + span)]
            bars[gate] = (xs[0] - g["gate"] / 2, xs[-1] + g["gate"] / 2)
        self.poly_pads = {}
        track = self.tracks[self.track_index["row_b"]]
        for gate in order:
            low_bar, high_bar = bars[gate]
            others = [bars[o] for o in order if o != gate] + [
                (c - half_pad, c + half_pad) for o, c in self.poly_pads.items()]
            options = []
            centres = set(self.free_columns())
            centres |= {snap((low_bar + high_bar) / 2), snap(low_bar - half_pad + g["gate"]),
                        snap(high_bar + half_pad - g["gate"])}
            for centre in sorted(centres):
                for shift in (0.0, -0.15, 0.15, -0.3, 0.3):
                    c = snap(centre + shift)
                    if c - half_pad > high_bar or c + half_pad < low_bar:
                        continue
                    if c - half_pad < g["poly_space"] / 2 - 1e-9:
                        continue
                    pad = (c - half_pad, c + half_pad)
                    if any(pad[0] < o[1] + g["poly_space"] - 1e-9 and o[0] < pad[1] + g["poly_space"] - 1e-9
                           for o in others):
                        continue
                    for column in self.free_columns():
                        options.append((abs(column - c), c, column))
            options = sorted(set(options))
            done = False
            for _, c, column in options:
                shapes = self.input_metal(gate, c, column, track)
                if shapes is None:
                    continue
                self.shapes += shapes
                self.shapes.append(prim.contact(c, track.y, gate))
                self.poly_pads[gate] = c
                self.add_pin(gate, column)
                done = True
                break
            if not done:
                return False
        self.bars = bars
        return True

    def input_metal(self, gate, c, column, track):
        g = self.g
        contact_half = g["cont"] / 2 + g["m1_cap"]
        via_half = g["via"] / 2 + g["via_cap"]
        x0 = min(c - contact_half, column - via_half)
        x1 = max(c + contact_half, column + via_half)
        height = 2 * track.half
        need = g["m1_area"] / height
        tries = []
        if x1 - x0 >= need - 1e-9:
            tries.append((x0, x1))
        else:
            extra = need - (x1 - x0)
            tries += [(x0 - extra, x1), (x0, x1 + extra), (x0 - extra / 2, x1 + extra / 2)]
        for a, b in tries:
            a, b = snap(a), tech.snap_up(b)
            if a < self.t.side_clearance - 1e-9:
                continue
            shape = self.m1(a, track.y - track.half, b, track.y + track.half, gate)
            if not self.conflicts(shape, gate):
                return [shape]
        return None


def shortest_path(sources, targets, accept, moves):
    """Dijkstra from a set of nodes to the first target node that accept takes.

    targets maps a node to its (index, kind) pairs; moves(node) gives each
    step with its costs, added in turn. Returns (path, (index, kind)) or None.
    """
    queue = [(0.0, s) for s in sorted(sources)]
    heapq.heapify(queue)
    best = {s: 0.0 for s in sources}
    back = {}
    while queue:
        cost, node = heapq.heappop(queue)
        if cost > best.get(node, math.inf) + 1e-12:
            continue
        if node in targets:
            for index, kind in targets[node]:
                if accept(node, kind):
                    path = [node]
                    while path[-1] in back:
                        path.append(back[path[-1]])
                    return list(reversed(path)), (index, kind)
        for step, costs in moves(node):
            new = cost
            for part in costs:
                new += part
            if new < best.get(step, math.inf) - 1e-12:
                best[step] = new
                back[step] = node
                heapq.heappush(queue, (new, step))
    return None


def _runs(path):
    """Split a path into straight runs of nodes, so a run is drawn as one rectangle."""
    runs = []
    for a, b in zip(path, path[1:]):
        if runs and runs[-1][-1] == a and _straight(runs[-1][-2], a, b):
            runs[-1].append(b)
        else:
            runs.append([a, b])
    return runs


def _straight(a, b, c):
    return (a[1] == b[1] == c[1]) or (a[0] == b[0] == c[0])


def _touches(a, b):
    x_overlap = min(a.x1, b.x1) - max(a.x0, b.x0)
    y_overlap = min(a.y1, b.y1) - max(a.y0, b.y0)
    return x_overlap >= -1e-9 and y_overlap >= -1e-9 and (x_overlap > 1e-9 or y_overlap > 1e-9)


# ROUTE ONE PLACEMENT
def route(placement, template, g, columns, cell):
    nets = []
    for band, chain in placement.chains.items():
        for region in chain.regions:
            if region.contact and region.net not in RAILS.values() and region.net not in nets:
                nets.append(region.net)
    # Y last: it also needs a pin column and crosses row B
    order = sorted([n for n in nets if n != "Y"]) + ["Y"]

    # rip up all and reroute with the failed net first
    for _ in range(len(order)):
        router = Router(placement, template, g, columns)
        if not router.rails_and_straps():
            return None
        if not router.gate_contacts(placement.order):
            return None
        failed = next((net for net in order if not route_one(router, placement, net)), None)
        if failed is None:
            return router
        # first in line and still failing: no order helps
        if failed == order[0]:
            return None
        order = [failed] + [net for net in order if net != failed]
    return None


def route_one(router, placement, net):
    terminals = []
    xs = [router.t.column_x(k) for k in range(router.columns)]
    for band, chain in placement.chains.items():
        for region in chain.regions:
            if region.net == net and region.contact:
                nodes = router.region_nodes(region)
                if not nodes:
                    return False
                terminals.append([(x, t, "region") for x, t in nodes])
                xs += [x for x, t in nodes]
    for band, chain in placement.chains.items():
        for region in chain.regions:
            xs += [region.low, region.high]
    if net == "Y":
        row = router.track_index["row_b"]
        terminals.append([(x, row, "via") for x in router.free_columns()])
    return router.route_net(net, terminals, xs)


def draw_slice(name, cell, template=TEMPLATE):
    template.check()
    g = _g()
    placements = [place(p, template, g) for p in candidates(cell)]
    # the least diffusion on Y breaks ties of width and breaks
    placements.sort(key=lambda p: (p.estimate, sum(c.segments for c in p.chains.values()),
                                   _antenna(cell.inputs, p, g)[1]["Y"],
                                   p.chains["n"].text, p.chains["p"].text))
    best = None
    tried = 0
    for placement in placements:
        columns = max(math.ceil(placement.estimate / template.column - 1e-9), len(cell.inputs) + 1)
        if best is not None and columns >= best[0]:
            break
        for extra in range(0, 2):
            router = route(placement, template, g, columns + extra, cell)
            if router is not None:
                width = _extent(router, placement, template, g, columns + extra)
                if best is None or width < best[0]:
                    best = (width, placement, router)
                break
        tried += 1
    if best is None:
        raise LayoutError(f"{name}: no placement could be routed ({tried} tried)")
    columns, placement, router = best
    return _finish(name, cell, placement, router, template, g, columns)


def _extent(router, placement, template, g, columns):
    right = placement.estimate
    for shape in router.shapes:
        if shape.layer == tech.METAL1 and shape.net not in RAILS.values():
            right = max(right, shape.x1 + template.side_clearance)
    for x in router.used_columns:
        right = max(right, x + template.column / 2)
    pad_half = g["cont"] / 2 + g["cont_poly"]
    for gate, (low, high) in router.bars.items():
        right = max(right, high + g["poly_space"] / 2, router.poly_pads[gate] + pad_half + g["poly_space"] / 2)
    return math.ceil(right / template.column - 1e-9)


def _finish(name, cell, placement, router, template, g, columns):
    width = snap(columns * template.column)
    shapes = [s for s in router.shapes]
    labels = list(router.labels)
    half = g["gate"] / 2

    # DIFFUSION
    for band, chain in placement.chains.items():
        by_segment = {}
        for region in chain.regions:
            by_segment.setdefault(region.segment, []).append(region)
        for segment, regions in sorted(by_segment.items()):
            first, last = regions[0], regions[-1]
            reach = g["cont"] / 2 + g["cont_activ"]
            x0, x1 = first.low - reach, last.high + reach
            w = first.width
            if band == "n":
                y0 = template.nmos_band[0]
            else:
                y0 = template.pmos_band[1] - w
            shapes.append(box(tech.ACTIV, x0, y0, x1, y0 + w))

    # GATES
    bar_bottom = template.row_b - g["cont"] / 2 - g["cont_poly"]
    bar_top = template.row_b + g["cont"] / 2 + g["cont_poly"]
    n_slots = {f.slot: f for f in placement.chains["n"].fingers}
    p_slots = {f.slot: f for f in placement.chains["p"].fingers}
    for slot, x in enumerate(placement.x):
        bottom, top = bar_bottom, bar_top
        if slot in n_slots:
            bottom = template.nmos_band[0] - g["cap"]
        if slot in p_slots:
            top = template.pmos_band[1] + g["cap"]
        shapes.append(box(tech.GATPOLY, x - half, bottom, x + half, top, placement.slots[slot]))
    pad_half = g["cont"] / 2 + g["cont_poly"]
    for gate, (low, high) in router.bars.items():
        c = router.poly_pads[gate]
        shapes.append(box(tech.GATPOLY, min(low, c - pad_half), bar_bottom,
                          max(high, c + pad_half), bar_top, gate))

    # TEMPLATE LAYERS
    shapes += template_shapes(width, template)
    labels += [Label(tech.METAL1_TEXT, "VDD", snap(width / 2), template.height),
               Label(tech.METAL1_TEXT, "VSS", snap(width / 2), 0.0)]

    record = {
        "order": list(placement.order),
        "nmos": placement.chains["n"].text,
        "pmos": placement.chains["p"].text,
        "slots": placement.x,
        "columns": columns,
    }
    record["gate_um2"], record["diffusion_um2"] = _antenna(cell.inputs, placement, g)
    pins = dict(router.pins)
    for x, net in router.used_columns.items():
        template.check_pin(x, pins[net][1], pins[net][2], width, net)
    return Slice(name, width, template.height, shapes, labels, pins, record)


def _antenna(inputs, placement, g):
    """Drawn gate area of each input and Activ area on Y, in um2."""
    half = g["gate"] / 2
    reach = g["cont"] / 2 + g["cont_activ"]
    x = placement.x
    gate = {pin: 0.0 for pin in inputs}
    diffusion = 0.0
    for chain in placement.chains.values():
        for finger in chain.fingers:
            gate[finger.device.gate] += finger.device.finger_width * g["gate"]
        # Activ from gate edge to gate edge, or to the Activ edge where a segment ends.
        # A segment joins only fingers of one width, so a region's width is its segment's.
        for region in chain.regions:
            if region.net != "Y":
                continue
            left = region.low - reach if region.left is None else x[region.left] + half
            right = region.high + reach if region.right is None else x[region.right] - half
            diffusion += (right - left) * region.width
    return {pin: round(area, 4) for pin, area in gate.items()}, {"Y": round(diffusion, 4)}


def template_shapes(width, template):
    """Rails, taps, well, implants and boundary shared by every slice."""
    t = template
    half = t.rail_width / 2
    shapes = []
    for net, y in (("VSS", 0.0), ("VDD", t.height)):
        shapes += [box(tech.METAL1, 0, y - half, width, y + half, net),
                   box(tech.METAL1_PIN, 0, y - half, width, y + half, net)]
    pitch = t.column
    shapes += prim.tap_strip("ptap", 0, width, t.ptap[0], t.ptap[1], pitch, pitch / 2, "VSS")
    shapes += prim.tap_strip("ntap", 0, width, t.ntap[0], t.ntap[1], pitch, pitch / 2, "VDD")
    top = t.ntap[1] + rule("NW_e")
    shapes.append(box(tech.NWELL, -t.nwell_over, t.well_line, width + t.nwell_over, top))
    shapes.append(box(tech.PSD, -t.ptap_psd_over, t.well_line, width + t.ptap_psd_over, t.psd_top))
    shapes.append(box(tech.PRBOUNDARY, 0, 0, width, t.height))
    return shapes
