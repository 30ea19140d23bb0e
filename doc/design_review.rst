Design review
=============

This is our table of the failing cases found in the plan, *tundra-arcs architecture*.
Rows R1 to R10 are the findings of *Design review of the architecture*, rows S1 to S3 are the
three cases of a second review of the plan, and the C rows are changes to the architecture that
the build itself made necessary.
A part that is not built yet is named by its row in ``signoff/pending``.

+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| id   | failing case                               | severity | fix                                        | test or run                              |
+======+============================================+==========+============================================+==========================================+
| **Design review of the architecture**                                                                                                                |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| R1   | ebufn_2 with TE_B rising and A high. Once  | high     | A three-state bench that holds the output  | Not built yet, pending row               |
|      | the driver is off only leakage moves Z, so |          | through a stated resistor to the rail      | ``plan:threestate``  . When built, a     |
|      | the 50% crossing takes microseconds or     |          | opposite the driven level (*tundra-arcs    | test that the bench gives a number at    |
|      | longer and the disable arc never gets a    |          | architecture*, Arcs). Not built yet.       | every CI condition, and the second       |
|      | number. The enable arc fails the same way, |          |                                            | simulation of S3.                        |
|      | because Z starts wherever leakage left it. |          |                                            |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| R2   | The two planted faults of the plan         | high     | Each point measures whichever output edge  | Unit tests of the miss paths in          |
|      | (mux2i_1 select arc with a side state that |          | follows the input edge and records its     | tests/test_characterise.py (did not      |
|      | does not sensitise, o2bb2ai_1 A1_N with    |          | swing and direction. An edge that does not | switch, wrong way, did not settle), and  |
|      | the inverted sense) leave the bench with   |          | switch, switches the wrong way or has not  | the [[fault]] entries o2bb2ai_sense and  |
|      | no output edge. After three retries the    |          | settled after three retries with a four    | mux2i_select_state, whose rebuilt cells  |
|      | faulted build stopped, and signoff does    |          | times longer window is a named miss with   | move the wrong way or not at all at the  |
|      | not count a crash as a catch.              |          | its measured swing and direction. The      | faulted points and fail make misses.     |
|      |                                            |          | build completes and the cell is left out   |                                          |
|      |                                            |          | of that condition's Liberty.               |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| R3   | Every PMOS in the six cells is 0.15 um     | high     | In the lvt flavour every PMOS is drawn at  | Not built yet, pending row               |
|      | long, but the sky130 models have no        |          | 0.35 um with its width scaled by           | ``plan:flavours``  . When built, an      |
|      | pfet_01v8_lvt bin shorter than 0.35 um, so |          | 0.35/0.15, and the threshold is measured   | ngspice operating point of every         |
|      | the first lvt run stops in ngspice without |          | at the drawn length. Not built yet.        | re-targeted cell in the tests.           |
|      | a valid model name.                        |          |                                            |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| R4   | Read like the ITD grid, the CI sample came | high     | The CI sample is clkbuf_8 and xnor2_1 at   | The counts and times that CI prints. The |
|      | to 18 conditions and about 4 CPU hours. A  |          | exactly tt_025C_1v80 and ff_n40C_1v95.     | release run with ``-D set=release`` is   |
|      | single signoff configuration either failed |          | ``signoff/tundra.toml`` takes its corners  | not built yet (pending row               |
|      | CI on the kit corners it had not built or  |          | from ``signoff/corners-$set.toml`` with    | ``plan:corners:release``  ).             |
|      | never judged the release.                  |          | ``set = "ci"`` by default, and             |                                          |
|      |                                            |          | ``corners-release.toml`` exists for the    |                                          |
|      |                                            |          | release.                                   |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| R5   | Each golden-section step depends on the    | high     | Searches run in at most six rounds, with   | Not built yet, pending row               |
|      | one before. At one 7 s session a step the  |          | one session per cell a round advancing all | ``plan:searches``  . When built, a test  |
|      | searches spend about 14 CPU hours a        |          | of that cell's searches together. The      | that a search on a table with a known    |
|      | flavour loading models, and the release    |          | release is split into budgeted work items. | maximum converges within the round       |
|      | budget had no room for searches, sweeps,   |          | Not built yet.                             | limit, and the measured times in each    |
|      | confirmations or flavours.                 |          |                                            | release report.                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| R6   | At ff and -40 C the kit's xnor2_1 B to Y   | high     | Linear interpolation in both table axes,   | ``tests/test_surface.py`` interpolates   |
|      | fall at large slew and small load goes     |          | with no log axis                           | off the grid in both axes, in the last   |
|      | from +63 ps to -139 ps between 1.56 and    |          | (``src/tundra_arcs/surface.py``). The ITD  | interval, and on a table with negative   |
|      | 1.95 V, so a log-of-delay axis is          |          | grid, starting at 1.20 V and refined by    | and zero entries. The ITD grid and its   |
|      | undefined. The hvt rise interpolated       |          | midpoint checks, is not built yet.         | refinement are pending as                |
|      | across 1.1 to 1.2 V misses by 23% at -40   |          |                                            | ``plan:itd_grid``  .                     |
|      | C.                                         |          |                                            |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| R7   | At 1.0 V and -40 C the hvt rise of xnor2_1 | high     | Each edge starts from its own DC state and | The miss-path unit tests in              |
|      | does not finish in 3 ns at 5 fF. A         |          | has its own window, sized from the         | ``tests/test_characterise.py``. The CI   |
|      | transient that carries both edges then     |          | neighbouring grid point. An edge that      | search on xnor2_1 A to Y is not built    |
|      | fails as a whole and loses the fall edge   |          | never switches is a named miss, as in R2.  | yet (pending row ``plan:searches``  ).   |
|      | that the crossing search needs.            |          |                                            |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| R8   | ngspice keeps option temp from one loop    | medium   | Every session's temperature loop starts at | The [[fault]] entry                      |
|      | iteration to the next. With tt 25 C as the |          | its coldest point and sets option temp at  | ``tests/faults/drop_temperature.patch``, |
|      | first temperature, an iteration that runs  |          | the top of each iteration.                 | which must fail signoff's arcs check at  |
|      | at the nominal 27 C moves the xnor2_1 fall |          |                                            | ff_n40C_1v95 in CI.                      |
|      | by 0.2 ps, under the 2 ps floor, so the    |          |                                            |                                          |
|      | planted temperature fault is never caught. |          |                                            |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| R9   | The plan gave mux2i_1 four sensitised      | low      | Arc table corrected, with 44 states and 25 | ``tests/test_arcs.py`` fixes mux2i_1 at  |
|      | states. It has six, because A0 and A1 each |          | default groups over the six cells.         | 6 states and the totals at 44 states and |
|      | sensitise with both values of the other    |          |                                            | 25 default groups.                       |
|      | data input and S with two.                 |          |                                            |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| R10  | At process ss the shipped tables are 31%   | high     | The CI cold corner is ff_n40C_1v95, which  | The temperature fault at ff_n40C_1v95    |
|      | (ss_100C_1v40) and 37% (ss_n40C_1v28)      |          | is within 10% of the kit. The ss corners   | (R8). The ss corners are not built yet   |
|      | slower in median than ngspice on the plain |          | are expected misses, listed by name with   | (pending rows ``plan:corners:ss_*``  ).  |
|      | netlists. A CI sample at ss_n40C_1v28      |          | their measured medians while the cause is  |                                          |
|      | would be left out for missing the 25%      |          | studied (*tundra-arcs architecture*,       |                                          |
|      | median, and the temperature fault planned  |          | Characterisation).                         |                                          |
|      | there would have nothing to fail.          |          |                                            |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| **Second review of the plan**                                                                                                                        |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| S1   | fa_1 CIN to SUM has positive sense in two  | high     | When any state or edge of a cell misses,   | A unit test in ``tests/test_liberty.py`` |
|      | states (A=B=0 and A=B=1). If only the      |          | the whole cell is left out of that         | that a cell with one missed edge is not  |
|      | slower state misses and is left out, the   |          | condition's Liberty and the miss is listed | written.                                 |
|      | default group holds the faster one and     |          | with its measured swing.                   |                                          |
|      | OpenSTA times the path too fast without a  |          |                                            |                                          |
|      | warning. Every written table still matches |          |                                            |                                          |
|      | its own simulation, so no check fails.     |          |                                            |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| S2   | The plan measures the enable's cell_rise   | high     | The case holds. In three_state_disable,    | Not built yet, pending row               |
|      | with data high. That is right for          |          | cell_rise is 0 to Z (data low, resistor to | ``plan:threestate``  . When built, both  |
|      | three_state_enable, but Liberty puts 0 to  |          | VPWR) and cell_fall is 1 to Z (data high,  | edges are tested with unequal delays.    |
|      | Z in the cell_rise of three_state_disable. |          | resistor to VGND). Not built yet, and the  |                                          |
|      | Applied to both groups the rule swaps the  |          | rule is written into the pending row.      |                                          |
|      | disable edges, and a second bench written  |          |                                            |                                          |
|      | from the same sentence agrees with the     |          |                                            |                                          |
|      | first.                                     |          |                                            |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| S3   | The plan checks the three-state bench      | medium   | The case holds for the plan as written.    | Not built yet, pending row               |
|      | against a second bench with another        |          | The second simulation will be an           | ``plan:threestate``  .                   |
|      | resistor and load, with no tolerance.      |          | independently written deck with the same   |                                          |
|      | Disable delay after turn-off is about      |          | resistor, load and input slew, and it must |                                          |
|      | 0.105RC (21 ps at 10 kohm and 20 fF, 84 ps |          | agree within 5% or 2 ps for each edge. Not |                                          |
|      | at 20 kohm and 40 fF), so a correct bench  |          | built yet.                                 |                                          |
|      | fails, and any tolerance wide enough to    |          |                                            |                                          |
|      | pass would also pass a factor of 2 error.  |          |                                            |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| **Changes made during the build**                                                                                                                    |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| C1   | The kit's sky130_fd_sc_hd SPICE contains   | low      | The reader parses every subcircuit and     | The reader test that asks for conb_1 and |
|      | three cells (conb_1, diode_2,              |          | reports a cell's error, with file and      | gets its file and line                   |
|      | macro_sparecell) with devices the reader   |          | line, only when that cell is asked for.    | (``tests/test_netlist.py``).             |
|      | does not take (a resistor, a diode,        |          | This relaxes the rule in *tundra-arcs      |                                          |
|      | subcircuit instances). A strict read of    |          | architecture*, Reading and recognition,    |                                          |
|      | the whole file fails, so no cell could be  |          | that anything not understood is an error.  |                                          |
|      | read.                                      |          |                                            |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| C2   | With the kit's 7 by 7 grid, linear         | high     | Every session also runs the centre of each | tests/test_characterise.py (_splits,     |
|      | interpolation between points missed by     |          | grid cell. Where the interpolated delay or | bend, error_ratio, bilinear) and         |
|      | about 5% in the first CI build (xnor2_1 B  |          | transition at a centre is off by more than | signoff's arcs items between points at   |
|      | to Y fall with A low at tt_025C_1v80, slew |          | half the arc bound, the slew or load       | both CI corners.                         |
|      | 1075 ps between 651 and 1500 ps, load 9.66 |          | interval that bends most is split, for at  |                                          |
|      | fF: the table gave 210.5 ps against 221.5  |          | most three sessions a task, and a centre   |                                          |
|      | ps in signoff's run), which sits on the    |          | still off by more than the bound is a      |                                          |
|      | arc bound.                                 |          | miss. Grids are kept per pin pair and      |                                          |
|      |                                            |          | output edge, so one edge's refinement does |                                          |
|      |                                            |          | not grow the other's.                      |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| C3   | A crossing that a non-switching point      | medium   | The deck presets each crossing to -1       | tests/test_ngspice.py (missing value,    |
|      | never makes left its echoed value empty,   |          | before its measurement, so an empty value  | other error lines).                      |
|      | which the parser could not tell apart from |          | always fails the parser, and ngspice's     |                                          |
|      | a measurement that failed for another      |          | error stream may hold only the expected    |                                          |
|      | reason.                                    |          | 'out of interval' messages of those        |                                          |
|      |                                            |          | crossings.                                 |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| C4   | The arc derivation gave ebufn_2's          | medium   | The disable groups take the sense opposite | tests/test_arcs.py (ebufn_2 groups) and  |
|      | three_state_disable groups the enable      |          | to the enable groups.                      | reports/findings.md, which now shows no  |
|      | pin's own sense (negative_unate), where    |          |                                            | sense finding.                           |
|      | the kit's arc list has positive_unate: an  |          |                                            |                                          |
|      | active-low enable disables the output on   |          |                                            |                                          |
|      | its rising edge. The comparison with the   |          |                                            |                                          |
|      | kit's arc list found it.                   |          |                                            |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| C5   | Yosys could not map any design with the    | high     | inv_1 and nand2_1 are characterised too,   | make map (src/tundra_arcs/mapping.py) in |
|      | four characterised cells of the plan: abc  |          | beyond the plan's six cells, and           | CI on every written library, with the    |
|      | warns that it finds no inverter and no     |          | synth/small.v maps to inverters, NAND2,    | mapped netlist proven equal to the RTL,  |
|      | two-input AND, NAND, OR or NOR gate in the |          | XNOR2 and MUX2I cells.                     | and tests/test_mapping.py.               |
|      | library and then stops with a crash        |          |                                            |                                          |
|      | (status B), on a design as small as one    |          |                                            |                                          |
|      | XNOR.                                      |          |                                            |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| C6   | fa_1 takes about 0.5 s a transient and has | medium   | None in this release. fa_1 stays           | Pending row                              |
|      | 36 edges, so its first session at          |          | recognised with its arcs derived, and it   | plan:cells:sky130_fd_sc_hd__fa_1.        |
|      | tt_025C_1v80 had run 1469 of its 3060      |          | waits for a release work item or a cheaper |                                          |
|      | points after about 13 minutes on one core. |          | grid plan.                                 |                                          |
|      | The CI budget cannot hold it beside the    |          |                                            |                                          |
|      | other cells.                               |          |                                            |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
| C7   | The plan has a separate prove step (a      | low      | The sensitisation check reads the          | tests/test_characterise.py (judge),      |
|      | sensitisation transient per arc and side   |          | characterisation's own points: a point     | tests/test_liberty.py (misses check) and |
|      | state) before characterisation. Every      |          | that moves less than half the supply or    | the faults o2bb2ai_sense and             |
|      | characterisation point already drives one  |          | the wrong way is a miss, and make misses   | mux2i_select_state.                      |
|      | edge of one state and records the          |          | fails on any miss.                         |                                          |
|      | direction and swing of the output edge     |          |                                            |                                          |
|      | that follows, so a separate bench would    |          |                                            |                                          |
|      | repeat those transients.                   |          |                                            |                                          |
+------+--------------------------------------------+----------+--------------------------------------------+------------------------------------------+
