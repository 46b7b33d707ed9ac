from wilt.route.netlist import Instance, Port, Structure

CELL = "wilt_dfrbp_1"
STAGES = 16
ROW_LENGTH = 8
SUMMARY = "Shift register of sixteen wilt_dfrbp_1, written from the chain's structure netlist."


def chain():
    """Row 0 runs left to right, row 1 back from right to left, so q8 turns at the right end."""
    stages = [Instance(f"stage{k}", CELL) for k in range(1, STAGES + 1)]
    rows = [stages[:ROW_LENGTH], list(reversed(stages[ROW_LENGTH:]))]
    nets = {"CLK": [f"{s.name}.CLK" for s in stages],
            "RESET_B": [f"{s.name}.RESET_B" for s in stages],
            "D": ["stage1.D"]}
    for k in range(1, STAGES):
        nets[f"q{k}"] = [f"stage{k}.Q", f"stage{k + 1}.D"]
    nets["Q"] = [f"stage{STAGES}.Q"]
    ports = [Port("CLK"), Port("D"), Port("RESET_B"), Port("Q")]
    return Structure("chain", rows, nets, ports, back_rows=(1,))
