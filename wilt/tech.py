import json
import math
import os
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# LAYERS
# (layer, datatype) as in the kit's layer table
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
PRBOUNDARY = (189, 4)

LAYER_NAMES = {
    ACTIV: "Activ", GATPOLY: "GatPoly", CONT: "Cont", NSD: "nSD",
    METAL1: "Metal1", METAL1_PIN: "Metal1.pin", METAL1_TEXT: "Metal1.text",
    PSD: "pSD", VIA1: "Via1", METAL2: "Metal2", METAL2_PIN: "Metal2.pin",
    METAL2_TEXT: "Metal2.text", VIA2: "Via2", METAL3: "Metal3",
    METAL3_PIN: "Metal3.pin", METAL3_TEXT: "Metal3.text", NWELL: "NWell",
    PRBOUNDARY: "prBoundary",
}

GRID = 0.005

# MOS DEVICES
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# SUPPLIES
VDD, VSS = "VDD", "VSS"
SUPPLIES = (VDD, VSS)
# rail of each network
RAILS = {"nmos": VSS, "pmos": VDD}


class KitError(RuntimeError):
    pass


class RuleError(KeyError):
    pass


def kit_root():
    root = PDK_ROOT / KIT
    if not root.is_dir():
        raise KitError(f"no {KIT} kit at {root} (PDK_ROOT is {PDK_ROOT})")
    return root


@lru_cache(maxsize=None)
def rule_table_path():
    return kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


@lru_cache(maxsize=None)
def _rules(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule table {path} not found")
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise RuleError(f"rule table {path} unreadable: {error}") from None
    return table


def rule(name, path=None):
    """Value of a rule, by the name the kit's DRC deck reads it under.

    The deck names Metal2 to Metal5 rules Mn_* and Via2 to Via4 rules Vn_*.
    """
    table = _rules(str(path or rule_table_path()))
    if name not in table:
        raise RuleError(f"rule {name} not in {path or rule_table_path()}")
    return float(table[name])


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)
