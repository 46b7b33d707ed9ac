import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from wilt import tech
from wilt.layout.template import TEMPLATE

# Coordinates agree when they round to the same nanometre
TOLERANCE = 0.0005

METALS = {
    "Metal1": (tech.METAL1, tech.METAL1_PIN, tech.METAL1_TEXT),
    "Metal2": (tech.METAL2, tech.METAL2_PIN, tech.METAL2_TEXT),
    "Metal3": (tech.METAL3, tech.METAL3_PIN, tech.METAL3_TEXT),
}
TEXT_LAYERS = {text: metal for metal, (_, _, text) in METALS.items()}
MOS_MODELS = (tech.NMOS, tech.PMOS)
RAILS = (("VDD", "POWER"), ("VSS", "GROUND"))


class CheckError(ValueError):
    pass


def _layer(pair):
    return f"{tech.LAYER_NAMES.get(pair, '?')} {pair[0]}/{pair[1]}"


def _same(a, b):
    return all(abs(p - q) < TOLERANCE for p, q in zip(a, b))


def _text(rect):
    return " ".join(f"{v:.3f}" for v in rect)


# LEF
@dataclass
class Pin:
    name: str
    use: str = ""
    shape: str = ""
    rects: list = field(default_factory=list)

    def on(self, metal):
        return [r[1:] for r in self.rects if r[0] == metal]


@dataclass
class Macro:
    name: str
    size: tuple | None = None
    pins: dict = field(default_factory=dict)


