# Usual jobs of tundra-arcs. Every target runs the package from this tree's src/,
# so a copy of the tree (signoff's fault runs) uses its own code and decks.
PYTHON ?= python3
RUN = PYTHONPATH=src $(PYTHON) -m tundra_arcs.cli
SET ?= ci
KIT_CORNERS = $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/corners-complete.toml)
STUDY = ss_n40C_1v28
# the corners of a signoff corner file that have a library
written = $(shell awk '/^name =/ {gsub(/"/, "", $$3); name = $$3} /^lib =/ {print name}' $(1))
KIT_C_CELLS = clkbuf_8 xnor2_1 mux2i_1 o2bb2ai_1 fa_1 inv_1 nand2_1
CELLS = clkbuf_8 xnor2_1 mux2i_1 o2bb2ai_1 fa_1 ebufn_2 inv_1 nand2_1
FLAVOUR_CI_CELLS = clkbuf_8 xnor2_1 inv_1 nand2_1
FLAVOURS ?= lvt svt
# each flavour cell read from its own netlist, like the kit cell it was made from
own = $(foreach cell,$(2),--netlist tests/cases/flavours/$(1)/tundra_$(1)__$(cell).spice --like $(cell))

.PHONY: all setup lib lib-one flavour-netlists flavours-ci flavours-tt flavour-samples thresholds corners corners-run ss-study grid itd itd-samples ztc ztc-ci misses disable paths timed-paths sdf steps map discover test bench signoff signoff-ff signoff-grid ci samples report clean

all: setup lib

setup:
	$(PYTHON) -m pip install --quiet -e ".[test]"

lib:
	$(RUN) run

# a faulted copy rebuilds one cell at one condition and rewrites every library
lib-one:
	$(RUN) run --rerun-cells $(CELL) --rerun-conditions $(CONDITION)

misses:
	$(RUN) misses

# Every cell at every kit corner, signed off twice: set=complete holds every corner's library
# and measures each median against the kit, and fails where one misses; set=release leaves such
# corners out. The report checks that the measuring run failed on nothing else. The Verilog
# models are written again from the corners that stay, so their specify delays lie in those
# libraries' tables.
corners: corners-run ss-study
	PYTHONPATH=src $(PYTHON) tools/write_corners_report.py

corners-run:
	$(RUN) run --conditions $(KIT_CORNERS)
	-signoff run signoff/tundra.toml -D set=complete
	$(RUN) write --conditions $(call written,signoff/corners-release.toml)
	signoff run signoff/tundra.toml -D set=release

# the ss study: the cells on signoff's extracted netlists (kit_c) at $(STUDY) and tt_025C_1v80,
# and a few arcs swept over process section and supply at $(STUDY) on both netlists
ss-study:
	signoff extract signoff/tundra-kit_c.toml --to build/kit_c/netlists
	$(RUN) run --variant kit_c --netlists build/kit_c/netlists --conditions tt_025C_1v80 $(STUDY) \
		--cells $(KIT_C_CELLS)
	-signoff run signoff/tundra-kit_c.toml -D set=complete
	$(RUN) write --variant kit_c --netlists build/kit_c/netlists --cells $(KIT_C_CELLS) \
		--conditions $(call written,signoff/corners-kit_c-study.toml)
	signoff run signoff/tundra-kit_c.toml
	PYTHONPATH=src $(PYTHON) -m tundra_arcs.analysis.sweep --corner $(STUDY) --build build --out build/sweep/$(STUDY).json
	PYTHONPATH=src $(PYTHON) -m tundra_arcs.analysis.sweep --corner $(STUDY) --build build/kit_c \
		--netlists build/kit_c/netlists --out build/kit_c/sweep/$(STUDY).json

# CI piece of the ITD grid with its refinement, and Liberty on it and at signoff/grid-ci.toml's conditions
grid:
	PYTHONPATH=src $(PYTHON) -m tundra_arcs.analysis.grid ci

# the whole ITD grid of every cell, and Liberty on it and at signoff/grid-release.toml's conditions
itd:
	PYTHONPATH=src $(PYTHON) -m tundra_arcs.analysis.grid release
	PYTHONPATH=src $(PYTHON) tools/write_itd_report.py

# crossing voltage and worst and best temperature searches with both confirmations: the named
# arcs of CI (ztc-ci, fails on any failed search or confirmation), or every edge of every cell
# (ztc, which lists what failed in reports/ztc.md)
ztc-ci:
	PYTHONPATH=src $(PYTHON) -m tundra_arcs.analysis.ztc ci
	PYTHONPATH=src $(PYTHON) -m tundra_arcs.checks.confirm ci

