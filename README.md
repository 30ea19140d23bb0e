# tundra-arcs

tundra-arcs characterises standard cells over temperature and supply from their transistor netlists alone. It reads a cell's SPICE subcircuit from the sky130 kit, works out the pin roles, the logic function and every timing arc, runs the arcs in ngspice and writes Liberty that OpenSTA and Yosys read. The kit's SPICE netlists carry no layout parasitics, so libraries written from them are fast for the laid-out cells, and the `kit_c` variant characterises extracted netlists. The aim is a library that shows, arc by arc, where the slow corner of the -40 to 150 C range lies at each supply, because near the zero-temperature-coefficient voltage it can sit at the cold end or inside the range.

CI builds the method end to end on eight cells at two kit corners (tt_025C_1v80 and ff_n40C_1v95), and the release set characterises them at all 16 kit corners of sky130_fd_sc_hd: sky130_fd_sc_hd__clkbuf_8, xnor2_1, mux2i_1, o2bb2ai_1, fa_1 and the three-state buffer ebufn_2 of the plan, and inv_1 and nand2_1, which Yosys needs before it maps with the library. It also builds the ITD grid over temperature and supply, with a surface that writes Liberty at any condition inside it, and finds for every arc edge the supply where its delay stops depending on temperature and its slowest and fastest temperature at each grid supply. CI builds a piece of that grid, signs off Liberty written between its points, searches and confirms three named arc edges, and times whole paths in OpenSTA against ngspice. To keep CI near 40 minutes on two cores it characterises fa_1 at tt_025C_1v80 only, so the ff_n40C_1v95 library of CI holds the other seven cells and is signed off by a configuration of its own. Everything not built yet is listed in `signoff/pending`.

## Commands

On a fresh machine with the tools below, these two commands do all set-up themselves:

| command | what it does |
|---|---|
| `make` | installs the package and runs the main job: characterises the CI sample (every built cell at tt_025C_1v80, all but fa_1 at ff_n40C_1v95) and writes `build/lib/<condition>/tundra_<condition>.lib` and the functional Verilog models `build/verilog/<cell>.v` |
| `make test` | installs the package with pytest and runs the tests |

Other targets:

