import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from wilt import tech
from wilt.layout.primitives import Shape as Rect
from wilt.layout.template import Template
from wilt.route import RouteError
from wilt.route.channel import Terminal, route_channel
from wilt.route.netlist import check, split_terminal

TEMPLATE = Template()
COLUMN = TEMPLATE.column
TRACK = TEMPLATE.track
HEIGHT = TEMPLATE.height
RAIL = TEMPLATE.rail_width
# a pin's x within 1 nm of its column centre is on the grid
ON_GRID = 0.001
# port columns lie this many columns beyond the rows, past the straps
PORT_COLUMNS = 4
STRAP_WIDTH = RAIL
# from the row's end to the inner strap, and between the straps
STRAP_OFFSET = COLUMN
STRAP_GAP = 0.24


@dataclass(frozen=True)
class Placed:
    instance: str
    cell: str
    x: float
    y: float
    flipped: bool       # about the row's horizontal axis, y is the top edge
    mirrored: bool = False
    width: float = 0.0  # about the vertical axis, x is still the left edge

    @property
    def orientation(self):
        """DEF's name for it."""
        return {(False, False): "N", (True, False): "FS", (False, True): "FN", (True, True): "S"}[
            (self.flipped, self.mirrored)]


@dataclass
class Routed:
    name: str
    placed: list
    rects: list
    labels: list                # (text, layer, x, y)
    nets: list                  # drawn
    tracks: int
    channel_height: float
    width: float
    height: float
    route: object = field(repr=False, default=None)


def column_x(column):
    return tech.snap(COLUMN / 2 + COLUMN * column)


def _column_of(x, where):
    column = round((x - COLUMN / 2) / COLUMN)
    if abs(column_x(column) - x) > ON_GRID:
        raise RouteError(f"{where} at x = {x:.3f} um is off the {COLUMN} um column grid "
                         f"(nearest column centre {column_x(column):.3f} um)")
    return column


# PLACEMENT

def _rows(structure, library, channel_height):
    """Row 0 upright at y = 0, row 1 flipped above the channel, back rows mirrored."""
    placed, widths = [], []
    for index, row in enumerate(structure.rows):
        x = 0.0
        for instance in row:
            cell = library[instance.cell]
            if abs(cell.height - HEIGHT) > 1e-6:
                raise RouteError(f"{instance.name}: {cell.name} is {cell.height} um high, not a {HEIGHT} um row cell")
            y = 0.0 if index == 0 else HEIGHT + channel_height + HEIGHT
            placed.append(Placed(instance.name, cell.name, tech.snap(x), tech.snap(y), index == 1,
                                 index in structure.back_rows, cell.width))
            x += cell.width
        widths.append(tech.snap(x))
    return placed, widths


def _placed_rect(place, rect):
    """A rectangle of a cell where the cell is placed."""
    x0, y0, x1, y1 = rect
    if place.flipped:
        y0, y1 = place.y - y1, place.y - y0
    else:
        y0, y1 = place.y + y0, place.y + y1
    if place.mirrored:
        x0, x1 = place.width - x1, place.width - x0
    return (tech.snap(place.x + x0), tech.snap(y0), tech.snap(place.x + x1), tech.snap(y1))


def _port_column(port, widths):
    last = max(round(width / COLUMN) for width in widths) - 1
    return -PORT_COLUMNS if port.side == "left" else last + PORT_COLUMNS


def _terminals(structure, library, placed, widths):
    where = {p.instance: p for p in placed}
    ports = {port.name: port for port in structure.ports}
    terminals, pins = [], {}
    for net, members in structure.nets.items():
        for member in members:
            instance, pin = split_terminal(member)
            place = where[instance]
            rect = _placed_rect(place, library[place.cell].pins[pin].rect)
            column = _column_of((rect[0] + rect[2]) / 2, f"pin {member}")
            side = "top" if place.flipped else "bottom"
            terminals.append(Terminal(net, column, side))
            pins[(net, column, side)] = (member, rect, place)
        if net in ports:
            terminals.append(Terminal(net, _port_column(ports[net], widths), "end"))
    return terminals, pins


# GEOMETRY

def _via(rects, net, x, y):
    half = tech.rule("Vn_a") / 2
    pad = half + tech.rule("Vn_c1")
    wire = tech.rule("Mn_a") / 2
    rects.append(Rect(tech.VIA2, x - half, y - half, x + half, y + half, net))
    rects.append(Rect(tech.METAL2, x - pad, y - wire, x + pad, y + wire, net))


