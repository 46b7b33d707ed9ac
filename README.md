# WILT

WILT (Weak-Inversion Logic Testchip) is a small cell library and test die on
IHP SG13G2. Each cell starts as a Boolean expression in `wilt/catalogue.py`.
The compiler derives its pull-down network and the dual pull-up, the sizer
matches stacks to the unit inverter, and the slice generator draws the cell
with gdstk in a template of 3.78 um rows. The flip-flop is a list of
stages, each drawn as a slice and joined to the others on Metal3 and
Metal2 in one slice. The SPICE and LEF views are
written from the same cell and committed under `cells/`. Our
characteriser runs ngspice on the netlist that `signoff extract` writes and
gives Liberty for each locked corner, and the Verilog takes its `specify`
delays from it. The GDS stays in `build/`.

## First build

```
git clone <this repository> wilt && cd wilt
make          # makes .venv from pyproject.toml if missing, then builds every cell
make check    # the test command
```

`make` needs python3 (3.11) and PyPI for the venv, and the kit under
`PDK_ROOT` (default `/opt/pdk`). A kit that is not there stops the build with
the path it looked in.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every catalogue cell and the flip-flop: `build/gds/`, `build/views/`, `build/records/` |
| `make check` | the test command: build, `signoff extract`, characterise, the routed block, the structures and their extraction, pytest, print `signoff/pending`, `signoff run signoff/wilt.toml`, then `signoff run signoff/structures.toml`; it fails when either run fails |
| `make characterise` | `build/lib/wilt_CORNER.lib` and `build/views/verilog/CELL.v` with its `specify` block |
| `make views` | copies the built views and Liberty over `cells/`, for a commit |
| `make liberty-change` | compares every value of `build/lib` with `cells/lib` at `LIBERTY_COMMIT` (default `HEAD`), into `doc/reports/liberty_change.txt` |
| `make search-floor` | characterises wilt_dfrbp_1 with the searches' 25 ps floor and with 5 ps, and compares the two, into `doc/reports/search_floor.txt` (not in CI) |
| `make block` | writes `build/block/block.v` with every row cell and places and routes it with OpenROAD into `build/block/routed.odb`, `.def` and `.gds` |
| `make block-picture` | renders the routed block with KLayout to `build/block/routed.png` |
| `make flipflop` | runs the flip-flop's function bench on its extracted netlist at 1.2 V and 0.35 V, into `doc/reports/flipflop_function.txt` |
| `make flipflop-study` | the toggle limit and lowest working supply of wilt_dfrbp_1 and the kit's sg13g2_dfrbp_1 at tt, ss, sf and fs, into `doc/reports/` (not in CI) |
| `make kit-comparison` | characterises sg13g2_inv_1 and sg13g2_nand2_1 beside ours at the typical corner, into `doc/reports/kit_comparison.txt` |
| `make structures` | routes the test structures from the slices in `build/gds` into `build/structures/gds/`, with their schematics and Verilog models in `build/structures/` (after `make`) |
| `make structures-signoff` | builds the library and the structures and runs `signoff run signoff/structures.toml` |
| `make chain-study` | the chain bench at the study supplies and four corners on the extracted chain, into `doc/reports/chain_study.txt` (not in CI) |
| `make ring-toggle` | the toggle limit of ring_central's first divider stage, clocked through the ring's own stages with Q loaded by the next stage, at the study supplies and the die's lowest at four corners, into `benches/ring_toggle_limits.toml` and `doc/reports/ring_toggle.txt` (not in CI) |
| `make ring-study` | the ring bench at its reference step, at the study supplies and the die's lowest at four corners on the extracted ring_central, with the stage count that the toggle rule and the swing rows pick, into `benches/ring_periods.toml` and `doc/reports/ring_study.txt` (not in CI) |
| `make ring-convergence` | ring_central's period at gear and trapezoidal integration and four largest steps at three points, which picks the ring bench's reference step, into `doc/reports/ring_convergence.txt` (not in CI) |
| `make ring-count` | the whole divide-by-256 count of the extracted ring_central at tt and 1.2 V, into `doc/reports/ring_count.txt` (not in CI) |
| `make route-probes` | routes five small structures of one and two rows, one with a mirrored row, and runs signoff's `drc` and `lvs` on them (not in CI) |
| `make pictures` | renders each slice and the left ends of the chain and ring_central with their pin names with `klayout -zz` to `build/pictures/`, each again only when its GDS or `scripts/render.py` is newer; a missing GDS is built first |

`.ci/run` starts from a clean venv (`make .venv`) and calls `make check`,
printing each step's time.

## Tools

