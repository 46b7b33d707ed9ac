from wilt.structures import chain, check, ring


def check_loop(path):
    check.check_ring(check.read_schematic(path, "ring_central"))


# name: (structure netlist from the cells' widths in um, the Verilog model's
# first line, a check of the written schematic)
STRUCTURES = {"chain": (lambda widths: chain.chain(), chain.SUMMARY, None),
              "ring_central": (ring.ring_central, ring.SUMMARY, check_loop)}
