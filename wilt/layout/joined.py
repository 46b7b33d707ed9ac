import math
from itertools import product

from wilt import tech
from wilt.layout import primitives as prim
from wilt.layout.primitives import Label, box
from wilt.layout.slice import LayoutError, Slice, template_shapes
from wilt.layout.stages import draw_stage, stage_cell_of
from wilt.layout.template import TEMPLATE
from wilt.tech import rule, snap

# empty columns at a trunk's end, so that Via2 endcaps keep Mn_b
TRUNK_GAP = 1


class JoinError(LayoutError):
    pass


# TRUNKS
def trunk_rows(template):
    """Metal3 rows for trunks, on the 0.42 um track grid, nearest the port row first.

    The outer rows keep Mn_b from the Metal3 of a Via2 on either rail, which the
    block's power grid drops where a stripe crosses. A row whose Via2 would touch
    a port's Via1 is left out, which keeps the lower Metal3 access point of each
    pin bar free.
    """
    half, space = rule("Mn_a") / 2, rule("Mn_b")
    pad = rule("Vn_a") / 2 + rule("Vn_c1")
    low, high = pad + space + half, template.height - pad - space - half
    rows = []
    for j in range(1, round(template.height / template.track)):
        y = snap(j * template.track)
        if low - 1e-9 <= y <= high + 1e-9 and abs(y - template.row_b) >= (rule("V1_a") + rule("Vn_a")) / 2:
            rows.append(y)
    return sorted(rows, key=lambda y: (abs(y - template.row_b), y))


def port_columns(widths, ports_of, mirrors):
    """Each net's port columns in the joined slice."""
    ports, x = {}, 0
    for width, pins, mirrored in zip(widths, ports_of, mirrors):
        for net, k in pins.items():
            if not 0 <= k < width:
                raise JoinError(f"port of {net} at column {k} lies outside its stage of {width} columns")
            ports.setdefault(net, []).append(x + (width - 1 - k if mirrored else k))
        x += width
    return ports


def assign_trunks(ports, rows, pinned=()):
    """Left-edge packing of each net's trunk from its first port to its last.

    pinned nets have a single port, their pin, and take no trunk. Returns the
    row of each net, or raises JoinError naming the first net with no row.
    """
    spans = []
    for net, ks in ports.items():
        if len(ks) == 1 and net in pinned:
            continue
        if len(ks) == 1:
            raise JoinError(f"{net} has one port and is not a pin")
        spans.append((min(ks), max(ks), net))
    last = {y: -math.inf for y in rows}
    found = {}
    for low, high, net in sorted(spans):
        free = [y for y in rows if last[y] + TRUNK_GAP < low]
        if not free:
            raise JoinError(f"no Metal3 row is free for {net} from column {low} to {high}")
        found[net] = free[0]
        last[free[0]] = high
    return found


def choose_mirrors(widths, ports_of, rows, pinned):
    """The mirror set whose trunks take the fewest rows, then the least span, then the fewest mirrors."""
    best, failure = None, None
    for mirrors in product((False, True), repeat=len(widths)):
        ports = port_columns(widths, ports_of, mirrors)
        try:
            trunks = assign_trunks(ports, rows, pinned)
        except JoinError as error:
            failure = error
            continue
        span = sum(max(ks) - min(ks) for ks in ports.values())
        score = (len(set(trunks.values())), span, sum(mirrors))
        if best is None or score < best[0]:
            best = (score, mirrors, ports, trunks)
    if best is None:
        raise JoinError(f"no mirror set fits its trunks in {len(rows)} rows ({failure})")
    return best[1:]


def stage_slices(entry, template):
    return [draw_stage(stage_cell_of(entry, stage), template) for stage in entry.stages]


def join_stages(entry, pieces=None, template=TEMPLATE):
    """One slice of a stage list: stage slices abutted in the list's order and mirrored where
    that needs fewer rows, joined by Metal3 trunks and Metal2 branches."""
    pieces = pieces or stage_slices(entry, template)
    column = template.column
    widths = [round(p.width / column) for p in pieces]
    ports_of = [{net: round((x - column / 2) / column) for net, (x, _, _) in p.pins.items()}
                for p in pieces]
    outside = set(entry.inputs) | set(entry.outputs)
    try:
        mirrors, ports, trunks = choose_mirrors(widths, ports_of, trunk_rows(template), outside)
    except JoinError as error:
        raise JoinError(f"{entry.name}: {error}") from None
    return _draw(entry, pieces, mirrors, ports, trunks, template)


