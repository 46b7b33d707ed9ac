import tomllib
from pathlib import Path

from wilt.catalogue import CELLS, STAGE_CELLS

ROOT = Path(__file__).resolve().parent.parent


def test_signoff_lists_the_catalogue():
    config = tomllib.loads((ROOT / "signoff" / "wilt.toml").read_text())
    assert config["library"]["cells"] == [cell.name for cell in CELLS + STAGE_CELLS]


def test_committed_views_are_the_catalogue():
    names = {cell.name for cell in CELLS + STAGE_CELLS}
    for folder, suffix in (("spice", ".spice"), ("lef", ".lef"), ("verilog", ".v")):
        found = {path.name.removesuffix(suffix) for path in (ROOT / "cells" / folder).glob(f"*{suffix}")}
        assert found == names, folder