def _clear_of_cell_metal(member, branch, rect, place, cell):
    """A branch over its slice may meet only Metal2 that touches its own pin."""
    space = tech.rule("Mn_b")
    for obstruction in cell.metal2:
        x0, y0, x1, y1 = _placed_rect(place, obstruction)
        touches = x0 <= rect[2] and rect[0] <= x1 and y0 <= rect[3] and rect[1] <= y1
        if touches:
            continue
        dx = max(x0 - branch[2], branch[0] - x1, 0.0)
        dy = max(y0 - branch[3], branch[1] - y1, 0.0)
        if (dx * dx + dy * dy) ** 0.5 < space - 1e-9:
            raise RouteError(f"pin {member}: its branch meets {cell.name}'s Metal2 at "
                             f"({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f})")


def _channel_shapes(route, pins, library, channel_bottom, channel_height, left_x, right_x, ends):
    rects = []
    wire = tech.rule("Mn_a") / 2
    pad = tech.rule("Vn_a") / 2 + tech.rule("Vn_c1")

    def track_y(track):
        return channel_bottom + TRACK * track

    top_edge = channel_bottom + channel_height
    for segment in route.segments:
        x0 = left_x if segment.start in ends and segment.start < 0 else column_x(segment.start) - pad
        x1 = right_x if segment.end in ends and segment.end > 0 else column_x(segment.end) + pad
        y = track_y(segment.track)
        rects.append(Rect(tech.METAL3, x0, y - wire, x1, y + wire, segment.net))
    for net, column, track in route.vias:
        _via(rects, net, column_x(column), track_y(track))
    # same-net pads in neighbouring columns join, or they would sit 0.19 um apart
    for net, column, track in route.vias:
        if (net, column + 1, track) in route.vias:
            y = track_y(track)
            rects.append(Rect(tech.METAL2, column_x(column), y - wire, column_x(column + 1), y + wire, net))
    for branch in route.branches:
        member, rect, place = pins[(branch.net, branch.column, branch.side)]
        x = column_x(branch.column)
        # track 0: a net that crosses the channel in one column
        if branch.side == "top":
            low, high = (track_y(branch.track) - wire if branch.track else channel_bottom), rect[3]
        else:
            low, high = rect[1], (track_y(branch.track) + wire if branch.track else top_edge)
        shape = (x - wire, low, x + wire, high)
        _clear_of_cell_metal(member, shape, rect, place, library[place.cell])
        rects.append(Rect(tech.METAL2, *shape, branch.net))
    for jog in route.jogs:
        x = column_x(jog.column)
        rects.append(Rect(tech.METAL2, x - wire, track_y(jog.low) - wire, x + wire, track_y(jog.high) + wire,
                          jog.net))
    return rects


def _ties(structure, library, placed):
    """A tied input runs on Metal2 in its own column to a Via1 on its rail.

    The via sits in the rail's inner half, so its Metal2 stays clear of a
    branch that the other row brings down the same column.
    """
    where = {p.instance: p for p in placed}
    rects = []
    wire = tech.rule("Mn_a") / 2
    half = tech.rule("V1_a") / 2
    pad = half + tech.rule("Vn_c1")
    inset = RAIL / 2 - tech.rule("V1_c") - half
    for terminal, supply in sorted(structure.ties.items()):
        instance, pin = split_terminal(terminal)
        place = where[instance]
        cell = library[place.cell]
        rect = _placed_rect(place, cell.pins[pin].rect)
        x = column_x(_column_of((rect[0] + rect[2]) / 2, f"pin {terminal}"))
        level = 0.0 if supply == "VSS" else HEIGHT
        rail = _placed_rect(place, (0.0, level, 0.0, level))[1]
        y = tech.snap(rail + inset if rail < rect[1] else rail - inset)
        shape = (x - wire, min(y - pad, rect[1]), x + wire, max(y + pad, rect[3]))
        _clear_of_cell_metal(terminal, shape, rect, place, cell)
        rects.append(Rect(tech.METAL2, *shape, supply))
        rects.append(Rect(tech.VIA1, x - half, y - half, x + half, y + half, supply))
    return rects