def _mirror(shape, width, offset):
    x0, x1 = snap(width - shape.x1), snap(width - shape.x0)
    return box(shape.layer, x0 + offset, shape.y0, x1 + offset, shape.y1, shape.net)


def _draw(entry, pieces, mirrors, ports, trunks, template):
    shapes, x = [], 0.0
    for piece, mirrored in zip(pieces, mirrors):
        shared = set(template_shapes(piece.width, template))
        for shape in piece.shapes:
            # pin bars are drawn again below
            if shape in shared or shape.layer in (tech.METAL2, tech.METAL2_PIN):
                continue
            if mirrored:
                shapes.append(_mirror(shape, piece.width, x))
            else:
                shapes.append(box(shape.layer, shape.x0 + x, shape.y0, shape.x1 + x, shape.y1, shape.net))
        x = snap(x + piece.width)
    width = x
    shapes += template_shapes(width, template)
    labels = [Label(tech.METAL1_TEXT, "VDD", snap(width / 2), template.height),
              Label(tech.METAL1_TEXT, "VSS", snap(width / 2), 0.0)]

    # PORTS AND BRANCHES
    half = rule("Mn_a") / 2
    cap = rule("Vn_a") / 2 + rule("Vn_c1")
    pad = rule("V1_a") / 2 + rule("Vn_c1")
    outside = set(entry.inputs) | set(entry.outputs)
    y0, y1 = template.pin_span
    pins = {}
    for net, ks in sorted(ports.items()):
        for k in sorted(ks):
            c = template.column_x(k)
            bar = net in outside and k == min(ks)
            if bar:
                drawn, label = prim.pin("Metal2", c - template.pin_width / 2, y0,
                                        c + template.pin_width / 2, y1, net)
                shapes += drawn
                labels.append(label)
                pins[net] = (c, y0, y1)
                template.check_pin(c, y0, y1, width, net)
            if net not in trunks:
                continue
            y = trunks[net]
            shapes.append(prim.via2(c, y, net))
            if bar:
                # the branch stops at the bar, so that no OBS covers the pin
                if y + cap > y1:
                    shapes.append(box(tech.METAL2, c - half, y1, c + half, y + cap, net))
                elif y - cap < y0:
                    shapes.append(box(tech.METAL2, c - half, y - cap, c + half, y0, net))
                continue
            low, high = min(template.row_b - pad, y - cap), max(template.row_b + pad, y + cap)
            # a short branch grows away from its trunk to the minimum area
            short = rule("Mn_d") / (2 * half) - (high - low)
            if short > 0:
                grow = tech.snap_up(short + 1e-6)
                if y > template.row_b:
                    low -= grow
                else:
                    high += grow
            shapes.append(box(tech.METAL2, c - half, low, c + half, high, net))

    # TRUNKS
    for net, y in sorted(trunks.items()):
        ks = ports[net]
        shapes.append(box(tech.METAL3, template.column_x(min(ks)) - cap, y - half,
                          template.column_x(max(ks)) + cap, y + half, net))

    gate = {pin: 0.0 for pin in entry.inputs}
    diffusion = {pin: 0.0 for pin in entry.outputs}
    for piece in pieces:
        for pin, area in piece.record["gate_um2"].items():
            if pin in gate:
                gate[pin] += area
        for pin, area in piece.record["diffusion_um2"].items():
            if pin in diffusion:
                diffusion[pin] += area
    record = {
        "stages": [stage.name for stage in entry.stages],
        "mirrored": [stage.name for stage, m in zip(entry.stages, mirrors) if m],
        "stage_columns": [round(p.width / template.column) for p in pieces],
        "columns": round(width / template.column),
        "trunk_rows": sorted(set(trunks.values())),
        "gate_um2": {pin: round(a, 4) for pin, a in gate.items()},
        "diffusion_um2": {pin: round(a, 4) for pin, a in diffusion.items()},
    }
    return Slice(entry.name, width, template.height, shapes, labels, pins, record)
