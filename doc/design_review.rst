Design review
=============

This is our table of the failing cases found in the plan, *tundra-arcs architecture*.
Rows R1 to R10 are the findings of *Design review of the architecture*, R11 to R15 those of
its review of the next parts, R16 to R19 those of its review of the third plan, and R20 on are those of its review of the flavour plan. Rows S1 to S3 are the three cases of a second review of the plan,
and the C rows are changes to the architecture that the build itself made necessary.
A part that is not built yet is named by its row in ``signoff/pending``.


Design review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - ebufn_2 with TE_B rising and A high. Once the driver is off only leakage moves Z, so the 50% crossing takes microseconds or longer and the disable arc never gets a number. The enable arc fails the same way, because Z starts wherever leakage left it.
     - high
     - A three-state bench (``decks/tristate.sp``). An enable starts with the output held at the other rail by a source that is released within the first 10 ps, so nothing loads the level it drives. A disable first held the output through 100 kohm to the opposite rail and ended at a 10% move of its swing, which timed the fixture rather than the cell. It is now timed by the driver's current (R17).
     - ``tests/test_tristate_bench.py`` runs every edge of ebufn_2 at the first and last grid points at both CI conditions and gets a number from each. The second simulation is ``make disable`` in CI (S3).
   * - R2
     - The two planted faults of the plan (mux2i_1 select arc with a side state that does not sensitise, o2bb2ai_1 A1_N with the inverted sense) leave the bench with no output edge. After three retries the faulted build stopped, and signoff does not count a crash as a catch.
     - high
     - Each point measures whichever output edge follows the input edge and records its swing and direction. An edge that does not switch, switches the wrong way or has not settled after three retries with a four times longer window is a named miss with its measured swing and direction. The build completes and the cell is left out of that condition's Liberty.
     - Unit tests of the miss paths in tests/test_characterise.py (did not switch, wrong way, did not settle), and the [[fault]] entries o2bb2ai_sense and mux2i_select_state, whose rebuilt cells move the wrong way or not at all at the faulted points and fail make misses.
   * - R3
     - Every PMOS in the six cells is 0.15 um long, but the sky130 models have no pfet_01v8_lvt bin shorter than 0.35 um, so the first lvt run stops in ngspice without a valid model name.
     - high
     - In the lvt flavour every PMOS is drawn at 0.35 um with its width scaled by 0.35/0.15 and rounded to the 5 nm grid (1.00 um becomes 2.335 um, 0.94 um 2.195 um, 0.64 um 1.495 um and 0.42 um 0.98 um), and the threshold is measured at the drawn length. ``tools/make_flavours.py`` writes the lvt and svt netlists of the eight cells, changing only the model names, the lvt PMOS sizes and the ``.subckt`` name, and stops on a size outside what the flavour's models allow (an NMOS under 0.42 um, an lvt PMOS not drawn at 0.15 um in the kit) or a model it does not know.
     - ``tests/test_flavours.py`` solves an ngspice operating point of all 16 flavour cells with both input levels and checks each driven output against the kit cell's logic. It also holds each limit just inside and just past it, and ``--check`` against a changed, a missing and an extra file. CI runs ``tools/make_flavours.py --check`` before the flavour build.
   * - R4
     - Read like the ITD grid, the CI sample came to 18 conditions and about 4 CPU hours. A single signoff configuration either failed CI on the kit corners it had not built or never judged the release.
     - high
     - The CI sample is every characterised cell (the six of the plan with inv_1 and nand2_1) at exactly tt_025C_1v80 and ff_n40C_1v95. ``signoff/tundra.toml`` takes its corners from ``signoff/corners-$set.toml`` with ``set = "ci"`` by default, and ``corners-release.toml`` exists for the release.
     - The counts and times that CI prints. The release run with ``-D set=release`` is not built yet (pending row ``plan:corners:release`` ).
   * - R5
     - Each golden-section step depends on the one before. At one 7 s session a step the searches spend about 14 CPU hours a flavour loading models, and the release budget had no room for searches, sweeps, confirmations or flavours.
     - high
     - Searches run in at most six rounds (``ztc.py``). In each round one session a cell advances all of that cell's searches together, with nine points across each bracket. fa_1, o2bb2ai_1 and mux2i_1 split their edges over several sessions a round (C24). A search still open after the last round fails and is listed.
     - ``tests/test_ztc.py`` (an interior maximum found within the round limit, a search left open after the last round listed as failed), and the counts and times of ``make ztc`` in reports/ztc.md.
   * - R6
     - At ff and -40 C the kit's xnor2_1 B to Y fall at large slew and small load goes from +63 ps to -139 ps between 1.56 and 1.95 V, so a log-of-delay axis is undefined. The hvt rise interpolated across 1.1 to 1.2 V misses by 23% at -40 C.
     - high
     - Linear interpolation in all four axes, with no log axis: ``characterise.bilinear`` in slew and load, and ``surface.py`` over temperature and supply. The ITD grid (``grid.py``) starts at 1.20 V and is refined by midpoint checks.
     - ``tests/test_surface.py`` interpolates off the grid in every axis and in the last interval, on tables whose corners all differ and with negative and zero entries, and a point outside the grid fails. signoff's arcs check in ``signoff/tundra-grid.toml`` judges the CI piece's off-grid Liberty in CI. The whole grid's run is signed off by ``signoff run signoff/tundra-grid.toml -D set=release`` (reports/itd.md).
   * - R7
     - At 1.0 V and -40 C the hvt rise of xnor2_1 does not finish in 3 ns at 5 fF. A transient that carries both edges then fails as a whole and loses the fall edge that the crossing search needs.
     - high
     - Each edge starts from its own DC state and has its own window, sized from the neighbouring grid point. An edge that never switches is a named miss, as in R2.
     - The miss-path unit tests in ``tests/test_characterise.py``, and ``make ztc-ci`` in CI. On the change that added the searches it found the xnor2_1 A to Y fall with B low crossing at 1.100 V at the table centre and 1.220 V at the corner, and the rise switching at every grid temperature from 0.925 V (centre) and 0.995 V (corner), each point within 64 times its first window (C25). CI fails if neither of the rise's points reports such a supply.
   * - R8
     - ngspice keeps option temp from one loop iteration to the next. With tt 25 C as the first temperature, an iteration that runs at the nominal 27 C moves the xnor2_1 fall by 0.2 ps, under the 2 ps floor, so the planted temperature fault is never caught.
     - medium
     - Every session's temperature loop starts at its coldest point and sets option temp at the top of each iteration.
     - The [[fault]] entry ``tests/faults/drop_temperature.patch``, which must fail signoff's arcs check at ff_n40C_1v95 in CI.
   * - R9
     - The plan gave mux2i_1 four sensitised states. It has six, because A0 and A1 each sensitise with both values of the other data input and S with two.
     - low
     - Arc table corrected, with 44 states and 25 default groups over the six cells.
     - ``tests/test_arcs.py`` fixes mux2i_1 at 6 states and the totals at 44 states and 25 default groups.
   * - R10
     - At process ss the shipped tables are 31% (ss_100C_1v40) and 37% (ss_n40C_1v28) slower in median than ngspice on the plain netlists. A CI sample at ss_n40C_1v28 would be left out for missing the 25% median, and the temperature fault planned there would have nothing to fail.
     - high
     - The CI cold corner is ff_n40C_1v95, which is within 10% of the kit. The ss corners are expected misses, listed by name with their measured medians while the cause is studied (*tundra-arcs architecture*, Characterisation).
     - The temperature fault at ff_n40C_1v95 (R8). The ss corners are not built yet (pending rows ``plan:corners:ss_*`` ).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - fa_1 CIN to SUM has positive sense in two states (A=B=0 and A=B=1). If only the slower state misses and is left out, the default group holds the faster one and OpenSTA times the path too fast without a warning. Every written table still matches its own simulation, so no check fails.
     - high
     - When any state or edge of a cell misses, the whole cell is left out of that condition's Liberty and the miss is listed with its measured swing.
     - A unit test in ``tests/test_liberty.py`` that a cell with one missed edge is not written.
   * - S2
     - The plan measures the enable's cell_rise with data high. That is right for three_state_enable, but Liberty puts 0 to Z in the cell_rise of three_state_disable. Applied to both groups the rule swaps the disable edges, and a second bench written from the same sentence agrees with the first.
     - high
     - The case holds. In three_state_disable, cell_rise is 0 to Z (data low, the driver pulling to VGND) and cell_fall is 1 to Z (data high, the driver pulling to VPWR), and the enable's cell_rise is Z to 1 with data high.
     - ``tests/test_threestate.py`` maps each enable and disable state of ebufn_2 to its edge and writes a library whose rise and fall tables all differ, and ``tests/test_disable_check.py`` compares unequal rise and fall delays in both orders, where the swapped pair fails on both edges.
   * - S3
     - The plan checks the three-state bench against a second bench with another resistor and load, with no tolerance. Disable delay after turn-off is about 0.105RC (21 ps at 10 kohm and 20 fF, 84 ps at 20 kohm and 40 fF), so a correct bench fails, and any tolerance wide enough to pass would also pass a factor of 2 error.
     - medium
     - The case holds for the plan as written. The second simulation is ``disable_check.py``, a deck and a search written apart from the bench with the same definition, external load and input slew (since R17 the driver's current with Z held by an ideal source). Each disable edge must agree within 5% or 2 ps at the first grid point and at the largest slew and load, at every CI condition.
     - ``make disable`` in CI fails on any point past the bound. ``tests/test_disable_check.py`` takes points just inside and past 5% and 2 ps, and a second-deck value twice the bench's, which fails.

Review of the next parts
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R11
     - The budgets counted 44 states by 49 points, but the bench runs one edge a transient and each grid-cell centre too, so the six cells cost 7,480 transients a condition before refinement, and the grid piece runs at its slowest conditions.
     - high
     - Budgets are counted per edge with the centres, from measured seconds, and the CI sample is chosen from the measured cost of each task.
     - CI prints every task's transients, seconds and cost a transient as it ends, and the wall time of each stage.
   * - R12
     - The xnor2_1 rise with B low, interpolated from -40 and -20 C and 1.20 and 1.30 V to -30 C and 1.25 V, misses by 7.8% at 0.01 ns and 69.6 fF, and refinement would split exactly at that natural off-grid point.
     - high
     - Refinement runs in every grid build, the CI piece's included. The off-grid conditions are the corners of ``signoff/grid-ci.toml`` (-37, -33 and -23 C at 1.21, 1.23 and 1.29 V), at fractions of an interval that no halving reaches, and the grid build fails if refinement puts a grid temperature or supply on one. On the CI piece's base grid the worst midpoint was the clkbuf_8 A to X fall transition at 1.5 ns and 0.5 fF, interpolated to 58.59 ps at -30 C and 1.25 V against 52.20 ps in the direct run, 2.45 times the arc bound, and refinement added -30 C and 1.25 V (``make grid`` at commit 2dc3b44).
     - ``tests/test_grid.py`` (an off-grid condition on a grid value fails; no chain of halvings of the CI base grid reaches the CI list) and signoff's arcs check on the off-grid Liberty in CI (``signoff run signoff/tundra-grid.toml``).
   * - R13
     - A Liberty of xnor2_1 and clkbuf_8 alone cannot be mapped by abc, and signoff judges every cell of its list at every corner, so 8-cell and 2-cell corners cannot share a configuration.
     - medium
     - Every library written holds inv_1 and nand2_1. The off-grid corners have their own configuration, ``signoff/tundra-grid.toml``, which includes the same locked limits and takes its cells and corners from ``signoff/grid-$set.toml``.
     - ``make map`` maps ``synth/small.v`` with every written library in CI, the grid's included, and CI runs both configurations whole.
   * - R14
     - The kit's ebufn_2 load index starts at 3.2537 fF, 0.5 fF plus Z's own 2.754 fF, because OpenSTA adds a pin's own capacitance to its net. Placing the index as external load makes A to Z about 30% slow at the first index.
     - medium
     - The index is the total net capacitance, and the bench places the index less Z's driver-off capacitance, measured first at every condition in the same session (2.83 fF at tt_025C_1v80). signoff's generated decks place the index itself as the external capacitor (``alter cload_z = 3.2537e-15`` at the first index), so its A to Z and enable items below about 50 fF run 2.8 fF heavier than the table. Those items stand under a ``tool:`` row in ``signoff/pending``.
     - ``make paths`` in CI: OpenSTA on our Liberty against ngspice on the kit netlist at 0.5 fF external load and 0.1 ns slew, and at 20 fF and 0.35 ns between grid points, for both edges of A to Z and of the enable, within 5% or 2 ps at both CI conditions.
   * - R15
     - The best temperature and the direction of an arc with no crossing in range have no second simulation, so a sign slip or a best search that picks the maximum would swap them unseen.
     - medium
     - The dense sweep (``confirm.py`` with ``decks/sweep.sp``, written apart from the search) also checks its smallest delay against the best temperature and its end order against the reported direction.
     - ``make ztc-ci`` in CI (45 checks on the named arcs, all passed on the change that added them), and ``tests/test_confirm.py`` with unequal values in both orders, end orders of both signs and limits just past 1%, 1 ps and 5 C.

Review of the third plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R16
     - The path list asked for fa_1 and ebufn_2 chains at an off-grid condition of the grid piece, which holds neither. Adding them would have cost about 49,000 and 8,200 transients (4,800 CPU s), which with the kit conditions and searches spends 6,800 of the 7,200 CPU s that two cores give in 60 minutes.
     - high
     - The timed paths (``timed_paths.py``, ``sta/timed_paths.tcl``) run at the two CI kit conditions through the cells written there: a chain through every cell of the library on both input edges, fa_1's carry chain (A to COUT into CIN to SUM) at tt_025C_1v80, where CI writes fa_1 (C29), and ebufn_2's A to Z into an inverter at both. At tt_n33C_1v23 a chain runs through the grid piece's own four cells. A chain that takes every cell of its library fails when the library holds a cell it passes over.
     - ``make timed-paths`` in CI fails on any path more than 10% from ngspice and writes ``reports/paths.md``, which names its run. On the change that made it every path was within 2.9%. ``tests/test_timed_paths.py`` (the bound just inside and past 10% both ways, swapped edges, a missing cell or a cell passed over, garbled tool output).
   * - R17
     - With Z held by an ideal source the disable edge moves its output 0 V (ebufn_2 TE_B rise with A high at tt_025C_1v80 and 0.01 ns), so the output-swing rule names it a miss and leaves ebufn_2 out of every library, although the driver's current falls from 38 uA to 10% in 19.8 ps.
     - medium
     - Z is held 10% of the swing from its driven rail by a 10 S source. The disable ends at the driver current's first fall through 10% of its pre-edge value after its last fall through 50%, because the last fall through 10% jumped by 28 ps between neighbouring slews at tt_025C_1v80, where stored charge brings the 1 to Z current back to 10 to 24% just after the enable ramp. The pre-edge current must exceed 1 uA (the weakest driver of the ITD grid carries 6.0 uA, an off driver leaks at most 0.04 uA) and the window must end below 10% of it, else the edge is a named miss. Disable transitions are scalar zero. The Liberty header and README state the definition. With the output held the external load barely counts: at tt_025C_1v80 and 0.01 ns the 0 to Z delay is 31.69 ps at 3.25 fF and 31.71 ps at 128.2 fF, and 1 to Z 19.96 and 19.97 ps, where the resistor gave 1.4 ns at 128 fF (``make disable`` on the change that made it).
     - ``tests/test_tristate_bench.py`` runs every edge of ebufn_2 at the first and last grid points at both CI conditions and fails on any miss, so ebufn_2 stays in both CI libraries. ``tests/test_characterise.py`` names a current 1% under the floor and one that ends just above 10% as misses. ``make disable`` in CI compares the bench with ``disable_check.py``, a deck written apart that holds Z with a true voltage source. On the change that made it, the two agreed at all 8 points of both CI conditions within 0.23 ps.
   * - R18
     - The ss study runs on signoff's ``parasitics = "c"`` netlists, which carry Cw, Rtie and Rfloat lines that a MOSFET-only reader rejects.
     - medium
     - The grammar and ``netlist.py`` read two-terminal R and C lines into the cell's ``passives``, and MOSFET lines take the ``ad``, ``as``, ``pd`` and ``ps`` that extraction writes. Recognition uses the transistors alone, and ``characterise.subckt_text`` copies the block as read, capacitors included. ``--netlists DIR`` reads each cell from ``DIR/<cell>.spice`` in place of the kit's SPICE, and never falls back to the kit for a cell that is missing there. signoff's extraction of our eight cells holds capacitors only (15 to 86 a cell) and no Rtie or Rfloat line. An Rtie between two ports would leave one of them touching no transistor and stop recognition with "no role". None of our cells has one, so that case is not built.
     - ``tests/test_recognise.py`` reads signoff's extracted xnor2_1 (``tests/fixtures/extracted/``) and gets the same ports, pin roles, functions, three_state and arc list as from the plain netlist. ``tests/test_netlist.py`` covers R and C values with suffixes, and fails on a missing node, a missing or garbled value and a third node. A diode still fails, and only when its cell is asked for. ``tests/test_cli.py`` fails on a missing folder and on a folder without the cell. The ss study ran seven cells on the extracted netlists (reports/corners.md).
   * - R19
     - OpenSTA takes the enable arc's transition at Z even under ``set_case_analysis 0`` on TE_B. With 1.5 ns on both inputs Z's rise slew was 0.212 ns against 0.085 ns from A to Z, adding 25 ps (6.7%) to an ebufn_2 to inv_1 path of 371 ps, while ngspice holds TE_B at DC.
     - low
     - Side inputs held at DC get zero input transition in both OpenSTA scripts (``sta/timed_paths.tcl``, ``sta/path.tcl``). A zero transition only reads the enable table below its first index, so where that table lies above the A to Z one even there, Z still takes the enable's value (C31).
     - ``tests/test_paths.py`` runs OpenSTA on a library whose enable transitions are the larger at all but the smallest slew, and Z's slew on the A path must equal the A to Z table read at the input slew and load by hand, for both edges. ``reports/paths.md`` lists every stage's slew.
   * - R20
     - The kit sample, a flavour and the ss study's extracted run would all write ``build/lib/tt_025C_1v80/tundra_tt_025C_1v80.lib``, and result tables were filed by the short cell name, so whichever build ran last owned the file and ``signoff/tundra.toml`` could judge extracted tables against plain netlists.
     - high
     - A build on other netlists is a variant (``flow.VARIANTS`` names ``kit_c``, ``lvt`` and ``svt``, and a build of cells read with ``--netlist`` may take any plain lower-case name). ``--netlists`` or ``--netlist`` needs ``--variant``, and a variant needs one of them, so no other netlist reaches the kit's names. A variant builds in ``build/<variant>/`` and names its libraries ``tundra_<variant>_<condition>``, with its netlists named in the header comment (``build/kit_c/lib/tt_025C_1v80/tundra_kit_c_tt_025C_1v80.lib``). Every result table, the ITD grid's included, is filed under ``results/<full cell name>.<digest>/``, the digest taken from the cell's ``.subckt`` text, so a table is never read for a cell of the same name on another netlist. ``characterise.py`` was left as it was, so the input hashes of the finished tables, and the searches and checks keyed on them, stand. The 128 kit-corner tables and the 14 kit_c tables were moved by ``tools/move_results.py``, which moves a table only when its hash is the one the characteriser gives it now. Every signoff configuration takes its corners from a file of its own (``tundra-ff.toml`` now from ``corners-ff.toml``). The flavour cells have names of their own (``tundra_lvt__<cell>``), build in ``build/lvt/`` and ``build/svt/`` and are judged by ``signoff/tundra-lvt.toml`` and ``tundra-svt.toml``, whose cells and corners come from ``signoff/flavour-<flavour>-<set>.toml``.
     - ``tests/test_own_cells.py`` writes the kit, lvt and svt libraries of clkbuf_8 at tt_025C_1v80 through the command line into one build folder and finds three files, each with its own library and cell names, the kit's unchanged byte for byte. ``tests/test_variants.py`` writes the kit and the kit_c library of one cell at tt_025C_1v80 into one build folder and finds two files with their own library names, the kit's unchanged byte for byte, and the kit's table not read for the variant's netlist. ``tests/test_move_results.py`` (a table of these inputs moves, one of other inputs or other netlists stays, one already at its place is kept, a garbled table, a table under another name and a missing folder fail). ``tests/test_cli.py`` fails ``--netlists`` without ``--variant``, a variant without its netlists and a variant name that is not a plain lower-case name.

   * - R21
     - The lvt ebufn_2's own Z capacitance lies above the kit's first load points (3.25 and 4.01 fF), so the bench's external load (the index less Z) is negative there and the build stops on an unrecognised results line.
     - high
     - A three-state cell read with ``--like`` keeps the kit cell's external loads. ``characterise.like_index`` measures the cell's and the kit cell's driver-off capacitance first, by a session with no points at every condition of the run, and the index is the kit's less the kit cell's capacitance plus the cell's own, each the largest over those conditions. The bench reports Z under each input state that releases it (``S`` lines, kept in the table as ``output_capacitance_states``) beside the average it places against, and the run prints both. At tt_025C_1v80 the lvt ebufn_2 holds 12.56 fF with A high and 2.71 fF with A low (7.64 fF on average) against 3.17 and 2.55 fF (2.86 fF) for the kit's cell, so its first loads are 8.03 and 8.79 fF where the kit's are 3.25 and 4.01 fF. The svt cell holds 3.26 and 2.50 fF (2.88 fF). These figures need the charge counted up to 1 ns after the ramp (C47).
     - ``tests/test_own_cells.py``: the index at two conditions whose own and kit capacitances peak at opposite conditions, both ways round, kit cells and cells with no three-state output keeping the kit's index, and the bench's capacitance under each state against a separately written deck (an ideal source ramping Z) within 1%. The lvt and svt ebufn_2 ran at tt_025C_1v80 with no miss (``make flavours-tt`` at 8ad9079).
   * - R23
     - A two-stage edge plotted against the output device's threshold puts svt and hvt at the same place, because only the first stage's PMOS differs between them.
     - medium
     - ``recognise.switching_stages`` settles every stage output before and after an input edge and gives, in order from the input to the output, each stage whose output moves on the way to the arc's output: the net, its direction, the network that moves it (PMOS for a rise, NMOS for a fall) and its conducting devices with model and size. A moved net that gates nothing on that way is left out. A three-state output is given by the network that drives it after an enable and by the one that held it before a disable. ``tundra-arcs discover`` prints each edge's stages.
     - ``tests/test_stage_devices.py``: clkbuf_8's X fall is PMOS then NMOS and its X rise NMOS then PMOS, inv_1's Y fall NMOS alone, two- and one-stage cases of xnor2_1, fa_1's SUM and COUT arcs, ebufn_2's data, enable and disable edges, each stage checked against the netlist, and the error cases (not an input, a wrong or missing side input, an edge that moves no output, a sequential cell).

Changes made during the build
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - The kit's sky130_fd_sc_hd SPICE contains three cells (conb_1, diode_2, macro_sparecell) with devices the reader does not take (a resistor, a diode, subcircuit instances). A strict read of the whole file fails, so no cell could be read.
     - low
     - The reader parses every subcircuit and reports a cell's error, with file and line, only when that cell is asked for. This relaxes the rule in *tundra-arcs architecture*, Reading and recognition, that anything not understood is an error.
     - The reader test that asks for conb_1 and gets its file and line (``tests/test_netlist.py``).
   * - C2
     - With the kit's 7 by 7 grid, linear interpolation between points missed by about 5% in the first CI build (xnor2_1 B to Y fall with A low at tt_025C_1v80, slew 1075 ps between 651 and 1500 ps, load 9.66 fF: the table gave 210.5 ps against 221.5 ps in signoff's run), which sits on the arc bound.
     - high
     - Every session also runs the centre of each grid cell. Where the interpolated delay or transition at a centre is off by more than half the arc bound, the slew or load interval that bends most is split, for at most three sessions a task, and a centre still off by more than the bound is a miss. Grids are kept per pin pair and output edge, so one edge's refinement does not grow the other's.
     - tests/test_characterise.py (_splits, bend, error_ratio, bilinear) and signoff's arcs items between points at both CI corners.
   * - C3
     - A crossing that a non-switching point never makes left its echoed value empty, which the parser could not tell apart from a measurement that failed for another reason.
     - medium
     - The deck presets each crossing to -1 before its measurement, so an empty value always fails the parser, and ngspice's error stream may hold only the expected 'out of interval' messages of those crossings.
     - tests/test_ngspice.py (missing value, other error lines).
   * - C4
     - The arc derivation gave ebufn_2's three_state_disable groups the enable pin's own sense (negative_unate), where the kit's arc list has positive_unate: an active-low enable disables the output on its rising edge. The comparison with the kit's arc list found it.
     - medium
     - The disable groups take the sense opposite to the enable groups.
     - tests/test_arcs.py (ebufn_2 groups) and reports/findings.md, which now shows no sense finding.
   * - C5
     - Yosys could not map any design with the four characterised cells of the plan: abc warns that it finds no inverter and no two-input AND, NAND, OR or NOR gate in the library and then stops with a crash (status B), on a design as small as one XNOR.
     - high
     - inv_1 and nand2_1 are characterised too, beyond the plan's six cells, and synth/small.v maps to inverters, NAND2, XNOR2 and MUX2I cells. abc also crashes on a library without a buffer, so CI's flavour set holds clkbuf_8 beside xnor2_1, inv_1 and nand2_1 (C53).
     - ``make map`` (``tundra_arcs.checks.mapping``) in CI on every library that CI writes, the lvt and svt libraries included, with the mapped netlist proven equal to the RTL, and tests/test_mapping.py, which maps every committed sample.
   * - C6
     - fa_1 takes about 0.5 s a transient and has 36 edges, so its first session at tt_025C_1v80 had run 1469 of its 3060 points after about 13 minutes on one core. The CI budget cannot hold it beside the other cells.
     - medium
     - No retry or DC start made fa_1 dear: its 3060 first-round points at tt_025C_1v80 all settled at the first try, and the DC start took about 20 Newton iterations of some 2,800 a transient. The cost was the deck's step count, at least 1000 uniform output points a window, and fa_1's 28 transistors against xnor2_1's 10. On the first 680 points of each cell at tt_025C_1v80, one core each, fa_1 took 0.389 s a transient and xnor2_1 0.148 s with the decks of commit aaf04bf, and 0.203 s and 0.064 s with those of commit 365ff48. The deck now runs Gear integration with ``trtol=0.15`` and ``reltol=1e-5`` and a largest step of a hundredth of the window (C8), and fa_1 was in the CI sample at both conditions until C29.
     - The printed cost a transient of every task in CI's characterisation, and ``make steps`` (C8).
   * - C7
     - The plan has a separate prove step (a sensitisation transient per arc and side state) before characterisation. Every characterisation point already drives one edge of one state and records the direction and swing of the output edge that follows, so a separate bench would repeat those transients.
     - low
     - The sensitisation check reads the characterisation's own points: a point that moves less than half the supply or the wrong way is a miss, and make misses fails on any miss.
     - tests/test_characterise.py (judge), tests/test_liberty.py (misses check) and the faults o2bb2ai_sense and mux2i_select_state.
   * - C8
     - The output step count (1000 points a window) was never compared point by point. Against 4000 points, every point of xnor2_1 at tt_025C_1v80 was within 0.20 of the arc bound (0.42 ps on a 42 ps transition at 1.5 ns input slew), above a tenth of it, and raising the count would have made every transient dearer.
     - medium
     - Gear integration with ``trtol=0.15`` and ``reltol=1e-5`` and a largest step of a hundredth of the window. The truncation control puts the time points on the output edge. Against 4000 points with the same options, every point is within 0.070 of the bound (``make steps`` on the decks of commit 365ff48).
     - ``make steps`` (``tools/steps.py``) prints the worst point and fails above a tenth of the bound, and ``tests/test_steps.py`` picks the worst point in both orders and tests a case just past a tenth.
   * - C9
     - With a 10 kohm disable resistor the hvt pull-up stack of ebufn_2 holds Z at only 1.03 V at tt_025C_1v80 (0.25 V for the driven 0), so the output's 1 is barely above half the supply before the edge, and the second deck found the 1 to Z delay negative at 0.1 ns slew.
     - medium
     - The resistor was raised to 100 kohm. Z then started at 1.72 V and 0.025 V at tt_025C_1v80, and the 10% move at 128 fF took about 1.4 ns. R17 later dropped the resistor.
     - ``make disable`` at both CI conditions and ``tests/test_tristate_bench.py``.
   * - C10
     - A disable driven by a 1.5 ns input ramp turns the output before the input's midpoint, so its delay is negative. The next point's window, sized from that delay, was negative, and ngspice stopped the session.
     - medium
     - The span that sizes the next window has a floor of 20 ps.
     - The CI characterisation of ebufn_2 at both conditions, where such points occur.
   * - C11
     - Each enable or disable state of a three-state output makes one output edge (an enable with data high can only rise), so a conditional group per state would hold one edge.
     - low
     - An enable and a disable group are written once per related pin, without ``when``, as the kit ships them, and each edge is taken from the states that make it, the slowest point by point.
     - ``tests/test_threestate.py`` and ``reports/findings.md``, which shows the enable and disable groups matching the kit's arc list.
   * - C12
     - fa_1 has two outputs, and the bench loaded only the measured one, so the other output kept whatever load the previous point left on it.
     - low
     - The other output carries the same load as the measured one, as signoff's decks place it first.
     - signoff's arcs items of fa_1 at both CI conditions.
   * - C13
     - signoff's liberty check wants a Verilog delay for every Liberty arc, and the three-state path from TE_B had none. A slow ramp also gives negative table delays, which a specify path cannot hold.
     - low
     - The specify block has a six-value path for TE_B to Z (the enable's edges for 0 to 1 and 1 to 0, then 0 to Z, Z to 1, 1 to Z, Z to 0), and a specify delay is the middle of the overlap of every condition's table range above zero.
     - signoff's liberty check at both CI conditions, and ``tests/test_verilog.py``.
   * - C14
     - Refinement halves intervals of temperature and supply, so the CI piece needs 1.25 V and then 1.225 V. The kit's names round a supply to hundredths of a volt, and 1.225 V would have been written as tt_n40C_1v22 or 1v23, on top of the off-grid condition 1.23 V.
     - medium
     - A condition name carries a third decimal of a volt and a fraction of a degree where it needs one (tt_n37p5C_1v225). A value finer than a millivolt or a hundredth of a degree has no name, and refinement does not split an interval whose midpoint has none.
     - ``tests/test_conditions.py`` (round trip of fractional names, garbled names) and ``tests/test_grid.py`` (an interval without a named midpoint is not split).
   * - C15
     - The plan checks each midpoint at two reference table points, the grid's centre and its corner of largest slew and load. R12's worst case lies at the smallest slew and largest load, and the CI piece's worst midpoint at the largest slew and smallest load (the clkbuf_8 fall transition at 1.5 ns and 0.5 fF, R12), which neither point reaches.
     - medium
     - A midpoint is checked at the centre of each edge's kit index grid and at all four of its corners, delay and transition, for every edge of every cell. That costs about 40 transients a condition for xnor2_1.
     - ``tests/test_grid.py`` (reference points, a hand-calculated midpoint error), and the midpoints that ``make grid`` prints in CI.
   * - C16
     - With the CI piece's limit of 5 added conditions, refinement stops with 6 midpoints between 0.51 and 0.86 of the arc bound (xnor2_1 at -40 C and 1.225 V, clkbuf_8 at 1.275 V; ``make grid`` at commit 2dc3b44). Taken as misses that leave the cell out, they would drop xnor2_1 and clkbuf_8 from every off-grid library, although the surface there is within the bound. Reaching half the bound needs 6 to 11 more conditions, about as much again as the piece.
     - medium
     - A midpoint still over half the bound after the last split is a grid miss, printed with its error and kept in ``grid.json``. A cell is left out of an off-grid library only where a midpoint of its grid cell misses the whole bound, because only there does the surface itself miss the specification. signoff's arcs check at the off-grid conditions is the gate.
     - signoff's arcs check on the CI piece's off-grid Liberty, whose worst item was a clkbuf_8 slew between grid points at 0.60 of the bound in that run, and ``tests/test_grid.py`` (``surface_misses`` at 0.9, 1.0 and 1.01 of the bound). The remaining midpoints stand in ``signoff/pending``.
   * - C17
     - Each ngspice session loads the combined models in about 10 s. With a task a cell and temperature and a check session a cell and temperature, the CI piece ran 81 sessions (``make grid`` at commit 2dc3b44, four jobs on a loaded host), and loading took about half of its 1519 s in sessions.
     - medium
     - The CI piece runs one task a cell for each block of new conditions that shares its supplies, and one check session a cell over every temperature and supply it needs. The whole grid keeps a task a cell and temperature, with fa_1, o2bb2ai_1, mux2i_1 and xnor2_1 taking their supplies one, two, two and four at a time, so that an interrupted run loses little and resumes from its atomic result tables.
     - The counts and times that ``make grid`` prints in CI. In CI at commit 10148bf the piece ran 22,862 transients in 37 sessions, 1200.6 s in sessions and 659 s wall on two cores.
   * - C18
     - The off-grid conditions are fixed in the configuration, and a second copy of the list in the grid code could drift from what signoff judges.
     - low
     - The grid build reads the off-grid list from the corners of ``signoff/grid-ci.toml`` and ``signoff/grid-release.toml``, and checks each corner's name, temperature, supply and Liberty path.
     - ``tests/test_grid.py`` (a missing or garbled corner file, a corner whose name disagrees with its values, a wrong Liberty path).
   * - C19
     - On the whole grid's 63 base conditions, the first round's checks put 397 of 1264 cell midpoints over half the arc bound (``python3 -m tundra_arcs.grid release --check-temperatures -40 -20 0 25 50 75 100 125 150`` at commit c4e8334, on the tables and checks of the run in reports/itd.md). Every temperature interval stays at or under half the bound but -40 to -20 C (0.63, two checks), and every supply interval misses, the worst by 4.85 of the bound (nand2_1 B to Y fall at the grid cell's centre at 37.5 C and 1.70 V). The worst are fall delays at 1.5 ns slew and 0.5 fF, which cross zero between 1.60 and 1.80 V, where the 2 ps floor sets the bound: the nand2_1 A to Y fall with B high at -20 C is 82.2 ps at 1.60 V and -31.3 ps at 1.80 V, and the direct run at 1.70 V gives 17.4 ps against 25.4 ps interpolated (4.0 of the bound). A split of supply costs a condition at each of the 9 or more temperatures, so the release limit of 40 added conditions cannot bring every supply interval to half the bound. The run's first round added 1.25, 1.55, 1.70 and 1.875 V (36 conditions) and left 1.30 to 1.40 V (1.17) and 1.40 to 1.50 V (1.00) as they were.
     - high
     - Not fixed in this build. The choices are a finer base supply axis (0.05 V would make 144 base conditions) or refinement local to the temperatures that need it, which the tensor surface cannot interpolate as it stands. Until one is costed, a midpoint still over the bound leaves its cell out of the Liberty written in that grid cell and is listed.
     - reports/itd.md (checks of a finished band). The spline surface (C33) replaced the linear blend, and the release run at abbe69e ends with no midpoint over half the bound after adding 1.25, 1.35, 1.70 and 1.875 V.
   * - C20
     - Two pools shared the whole grid's run by temperature (the second with ``--temperatures 150 125 100``) and met at fa_1, 125 C and 1.95 V. Both ran that task in the same run folder at once, and its results file held both sessions' lines with repeated point numbers. The parser would have refused it and ended the first pool's run. The pools were stopped and the run restarted as one pool, which took up every finished table.
     - medium
     - Each task runs under a lock file beside its run folder, made by a hard link so that it appears with its holder's process number. A pool that meets a live lock waits and then finds the task's tables, and a lock whose process has died is taken over.
     - ``tests/test_grid.py`` (a free lock, a failing task, a dead or garbled lock taken over, a live lock waited for).
   * - C21
     - A search round asks for different supplies and temperatures for each edge and table point. The bench's deck loops over the product of a task's temperatures and supplies and runs every point at each, so a round of xnor2_1 would run each edge's refinement points at every other edge's conditions as well.
     - medium
     - The search deck (``decks/search.sp``) takes the bench's netlist part and, for each condition, its own list of points, each block setting its own temperature and supply. The points are measured by the bench's own body and ``characterise.measure``, so a search delay is the delay a Liberty table holds.
     - ``tests/test_ztc.py`` reads a session's result lines and fails on a missing, garbled or misplaced one. The dense sweeps of ``make ztc-ci`` on the change that added the searches agreed with the searched delays within 0.043 of the 1% or 1 ps bound at the named arcs (worst the xnor2_1 rise at the centre, 1.20 V and -40 C, 0.49 ps).
   * - C22
     - The clkbuf_8 A to X rise at the table corner is fastest near 128 C at 1.95 V, where the delay stays within 0.2 ps from 120 to 138 C and steps by 0.01 to 0.05 ps from one sample to the next. The first search followed every local minimum there within twice the agreement width (18.6 ps at this delay) and had not converged after six rounds (``python3 -m tundra_arcs.ztc ci`` on the first draft of ``ztc.py``).
     - medium
     - Local extremes other than the extreme sample are followed only while their bracket is wider than 8 steps (4 C or 40 mV), which still follows a second maximum seen at the grid temperatures. The extreme sample is narrowed to the step.
     - ``tests/test_ztc.py``: a flat bottom with 0.03 ps of noise converges (and does not with every local extreme followed), and a curve with two maxima whose higher one looks lower at the grid temperatures is found at its true peak.
   * - C23
     - The xnor2_1 A to Y fall with B low at the table centre changes sign between 1.095 V (-1.48 ps) and 1.100 V (+0.11 ps). Its middle temperatures bow below both ends, so the least spread over the grid temperatures can lie past the sign change, and a search bounded by the sign-change interval can stop at its end.
     - low
     - The spread search around each sign change may go one scan step beyond it on either side. Two sign changes that lead to the same least-spread supply are reported once.
     - ``tests/test_ztc.py`` (one crossing within 5 mV, two crossings reported as two), and the crossing confirmations of ``make ztc-ci``.
   * - C24
     - With one session a cell a round, fa_1's 36 edges would hold one core for hours while the other cells end in minutes. In ``make ztc`` (searches at commit a1122a3) fa_1's 72 searches took 59,580 transients and 8,847 s in sessions, 2.5 hours on one core.
     - low
     - fa_1, o2bb2ai_1 and mux2i_1 split their edges over sessions of 6, 8 and 8 edges a round. Each session still advances all of its searches together, so the model loading added is a few sessions a round. fa_1's six parts ran in 24 sessions.
     - The sessions and times of ``make ztc`` in reports/ztc.md.
   * - C25
     - Where an edge stops switching is where it no longer settles in the bench's window, and the bench carries a window from one point to the next. In the first search the xnor2_1 A to Y rise with B low at -40 C reported 0.925 V at the table centre and 0.91 V at the corner, although the corner's larger slew and load make it the slower point. At 0.91 V the corner had been given a window of 1.93 us carried from the centre point in the same block, where alone it gets at most 241 ns.
     - medium
     - Each search point gets a body of its own, which starts from the bench's first window guess, so an edge counts as switching where it settles within 64 times that guess (94 ns at the xnor2_1 centre, 241 ns at its corner). The search reports that supply with the miss below it (did not switch or did not settle), its temperature and both windows. The second deck runs both ends again in the same windows.
     - ``tests/test_ztc.py`` (every point of a rendered session starts from the first window), and the switching confirmations of ``make ztc-ci``. With the change the rise reports 0.925 V at the centre (did not settle at 0.92 V in 94.3 ns) and 0.995 V at the corner (did not settle at 0.99 V in 241 ns).
   * - C26
     - A point that used up its retries leaves the bench's loop with its window multiplied once more for a run that never came, so its reported window is four times the one simulated. The search first reported the xnor2_1 rise at the centre as missing at 0.92 V in 377 ns, where the bench ran 94.3 ns. The switching confirmation found it, because in 377 ns the edge settles.
     - low
     - The search takes the window of such a point as a quarter of the reported one (``ztc.simulated_window``). The bench's loop is left as it is, because its tables do not use the window and a change there would void every result table's input hash.
     - ``tests/test_ztc.py`` (window of a point with and without its retries used up), and the switching confirmations of ``make ztc-ci``.
   * - C27
     - In the release search, fa_1's operating point at some point of its second round converged only with dynamic gmin stepping, which ngspice notes on its error stream. Our check of that stream failed the session, and the failed part ended the whole run after 35 minutes (``python3 -m tundra_arcs.ztc release`` at commit 1d210e1).
     - medium
     - The check accepts a gmin stepping note that is followed by its completion note, and fails on one that is not. A part of the search that cannot run stops only its own cell, whose search file is then not written, and the run ends with an error after the other cells are written. Finished rounds are reused on the next run.
     - ``tests/test_ngspice.py`` (completed gmin stepping passes, one without its completion fails).
   * - C28
     - A best temperature on a flat bottom is picked by simulator noise. In the first ``make ztc`` (searches at commit a1122a3) 7 of 1449 confirmations failed. Six were best temperatures inside the range on bottoms flat to a few hundredths of a picosecond over 10 to 20 C, where the search reported its lowest sample and the dense sweep put its lowest delay 5.6 to 10 C away (xnor2_1 B to Y rise with A high at the centre, 1.95 V: 24.4 C searched, 30 C dense, the dense delays at 25 and 30 C 0.001 ps apart). The seventh was the fa_1 CIN to SUM fall at the corner at 1.95 V, whose two ends agree within 0.01 ps, so the search and the dense sweep each put the worst at a different end and read the direction the other way.
     - medium
     - An inside worst or best is reported at the top of a parabola fitted to the search's samples within 10 C of the extreme sample, which averages the noise (``ztc.vertex``). The rerun left 4 failures: the fa_1 ends, and three best temperatures where the dense sweep's own lowest delay wins by 0.001 to 0.010 ps over its delay nearest the searched temperature (xnor2_1 A to Y rise with B high at the centre, 1.95 V: 100.5 C searched, 95 C dense, the dense delays at 95 and 100 C 0.001 ps apart). They are left out of reports/ztc.md and stand in ``signoff/pending``. The 5 C of the confirmation is the specification's and is not eased.
     - ``tests/test_ztc.py`` (a noisy flat bottom whose lowest sample lies 5 C off is found within 1 C, and a fit that bends the wrong way or has too few points keeps the sample), and the confirmations of ``make ztc`` in reports/ztc.md.
   * - C29
     - A fresh clone of ffbaa44 with an empty HOME took 3,082 s of CI on two cores (characterisation 1,433 s), and fa_1 spent 1,433 of the sample's 2,825 CPU s. That left no room for the timed paths, the SDF check or a larger grid piece within about 40 minutes.
     - medium
     - CI characterises fa_1 at tt_025C_1v80 only (``flow.CI_SAMPLE``), as *tundra-arcs architecture* (Characterisation) allows. The ff_n40C_1v95 library of CI holds the other seven cells, and because signoff judges every listed cell at every corner it is signed off by ``signoff/tundra-ff.toml``, which also carries the temperature fault. The release set keeps all eight cells at every kit corner. The pool starts the dearest task first, so fa_1 no longer starts last on a two-core machine. With C30, ``make lib`` on the committed code ran 28,109 transients in 1,602 CPU s of sessions, against 33,488 in 2,408 CPU s at ffbaa44 (both on this eight-core machine while other jobs ran).
     - The stage times that CI prints. ``tests/test_flow.py`` (the sample, the pool order in both orders of the cell list, the command line's default).
   * - C30
     - Every ngspice session spent 6 to 8 s finding its process section of ``libs.tech/combined/sky130.lib.spice`` through ``.lib``, before its first transient. The 45 sessions of ``make lib`` at ffbaa44 spent about 320 CPU s there, and a small cell's session was mostly loading (the first-round deck of inv_1 at tt_025C_1v80 ran in 8.9 s).
     - medium
     - The bench decks (``decks/characterise.sp``, ``decks/tristate.sp``, and through them the searches) hold the lines of the kit's section with their includes made absolute (``ngspice.model_section``), which load in under half a second. The same inv_1 deck then ran in 1.9 s and the first-round deck of xnor2_1 at ff_n40C_1v95 in 26.6 s against 29.3 s, each with a byte-identical results file, and the rebuilt tt_025C_1v80 sample differs from ffbaa44's only in ebufn_2's tables (R17) and template numbers. The second decks (``confirm.py``, ``disable_check.py``, ``paths.py``, ``timed_paths.py``) keep ``.lib``, so they also stand against any slip in the section's lines. The reader accepts only comments, ``.param`` and ``.include`` lines in the section, so a kit that adds anything else fails.
     - ``tests/test_ngspice.py`` runs one inverter's operating point and a transient through ``.lib`` and through the section and compares the printed values to the last digit, and fails on a section with another line, no ``.endl``, no model file or a missing include. ``make bench`` gives our speed against a bare deck of the same transients that loads through ``.lib``: on commit 1fc7ad5, xnor2_1 at tt_025C_1v80 on one core, ours ran 26.05 transients a second in 3 sessions and the bare deck 24.79 in one, a ratio of 1.051, with 0.25 s of loading a session against 7.58 s.
   * - C31
     - OpenSTA passes on the largest transition of every arc into a pin, also of arcs that case analysis has turned off, and a zero input transition only reads such an arc's table below its first index. On the timed paths at tt_025C_1v80, xnor2_1's Y rise slew after A with B high is 0.0822 ns in OpenSTA (from the negative-sense group of B low) against 0.0304 ns in ngspice, which adds about 16 ps to the following mux2i_1 stage, and o2bb2ai_1's Y rise slew is 0.121 ns against 0.065 ns (``make timed-paths`` at the change that added it, before the disable transitions were zero).
     - low
     - None in our Liberty: each group's table is right for its own state, and the slew that OpenSTA picks is its own choice. The timed paths stay within 10% with it. ``set_disable_timing`` on the held arcs would remove it in our scripts, but it would also hide what a user's STA sees, so the scripts keep zero transition only.
     - ``reports/paths.md`` lists every stage's slew in OpenSTA and ngspice.
   * - C32
     - Under the driver-current definition (R17), 3 of ebufn_2's 93 confirmations of ``make ztc`` failed (searches at d8256a3, confirmations at 454802b). The clearest was a worst delay: the disable rise at the corner (1.5 ns, 128 fF) at 1.95 V, 53.1 ps searched against 54.5 ps dense at 150 C, 1.36 ps apart against the 1 ps allowed. The other two were best temperatures 6 and 12 C apart. Every other cell's searches and confirmations gave the same figures as at fa069c2.
     - medium
     - The dense sweep's deck was the outlier. One bench session of that point gave 53.11 ps at 100 and at 400 points a window and 52.73 ps at 2000, and ``disable_check.simulate``, which holds Z with a true voltage source and steps by 1 ps, gave 52.84 ps. The sweep deck runs the trapezoidal method with ``trtol=1`` and 200 points a window, and with the output held nothing makes it shorten its steps where the driver's current falls: the same run read 54.49 ps at 200 points, 53.05 at 500 and 52.71 at 1000 and at 4000. A disable now takes 1000 points a window in that deck (``confirm.DISABLE_POINTS``), and the confirmations run again at eb83535 passed all 93 of ebufn_2 (1446 of 1450 in all, the four failures of C28 unchanged).
     - ``tests/test_confirm.py`` runs that point in the sweep deck and fails more than 1 ps from the second deck's 52.84 ps (it read 54.41 ps at 200 points a window), and reports/ztc.md.
   * - C33
     - A linear blend across temperature and supply misses between grid points. The first whole-grid run found every supply interval over half the bound at base spacing, up to 4.85 times it (nand2_1 B to Y fall at 1.5 ns and 0.5 fF, centre 37.5 C and 1.70 V, C19), and at 1.5 ns and 0.5 fF the inv_1 fall delay at -10 C runs 37.5, 5.8, -21.9, -45.3 and -64.9 ps from 1.60 to 1.80 V, so a line misses the middle by 8.2 ps. Direct runs of 16 edges of six cells at 11 conditions off the base grid, against the 63 base conditions with no refinement, missed by at most 4.55 of the bound for linear interpolation, 1.22 for monotone cubic and 0.41 for a not-a-knot cubic spline (*Design review of the architecture*, Review of the third plan).
     - high
     - ``surface.py`` runs a not-a-knot cubic spline through every grid supply and then every grid temperature at each table point, as one weight for each grid condition (``surface.weights``), and never extrapolates. Slew and load are still read bilinearly inside a condition's table. The midpoint checks are judged against the spline, and an interval is split only where it still misses half the bound.
     - ``tests/test_surface.py`` (a surface cubic in both axes comes back exact off the grid and in the last interval, x to the fourth on four points reads 1.0 at 0.5 as the hand calculation of the interpolating cubic's error gives, a five-point case by hand that tells not-a-knot from a natural spline, weights one-hot on a grid value). The CI piece's ``make grid`` at 9fe7ff5 ran 189 midpoint checks against the spline with a median of 0.028 and a largest of 0.429 of the bound, and signoff's arcs check passed 156 of 156 items at its three off-grid conditions.
   * - C34
     - The spline reads every condition's table at the same table point, but each task refined its own slew and load index, so a point that one temperature's task added was read at the other temperatures by interpolation inside their coarser tables, and their error there entered the surface unseen.
     - medium
     - ``grid.characterise_grid`` keeps one index a cell and edge over the whole grid. Its rounds are those of a kit corner, each over every condition: a slew or load interval whose centre misses half the bound at any condition is split at every condition. Each condition keeps a store of the raw values it has run, so a stopped run resumes and an added condition runs only what it lacks. The index costs more than one a task. In the CI piece's first build xnor2_1's second round ran 9,185 transients against 10,880 in its first, and inv_1's final index holds 299 points over its two edges against the kit's 98.
     - ``tests/test_grid_build.py`` (load curvature at one temperature only gives every condition the same index with the added point run everywhere, a stopped run resumes with only the missing points, a second build runs nothing, a garbled store fails and a store of other inputs is run again). reports/itd.md gives each cell's index.
   * - C35
     - A result table's key held the characteriser's whole source text, so a changed comment voided every finished table, and with it hours of the whole grid.
     - medium
     - The key holds the syntax tree of ``characterise.py`` and ``ngspice.py`` without docstrings (``characterise.source_key``), so a comment or docstring keeps the tables and any change to the code voids them. A grid point store's key (``characterise.point_key``) holds what sets a point's raw values and not the conditions, grids or limits.
     - ``tests/test_result_key.py`` (changed comments and docstrings keep the key, a changed constant or statement changes it, garbled source fails, and the point key does not follow the conditions or grids but follows the edges and the netlist).
   * - C36
     - The CI piece of two temperatures by two supplies gave the spline only straight lines. At four by four the clkbuf_8 A to X fall transition at 1.5 ns and 0.5 fF missed the spline by 1.308 of the bound at -20 C and 1.25 V (52.76 ps against 49.52 ps). At -40 C it falls from 77.6 ps at 1.20 V to 46.3 ps at 1.30 V and then only to 42.4 ps at 1.50 V, and with 1.25 V added the spline still rang by 0.76 and 0.81 of the bound at 1.35 and 1.45 V. The piece's limit of 5 added conditions allowed one supply split.
     - medium
     - The piece runs clkbuf_8, nand2_1 and inv_1 at -40, -20, 0 and 25 C and 1.20 to 1.50 V with its corners in the first, a middle and the last interval of both axes (tt_n37C_1v21, tt_n13C_1v37, tt_019C_1v47), and may add 12 conditions, three supply splits. xnor2_1 took 857 of the four-cell piece's 1,638 CPU s of base grid and first checks (52%), so it was left out. The first round added 1.25, 1.35 and 1.45 V, and the second found no midpoint over half the bound.
     - ``make grid`` in CI, and ``signoff run signoff/tundra-grid.toml`` on its Liberty (SIGNOFF PASS at 9fe7ff5). The stage's wall time is printed by CI.
   * - C37
     - ebufn_2's disable fall (TE_B to Z with A high, 1 to Z) jumps between neighbouring slews on the whole grid. At tt_n40C_1v20 its delay is 99.0 ps at 0.0456 ns and 54.3 ps at 0.0531 ns at every load, and at tt_125C_1v95 61.8 ps at 0.2424 ns and 86.1 ps at 0.2823 ns. Refinement on one index left it off between points by up to 22.12 ps at 20 of the 63 base conditions (1.20 V from -40 to 75 C, 1.30 V from -40 to 25 C, 1.40 V at -40 and -20 C, 1.80 V from 100 to 150 C and 1.95 V from 50 to 150 C), and by none at tt_025C_1v80 (``python3 -m tundra_arcs.grid release --base`` at dee280f). The delay ends at the first fall of the driver's current through 10% after its last fall through half of it (R17), and where the bump of stored charge after the ramp reaches half the current before the edge, that last fall moves from before the bump to after it.
     - high
     - The disable ends at the time the driver's current spends above each share of its pre-edge value from 5% to 15%, averaged over those shares. For a steady fall that is the 10% point, a spike over the band counts as on and no more, and a bump into the band adds only its time there, so the moment cannot jump. The spike is the output transistors carrying the charge that TE_B's edge pushes into the node between them and the enable-gated transistors, and the bump comes when the TE_B inverter's edge pulls the output transistors' common gate below ground. A point is proved when the current starts above 1 uA, makes its last fall through 5% in the first half of the window after the ramp and ends below 5%. In sweeps of the rendered bench run apart from the build, with scripts that are not committed, on 30 slews at 22 conditions, the largest step beyond its neighbours' mean fell from 47.7 ps to 5.3 ps, and against the old rule where it did not jump the rise edges moved by a median of 0.30 ps (largest 15.0 ps at tt_075C_1v20, 0.893 ns). The same scripts' refinement of the 63 base conditions gave no miss, with the fall index at 21 slews and 9 loads. The moment still follows the current into Z, TE_B's coupling included, so at 1.20 V it reaches about the end of a ramp up to 0.2 ns and its table bends in slew.
     - The release grid run at abbe69e (reports/itd.md): ebufn_2 again at all 99 conditions with no miss, its disable fall driving the split that adds 1.70 V, worst midpoint 0.477 of the bound, and ebufn_2 written at every off-grid condition. ``tests/test_band_moment.py`` (a straight fall lands on its 10% point, a bump adds half its base and grows smoothly from the band's bottom, a spike changes nothing, rise and fall agree, end currents of 4.99% and 5.01%, a late return either side of the quiet half, a garbled waveform fails, and the bench's own lines run in ngspice on a known current), ``tests/test_disable_check.py`` and ``tests/test_confirm.py`` (the second deck and the confirmation deck against the bench at tt_025C_1v80 and at 1.5 ns, 128 fF, 1.95 V and 150 C). The release grid run listed in reports/itd.md.
   * - C38
     - The grid wrote one Verilog model a cell with specify delays inside the range of every library it wrote, grid conditions included. Over the whole grid fa_1's A to COUT fall tables share no value (1.20 V at -40 C against 1.95 V at 150 C), and even over the six off-grid release conditions they share none, so the build stopped in ``verilog.specify_delay`` after writing every library (``python3 -m tundra_arcs.grid release --no-refine`` at b67ef3a).
     - medium
     - The specify delays come from the off-grid libraries only, which signoff reads the models with. A path whose ranges share no value across them is written as min:typ:max (the least, lower median and greatest of each condition's mid-range delay), so every figure lies in one condition's table range. signoff reads the three figures of such a path against the tables of all its corners (a trial at build/grid/release with 9.5 ns as typ failed the item, and 0.3:1.0:2.0 passed). Only a condition whose own tables leave a path no delay of zero or more still gives a model with its function only.
     - ``tests/test_verilog.py`` (min:typ:max in both orders of the ranges, a negative low end clamped, an empty range and a missing table fail), ``tests/test_grid.py`` (an empty range leaves the function only). The release sign-off in reports/itd.md.
   * - C39
     - A grid point store's key held the syntax tree of all of ``characterise.py``, so mending ebufn_2's disable bench (C37) would have voided every cell's stores, about 121,000 CPU s in the stores of the release grid's 90 conditions, of which fa_1 alone took 69,892 (the seconds of ``build/grid/release/points`` after the base run at dee280f and the refinement at e7c7efd).
     - medium
     - The store key (``pointkey.point_key``) holds the session deck rendered at 25 C and 1.8 V on two slews and two loads of every edge, the cell's netlist, the models, ngspice's runner and parser and the session code that files its answers by point. A change that leaves a cell's deck alone, such as the disable branch for a cell with no three-state output or the code that builds tables from points, keeps its stores. Result tables keep the module key of C35, because they are cheap to rebuild from the stores. The release stores written before this were moved once by ``tools/rekey_points.py``, which moves a store only when its key is the one the old function gives for its cell at the same code.
     - ``tests/test_point_key.py`` (the key follows the edges, netlist, a deck setting and the reader and not the conditions or index, a disable setting moves ebufn_2's key and not inv_1's, table code keeps it), ``tests/test_rekey_points.py`` (old keys move, others stay, garbled or missing stores fail).
   * - C40
     - With ebufn_2 back in the release grid's off-grid libraries, signoff fails 99 of its delay and slew items at the six conditions, the table below ngspice by 5% to 45% (``signoff run signoff/tundra-grid.toml -D set=release`` at 9ea8266), and 19 of them at the grid condition tt_125C_1v80 written from its own tables, so the surface is not the cause.
     - medium
     - None in the design. signoff places the load index as Z's external capacitor where OpenSTA adds Z's own capacitance to the net (R14). At tt_125C_1v80, 1.075 ns and 22.64 fF the bench with 22.64 fF outside Z gave the A to Z rise 332.34 ps with a 243.93 ps slew, against signoff's 332.5 and 244.1 ps, and 311.45 ps at the index. The tundra-grid rows for ebufn_2's delay and slew items stand in ``signoff/pending`` as 'tool:' rows, as for the kit corners.
     - That one bench run, and the grid's own midpoint checks of ebufn_2 in the project's load convention (worst 0.477 of the bound, reports/itd.md). ``make paths`` judges the convention in OpenSTA at the kit corners only.
   * - C41
     - The plan expected every ss corner to miss the 25% kit median on plain netlists (31% at ss_100C_1v40 and 37% at ss_n40C_1v28 with signoff's decks). Our own run of all 16 kit corners measured 21.05% to 28.99% at ss, so five ss corners meet the bound and three miss it (ss_100C_1v60 25.09%, ss_n40C_1v28 28.99%, ss_n40C_1v44 25.36%). tt and ff lie between 10.84% and 11.95%. A corner left out has no library to judge, so a release-only run could not also measure its median.
     - high
     - ``make corners`` signs off twice. ``-D set=complete`` (``signoff/corners-complete.toml``) holds every corner's library and measures every median. It fails where a corner misses, and that failure is a measurement. ``-D set=release`` (``signoff/corners-release.toml``) has no ``lib`` for the three corners that missed, and they stand in ``signoff/pending`` with their medians. Between the runs the Verilog models are written again from the corners that stay, because their specify delays must lie in the judged libraries' tables. ``signoff/tundra.toml`` is named ``tundra-$set``, so a release-only row such as ``tundra-release:liberty:ss_n40C_1v28/present`` is not judged in CI's ``tundra-ci`` run. ``tools/write_corners_report.py`` fails unless every item that the measuring run failed is the median of a left-out corner or stands under a pending row. Our own centre check also left out ebufn_2 at ff_100C_1v95 (enable rise 2.06 ps off between points after three refinement sessions) and inv_1 at ss_100C_1v40 (A to Y fall 10.01 ps off at 8.29 ns and 0.78 fF), so those two libraries lack one cell each.
     - The release run ``signoff run signoff/tundra.toml -D set=release`` ended SIGNOFF OPEN, with only R14's ebufn_2 tool rows and the left-out corners and cells open (reports/corners.md). ``tests/test_corners_report.py`` (medians and worsts in both orders, a missing or garbled CSV, figure or runs log, an unexplained failure of the measuring run, a left-out corner listed with its median).
   * - C42
     - The ss study had to run the kit's cells on signoff's extracted netlists without replacing the plain tables that ``signoff/tundra.toml`` judges. On the extracted ebufn_2 the bench stopped: Z holds 4.74 fF with the driver off at tt_025C_1v80, above the kit's first two load points (3.25 and 4.01 fF), and our three-state index is the total net capacitance.
     - medium
     - The kit_c build lives in ``build/kit_c/`` (``tundra-arcs run --variant kit_c --netlists build/kit_c/netlists``, R20) and is judged by ``signoff/tundra-kit_c.toml`` (``parasitics = "c"``, 10% median bound), whose corners come from files of its own, again as a measuring set and a study set. It holds seven cells. ebufn_2 waits for R21's index (the kit's external loads plus the cell's own Z capacitance) under ``plan:corners:ss_study:ebufn_2``. The extracted median is 5.73% at tt_025C_1v80 and 18.07% at ss_n40C_1v28, so the parasitics explain 11.5 of the 29.6 points at ss (same seven cells) and 5.1 of 10.8 at tt. ``tundra_arcs.sweep`` runs six edges at their kit grid's centre under every process section and over supply. For inv_1 and nand2_1 the kit's ss fall delays lie above all five sections and need 1.12 to 1.17 V under ss, while their rise delays lie between tt and ss and need 1.31 to 1.37 V, so no one supply shift of the ss section gives the kit's tables. clkbuf_8's two stages lie above every section both ways and need 1.20 to 1.27 V. On the single-stage edges the kit's ss is slower than our ss models in the NMOS pull-down and faster in the PMOS pull-up.
     - ``make ss-study`` (reports/corners.md). ``tests/test_sweep.py`` (the supply list, the interpolation in both orders, in the last interval and outside, a non-monotone sweep, the two sessions' agreement just inside and past 0.5% or 0.2 ps, a missed point and a failed session, and one real ngspice run). The two sweeps ran the corner's own point in separate sessions and agreed exactly.
   * - C43
     - A resumable run that spans sessions could not say which commit and command made each result table, because a table records only its input hash.
     - low
     - Every ``tundra-arcs run`` appends its commit (with ``+dirty``), command, start, wall time and each task's made or reused to ``build/runs.jsonl``. The report takes the latest invocation that made each table. The kit-corner tables were made by a run started before the log existed, at b7b7661, and its record was written afterwards from its console log and says so.
     - ``tests/test_flow.py`` (one line a call, reused tasks marked, no commit outside a git tree), ``tests/test_corners_report.py`` (a table no invocation made fails, a garbled line fails, a transcribed run's note is shown).
   * - C44
     - The plan gives every output pin ``max_capacitance`` and the library ``default_max_transition`` so that OpenSTA flags a table read past its last point. OpenSTA 3.1.0 applies ``default_max_transition`` to output pins only, so an input slew past a cell's last slew index went unflagged, and a library holding cells whose tables end at different slews (0.5 ns against 1.5 ns) cannot guard the shorter ones with one default. Its ``-violators`` list also drops an overshoot of less than 1 fF.
     - medium
     - Every output pin carries ``max_capacitance``, the largest load of any table written for it, combinational and three-state groups alike. A three-state index is the total net capacitance and OpenSTA's check counts Z's own capacitance too, so the index goes in as it is. ``default_max_transition`` is the largest slew of the library's tables, and every input pin carries ``max_transition``, the largest slew of the tables related to it, as the kit's Liberty does. A missing, empty or garbled index, an output with no timing group and an input related to none stop the writer.
     - ``tests/test_liberty.py`` (the largest load and slew over the arcs in both orders, a three-state pin whose largest load is in either group, garbled indexes). ``tests/test_max_capacitance.py`` runs OpenSTA on a21oi_1 and ebufn_2: a load 2 fF past ``max_capacitance`` is flagged and 2 fF inside is not, on Y and on Z, where ``set_load`` 0.1287 pF with Z's 2.83 fF reads 0.13153 pF against 0.13; an output slew 1% past ``default_max_transition`` is flagged and 1% inside is not; an input slew 1% past its pin's ``max_transition`` is flagged on a21oi_1's inputs only, and 1% inside on none. A missing ``sta`` or an unparsed line fails.
   * - C45
     - reports/ztc.md's four ebufn_2 disable rows came from searches with the earlier disable end (the first fall through 10% after the last through half), and the rest of the report from commits d8256a3 and eb83535, whose search files are no longer on the machine. Searched again with the band moment (C37), the disable fall with A high at the corner point (1.5 ns, 128 fF) gave a crossing at 1.045 V, 5 mV above the supply below which the edge stops switching at -40 C, so its confirmation has no delay at 0.945 V. The report writer took the missing spread of that failed confirmation for a garbled file and stopped.
     - medium
     - ``make ztc`` ran whole at 33ab5e2 (``python -m tundra_arcs.ztc release`` and ``python -m tundra_arcs.confirm release`` on six cores, 11,985 CPU s of searches and 4,979 of confirmations). Every figure that the report gives for the other seven cells came out as before. Of ebufn_2's disable rows the fall at the centre point moved from 1.200 to 1.262 V and the rise at the centre and corner from 1.184 to 1.180 V and from 1.768 to 1.758 V, all three confirmed. The fall at the corner point, which read none in range before, failed its confirmation (spread 0.503 ns at 1.045 V against 0.672 ns at 1.145 V, and at 0.945 V the driver carries 0.19 to 0.87 uA from -40 to 0 C, under the 1 uA floor), so it is left out of the table and stands in ``signoff/pending`` as ``plan:ztc:ebufn_2:disable``. The writer now takes a missing spread in a failed confirmation that gives its reason and lists it as none.
     - ``make ztc`` at 33ab5e2 (reports/ztc.md). ``tests/test_ztc_report.py`` (a failed crossing confirmation without a spread below is listed, and a missing spread in a passed confirmation or one without a reason fails).
   * - C46
     - The plan's layout puts the analysis over conditions and our own checks in packages of their own, so that no product or analysis module can import a check. Two modules it does not list had to go somewhere: ``sweep`` (the ss study's sweeps over process section and supply) and ``findings`` (our arc list against the kit's).
     - low
     - ``sweep`` went to ``analysis/`` and ``findings`` to ``checks/``, with the plan's modules, in a commit of its own (6e0a3fb). ``characterise.py`` and ``ngspice.py`` were not touched by it, so no result table's input hash changed with the move. The constant-current threshold deck went to ``analysis/thresholds.py`` and its second simulation to ``checks/threshold_point.py``.
     - ``tests/test_layout.py`` reads every module's imports, relative, absolute and inside functions, and fails on one from a product or analysis module into ``checks/``, with planted sources of each form.
   * - C47
     - The bench counted a three-state output's driver-off charge only up to 50 ps after its 100 ps ramp. Behind an on PMOS the internal node of ebufn_2's driver keeps charging after Z has stopped, so the lvt ebufn_2 read 11.06 fF with A high where the charge settles at 12.57 fF, and the kit's cell 1.68 fF where it settles at 2.23 fF at ss, -40 C and 1.20 V (a separately written deck, counting to 170 ps, 400 ps, 1 ns and 5 ns). The state with A low keeps creeping by leakage (the kit cell at tt_025C_1v80: 2.49, 2.55 and 2.58 fF at 170 ps, 1 ns and 5 ns).
     - medium
     - The charge is counted up to 1 ns after the ramp, in the bench and in the confirmations' deck, so the state with A high has settled. This changed the kit ebufn_2's Z capacitance at tt_025C_1v80 from 2.83 to 2.86 fF and, with it, every kit and grid table of the cell, and the committed sample was written again.
     - ``tests/test_own_cells.py`` compares the bench's figure under each releasing state of the lvt ebufn_2 at tt_025C_1v80 (12.56 and 2.71 fF) with the separately written deck counted to the same time, within 1%.
   * - C48
     - A fast input edge can pull an output through a threshold by its gate-to-drain coupling before the output's own edge. The lvt xnor2_1's Y dips to 1.395 V at 36.7 ps when B falls in 10 ps with A high into 0.5 fF, below its 80% point, and falls through that point at 84.9 ps. The bench took the first crossing, so the fall transition read 92.5 ps at the smallest slew and 42.4 ps at the next, and four grid-cell centres missed by 12.7 to 25.5 ps after three refinement sessions.
     - high
     - The bench takes the last crossing of each threshold, which is the output's own edge whatever came before it, so a dip neither shortens a delay nor stretches a transition. The confirmations' sweep deck does the same. The lvt xnor2_1 at tt_025C_1v80 then has no miss.
     - ``tests/test_own_cells.py`` runs that point through the bench and through a separately written deck that finds the dip below 80% and the last crossings, and the delay and transition agree within 1%. ``make flavours-tt``.
   * - C49
     - A result table with a missing key ended ``tundra-arcs write`` in a KeyError traceback.
     - low
     - ``liberty.read_table`` checks every field the writers read (the table's cell, condition, states, misses and capacitance, each state's pins, type, sense, ``when``, ``sdf_cond`` and edges, each edge's index and tables, each miss's point and reason) for presence and kind, and names the table and the field in one line.
     - ``tests/test_own_cells.py`` writes through the command line with a table missing its misses, its states, a state's edges and an edge's delay, and with states of the wrong kind, each one line with exit 1.
   * - C50
     - The plan reads a cell's netlist from a file with ``--netlist`` and ``--like`` but leaves open how several cells are read in one run, what a file with two cells does, and what library name such a build takes.
     - low
     - ``--netlist FILE`` may repeat, each followed by its own ``--like CELL``. A file's one ``.subckt`` is its cell, or the one that ``--cells`` names. The ports must be the ``--like`` cell's pins, and an own cell may not take a kit name. Such a build needs ``--variant NAME``, any plain lower-case name, so its build folder and library names are its own. The Liberty header names, for each such cell, the kit cell whose area, thresholds and index grids it takes, and the three-state index it was given. A missing file, a file with no ``.subckt``, two cells and no name, a ``--like`` that names no kit cell and ports that differ each end in one line with exit 2.
     - ``tests/test_own_cells.py`` (each of those errors, for all four commands where it applies, a port renamed in the file, an own cell under a kit name, the three separate libraries of R20), ``tests/test_cli.py`` and ``tests/test_variants.py`` (variant names).
   * - C51
     - The plan measures each device type's threshold by the constant-current method but gives no check of the deck that measures it.
     - low
     - ``analysis/thresholds.py`` sweeps one gate voltage over every device type of the cells in one session a temperature, each device with its own drain source, and finds where each drain current crosses 100 nA times W/L at 0.1 V. ``checks/threshold_point.py`` is a second, separately written simulation of the same definition: a bisection over single operating points with the rails as drawn. ``make thresholds`` writes every device type of the eight cells in the three flavours at -40, 25 and 150 C. At 25 C it gave 0.681 V for nfet_01v8 and 0.600 V for nfet_01v8_lvt at 0.65/0.15 um, and 0.872 V for pfet_01v8_hvt, 0.735 V for pfet_01v8 (1.0/0.15 um) and 0.340 V for pfet_01v8_lvt (2.335/0.35 um). Every threshold falls from -40 to 150 C.
     - ``tests/test_thresholds.py``: the two simulations agree within 2 mV on nfet_01v8_lvt at 0.42/0.15 um and 25 C (0.04 mV apart, where a current off by a factor of 2 moves it by 33 mV), the flavours' order and the fall with temperature, and a results file with a missing device, a garbled number or a repeated line fails.
   * - C52
     - Three refinement sessions halve an interval of the kit's index at most twice, so a kink that lies deep inside one interval is still between points after them. The lvt fa_1's B to COUT fall transition with A high and CIN low bends between 0.2823 and 0.4665 ns of slew and missed there by 2.40 to 3.31 ps at tt_025C_1v80, and the lvt ebufn_2's enable rise with A high by 2.03 to 2.26 ps between 0.97 and 1.39 ns, so both cells were left out of the first lvt library.
     - medium
     - After the three sessions, which split every grid cell whose centre misses half the bound, up to two more split only those whose centre still misses the whole bound (``characterise.MISS_ROUNDS``). A table within the bound after three sessions takes no more, so the kit's CI sample, whose centres all ended within 0.78 of the bound, runs as before (the eight kit cells at tt_025C_1v80 ran the same 14,830 transients as at 63fc062). The ITD grid keeps its own three sessions. The lvt fa_1 and ebufn_2 each took a fourth session and have no miss. ``make corners`` at 661fbf0 then made every kit corner without a miss, so ebufn_2 at ff_100C_1v95 and inv_1 and nand2_1 at ss_100C_1v40 and ss_100C_1v60 are back in their libraries (C41). With them ss_100C_1v60 measured 23.99% against the kit and joined the release set, which now holds 14 corners; ss_n40C_1v28 (29.09%) and ss_n40C_1v44 (25.38%) stay out.
     - ``tests/test_characterise.py``: a centre just under and just over half and the whole bound, a step inside the kit's interval that the fourth and fifth sessions close in on, one that they do not reach and which stays a miss, and a table within half the bound that takes one session. ``make flavours-tt`` at 8ad9079, ``make corners`` at 661fbf0 (reports/corners.md).
   * - C53
     - abc crashed mapping the lvt and svt CI libraries, which held no buffer, and ``make map`` never read them.
     - high
     - clkbuf_8 joins CI's flavour set.
     - ``make map``, and tests/test_mapping.py on every sample and a buffer-less cut.
   * - C54
     - The README did not say that the kit's SPICE netlists carry no layout parasitics, so our libraries could be taken for the laid-out cells.
     - medium
     - Its first paragraph says so and names the ``kit_c`` variant.
     - ``make ss-study`` (reports/corners.md).