STATEMENTS = {
    "LIBRARY": {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "MANUFACTURINGGRID"},
    "MACRO": {"CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE", "SOURCE", "EEQ"},
    "PIN": {"DIRECTION", "USE", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA"},
    "PORT": {"LAYER", "RECT", "CLASS"},
    "OBS": {"LAYER", "RECT"},
}
OPENERS = {"END", "MACRO", "PIN", "PORT", "OBS"}


def read_lef(path):
    """Macros of a LEF file, with SIZE and the pins' USE, SHAPE and RECTs.

    Only the statements of our LEF writer and a few common ones are known.
    Anything else, such as the kit LEF's SITE and PROPERTYDEFINITIONS
    blocks, is refused as garbled.
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"LEF {path} not found")
    tokens = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.split("#", 1)[0]
        tokens += [(number, word) for word in re.findall(r'"[^"]*"|;|[^\s;]+', line)]

    def garbled(number, text):
        return CheckError(f"LEF {path.name} line {number}: {text}")

    macros, stack = [], []
    layer = None
    i = 0
    while i < len(tokens):
        number, word = tokens[i]
        key = word.upper()
        context = stack[-1][0] if stack else "LIBRARY"
        following = tokens[i + 1][1] if i + 1 < len(tokens) else None
        if key == "END":
            if context == "LIBRARY":
                if following != "LIBRARY":
                    raise garbled(number, f"END {following} outside any MACRO")
                if i + 2 != len(tokens):
                    raise garbled(tokens[i + 2][0], "text after END LIBRARY")
                break
            if context in ("PORT", "OBS"):
                stack.pop()
                i += 1
                continue
            name = stack[-1][1].name
            if following != name:
                raise garbled(number, f"END {following} closes {context} {name}")
            stack.pop()
            i += 2
            continue
        if key in ("MACRO", "PIN") and context == {"MACRO": "LIBRARY", "PIN": "MACRO"}[key]:
            if following is None or following == ";":
                raise garbled(number, f"{key} without a name")
            if key == "MACRO":
                item = Macro(following)
                macros.append(item)
            else:
                item = Pin(following)
                stack[-1][1].pins[following] = item
            stack.append((key, item))
            i += 2
            continue
        if (key, context) in (("PORT", "PIN"), ("OBS", "MACRO")):
            stack.append((key, None))
            layer = None
            i += 1
            continue
        if key not in STATEMENTS[context]:
            raise garbled(number, f"{word} is not expected in {context}")
        # a keyword opening a later line means this statement lost its ;
        end = i + 1
        while end < len(tokens) and tokens[end][1] != ";":
            line, next_word = tokens[end]
            if line != tokens[end - 1][0] and next_word.upper() in OPENERS | STATEMENTS[context]:
                break
            end += 1
        if end == len(tokens) or tokens[end][1] != ";":
            raise garbled(number, f"{word} statement has no closing ;")
        words = [w for _, w in tokens[i:end]]
        i = end + 1
        if key == "SIZE":
            try:
                if len(words) != 4 or words[2].upper() != "BY":
                    raise ValueError
                stack[-1][1].size = (float(words[1]), float(words[3]))
            except ValueError:
                raise garbled(number, f"SIZE reads '{' '.join(words)}'") from None
        elif key == "USE" and context == "PIN":
            stack[-1][1].use = words[-1].upper()
        elif key == "SHAPE":
            stack[-1][1].shape = words[-1].upper()
        elif key == "LAYER":
            if len(words) != 2:
                raise garbled(number, f"LAYER reads '{' '.join(words)}'")
            layer = words[1]
        elif key == "RECT":
            try:
                if len(words) != 5 or layer is None:
                    raise ValueError
                x0, y0, x1, y1 = (float(w) for w in words[1:])
            except ValueError:
                raise garbled(number, f"RECT reads '{' '.join(words)}'") from None
            if context == "PORT":
                stack[-2][1].rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    if stack:
        kind, item = stack[-1]
        raise garbled(tokens[-1][0], f"{kind} {item.name} has no END" if item else f"{kind} has no END")
    return macros


def one_macro(path):
    macros = read_lef(path)
    if len(macros) != 1:
        raise CheckError(f"LEF {Path(path).name} holds {len(macros)} MACROs, not one")
    macro = macros[0]
    if macro.size is None:
        raise CheckError(f"{macro.name}: LEF {Path(path).name} has no SIZE")
    return macro


# GDS
def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"GDS {path} not found")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise CheckError(f"GDS {path} unreadable: {error}") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise CheckError(f"GDS {path.name} has {len(tops)} top cells, not one")
    return tops[0]


def _rectangle(polygon):
    """Bounding box of an axis-aligned rectangle, else None."""
    (x0, y0), (x1, y1) = polygon.bounding_box()
    if abs(abs(polygon.area()) - (x1 - x0) * (y1 - y0)) > 1e-9:
        return None
    return (x0, y0, x1, y1)


def _shapes(top, pair):
    return [p for p in top.get_polygons() if (p.layer, p.datatype) == pair]


def _inside(point, polygon):
    """Point in polygon, edges included to the tolerance."""
    x, y = point
    points = polygon.points
    inside = False
    for (ax, ay), (bx, by) in zip(points, list(points[1:]) + [points[0]]):
        dx, dy = bx - ax, by - ay
        length = (dx * dx + dy * dy) ** 0.5
        t = ((x - ax) * dx + (y - ay) * dy) / (length * length) if length else 0.0
        t = min(max(t, 0.0), 1.0)
        if ((ax + t * dx - x) ** 2 + (ay + t * dy - y) ** 2) ** 0.5 < TOLERANCE:
            return True
        if (ay > y) != (by > y) and x < ax + (y - ay) * dx / dy:
            inside = not inside
    return inside


def _pair_of(top, lef_path):
    macro = one_macro(lef_path)
    if macro.name != top.name:
        raise CheckError(f"{top.name}: LEF {Path(lef_path).name} describes MACRO {macro.name}")
    return macro


# BOUNDARY
def check_boundary(gds_path, lef_path):
    top = read_top(gds_path)
    macro = _pair_of(top, lef_path)
    cell = top.name
    width, height = macro.size
    boundaries = _shapes(top, tech.PRBOUNDARY)
    if not boundaries:
        elsewhere = sorted({f"{p.layer}/{p.datatype}" for p in top.get_polygons()
                            if p.layer == tech.PRBOUNDARY[0]})
        found = f" (found on {', '.join(elsewhere)})" if elsewhere else ""
        raise CheckError(f"{cell}: no {_layer(tech.PRBOUNDARY)} shape{found}")
    if len(boundaries) > 1:
        raise CheckError(f"{cell}: {len(boundaries)} {_layer(tech.PRBOUNDARY)} shapes, not one")
    rect = _rectangle(boundaries[0])
    if rect is None:
        raise CheckError(f"{cell}: {_layer(tech.PRBOUNDARY)} is not a rectangle")
    if not _same(rect, (0.0, 0.0, width, height)):
        raise CheckError(f"{cell}: {_layer(tech.PRBOUNDARY)} is {_text(rect)}, "
                         f"LEF SIZE {width:.3f} BY {height:.3f} at the origin")
    return True


# RAILS
def check_rails(lef_path):
    macro = one_macro(lef_path)
    cell = macro.name
    width, height = macro.size
    rail = TEMPLATE.rail_width
    for name, use in RAILS:
        pin = macro.pins.get(name)
        if pin is None:
            raise CheckError(f"{cell}: LEF has no PIN {name}")
        if pin.use != use:
            raise CheckError(f"{cell}: PIN {name} has USE {pin.use or 'none'}, not {use}")
        if pin.shape != "ABUTMENT":
            raise CheckError(f"{cell}: PIN {name} has SHAPE {pin.shape or 'none'}, not ABUTMENT")
        centre = height if name == "VDD" else 0.0
        wanted = (0.0, centre - rail / 2, width, centre + rail / 2)
        rects = pin.on("Metal1")
        if not any(_same(r, wanted) for r in rects):
            found = "; ".join(f"{_text(r)} ({r[3] - r[1]:.3f} tall)" for r in rects) or "none"
            raise CheckError(f"{cell}: PIN {name} has no Metal1 RECT {_text(wanted)} "
                             f"({rail:.3f} tall, full width); found {found}")
    return True


# LABELS
def check_labels(gds_path, lef_path):
    top = read_top(gds_path)
    macro = _pair_of(top, lef_path)
    cell = top.name
    shapes = {}
    labelled = set()
    for label in top.get_labels():
        metal = TEXT_LAYERS.get((label.layer, label.texttype))
        if metal is None:
            continue
        drawing, purpose, text = METALS[metal]
        for pair in (drawing, purpose):
            if pair not in shapes:
                shapes[pair] = _shapes(top, pair)
        name = label.text
        point = tuple(label.origin)
        where = f"{cell}: label {name} on {_layer(text)} at ({point[0]:.3f}, {point[1]:.3f})"
        pin = macro.pins.get(name)
        if pin is None:
            raise CheckError(f"{where} has no PIN {name} in the LEF")
        if not any(_inside(point, p) for p in shapes[drawing]):
            raise CheckError(f"{where} is on no {_layer(drawing)} shape")
        holders = [_rectangle(p) for p in shapes[purpose] if _inside(point, p)]
        if not holders:
            raise CheckError(f"{where} is on no {_layer(purpose)} shape")
        if any(h and _same(h, r) for h in holders for r in pin.on(metal)):
            labelled.add(name)
            continue
        for other in macro.pins.values():
            if any(h and _same(h, r) for h in holders for r in other.on(metal)):
                raise CheckError(f"{where} is on the {metal} shape of PIN {other.name}")
        found = "; ".join(_text(h) if h else "a polygon" for h in holders)
        raise CheckError(f"{where} is on {_layer(purpose)} {found}, "
                         f"which is no {metal} RECT of PIN {name}")
    missing = [name for name in macro.pins if name not in labelled]
    if missing:
        raise CheckError(f"{cell}: LEF PIN {', '.join(missing)} has no label on its pin shape")
    return True


# NETLISTS
def netlist_counts(path, cell):
    """MOS device count and node names of one subcircuit.

    Reads the schematic form and the flat extracted form alike. Capacitors
    are skipped; any other element would change the counts unseen, so it
    is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"netlist {path} not found")
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise CheckError(f"{path.name} line {number}: continuation of nothing: {raw}")
            lines[-1][1] += " " + text[1:]
            continue
        lines.append([number, text])

    devices, nodes = 0, set()
    found, inside = False, False
    for number, text in lines:
        words = text.split()
        key = words[0].lower()
        here = f"{path.name} line {number}"
        if key == ".subckt":
            if inside or len(words) < 2:
                raise CheckError(f"{here}: unexpected .subckt: {text}")
            inside = words[1] == cell
            if inside:
                if found:
                    raise CheckError(f"{here}: second .subckt {cell}")
                found = True
                nodes.update(w for w in words[2:] if "=" not in w and w.lower() != "params:")
        elif key == ".ends":
            inside = False
        elif key in (".include", ".end"):
            pass
        elif key[0] == "c" and len(words) >= 4:
            pass
        elif key[0] in "xm":
            positional = [w for w in words if "=" not in w]
            model = positional[-1]
            terminals = positional[1:-1]
            if model.lower() not in MOS_MODELS:
                raise CheckError(f"{here}: {words[0]} is {model}, not a MOS device: {text}")
            if len(terminals) != 4:
                raise CheckError(f"{here}: {words[0]} has {len(terminals)} terminals, not 4: {text}")
            if inside:
                devices += 1
                nodes.update(terminals)
        else:
            raise CheckError(f"{here}: unparsed line: {text}")
    if not found:
        raise CheckError(f"{path.name}: no .subckt {cell}")
    return devices, nodes


def check_counts(schematic, extracted, cell):
    devices_s, nodes_s = netlist_counts(schematic, cell)
    devices_e, nodes_e = netlist_counts(extracted, cell)
    problems = []
    if devices_s != devices_e:
        problems.append(f"{devices_s} MOS devices in the schematic, {devices_e} extracted")
    if len(nodes_s) != len(nodes_e):
        problems.append(f"{len(nodes_s)} nodes in the schematic, {len(nodes_e)} extracted")
    if problems:
        raise CheckError(f"{cell}: " + "; ".join(problems))
    return True
