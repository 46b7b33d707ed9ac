import argparse
import json
import sys
from pathlib import Path

from wilt import catalogue, tech
from wilt.layout.gds import write_gds
from wilt.layout.joined import join_stages
from wilt.layout.slice import LayoutError, draw_slice
from wilt.logic import compile_cell
from wilt.logic.stages import compile_stages
from wilt.views.lef import write_lef
from wilt.views.spice import ports, write_spice, write_stage_spice


def compile_entry(entry):
    return compile_cell(entry.expression, r=entry.r, drive=entry.drive, taper=entry.taper,
                        wn=catalogue.WN)


def write_outputs(out, drawn, views, record):
    write_gds(drawn, out / "gds" / f"{drawn.name}.gds")
    for folder, text in views.items():
        path = out / "views" / folder / f"{drawn.name}.{folder}"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    record = dict(record, name=drawn.name, width_um=drawn.width, height_um=drawn.height,
                  area_um2=round(drawn.width * drawn.height, 4),
                  pins={k: v[0] for k, v in drawn.pins.items()})
    path = out / "records" / f"{drawn.name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return record


def build_cell(entry, out):
    cell = compile_entry(entry)
    drawn = draw_slice(entry.name, cell)
    views = {"spice": write_spice(entry.name, cell), "lef": write_lef(drawn, ports(cell))}
    record = dict(drawn.record, expression=entry.expression, r=cell.r,
                  devices=[[d.name, d.upper, d.gate, d.lower, d.fingers, d.finger_width]
                           for d in cell.devices],
                  strapped=cell.strapped)
    return write_outputs(out, drawn, views, record)


def build_stage_cell(entry, out):
    cell = compile_stages(entry.name, entry.inputs, entry.outputs, entry.stages, entry.r, entry.drive,
                          catalogue.WN)
    drawn = join_stages(entry)
    port_order = list(cell.inputs) + list(cell.outputs) + ["VDD", "VSS"]
    views = {"spice": write_stage_spice(cell), "lef": write_lef(drawn, port_order, outputs=cell.outputs)}
    return write_outputs(out, drawn, views, drawn.record)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wilt.build")
    parser.add_argument("cells", nargs="*", help="catalogue names (default: all)")
    parser.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)
    staged = {entry.name: entry for entry in catalogue.STAGE_CELLS}
    names = args.cells or [c.name for c in catalogue.CELLS] + list(staged)
    for name in names:
        try:
            if name in staged:
                record = build_stage_cell(staged[name], args.out)
            else:
                record = build_cell(catalogue.entry(name), args.out)
        except (tech.KitError, LayoutError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        order = record.get("order", record.get("stages"))
        print(f"{name:18s} {record['columns']:3d} columns  {record['area_um2']:7.3f} um2  "
              f"order {' '.join(order)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
