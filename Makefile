VENV = .venv
PYTHON ?= $(VENV)/bin/python
KLAYOUT ?= klayout
CELLS = $(basename $(notdir $(wildcard cells/spice/*.spice)))
KIT_CELLS = sg13g2_inv_1 sg13g2_nand2_1

# The shell's PDK names another kit; the kit's .spiceinit reads these.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

.PHONY: all library views extract characterise search-floor liberty-change kit-comparison flipflop flipflop-study netlist block route block-picture structures structures-signoff chain-study ring-toggle ring-study ring-convergence ring-count route-probes test check-logic pictures signoff check clean

all: library

# made only when missing, so a fault copy keeps the venv it was given
$(VENV):
	python3 -m venv $(VENV) && $(VENV)/bin/pip install -q --disable-pip-version-check -e ".[test]" \
	  || { rm -rf $(VENV); exit 1; }

library: | $(VENV)
	$(PYTHON) -m wilt.build

# copy the built views over the committed ones
views: characterise netlist
	cp build/views/spice/*.spice cells/spice/
	cp build/views/lef/*.lef cells/lef/
	cp build/views/verilog/*.v cells/verilog/
	mkdir -p cells/lib && cp build/lib/*.lib cells/lib/
	cp build/block/block.v flow/block/block.v

# the kit cells are extracted for the comparison and its cross-check test
extract: library
	signoff extract signoff/wilt.toml
	signoff extract signoff/wilt.toml $(KIT_CELLS)

# Liberty of every locked corner, then the Verilog with its specify delays
characterise: extract
	$(PYTHON) -m wilt.characterise

# the flip-flop's searches at a 5 ps floor against the library's 25 ps; not in CI
FLOOR = build/floor
search-floor: extract
	$(PYTHON) -m wilt.characterise wilt_dfrbp_1 --out $(FLOOR)/library
	$(PYTHON) -m wilt.characterise wilt_dfrbp_1 --out $(FLOOR)/reference --search-step 5
	pairs=; for lib in $(FLOOR)/library/lib/*.lib; do \
	  pairs="$$pairs --pair $(FLOOR)/reference/lib/$$(basename $$lib) $$lib"; done; \
	$(PYTHON) -m wilt.characterise.change $$pairs \
	  --reasons doc/reports/search_floor_reasons.toml --report doc/reports/search_floor.txt

# every value of the built libraries against those of cells/lib at LIBERTY_COMMIT
LIBERTY_COMMIT ?= HEAD
liberty-change: | $(VENV)
	@commit=$$(git rev-parse --short --verify $(LIBERTY_COMMIT)^{commit}) || exit 1; \
	names=$$(git ls-tree --name-only $$commit cells/lib/ | grep '\.lib$$' | xargs -r -n1 basename); \
	built=$$(ls build/lib 2>/dev/null | grep '\.lib$$'); \
	test -n "$$names" || { echo "no Liberty in cells/lib at $$commit"; exit 1; }; \
	test "$$(echo $$names | tr ' ' '\n' | sort)" = "$$(echo $$built | tr ' ' '\n' | sort)" \
	  || { echo "build/lib holds '$$(echo $$built)', cells/lib at $$commit holds '$$(echo $$names)'"; exit 1; }; \
	rm -rf build/committed/$$commit && mkdir -p build/committed/$$commit; pairs=; \
	for name in $$names; do \
	  git show $$commit:cells/lib/$$name > build/committed/$$commit/$$name || exit 1; \
	  pairs="$$pairs --pair build/committed/$$commit/$$name build/lib/$$name"; \
	done; \
	echo $(PYTHON) -m wilt.characterise.change $$pairs; \
	$(PYTHON) -m wilt.characterise.change $$pairs --reasons doc/reports/liberty_change_reasons.toml \
	  --report doc/reports/liberty_change.txt

# the flip-flop's function bench on its extracted netlist
flipflop: extract
	$(PYTHON) -m wilt.flipflop 1.2 0.35 --netlist build/extracted/wilt_dfrbp_1.spice \
	  --report doc/reports/flipflop_function.txt

# toggle limit and lowest working supply at tt, ss, sf and fs, ours and the kit's;
# not in CI (design review 19)
flipflop-study: extract
	signoff extract signoff/wilt.toml sg13g2_dfrbp_1
	$(PYTHON) -m wilt.divider wilt_dfrbp_1 --report doc/reports/flipflop_study.txt --table benches/toggle_limits.toml
	$(PYTHON) -m wilt.divider sg13g2_dfrbp_1 --report doc/reports/kit_flipflop_study.txt
	$(PYTHON) -m wilt.characterise.compare --flipflop --report doc/reports/kit_flipflop.txt

kit-comparison: extract
	$(PYTHON) -m wilt.characterise.compare --report doc/reports/kit_comparison.txt

# TEST STRUCTURES
# routed by our channel router from the slices in build/gds, so after make library
structures: | $(VENV)
	$(PYTHON) -m wilt.structures

structures-signoff: library structures
	signoff run signoff/structures.toml

# small structures of one and two rows through the kit's DRC and LVS; not in CI
route-probes: library
	$(PYTHON) scripts/route_probes.py
	signoff run tests/cases/structures/probes.toml --only drc,lvs

# the chain at the study supplies and four corners; not in CI (design review 25)
chain-study: library structures
	signoff extract signoff/structures.toml chain
	$(PYTHON) benches/chain_study.py --report doc/reports/chain_study.txt

# the flip-flop's toggle limit with the clock edge of ring_central's tap and Q loaded by
# the next divider stage, at the study supplies and the die's lowest at four corners,
# not in CI (design review 21)
ring-toggle: extract structures
	signoff extract signoff/structures.toml ring_central
	$(PYTHON) -m wilt.ring_toggle --table benches/ring_toggle_limits.toml --report doc/reports/ring_toggle.txt

# ring_central at the study supplies and the die's lowest at four corners, with
# the stage count that the toggle rule picks; not in CI (design review 25)
ring-study: library structures
	signoff extract signoff/structures.toml ring_central
	$(PYTHON) benches/ring_study.py --table benches/ring_periods.toml --report doc/reports/ring_study.txt

# ring_central's period against the integration method and step at three points,
# which sets the study's reference step; not in CI (design review 28)
ring-convergence: library structures
	signoff extract signoff/structures.toml ring_central
	$(PYTHON) benches/ring_convergence.py --report doc/reports/ring_convergence.txt

# the whole divide-by-256 count at tt and 1.2 V; not in CI (design review 19)
ring-count: library structures
	signoff extract signoff/structures.toml ring_central
	$(PYTHON) benches/ring_count.py --report doc/reports/ring_count.txt

# ROUTED BLOCK
# The platform files that route.tcl reads are copied out of the flow's folder.
FLOW_HOME ?= /opt/orfs/flow
PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2
KIT_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
BLOCK = build/block

netlist: | $(VENV)
	$(PYTHON) flow/block/netlist.py --out $(BLOCK)/block.v

block: library route

# the routing alone, on slices already built
route: netlist
	mkdir -p $(BLOCK)/platform
	cp $(PLATFORM)/make_tracks.tcl $(PLATFORM)/pdn.tcl $(BLOCK)/platform/
	BLOCK_OUT=$(BLOCK) THREADS=$$(nproc) UTILISATION=65 PLATFORM=$(BLOCK)/platform \
	  TECH_LEF=$(KIT_LEF)/sg13g2_tech.lef KIT_CELL_LEF=$(KIT_LEF)/sg13g2_stdcell.lef \
	  CELL_LEFS="$(wildcard cells/lef/*.lef)" LIBERTY=cells/lib/wilt_typ_1p20V_25C.lib \
	  NETLIST=$(BLOCK)/block.v openroad -exit -no_init flow/block/route.tcl > $(BLOCK)/route.log 2>&1 \
	  || { tail -30 $(BLOCK)/route.log; exit 1; }
	grep -E "IFP-010[0-4]|DRT-0199|antenna violations|Design area" $(BLOCK)/route.log
	grep "Total wire length =" $(BLOCK)/route.log | tail -1
	$(PYTHON) flow/block/antennas.py $(BLOCK)/antenna.txt signoff/pending
	$(KLAYOUT) -zz -r scripts/def2gds.py -rd routed=$(BLOCK)/routed.def -rd gds=$(BLOCK)/routed.gds \
	  -rd lefs="$(KIT_LEF)/sg13g2_tech.lef $(KIT_LEF)/sg13g2_stdcell.lef $(abspath $(wildcard cells/lef/*.lef))" \
	  -rd map=$(PLATFORM)/sg13g2.map \
	  -rd cells="$(wildcard build/gds/*.gds) $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

block-picture: block
	$(KLAYOUT) -zz -r scripts/render.py -rd gds=$(BLOCK)/routed.gds -rd png=$(BLOCK)/routed.png

# the antenna listing test reads the routed block
test: characterise route
	$(PYTHON) -m pytest -q

# the compiler's own tests, which the planted faults must fail
check-logic: | $(VENV)
	$(PYTHON) -m wilt.logic.switch; switch=$$?; $(PYTHON) -m pytest -q tests/test_sizing.py; sizing=$$?; \
	test $$switch -eq 0 -a $$sizing -eq 0

# PICTURES
# A picture is rendered again only when its GDS or the script is newer. The
# library and structures rewrite every GDS, so they run here only for a missing one.
CELL_GDS = $(CELLS:%=build/gds/%.gds)
STRUCTURE_GDS = build/structures/gds/chain.gds build/structures/gds/ring_central.gds

pictures: $(CELLS:%=build/pictures/%.png) build/pictures/chain.png build/pictures/ring_central.png

$(CELL_GDS) &:
	$(MAKE) --no-print-directory library

$(STRUCTURE_GDS) &: | $(CELL_GDS)
	$(MAKE) --no-print-directory structures

build/pictures:
	mkdir -p $@

build/pictures/%.png: build/gds/%.gds scripts/render.py | build/pictures
	$(KLAYOUT) -zz -r scripts/render.py -rd gds=$< -rd png=$@

# the left ends of the structures
build/pictures/chain.png: build/structures/gds/chain.gds scripts/render.py | build/pictures
	$(KLAYOUT) -zz -r scripts/render.py -rd gds=$< -rd png=$@ -rd box=-2,-0.5,38,11 -rd size=1600,440

build/pictures/ring_central.png: build/structures/gds/ring_central.gds scripts/render.py | build/pictures
	$(KLAYOUT) -zz -r scripts/render.py -rd gds=$< -rd png=$@ -rd box=-2,-0.5,50,11.5 -rd size=1600,360

signoff: characterise route
	signoff run signoff/wilt.toml

# the test command of the README and of CI
check: | $(VENV)
	scripts/step build $(MAKE) --no-print-directory library
	scripts/step extract signoff extract signoff/wilt.toml
	scripts/step extract-kit signoff extract signoff/wilt.toml $(KIT_CELLS)
	scripts/step characterise $(PYTHON) -m wilt.characterise
	scripts/step block $(MAKE) --no-print-directory route
	scripts/step route-structures $(MAKE) --no-print-directory structures
	scripts/step extract-structures signoff extract signoff/structures.toml
	scripts/step pytest $(PYTHON) -m pytest -q
	scripts/step pending cat signoff/pending
	scripts/step signoff signoff run signoff/wilt.toml; library=$$?; \
	scripts/step structures signoff run signoff/structures.toml; \
	structures=$$?; test $$library -eq 0 -a $$structures -eq 0

clean:
	rm -rf build
