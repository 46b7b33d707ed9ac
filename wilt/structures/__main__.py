import argparse
import json
import sys
from pathlib import Path

from wilt.route import RouteError
from wilt.route.draw import route_structure, write_gds
from wilt.route.library import read_library
from wilt.route.netlist import write_spice, write_verilog
from wilt.structures import STRUCTURES
from wilt.structures.check import StructureError

ROOT = Path(__file__).resolve().parents[2]


def build(name, out, lef, spice, gds):
    make, summary, check = STRUCTURES[name]
    cells = read_library(sorted(path.stem for path in Path(lef).glob("*.lef")), lef, spice)
    structure = make({cell.name: cell.width for cell in cells.values()})
    library = {instance.cell: cells[instance.cell] for instance in structure.instances}
    routed = route_structure(structure, library)
    write_gds(routed, gds, out / "gds" / f"{name}.gds")
    # includes from the project's root, where signoff and the benches run
    includes = [f"cells/spice/{cell}.spice" for cell in sorted(library)]
    views = {"spice": write_spice(structure, library, includes),
             "verilog": write_verilog(structure, library, summary)}
    for folder, text in views.items():
        suffix = "v" if folder == "verilog" else folder
        path = out / folder / f"{name}.{suffix}"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    if check:
        check(out / "spice" / f"{name}.spice")
    record = {"name": name, "tracks": routed.tracks, "channel_height_um": routed.channel_height,
              "width_um": round(routed.width, 3), "height_um": round(routed.height, 3),
              "nets": routed.nets}
    path = out / "records" / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return routed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilt.structures")
    parser.add_argument("names", nargs="*", help="structures (default: all)")
    parser.add_argument("--out", type=Path, default=Path("build/structures"))
    parser.add_argument("--lef", type=Path, default=Path("cells/lef"))
    parser.add_argument("--spice", type=Path, default=Path("cells/spice"))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    args = parser.parse_args(argv)
    for name in args.names or sorted(STRUCTURES):
        if name not in STRUCTURES:
            print(f"error: no structure {name}; there are {', '.join(sorted(STRUCTURES))}", file=sys.stderr)
            return 1
        try:
            routed = build(name, args.out, args.lef, args.spice, args.gds)
        except (RouteError, StructureError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
        print(f"{name:12s} {len(routed.placed):3d} instances  {len(routed.nets):3d} nets  "
              f"{routed.tracks} tracks  {routed.width:.2f} x {routed.height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
