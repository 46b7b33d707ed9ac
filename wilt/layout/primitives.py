from dataclasses import dataclass

from wilt import tech
from wilt.tech import rule, snap


@dataclass(frozen=True)
class Shape:
    layer: tuple
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = ""

    def __post_init__(self):
        for name in ("x0", "y0", "x1", "y1"):
            object.__setattr__(self, name, snap(getattr(self, name)))
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty {tech.LAYER_NAMES.get(self.layer)} shape {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def spacing(self, other):
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0.0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0.0)
        return (dx * dx + dy * dy) ** 0.5

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)


@dataclass(frozen=True)
class Label:
    layer: tuple
    text: str
    x: float
    y: float


def box(layer, x0, y0, x1, y1, net=""):
    return Shape(layer, x0, y0, x1, y1, net)


# MOS FINGER
def mos_finger(x, y0, width, gate_bottom, gate_top, length=None, net=""):
    """One straight gate line at x over a channel of Activ from y0 to y0 + width.

    Source and drain Activ come from the diffusion strip that holds the finger.
    """
    length = length or rule("Gat_a")
    cap = rule("Gat_c")
    if gate_bottom > y0 - cap + 1e-9 or gate_top < y0 + width + cap - 1e-9:
        raise ValueError(f"gate at x = {x} ends inside its end cap")
    return [box(tech.GATPOLY, x - length / 2, gate_bottom, x + length / 2, gate_top, net),
            box(tech.ACTIV, x - length / 2, y0, x + length / 2, y0 + width)]


# CONTACTS
def contact(x, y, net=""):
    half = rule("Cnt_a") / 2
    return box(tech.CONT, x - half, y - half, x + half, y + half, net)


def contact_row(x0, x1, y, net=""):
    """Cont along a strip from x0 to x1, at the kit's pitch, centred."""
    size, space = rule("Cnt_a"), rule("Cnt_b")
    inset = rule("Cnt_c")
    room = x1 - x0 - 2 * inset
    count = max(1, int((room + space) / (size + space) + 1e-9))
    used = count * size + (count - 1) * space
    start = x0 + (x1 - x0 - used) / 2 + size / 2
    return [contact(start + i * (size + space), y, net) for i in range(count)]


# VIAS
def via1(x, y, net=""):
    half = rule("V1_a") / 2
    return box(tech.VIA1, x - half, y - half, x + half, y + half, net)


def via2(x, y, net=""):
    half = rule("Vn_a") / 2
    return box(tech.VIA2, x - half, y - half, x + half, y + half, net)


def via_stack(x, y, net="", top="Metal3"):
    """Via1 and Via2 with Metal1 to Metal3 landing pads, endcaps vertical."""
    v1, v2 = rule("V1_a") / 2, rule("Vn_a") / 2
    shapes = [
        box(tech.METAL1, x - v1 - rule("V1_c"), y - v1 - rule("V1_c1"),
            x + v1 + rule("V1_c"), y + v1 + rule("V1_c1"), net),
        via1(x, y, net),
        box(tech.METAL2, x - max(v1, v2) - rule("Mn_c"), y - max(v1, v2) - rule("Vn_c1"),
            x + max(v1, v2) + rule("Mn_c"), y + max(v1, v2) + rule("Vn_c1"), net),
    ]
    if top == "Metal3":
        shapes += [via2(x, y, net),
                   box(tech.METAL3, x - v2 - rule("Vn_c"), y - v2 - rule("Vn_c1"),
                       x + v2 + rule("Vn_c"), y + v2 + rule("Vn_c1"), net)]
    return shapes


# TAPS
def tap_strip(kind, x0, x1, y0, y1, pitch, first, net):
    """ntap1 or ptap1 strip: Activ with one Cont per pitch, Metal1 over it.

    A ptap carries pSD; an ntap is plain Activ in NWell.
    """
    shapes = [box(tech.ACTIV, x0, y0, x1, y1, net)]
    y = (y0 + y1) / 2
    x = first
    while x + rule("Cnt_a") / 2 <= x1 - 1e-9:
        shapes.append(contact(x, y, net))
        x += pitch
    if kind == "ptap":
        over = rule("pSD_c1")
        shapes.append(box(tech.PSD, x0 - over, y0 - over, x1 + over, y1 + over, net))
    return shapes


# PINS
def pin(layer, x0, y0, x1, y1, name):
    """Pin shape on drawing and pin purposes with its text on purpose 25."""
    drawing, purpose, text = {
        "Metal1": (tech.METAL1, tech.METAL1_PIN, tech.METAL1_TEXT),
        "Metal2": (tech.METAL2, tech.METAL2_PIN, tech.METAL2_TEXT),
        "Metal3": (tech.METAL3, tech.METAL3_PIN, tech.METAL3_TEXT),
    }[layer]
    return ([box(drawing, x0, y0, x1, y1, name), box(purpose, x0, y0, x1, y1, name)],
            Label(text, name, snap((x0 + x1) / 2), snap((y0 + y1) / 2)))