| target | what it does |
|---|---|
| `make map` | Yosys maps `synth/small.v` with every library that CI writes (the CI sample, the grid piece and the lvt and svt libraries of `make flavours-ci`) and the netlist is proven equal to the RTL |
| `make grid` | builds the CI piece of the ITD grid (clkbuf_8, nand2_1 and inv_1 at -40, -20, 0 and 25 C and 1.20, 1.30, 1.40 and 1.50 V) with its refinement, and writes Liberty at each of its conditions and at the off-grid conditions of `signoff/grid-ci.toml` |
| `make itd` | the same for the whole ITD grid of every cell (tt, -40 to 150 C, 1.20 to 1.95 V) and the off-grid conditions of `signoff/grid-release.toml`, then writes `reports/itd.md`; it resumes where an interrupted run stopped |
| `make itd-samples` | copies the whole grid's libraries at tt_037C_1v33 and tt_143C_1v23 into `lib/samples/` after `make itd` |
| `make corners` | characterises every cell at the 16 kit corners of sky130_fd_sc_hd that are missing, signs off all of them (`-D set=complete`, the measuring run), writes the Verilog again from the corners that stay and signs off the release set (`-D set=release`), runs the ss study (`make ss-study`) and writes `reports/corners.md`; it resumes where an interrupted run stopped |
| `make ss-study` | characterises seven cells again on signoff's extracted netlists (the kit_c build in `build/kit_c/`) at ss_n40C_1v28 and tt_025C_1v80, signs them off with `signoff/tundra-kit_c.toml`, and sweeps six edges over process section and supply at ss_n40C_1v28 on both netlists |
| `make ztc` | searches every edge of the eight cells for its crossing voltage and its worst and best temperature at each ITD supply, confirms them in separate decks and writes `reports/ztc.md` and its plots; it resumes where an interrupted run stopped |
| `make ztc-ci` | the same on the named arcs of CI, failing on any failed search or confirmation |
| `make signoff-grid` | runs signoff on the grid's off-grid Liberty (`SET=ci` by default, `SET=release` after `make itd`) |
| `make misses` | prints every missed point of the written conditions and fails if there is one |
| `make disable` | runs the disable delays of ebufn_2 again in a separately written deck, fails on any point off by more than 5% or 2 ps, and prints each disable edge at the smallest and largest load |
| `make paths` | times the paths through ebufn_2 in OpenSTA on each written library and in ngspice, at 0.5 fF external load and at 20 fF between grid points, within 5% or 2 ps |
| `make timed-paths` | times the fixed list of cell chains in OpenSTA on our Liberty and in ngspice on the kit netlists, fails on any path more than 10% off, and writes `reports/paths.md` |
| `make sdf` | OpenSTA writes SDF for the mapped small design at each CI condition and reads it back, failing on any warning, and one IOPATH entry is compared with our own interpolation of the table it came from |
| `make steps` | compares every point of xnor2_1 at tt_025C_1v80 with a run of 4000 output points and fails above a tenth of the arc bound |
| `make flavours-ci` | checks the flavour netlists against `tools/make_flavours.py` and characterises the lvt and svt clkbuf_8, xnor2_1, inv_1 and nand2_1 at tt_025C_1v80 in `build/lvt/` and `build/svt/`, as CI does |
| `make flavours-tt` | characterises all eight lvt and svt cells at tt_025C_1v80 in `build/flavours/` and signs them off (`signoff/tundra-lvt.toml` and `tundra-svt.toml` with `-D set=tt`) |
| `make flavour-samples` | copies CI's lvt and svt libraries into `lib/samples/` after `make flavours-ci` |
| `make thresholds` | measures the threshold of every device type of the eight cells in the three flavours at -40, 25 and 150 C into `build/thresholds/thresholds.json` |
| `make discover` | prints pins, functions, arcs and each edge's switching stages of the eight cells |
| `make report` | regenerates `reports/arcs.md` and `reports/findings.md` (our arcs against the kit's arc list) |
| `make bench` | compares our characterisation speed with a bare ngspice deck of the same transients that loads the models through `.lib` (`tools/bench.py --help`); on commit 1fc7ad5 ours ran xnor2_1 at tt_025C_1v80 at 1.051 times the bare deck's rate |
| `make signoff`, `make signoff-ff`, `make ci` | run the sign-off of the kit corners (`SET=ci` or `SET=release`), of the CI sample's ff_n40C_1v95 library, and `.ci/run` |

The command line is `tundra-arcs` with the subcommands `discover`, `characterise`, `write`, `run` and `misses`, for example:

```
tundra-arcs discover xnor2_1 ebufn_2
tundra-arcs run --cells clkbuf_8 --conditions tt_025C_1v80
tundra-arcs write --conditions tt_037C_1v33
```

`--netlists DIR` reads each cell from `DIR/<cell>.spice` in place of the kit's SPICE, for example the extracted netlists that `signoff extract` writes, whose capacitors are kept in the characterised netlist. Such a build is a variant and needs `--variant NAME` (today `kit_c`, the kit's cells on signoff's extracted netlists). A variant builds in `build/NAME/` and names its libraries with it, so the kit's files are never written over:

```
tundra-arcs run --variant kit_c --netlists build/kit_c/netlists --conditions tt_025C_1v80
# writes build/kit_c/lib/tt_025C_1v80/tundra_kit_c_tt_025C_1v80.lib
```

`--netlist FILE` reads a cell from a SPICE file of its own, such as the project's flavour cells in `tests/cases/flavours/` or a user's cell. The cell is the file's one `.subckt`, or the one named with `--cells`. A new cell has no shipped Liberty, so `--like CELL` names the kit cell whose header, thresholds, driver waveform, index grids and area it takes; its ports must be that cell's pins. Give one `--like` after each `--netlist`. The arc list is still derived from the netlist. Such a build needs `--variant NAME` too, any plain lower-case name (`lvt` and `svt` for the flavours):

```
tundra-arcs run --variant lvt --conditions tt_025C_1v80 \
    --netlist tests/cases/flavours/lvt/tundra_lvt__inv_1.spice --like inv_1
# writes build/lvt/lib/tt_025C_1v80/tundra_lvt_tt_025C_1v80.lib
```

A three-state cell read this way keeps the kit cell's external loads. Its index is the kit's less the kit cell's driver-off capacitance at the output plus its own, each measured first by a session with no points and taken as the largest over the run's conditions. The run prints both with the capacitance under each input state that releases the output.

Result tables are filed as `results/<full cell name>.<digest>/<condition>/<cell>.json`, where the digest is taken from the cell's `.subckt` text, so a table made on one netlist is never read for a cell of the same name on another. `tools/move_results.py --build DIR [--netlists DIR]` moves tables of the earlier `results/<condition>/<cell>.json` layout, each only when its input hash is the one the characteriser gives it now. Every `run` appends its commit, command and the tasks it made or reused to `runs.jsonl` in its build folder.

With neither `--cells` nor `--conditions`, `run` takes the CI sample, and naming either takes every cell at every condition named. `write` takes a kit corner from the result tables of `run`, and any other condition from the surface of the ITD grid (`--grid release` by default, or `--grid ci`). A condition outside the grid stops with an error, because the surface never extrapolates. Refined conditions are named with a fraction where they need one (tt_n37p5C_1v225 is -37.5 C and 1.225 V).

## Tools needed

| tool | use |
|---|---|
| Python 3.11 or newer | the package (numpy, scipy, pandas, matplotlib, networkx, lark, liberty-parser, pytest, installed by `make`) |
| ngspice 45 | every number in the libraries |
| sky130A in `$PDK_ROOT` | the cell netlists, the combined device models, and the shipped Liberty, which is read for its header, index grids and arc list only |
| `signoff` | the project's sign-off, which re-simulates the written libraries; OpenSTA (`sta`) and Yosys are used by it |

Only a run of `signoff run signoff/tundra.toml` (the kit corners: CI's tt_025C_1v80 library by default, run name `tundra-ci`, or every corner that met the kit median with `-D set=release`, run name `tundra-release`), `signoff run signoff/tundra-ff.toml` (CI's ff_n40C_1v95 library, which holds seven cells) or `signoff run signoff/tundra-grid.toml` (the ITD grid's off-grid conditions) whose last line is `SIGNOFF PASS` is signed off. signoff judges every cell of a configuration at every one of its corners, so a corner with other cells needs a configuration of its own. The kit-corner run ends `SIGNOFF OPEN` for now. signoff places the load index of ebufn_2 as its external capacitor, where OpenSTA adds Z's own capacitance to the net, so its delay and slew items of ebufn_2 stand open under a `tool:` row of `signoff/pending`, and `make paths` stands in for them. `signoff/tundra.limits.toml` is a locked copy of the specification's limits and is not edited here.

## How it works

The reader parses the kit's `.subckt` blocks with a lark grammar and stops with the file and line on anything it does not understand, once a cell that holds it is asked for. Pin roles follow from where each port lands (gates only, channels of one polarity, both polarities, bodies). With the rails removed the channel graph splits into stages, and the conducting paths of each stage give its pull-up and pull-down, which are evaluated in order into each output's function. An output that can float gets `three_state`.

For an output and an input, every state of the other inputs under which the output follows or opposes the input is a sensitised state. Each becomes a conditional timing group with `when` and `sdf_cond`, and each (input, output, sense) also gets a default group holding the slowest of its states, point by point.

One ngspice session runs one cell at one process section. It loads the combined models once, as the lines of the kit's `.lib` section for that process with their includes made absolute, because ngspice takes 6 to 8 s to find a section through `.lib` and well under one to read the same includes (the numbers are the same to the last digit, which `tests/test_ngspice.py` checks). It loops over temperature (coldest first, set at the top of every iteration) and supply. Each point drives one edge of one state with a linear ramp whose 20% to 80% time is the table's slew, from that edge's own DC state, and measures whichever output edge follows, with its direction and swing. Its window is sized from the neighbouring point and retried at most three times four times longer. A point that does not switch, switches the wrong way or does not settle is a named miss, and the cell is then left out of that condition's Liberty and listed. Input capacitance is the charge drawn over a full edge divided by the supply.

Each transient runs with Gear integration and tight truncation and relative tolerances (`trtol=0.15`, `reltol=1e-5`) and a largest step of a hundredth of its window, so the time points gather on the output edge. `make steps` compares every point of xnor2_1 at tt_025C_1v80 with a run of 4000 points a window. Its run on the decks of commit 365ff48 found the worst point at 0.070 of the arc bound (a transition 0.14 ps off), within the tenth that the check allows.

A three-state output gets its own bench, `decks/tristate.sp`. Its load index is the total net capacitance, because OpenSTA adds the output's own capacitance to its net, so the bench places the index less the output's driver-off capacitance. That capacitance is measured first at every condition, as the charge a rail-to-rail ramp draws with the driver off, averaged over the input states that release the output, and it is the output pin's `capacitance`. An enable edge starts with the output held at the other rail by a source that is released before the edge, so nothing loads the level it drives. A disable output does not move, so we time the driver letting go. The output is held by a 10 S source 10% of the swing from its driven rail (at 0.1 of the supply for cell_rise, 0 to Z, and at 0.9 for cell_fall, 1 to Z), and the driver carries a current into it until it turns off. The delay runs from the enable's 50% point to the moment the driver lets go, taken as the time its current spends above each share of its value before the edge from 5% to 15%, averaged over those shares. For a current that falls steadily this is its 10% point. The current is not monotonic. It rises above its start during the enable ramp, where TE_B's edge pushes charge into the node between the enable-gated and the output transistors, and on ebufn_2's 1 to Z edge it comes back to between 10% and 24% of its start after the ramp, when the TE_B inverter's edge kicks the output transistors' common gate. Any single crossing jumps wherever such a bump touches its level (the first fall through 10% after the last through half gave 99.0 ps at 0.0456 ns and 54.3 ps at 0.0531 ns at tt_n40C_1v20), while in the band the spike counts as on and no more and a bump adds only its time there. A disable edge is proved by its current rather than by a swing. It is a miss ("driver current below the floor") when the current before the edge is below 1 uA, and a miss ("driver current did not settle below 5%") when it is above 5% of its start at the window's end or in the second half of the window after the ramp, which is retried like any other. The floor sits below the weakest driver of the ITD grid (6.0 uA, 1 to Z at 1.20 V and -40 C) and keeps its 5% above the leakage of an off driver (at most 0.04 uA at 150 C). At 0.90 V and -40 C the 1 to Z driver carries 0.08 uA, so the searches report that edge as not switching there. The disable transitions are scalar zero, because a released output has no driven edge and OpenSTA would pass any other value on as Z's slew. The external load is still placed, and with the output held it moves the delay by well under a picosecond. signoff does not simulate disable groups, so `make disable` checks them against a second deck written apart from the bench, which holds Z with a true voltage source.

The index grids start as the kit's. Each session also runs the centre of every grid cell, and a centre whose interpolated delay or transition is off by more than half the specification's arc bound splits the slew or load interval that bends most, for at most three sessions. The added points are printed by the run and kept in the result tables (`added_points`).

A table is never read past its last point without a flag. Every output pin carries `max_capacitance`, the largest load of its tables (for a three-state output the largest total net capacitance, which is what OpenSTA's check counts), every input pin `max_transition`, the largest slew of the tables related to it, and the library `default_max_transition`, the largest slew of all, which OpenSTA applies to output slews.

## Kit corners

`make corners` characterises every cell at the 16 corners for which the kit ships Liberty and signs them off twice. The measuring run (`-D set=complete`) judges every corner's library and gives each corner's median error against the kit. It fails where a median misses 25%, and that failure is the measurement. The release run (`-D set=release`) leaves such a corner out, because `signoff/corners-release.toml` gives it no library, and `signoff/pending` lists it with its median. The Verilog models are written again in between from the corners that stay, so that their specify delays lie inside the judged tables. `reports/corners.md` is generated from both runs and gives each corner's median and worst delay and slew error with the arc and point of the worst, the arcs check's counts, the cells and corners left out with their figures, and a plot of every corner's errors side by side.

The run of 21 December 2026 with the bench of 8ad9079 (tables at 8ad9079 and 9ed71f8, sign-off at 661fbf0, as reports/corners.md names them) measured 10.84% to 11.87% at tt and ff and 21.05% to 29.09% at ss. ss_n40C_1v28 (29.09%) and ss_n40C_1v44 (25.38%) are left out, and 14 corners are in the release set. Every library holds all eight cells. The run before it, with tables at b7b7661, had also left out ss_100C_1v60 (25.09%) and lacked ebufn_2 at ff_100C_1v95 and inv_1 at ss_100C_1v40 after three refinement sessions; the sessions past those (design review C52) brought them in, and with inv_1 and nand2_1 in its library ss_100C_1v60 measured 23.99%.

The ss study asks how much of the ss gap comes from the kit's layout parasitics. `make ss-study` runs seven cells again on signoff's extracted netlists (`signoff extract`, the kit_c build in `build/kit_c/`, signed off by `signoff/tundra-kit_c.toml` against the 10% bound for extracted netlists) and sweeps six edges over process section and supply at ss_n40C_1v28. The parasitics take the median of those cells from 29.6% to 18.1% at ss_n40C_1v28 and from 10.8% to 5.7% at tt_025C_1v80. What is left at ss follows the device models. There the kit's fall delays of inv_1 and nand2_1 are slower than every process section of the combined models, while their rise delays lie between tt and ss. ebufn_2 is not in the study yet, because its extracted Z capacitance (4.74 fF) lies above the kit's first two load points.

## The ITD grid and its surface

The ITD grid runs every cell at process tt over -40, -20, 0, 25, 50, 75, 100, 125 and 150 C and 1.20, 1.30, 1.40, 1.50, 1.60, 1.80 and 1.95 V. The index grids and thresholds come from the kit's tt_025C_1v80 Liberty. A task runs one cell at one temperature and a few of its supplies in one session (the whole CI piece of a cell runs in one session).

Each cell and edge has one index over the whole grid, because the surface reads every condition's table at the same points. The rounds are those of a kit corner, but each runs over every condition of the grid: the index and the centre of every index cell first, and where a centre's interpolated delay or transition misses half the arc bound at any condition, the slew or load interval that bends most is split at every condition, for at most three sessions. Every condition keeps the raw values of the points it has run in a store (`build/grid/<set>/points/<condition>/<cell>.json`), keyed by what sets them (the cell's rendered deck, its netlist, the models and the code that reads ngspice's answers), so a stopped run resumes where it stopped and a condition added later runs only what it lacks.

Across temperature and supply, `surface.py` reads each grid condition's table bilinearly at the slew and load, as OpenSTA reads it, and runs a not-a-knot cubic spline through every grid supply and then through every grid temperature, so every grid condition of a cell takes part with its own weight (two values on an axis give a straight line, three a parabola). A straight line between conditions is not enough. At 1.5 ns and 0.5 fF the inv_1 fall delay at -10 C runs 37.5, 5.8, -21.9, -45.3 and -64.9 ps from 1.60 to 1.80 V in 50 mV steps, so a line between 1.60 and 1.80 V misses its middle by 8.2 ps. No axis is logarithmic, because delays can be zero or negative at large slews and small loads. The surface never extrapolates.

Each interval of temperature is checked at its midpoint at every grid supply, each interval of supply at every grid temperature, and each grid cell at its centre, by a direct run at the reference table points of every edge (the centre of the kit's index grid and its four corners) judged against the spline. Where the spline still misses half the arc bound, the interval is split, which adds the midpoint's temperature (or supply) to the whole grid, up to a fixed count of added conditions (12 for the CI piece, 40 for the whole grid). A grid-cell centre splits whichever axis misses more at the midpoints around it. A midpoint still over half the bound after that is printed and listed in the grid's state (`build/grid/<set>/grid.json`), and a cell whose grid cell still misses the whole bound is left out of the Liberty written inside it. So is a cell with a missed point at a grid condition, because no split mends a miss.

The whole grid is a long run, and `make itd` resumes it from the stores and the checks on disk. `python3 -m tundra_arcs.analysis.grid release --base` runs only the base grid, `--no-refine` checks the grid and writes its Liberty without splitting any interval, and `--check-temperatures -40 -20 0` runs the midpoint checks on a finished band and prints them.

The grid's Verilog models take their specify delays from the off-grid libraries only, because signoff reads them with those. A path whose tables share a value at every one of them gets the middle of that overlap. Where they share none, as fa_1's do between 1.21 V at -37 C and 1.93 V at -13 C (its A to SUM fall runs 1.64 to 2.92 ns at the first and 0.26 to 0.79 ns at the second), the path gets min:typ:max, the least, lower median and greatest of each condition's mid-range delay, and a simulator picks one with its delay-mode option (for example `+maxdelays`).

The off-grid conditions are the corners of `signoff/grid-ci.toml` and `signoff/grid-release.toml`, which the grid build reads, so signoff and the build share one list. Each lies at a fraction of its interval that no halving reaches (-13 C between -20 and 0 C, 1.37 V between 1.30 and 1.40 V), and the build fails if refinement ever puts a grid temperature or supply on one. `signoff run signoff/tundra-grid.toml` judges the Liberty written there against fresh ngspice runs, and its reference check has no kit table to compare at such a condition. Points above 125 C extrapolate the sky130 device models.

## Crossing voltage and worst temperature

For every sensitised state and output edge, `python3 -m tundra_arcs.analysis.ztc` finds at two table points (the centre of the kit's index grid and its corner of largest slew and load) the supply where the delay stops depending on temperature, and the slowest and fastest temperature at each ITD grid supply. A search point is measured by the characterisation bench itself, so its delay is the one a Liberty table would hold.

The first round scans 0.90 to 1.95 V in 50 mV steps at the nine grid temperatures. An edge that misses at some supply (it does not switch, or does not settle in the bench's longest window) is narrowed to the least supply at which it switches at every grid temperature, and that supply is reported with the miss and the window. Above it, each sign change of the delay at 150 C less the delay at -40 C is narrowed to 5 mV on the supply with the least spread of delay over the grid temperatures, which is the crossing voltage (VZTC). An edge whose difference keeps one sign is "none in range", inverted when the hot delay is the smaller and direct otherwise. At each ITD supply the worst and the best temperature are bracketed from the grid temperatures and narrowed to 0.5 C, every local extreme close to the largest being followed, so a curve with two maxima and one that is slowest at an end and fastest inside are both found. A curve whose spread is within 1% or 1 ps is reported as flat.

Each round runs one ngspice session a cell and advances every open search of that cell with nine points across each bracket. fa_1, o2bb2ai_1 and mux2i_1 split their edges over several sessions a round (6, 8 and 8 edges), so that the release run is not held up by one long session. A search still open after six rounds fails and is listed. Rounds whose inputs have not changed are taken from `build/ztc/<set>/runs/` when a run is repeated.

Two confirmations are written apart from the search, in `confirm.py` with its own deck (`decks/sweep.sp`), and never use ngspice's `reset`:

| confirmation | passes when |
|---|---|
| dense sweep, every 5 C from -40 to 150 C at the searched supply and table point | its largest and smallest delays agree with the searched worst and best within 1% or 1 ps, each at a temperature within 5 C of the searched one, and its end order matches the reported direction |
| crossing, an independent session at VZTC and 0.1 V either side over the grid temperatures | the spread across temperature is smaller at VZTC than at either neighbour |

`make ztc-ci` searches and confirms the named arcs of CI (xnor2_1 A to Y with B low, both edges, and clkbuf_8 A to X rise) and fails on any failed search or confirmation. `make ztc` does every edge of the eight cells and writes `reports/ztc.md` with its plots in `reports/ztc/`. A figure whose search or confirmation failed is left out of the report's tables and listed below them with its measured error. Points above 125 C extrapolate the sky130 device models.

## Timed paths and SDF

signoff judges each table on its own. `make timed-paths` checks what a user's STA makes of them together: pin capacitance, slew propagation and the choice of group along a chain. Each chain is a fixed list of cells in one Verilog netlist with every side input held at a state that sensitises its stage.

| condition | chains |
|---|---|
| tt_025C_1v80 | every cell of the library, fa_1's carry (A to COUT into CIN to SUM), ebufn_2's A to Z into inv_1 |
| ff_n40C_1v95 | every cell of CI's library there (fa_1 is not written there in CI), ebufn_2's A to Z into inv_1 |
| tt_n13C_1v37 (off the grid piece's points) | clkbuf_8, inv_1 and nand2_1, the piece's own cells |

OpenSTA times each chain on our Liberty on both input edges, with the side inputs under case analysis and at zero input transition, because OpenSTA passes on the transition of every arc into a pin, a held one included. ngspice runs the same chain from the kit's cell netlists with the same input ramp and end capacitor. The path delay, input 50% to output 50%, must lie within 10% of ngspice's, and `reports/paths.md` lists every path with the group and slew of each stage.

`make sdf` has OpenSTA write SDF for the small design that `make map` mapped at each CI condition and read it back in a fresh session, failing on any warning. The first conditioned IOPATH of xnor2_1 is compared, rise and fall, with our own bilinear reading of the Liberty table that its COND names, at the slew and load of OpenSTA's delay calculation, within 1 fs.

## Threshold flavours

The same eight topologies are re-targeted to other devices as the project's own cells, so that the crossing voltage and the worst temperature can be seen against the threshold. sky130 has no high-Vt NMOS, so the flavours are these:

| flavour | NMOS | PMOS | cells |
|---|---|---|---|
| lvt | nfet_01v8_lvt | pfet_01v8_lvt at L = 0.35 um | `tundra_lvt__<cell>` |
| svt | nfet_01v8 | pfet_01v8 | `tundra_svt__<cell>` |
| hvt (the kit's own) | nfet_01v8 | pfet_01v8_hvt | `sky130_fd_sc_hd__<cell>` |

`tools/make_flavours.py` writes the lvt and svt netlists to `tests/cases/flavours/` from the kit's, changing only the model names, the `.subckt` name and, in lvt, the PMOS sizes: the models have no pfet_01v8_lvt shorter than 0.35 um, so every lvt PMOS is drawn at 0.35 um with its width scaled by 0.35/0.15 and rounded to the 5 nm grid. The files are committed, and CI checks them against the generator (`--check`). The cells are read with `--netlist` and `--like`, so they take the kit cell's header, thresholds and index grids, and recognition gives each the same function, arcs and `when` states as its kit cell.

`make thresholds` measures every device type of the eight cells in each flavour, at its drawn width and length, by the constant-current method (|Id| = 100 nA times W/L at |Vds| = 0.1 V) at -40, 25 and 150 C. At 25 C the NMOS thresholds are 0.681 V (nfet_01v8) and 0.600 V (nfet_01v8_lvt) at 0.65/0.15 um, and the PMOS 0.872 V (pfet_01v8_hvt), 0.735 V (pfet_01v8) at 1.0/0.15 um and 0.340 V (pfet_01v8_lvt) at 2.335/0.35 um (`make thresholds` at 8ad9079).

The flavours build in `build/lvt/` and `build/svt/` with libraries of their own (`tundra_lvt_<condition>`), and `signoff/tundra-lvt.toml` and `tundra-svt.toml` judge them against the flavour netlists, four cells in CI (`set=ci`, with clkbuf_8 because abc crashes on a library without a buffer) and all eight with `set=tt` after `make flavours-tt`. The kit ships no table for these cells, so signoff's reference check has nothing to compare. `make flavours-tt` with the tables made at 8ad9079 characterised all eight cells of each flavour at tt_025C_1v80 with no miss: 15,127 transients in 1,265 CPU s for lvt and 14,417 in 987 CPU s for svt, against 14,830 in 1,011 CPU s for the kit's cells. lvt fa_1 and ebufn_2 took a fourth session each. signoff's arcs check passed 555 of 578 items for lvt and 562 of 578 for svt, and ended `SIGNOFF OPEN`: every other item is ebufn_2's delay or slew, which signoff runs with the index placed outside Z (design review R14), and stands under a `tool:` row with our bench's figure beside signoff's. The lvt ebufn_2 holds 12.56 fF at Z with A high and 2.71 fF with A low, so its index starts at 8.03 fF where the kit's starts at 3.25 fF.

## Layout

| path | content |
|---|---|
| `src/tundra_arcs/` | the product's steps: `netlist.py` and `spice.lark` (reader), `recognise.py` and `logic.py`, `arcs.py`, `kitlib.py` (kit header and grids), `characterise.py`, `ngspice.py`, `conditions.py`, `liberty.py`, `verilog.py`, `discover.py`, `flow.py` and `cli.py` |
| `src/tundra_arcs/analysis/` | the analysis over conditions: `grid.py` (ITD grid and refinement), `surface.py`, `pointkey.py`, `ztc.py` (crossing voltage and temperature searches) and `sweep.py` (the ss study's sweeps) |
| `src/tundra_arcs/checks/` | our own checks, each a second simulation or a reading of a tool's output: `confirm.py`, `threestate.py` with `disable_check.py`, `ac_capacitance.py`, `paths.py`, `timed_paths.py`, `sdf.py`, `mapping.py` and `findings.py`. A check may import the product and the analysis; neither imports a check (tests/test_layout.py) |
| `sta/` | the OpenSTA scripts of `make paths`, `make timed-paths` and `make sdf` |
| `src/tundra_arcs/decks/` | SPICE deck templates |
| `signoff/` | sign-off configurations (`tundra.toml` for the kit corners, `tundra-ff.toml` for CI's seven-cell ff_n40C_1v95 library, `tundra-grid.toml` for the ITD grid's off-grid conditions, `tundra-kit_c.toml` for the ss study's kit_c variant, `tundra-lvt.toml` and `tundra-svt.toml` for the flavour cells), the corner sets each takes (`corners-ci.toml`, `corners-complete.toml`, `corners-release.toml`, `corners-ff.toml`, `corners-kit_c-complete.toml`, `corners-kit_c-study.toml`, `grid-ci.toml`, `grid-release.toml`, and the flavours' `flavour-lvt-ci.toml`, `flavour-lvt-tt.toml`, `flavour-svt-ci.toml` and `flavour-svt-tt.toml`) and the open list `pending` |
| `lib/samples/` | the committed tt_025C_1v80 library, generated by `make samples`, CI's lvt and svt libraries at tt_025C_1v80, generated by `make flavour-samples`, and the whole ITD grid's libraries at tt_037C_1v33 and tt_143C_1v23, generated by `make itd` and copied by `make itd-samples`; signoff compares each with the one it rebuilds (the grid's in its release run) |
| `reports/arcs.md`, `reports/findings.md` | the derived arc list and its differences from the kit's arc list, generated by `make report` |
| `reports/paths.md` | every timed path at every condition, OpenSTA against ngspice with the groups OpenSTA used, generated by `make timed-paths` |
| `reports/ztc.md`, `reports/ztc/` | crossing voltages and worst and best temperatures of every edge, with delay against supply plots, generated by `make ztc` |
| `doc/design_review.rst` | the project's review table |
| `tools/` | the report writers, the bench, and `make_flavours.py`, which writes the flavour netlists |
| `tests/` | tests, with inputs we wrote in `tests/cases/` (the flavour netlists in `tests/cases/flavours/`) and planted faults in `tests/faults/` |