| Tool | Use |
|---|---|
| Python 3.11 with gdstk, numpy, pytest | generator, views, tests |
| ngspice 45 and the kit's models | the drive ratio bench, characterisation |
| KLayout | pictures, the routed block's GDS |
| Yosys and Icarus Verilog | the synthesis recipe's test, the chain's Verilog model |
| OpenROAD and the flow's ihp-sg13g2 platform (`FLOW_HOME`, default `/opt/orfs/flow`) | the routed block |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, originality, abutment, the routed block, logic, Liberty and arcs, and rebuilt views of the library; DRC, LVS, extraction and spec rows of the test structures |

Only `SIGNOFF PASS`, the last line of `signoff run signoff/wilt.toml` and of
`signoff run signoff/structures.toml`, is signed off. Items not met yet stand in `signoff/pending`, one row each.

Extraction is `signoff extract`, which runs Magic. We do not use klayout-pex,
which needs Python 3.12.

The Makefile sets `PDK=ihp-sg13g2` itself, since the machine's shell names
another kit, and passes `PDK_ROOT` on from the environment.

## Synthesis

The library has no buffer or tie cell yet, so Yosys's default `abc -liberty`
stops with a segmentation fault (design review 22). We map with ABC's `map`
instead, with this script run from the project's root:

```
read_verilog counter.v
synth -top counter
dfflibmap -liberty cells/lib/wilt_typ_1p20V_25C.lib
abc -liberty cells/lib/wilt_typ_1p20V_25C.lib -script +strash;map;
opt_clean
stat -liberty cells/lib/wilt_typ_1p20V_25C.lib
write_verilog -noattr counter_mapped.v
```

- We run it as `TMPDIR=/tmp yosys -s counter.ys`, and `stat` prints the area.
  With TERM unset and a long TMPDIR, Yosys hangs.
- `dfflibmap` maps every flip-flop onto wilt_dfrbp_1. One that resets to 1
  becomes a wilt_dfrbp_1 holding the complement, read from Q_N.
- ABC's `map` warns that it cannot find the buffer gate, and maps.
- Plain `abc -liberty` ends in `ERROR: ABC failed with status B`. The ABC
  script that `abc -nocleanup` leaves stops in `&nf` with a segmentation fault
  when `yosys-abc` runs it alone.

We mapped the three designs of `tests/cases/synthesis/` with this script, and
with the same script on the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`, where
`dfflibmap` picks sg13g2_dfrbpq_1. Areas are those of Yosys 0.69's
`stat -liberty` on 2026-12-20. Each design's bench prints its outputs every cycle or operand
pair, and Icarus Verilog 13.0 printed the same lines for the RTL as for the
netlist mapped onto ours:

```
iverilog -o rtl.vvp tests/cases/synthesis/counter_bench.v tests/cases/synthesis/counter.v
iverilog -o mapped.vvp tests/cases/synthesis/counter_bench.v counter_mapped.v cells/verilog/*.v
cmp <(vvp -n rtl.vvp) <(vvp -n mapped.vvp)
```

| Design | Bench | Our cells | Our area (um2) | Kit area (um2) |
|---|---|---|---|---|
| `counter`, 8 bits with enable and reset | 1000 cycles, two resets | 8 dfrbp, 51 nand2, 15 inv | 1622.1 | 705.8 |
| `lfsr`, 16 bits seeded with ace1 | 1000 cycles, two resets | 16 dfrbp, 9 nand2, 9 inv | 2079.3 | 914.5 |
| `adder`, 8 bits with carry out | all 65536 operand pairs | 55 nand2, 39 inv, 8 oaoi211, 3 aoi21 | 1202.9 | 513.4 |

`tests/test_synthesis.py` maps each design with the script above and compares
the bench's lines. The same netlist with one NAND2 turned into a NOR, or with
one cell's input pair swapped, must fail the comparison.

## Layout

| Folder | Contents |
|---|---|
| `wilt/logic` | expression parser, networks, sizing and folding, stage lists of multi-stage cells |
| `wilt/layout` | template, primitives, slice placement and routing, stage slices and their joining |
| `wilt/views` | SPICE, LEF, Verilog and Liberty writers |
| `wilt/characterise` | ngspice benches, tables and the kit comparison |
| `wilt/route` | the channel router: structure netlists, the channel's tracks, the routed geometry |
| `wilt/structures` | the test structures' netlists, and `python -m wilt.structures` |
| `structures/` | committed schematics and Verilog models of the structures, generated |
| `wilt/flipflop.py`, `wilt/divider.py`, `benches/` | the flip-flop's function bench and its deck, its divide-by-two bench, the drive ratio deck |
| `cells/` | committed views and Liberty, generated |
| `flow/block` | the routed block's netlist generator, `block.v`, `route.tcl` and antenna check |
| `signoff/` | `wilt.toml` and `structures.toml`, the locked `wilt.limits.toml` and `structures.limits.toml`, `pending` |
| `doc/` | template, cells, characterisation, routed block, structures, design review, `reports/` |
| `tests/` | pytest, `cases/`, `fixtures/`, `faults/` |
