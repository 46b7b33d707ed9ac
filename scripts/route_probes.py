import sys
from pathlib import Path

from wilt import tech
from wilt.route.draw import route_structure, write_gds
from wilt.route.library import read_library
from wilt.route.netlist import Instance, Port, Structure, write_spice

CELLS = ["wilt_inv_1", "wilt_nand2_1"]


def probes():
    """One row, two rows with three, two and one tracks, the last two joining their wells, and
    two rows whose upper one runs back from the right."""
    pair = [[Instance("first", "wilt_inv_1")], [Instance("second", "wilt_inv_1")]]
    return [
        Structure("probe_one", [[Instance("first", "wilt_inv_1"), Instance("second", "wilt_inv_1")]],
                  {"A": ["first.A"], "middle": ["first.Y", "second.A"], "Y": ["second.Y"]},
                  [Port("A"), Port("Y", "right")]),
        Structure("probe_two", [[Instance("first", "wilt_inv_1"), Instance("gate", "wilt_nand2_1")],
                                [Instance("second", "wilt_inv_1")]],
                  {"A": ["first.A", "gate.B"], "middle": ["first.Y", "second.A", "gate.A"],
                   "Y": ["second.Y"], "Z": ["gate.Y"]},
                  [Port("A"), Port("Y", "right"), Port("Z", "right")]),
        Structure("probe_tight_two", pair, {"x": ["first.Y", "first.A", "second.A"], "Y": ["second.Y"]},
                  [Port("Y", "right")]),
        Structure("probe_tight_one", pair, {"x": ["first.Y", "first.A", "second.A"]}, []),
        Structure("probe_back", [[Instance("first", "wilt_inv_1"), Instance("gate", "wilt_nand2_1")],
                                 [Instance("third", "wilt_nand2_1"), Instance("second", "wilt_inv_1")]],
                  {"A": ["first.A", "gate.B", "third.B"], "middle": ["first.Y", "gate.A"],
                   "turn": ["gate.Y", "second.A"], "back": ["second.Y", "third.A"], "Y": ["third.Y"]},
                  [Port("A"), Port("Y")], back_rows=(1,)),
    ]


def main(out="build/route_probes"):
    out = Path(out)
    library = read_library(CELLS, "cells/lef", "cells/spice")
    for structure in probes():
        routed = route_structure(structure, library)
        write_gds(routed, "build/gds", out / f"{structure.name}.gds")
        includes = [f"cells/spice/{cell}.spice" for cell in CELLS]
        (out / f"{structure.name}.spice").write_text(write_spice(structure, library, includes))
        wells = sum(1 for rect in routed.rects if rect.layer == tech.NWELL)
        print(f"{structure.name:16s} {routed.tracks} tracks  channel {routed.channel_height:.2f} um  "
              f"{wells} well bridge")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
