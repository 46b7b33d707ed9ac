import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from wilt import tech

# Coordinates agree when they round to the same nanometre
TOLERANCE = 0.0005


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
    direction: str = ""
    use: str = ""
    shape: str = ""
    rects: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    cell_class: str = ""
    size: tuple | None = None
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


STATEMENTS = {
    "LIBRARY": {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "MANUFACTURINGGRID"},
    "MACRO": {"CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE", "SOURCE", "EEQ"},
    "PIN": {"DIRECTION", "USE", "SHAPE", "ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNADIFFAREA"},
    "PORT": {"LAYER", "RECT", "CLASS"},
    "OBS": {"LAYER", "RECT"},
}
OPENERS = {"END", "MACRO", "PIN", "PORT", "OBS"}


def read_lef(path):
    """Macros of a LEF file, with CLASS, SIZE, OBS and the pins' DIRECTION, USE, SHAPE and RECTs.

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
        elif key == "DIRECTION":
            stack[-1][1].direction = words[-1].upper()
        elif key == "CLASS" and context == "MACRO":
            stack[-1][1].cell_class = words[1].upper()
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
            rect = (layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
            if context == "PORT":
                stack[-2][1].rects.append(rect)
            else:
                stack[-2][1].obstructions.append(rect)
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


def _pair_of(top, lef_path):
    macro = one_macro(lef_path)
    if macro.name != top.name:
        raise CheckError(f"{top.name}: LEF {Path(lef_path).name} describes MACRO {macro.name}")
    return macro


# BOUNDARY
# Signoff's lef and drc checks pass a slice with no prBoundary, or with it on 189/0.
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
# Signoff's lef and abutment checks pass rails without SHAPE ABUTMENT.
def check_rails(lef_path):
    macro = one_macro(lef_path)
    for name in tech.RAILS.values():
        pin = macro.pins.get(name)
        if pin is None:
            raise CheckError(f"{macro.name}: LEF has no PIN {name}")
        if pin.shape != "ABUTMENT":
            raise CheckError(f"{macro.name}: PIN {name} has SHAPE {pin.shape or 'none'}, not ABUTMENT")
    return True
