import argparse
import json
import sys
from pathlib import Path

from wilt import catalogue, tech
from wilt.layout.gds import write_gds
from wilt.layout.slice import draw_slice
from wilt.logic import compile_cell
from wilt.views.lef import write_lef
from wilt.views.spice import ports, write_spice


def compile_entry(entry):
    return compile_cell(entry.expression, r=entry.r, drive=entry.drive, taper=entry.taper,
                        wn=catalogue.WN)


def build_cell(entry, out):
    cell = compile_entry(entry)
    drawn = draw_slice(entry.name, cell)
    write_gds(drawn, out / "gds" / f"{entry.name}.gds")
    views = {
        "spice": (f"{entry.name}.spice", write_spice(entry.name, cell)),
        "lef": (f"{entry.name}.lef", write_lef(drawn, ports(cell))),
    }
    for folder, (filename, text) in views.items():
        path = out / "views" / folder / filename
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    record = dict(drawn.record, name=entry.name, expression=entry.expression, r=cell.r,
                  width_um=drawn.width, height_um=drawn.height,
                  area_um2=round(drawn.width * drawn.height, 4),
                  devices=[[d.name, d.upper, d.gate, d.lower, d.fingers, d.finger_width]
                           for d in cell.devices],
                  strapped=cell.strapped, pins={k: v[0] for k, v in drawn.pins.items()})
    path = out / "records" / f"{entry.name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilt.build")
    parser.add_argument("cells", nargs="*", help="catalogue names (default: all)")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)
    names = args.cells or [c.name for c in catalogue.CELLS]
    for name in names:
        try:
            record = build_cell(catalogue.entry(name), args.out)
        except tech.KitError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{name:18s} {record['columns']:3d} columns  {record['area_um2']:7.3f} um2  "
              f"order {' '.join(record['order'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
