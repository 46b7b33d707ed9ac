from wilt.structures import chain

# name: (structure netlist, the Verilog model's first line)
STRUCTURES = {"chain": (chain.chain, chain.SUMMARY)}