def _supplies(rects, labels, widths, channel_height):
    """Rails run out to nested Metal1 straps at both ends: the channel's supply inside."""
    half = RAIL / 2
    width = max(widths)
    inner, outer = "VDD", "VSS"
    if len(widths) == 1:
        rails = {"VDD": [HEIGHT], "VSS": [0.0]}
    else:
        rails = {"VDD": [HEIGHT, HEIGHT + channel_height], "VSS": [0.0, 2 * HEIGHT + channel_height]}
    spans = {supply: (min(ys) - half, max(ys) + half) for supply, ys in rails.items()}
    position = {inner: STRAP_OFFSET, outer: STRAP_OFFSET + STRAP_WIDTH + STRAP_GAP}
    for supply in (inner, outer):
        near = position[supply]
        far = near + STRAP_WIDTH
        low, high = spans[supply]
        for x0, x1 in ((-far, -near), (width + near, width + far)):
            rects.append(Rect(tech.METAL1, x0, low, x1, high, supply))
        rects.append(Rect(tech.METAL1_PIN, -far, low, -near, high, supply))
        labels.append((supply, tech.METAL1_TEXT, -(near + far) / 2, (low + high) / 2))
        for index, y in enumerate(rails[supply]):
            rects.append(Rect(tech.METAL1, -far, y - half, 0.0, y + half, supply))
            rects.append(Rect(tech.METAL1, widths[index], y - half, width + far, y + half, supply))
    return -(position[outer] + STRAP_WIDTH), width + position[outer] + STRAP_WIDTH


def _nwell_bridge(rects, widths, channel_height):
    """Facing wells closer than NW.b merge across the channel."""
    beyond = TEMPLATE.ntap[1] + tech.rule("NW_e") - HEIGHT
    gap = tech.snap(channel_height - 2 * beyond)
    if len(widths) < 2 or gap <= 0 or gap >= tech.rule("NW_b"):
        return
    low = HEIGHT + beyond
    overlap = 0.01
    rects.append(Rect(tech.NWELL, -TEMPLATE.nwell_over, low - overlap, min(widths) + TEMPLATE.nwell_over,
                      low + gap + overlap))


def route_structure(structure, library, tracks=None):
    check(structure, library)
    if not 1 <= len(structure.rows) <= 2:
        raise RouteError(f"{structure.name}: {len(structure.rows)} rows; the router takes one or two, "
                         f"whose straps nest")
    placed, widths = _rows(structure, library, 0.0)
    terminals, _ = _terminals(structure, library, placed, widths)
    route = route_channel(terminals, tracks, structure.spaced)
    channel_height = TRACK * (route.tracks + 1) if route.tracks else 0.0
    placed, widths = _rows(structure, library, channel_height)
    terminals, pins = _terminals(structure, library, placed, widths)
    ends = {t.column for t in terminals if t.side == "end"}
    rects, labels = [], []
    left_x, right_x = _supplies(rects, labels, widths, channel_height)
    rects += _channel_shapes(route, pins, library, HEIGHT, channel_height, left_x, right_x, ends)
    rects += _ties(structure, library, placed)
    _nwell_bridge(rects, widths, channel_height)
    wire = tech.rule("Mn_a") / 2
    for port in structure.ports:
        column = _port_column(port, widths)
        found = [s for s in route.segments if s.net == port.name and column in (s.start, s.end)]
        if not found:
            raise RouteError(f"{structure.name}: port {port.name} has no trunk to the channel's end")
        y = HEIGHT + TRACK * found[0].track
        x0 = left_x if port.side == "left" else right_x - 2 * TRACK
        rects.append(Rect(tech.METAL3_PIN, x0, y - wire, x0 + 2 * TRACK, y + wire, port.name))
        labels.append((port.name, tech.METAL3_TEXT, x0 + TRACK, y))
    height = 2 * HEIGHT + channel_height if len(widths) == 2 else HEIGHT + channel_height
    return Routed(structure.name, placed, rects, labels, route.nets, route.tracks, channel_height,
                  right_x - left_x, height, route)


# GDS

def write_gds(routed, cell_gds, path):
    """The routed structure with the cells it places, read from their own GDS files."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cells = {}
    for name in sorted({p.cell for p in routed.placed}):
        source = Path(cell_gds) / f"{name}.gds"
        if not source.is_file():
            raise RouteError(f"GDS of {name} not found at {source}")
        found = [c for c in gdstk.read_gds(str(source)).cells if c.name == name]
        if not found:
            raise RouteError(f"{source} holds no cell {name}")
        cells[name] = found[0]
        library.add(found[0])
    top = library.new_cell(routed.name)
    for place in routed.placed:
        # a mirror is a reflection in x and a half turn
        origin = (tech.snap(place.x + place.width) if place.mirrored else place.x, place.y)
        top.add(gdstk.Reference(cells[place.cell], origin, rotation=math.pi if place.mirrored else 0,
                                x_reflection=place.flipped != place.mirrored))
    for rect in routed.rects:
        layer, datatype = rect.layer
        top.add(gdstk.rectangle((tech.snap(rect.x0), tech.snap(rect.y0)), (tech.snap(rect.x1), tech.snap(rect.y1)),
                                layer=layer, datatype=datatype))
    for text, (layer, texttype), x, y in routed.labels:
        top.add(gdstk.Label(text, (tech.snap(x), tech.snap(y)), layer=layer, texttype=texttype))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path
