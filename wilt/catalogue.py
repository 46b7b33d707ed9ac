from dataclasses import dataclass

from wilt.logic.stages import Stage

# Drive ratio of sg13_lv_nmos to sg13_lv_pmos at the sizing supply, per um at
# the unit width Wn, tt and 25 C, from `python -m wilt.ratio --width 0.74 1.2`.
RATIO_1P2V = 1.85
WN = 0.74


@dataclass(frozen=True)
class Entry:
    name: str
    expression: str
    drive: float = 1.0
    r: float = RATIO_1P2V
    taper: float | None = None


CELLS = [
    Entry("wilt_inv_1", "!A"),
    Entry("wilt_nand2_1", "!(A & B)"),
    Entry("wilt_aoi21_1", "!(A1 & A2 | B1)"),
    Entry("wilt_oaoi211_1", "!(D | A & (B | C))"),
]


def entry(name):
    for cell in CELLS:
        if cell.name == name:
            return cell
    raise KeyError(f"{name} is not in the catalogue")



# MULTI-STAGE CELLS
# Not drawn yet, so not in CELLS: the schematic, model and bench come first.
@dataclass(frozen=True)
class StageEntry:
    name: str
    inputs: tuple       # clock, data, clear
    outputs: tuple      # Q, Q_N
    stages: tuple
    drive: float = 1.0
    r: float = RATIO_1P2V


# Positive edge, asynchronous active-low reset. D enters at the NAND with
# RESET_B, so reset stores the same 0 in master and slave in either clock
# phase (design review 16), and each output has its own inverter.
DFRBP = StageEntry("wilt_dfrbp_1", ("CLK", "D", "RESET_B"), ("Q", "Q_N"), (
    Stage("clock_n", "static", "!A", {"A": "CLK", "Y": "clk_n"}),
    Stage("clock_p", "static", "!A", {"A": "clk_n", "Y": "clk_p"}),
    Stage("data", "static", "!(A & B)", {"A": "D", "B": "RESET_B", "Y": "data_n"}),
    Stage("master_pass", "transmission", "", {"A": "data_n", "Y": "master"}, ("clk_n", "clk_p")),
    Stage("master", "static", "!A", {"A": "master", "Y": "master_b"}),
    Stage("master_hold", "clocked", "!(A & B)", {"A": "master_b", "B": "RESET_B", "Y": "master"},
          ("clk_p", "clk_n")),
    Stage("slave_pass", "transmission", "", {"A": "master_b", "Y": "slave"}, ("clk_p", "clk_n")),
    Stage("slave", "static", "!(A & B)", {"A": "slave", "B": "RESET_B", "Y": "slave_b"}),
    Stage("slave_hold", "clocked", "!A", {"A": "slave_b", "Y": "slave"}, ("clk_n", "clk_p")),
    Stage("q", "static", "!A", {"A": "slave_b", "Y": "Q"}),
    Stage("q_n", "static", "!A", {"A": "slave", "Y": "Q_N"}),
))

STAGE_CELLS = [DFRBP]