ztc:
	PYTHONPATH=src $(PYTHON) -m tundra_arcs.analysis.ztc release --keep-going
	PYTHONPATH=src $(PYTHON) -m tundra_arcs.checks.confirm release --keep-going --searches-per-session 12
	PYTHONPATH=src $(PYTHON) tools/write_ztc_report.py --set release

# disable delays of the three-state cells against their second, separately written deck
disable:
	PYTHONPATH=src $(PYTHON) -m tundra_arcs.checks.threestate

# the paths through ebufn_2 in OpenSTA against ngspice, at 0.5 fF and 20 fF external load, every library
paths:
	PYTHONPATH=src $(PYTHON) -m tundra_arcs.checks.paths build/lib/*/tundra_*.lib

# whole chains of cells in OpenSTA on our Liberty against ngspice on the kit netlists, within 10%;
# reports/paths.md is written from the run even when a path fails, and the check's status is kept
timed-paths:
	PYTHONPATH=src $(PYTHON) -m tundra_arcs.checks.timed_paths; status=$$?; \
	PYTHONPATH=src $(PYTHON) tools/write_paths_report.py && exit $$status

# SDF of the mapped small design written and read back by OpenSTA at each CI condition (after make map)
sdf:
	PYTHONPATH=src $(PYTHON) -m tundra_arcs.checks.sdf

# output step count against a run with 4000 points, every point of xnor2_1 at tt_025C_1v80
steps:
	PYTHONPATH=src $(PYTHON) tools/steps.py

# every library CI writes; the flavour libraries are named, so a missing one fails
map:
	PYTHONPATH=src $(PYTHON) -m tundra_arcs.checks.mapping $(wildcard build/lib/*/tundra_*.lib build/grid/*/lib/*/tundra_*.lib) \
		$(foreach flavour,$(FLAVOURS),build/$(flavour)/lib/tt_025C_1v80/tundra_$(flavour)_tt_025C_1v80.lib)

discover:
	$(RUN) discover clkbuf_8 xnor2_1 mux2i_1 o2bb2ai_1 fa_1 ebufn_2 inv_1 nand2_1

# the committed flavour netlists against what tools/make_flavours.py writes from the kit's
flavour-netlists:
	$(PYTHON) tools/make_flavours.py --check

# CI's lvt and svt cells at tt_025C_1v80, in build/lvt and build/svt (FLAVOURS=lvt for one)
flavours-ci: flavour-netlists
	$(foreach flavour,$(FLAVOURS),$(RUN) run --variant $(flavour) $(call own,$(flavour),$(FLAVOUR_CI_CELLS)) \
		--conditions tt_025C_1v80 $(if $(JOBS),--jobs $(JOBS)) && ) true

flavour-samples: flavours-ci
	cp build/lvt/lib/tt_025C_1v80/tundra_lvt_tt_025C_1v80.lib lib/samples/
	cp build/svt/lib/tt_025C_1v80/tundra_svt_tt_025C_1v80.lib lib/samples/

# all eight lvt and svt cells at tt_025C_1v80, in build/flavours, signed off
flavours-tt: flavour-netlists
	$(RUN) run --variant lvt $(call own,lvt,$(CELLS)) --conditions tt_025C_1v80 --build build/flavours
	$(RUN) run --variant svt $(call own,svt,$(CELLS)) --conditions tt_025C_1v80 --build build/flavours
	signoff run signoff/tundra-lvt.toml -D set=tt
	signoff run signoff/tundra-svt.toml -D set=tt

# the threshold of every device of the eight cells in each flavour, at -40, 25 and 150 C
thresholds:
	PYTHONPATH=src $(PYTHON) -m tundra_arcs.analysis.thresholds --kit sky130_fd_sc_hd --cells $(CELLS) \
		--netlist $(wildcard tests/cases/flavours/*/*.spice) --out build/thresholds/thresholds.json

report:
	PYTHONPATH=src $(PYTHON) tools/write_arcs_report.py
	PYTHONPATH=src $(PYTHON) tools/write_findings_report.py

samples: lib
	cp build/lib/tt_025C_1v80/tundra_tt_025C_1v80.lib lib/samples/

# two of the whole ITD grid's off-grid libraries, after make itd
itd-samples:
	cp build/grid/release/lib/tt_037C_1v33/tundra_tt_037C_1v33.lib lib/samples/
	cp build/grid/release/lib/tt_143C_1v23/tundra_tt_143C_1v23.lib lib/samples/

test: setup
	PYTHONPATH=src $(PYTHON) -m pytest -q

bench:
	PYTHONPATH=src $(PYTHON) tools/bench.py

signoff:
	signoff run signoff/tundra.toml -D set=$(SET)

signoff-ff:
	signoff run signoff/tundra-ff.toml

signoff-grid:
	signoff run signoff/tundra-grid.toml -D set=$(SET)

ci:
	bash .ci/run

clean:
	rm -rf build
