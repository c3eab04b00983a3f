Design review
=============

The findings of the design review of the architecture are kept here with the test or run of this project that covers each. A finding whose part is not built yet names the open row of ``signoff/pending`` that stands for it.

Architecture review
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The deck measures LU.d and LU.d1 along the tie diffusion, and the uncontacted inner ring segments are reached only through the side segments, so a cell of 17 sites or more fails latch-up.
     - Tap columns within every 14 sites, each a contacted p+ and n+ tie strapped to its rail.
     - ``tests/test_template.py`` (dummy cells of 1, 2, 16, 17 and 40 sites through the kit's deck, and tapless cells at the limit). No cell of 17 sites or more is built yet (``todo:FA_X1``).
   * - R2
     - high
     - MAJ3_X1 cannot be routed in a model that moves nets to Metal2 only where two verticals come too close, because its A join must pass another gate's strap.
     - The middle channel is routed as a channel, with Metal2 lanes where a join passes another strap, and orderings ranked by breaks, lanes and width.
     - ``tests/test_route.py`` on the inverter, nand2, MIN3 and MAJ3 networks; drc and lvs of MAJ3_X1 in ``signoff run``.
   * - R3
     - high
     - Pin C of MAJ3_X1 had no on-grid router access, because gate columns drift against the 0.48 um grid at each contacted gap.
     - Release 1 placed every column on the 0.48 um grid. The compact core places the columns freely and then brings one access point of every pin onto the grid, as a bump up to 0.16 um off its strap (K1, K8).
     - ``tests/test_draw.py`` and ``tests/test_lef.py`` (an on-grid landing on every pin); the routed check of ``signoff run`` on the routed block (the voted bus, and the TMR adder that replaced it).
   * - R4
     - high
     - Characterisation on 2 cores would take about 20 CPU-minutes for release 1 with one transient a process.
     - All cores as workers, one ngspice process for all grid points of an arc, each release's 2-core time stated.
     - ``.ci/run`` prints each step's time, and the characteriser prints its own (one ngspice process for each input and corner, with its transients and Newton iterations). The release 1 times on 8 and 2 cores are in the reference manual (Run times).
   * - R5
     - high
     - A C-element is symmetric, so the filter bench cannot see the TFILT input swap written into both views.
     - The swap is planted in the drawing alone and caught by lvs.
     - Not built yet (``todo:FAULT_TFILT_SWAP``).
   * - R6
     - high
     - FILL1's two side pSD strips leave a 0.17 um notch against pSD.b.
     - pSD gaps under pSD.b are filled where the fill keeps clear of n+ diffusion.
     - ``tests/test_template.py`` (1 and 2 sites alone and abutted); drc and abutment of FILL1 in ``signoff run``.
   * - R7
     - medium
     - A TMR flop two or three rows high barely helps the 10 um replica spacing.
     - TMRDFF_X1 is one row high with voter, buffers and taps in the spacers.
     - Not built yet (``todo:SPACING_REPORT``).
   * - R8
     - medium
     - The all-pairs energy sequence races D and RESET_B against CLK on the flip-flops.
     - Sequential cells get a clocked sequence with inputs half a period from every CLK edge.
     - Not built yet (``todo:SEQ_ENERGY_BENCH``).
   * - R9
     - medium
     - Metal1 tracks 2 to 10 are not all usable; at Wn = 0.74 um only tracks 5 and 6 cross the middle.
     - Usable tracks are computed from Wn and Wp; tracks 5 and 6 form the middle channel.
     - ``tests/test_template.py`` (usable tracks at two widths); ``tests/test_route.py``.
   * - R10
     - low
     - A venv from the system Python 3.13 finds no ihp-hdl21, and the circuits could fall back to plain Python unseen.
     - The Hdl21 venv is made from ``python3.11`` by name and a failed import fails CI.
     - ``.ci/run`` and the ``venvs`` target of the Makefile on a clean clone.
   * - R11
     - low
     - A diffusion contact at the Cnt.c minimum below the pad row puts its Metal1 0.166 um from the pad's Metal1.
     - The contact of each strip nearest the pad row keeps 0.085 um inside the diffusion.
     - ``tests/test_draw.py`` (contact margin on the pad side); drc of INV_X1 and MAJ3_X1 in ``signoff run``.

Second review of the plan
-------------------------

These cases were found by reading the plan. Each holds for the plan as written. None could be simulated, because the TMR cells are not built yet, so each stands as an open row and as a rule in the TMR section of the reference manual.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - ID
     - Case
     - Rule
     - Open row
   * - S1
     - A strike on a clock buffer in a spacer can pulse the slaves of two or three replicas, while the spacing figure measures storage nodes only.
     - Each replica has its own clock and reset buffers, and the 10 um rule covers every node that can upset a replica.
     - ``todo:TMR_CLOCK_STRIKE``
   * - S2
     - A voter wired to Q1, Q1, Q3 passes LVS, logic, arcs and energy, because without an upset the replicas agree.
     - A binding bench upsets each replica in turn, a planted fault wires the voter wrongly, and setup and hold need all three replicas to capture.
     - ``todo:TMR_REPLICA_UPSET``
   * - S3
     - Four nets must cross the middle replica of TMRDFF_X1, more than the channel can carry at a gate column.
     - Nets that cross a replica run on Metal3 trunks with Metal2 stubs, covered by OBS, tried on a trial TMRDFF_X1 first.
     - ``todo:TMR_CHANNEL``

Review of the changed plan
--------------------------

The synthesiser as built changes the architecture's stick and routing plan (a 0.48 um column pitch, in-half joins, Metal2 lanes on tracks 4 to 6, no widening). The requirements and the changed plan were given to a fresh reviewer, who worked the cases below from the kit's deck, the ORFS platform and drawn variants through the kit's deck.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - FA_X1 and DFFR_X1 need six and eight channel nets at one column, against three Metal2 lanes, and no ordering of either routes.
     - More lanes over the device halves, or Metal3 trunks for any cell, before release 2.
     - The mirror adder routes with Metal2 on tracks 3 to 7, the poly lane and Metal1 segments (``tests/test_route.py``, ``test_mirror_adder_draws``). The flop case does not: ``tests/test_route.py`` (``test_flop_routes``, a listed miss) and open ``todo:ROUTER_CAPACITY``.
   * - C2
     - high
     - TIE is refused, because its gate nets drive an NMOS or a PMOS alone.
     - TIE is drawn with a circuit whose gates come in NMOS and PMOS pairs. Columns with unpaired gates stay open.
     - TIE in ``signoff run`` (drc, lvs, logic); open: ``todo:UNPAIRED_GATES``.
   * - C3
     - medium
     - FILL1 and FILL4 have no devices, which the reader refuses, and the drawing makes at least two sites.
     - A filler path through the frame alone.
     - FILL1 and FILL4 in ``signoff run`` (drc, lvs, abutment, the leakage bench).
   * - C4
     - high
     - A rail column under an in-half join keeps its contacts M1.b below the join, which needs Wn and Wp of 0.705 um or more.
     - In-half joins that leave the rail column its full contact range.
     - Open: ``todo:NARROW_JOINS`` (0.71 um with the compact core's contact margin).
   * - C5
     - medium
     - No diffusion contact fits below 0.315 um of width, and the error named no cell or device.
     - The drawing refuses such a device with an error naming the cell, net and width.
     - ``tests/test_draw.py`` (0.315 um draws, 0.31 um fails).
   * - C6
     - high
     - A via on track 4 overlaps the NMOS pad contact for Wn above 0.915 um (V1.c1 in the deck at 0.92 um).
     - Metal2 lanes and access points use only tracks where a via fits on a gate strap.
     - Superseded in the compact core: a strap that carries a via reaches past its pad where the via needs it, and the placement keeps M1.b between the pieces of Metal1 by their y ranges (K7; ``tests/test_place.py``).
   * - C7
     - high
     - An in-half join across devices of unequal width leaves a gap between the column strap and the join row (an open and M1.b).
     - A join is refused where the devices it passes differ in width.
     - ``tests/test_route.py`` (``test_no_join_across_a_width_change``, ``test_no_join_across_a_width_change_in_the_majority``).
   * - C8
     - medium
     - The router, the drawing test and the LEF test judged pin access three ways, and the LEF test found no point on pin B of MAJ3_X1.
     - One rule in the router and the LEF test: landing, via pad clear of cell Metal2, and a vertical exit.
     - ``tests/test_lef.py`` (limits of pad space and exit, every pin of the committed abstracts).
   * - C9
     - medium
     - Horizontal Metal2 lanes of MAJ3_X1 cross 11 of its 14 vertical Metal2 tracks, and its pins leave in one direction only.
     - Check the block's congestion, and keep cell Metal2 short.
     - The compact core keeps Metal2 to segments that cross another strap and moves the longest into the poly lane; the voted bus and then the TMR adder route with no violation (routed check of ``signoff run``). A denser block is not tried.
   * - C10
     - medium
     - Tap columns in a cell with devices are not placed by the ordering, and their rail straps would cross the join rows.
     - Strips break at taps, joins never cross them, and the two-column cost is counted.
     - Narrow tap columns in a diffusion break or a split rail column, which no join crosses (``tests/test_route.py``, ``test_mirror_adder_draws``; ``tests/test_draw.py``, ``test_tap_column_limit``).
   * - C11
     - medium
     - The 0.48 um column pitch puts gates 0.96 um apart. MAJ3_X1 takes 14 sites where about 9 would do, with more junction capacitance on its inner nodes.
     - Put the gates beside an uncontacted node 0.48 um apart, saving a site for each such node.
     - ``tests/test_place.py`` (``test_gates_across_an_uncontacted_series_node``).
   * - C12
     - medium
     - The cell report said that the kit cells need tap cells, which is false (they carry tap rows).
     - The text corrected; the kit majority is stated as three cell areas without wiring.
     - ``doc/cells.rst``.
   * - C13
     - high
     - The TMR Metal3 rule alone does not route TMRDFF_X1, which is one flat ordering of about 100 devices.
     - TMRDFF_X1 is assembled from placed sub-cells, with trunks counted against the block's tracks.
     - Open: ``todo:TMR_CHANNEL``.
   * - C14
     - medium
     - A replica with its reset tied off passes LVS, logic, the upset bench with RESET_B high, and recovery and removal judged on Q.
     - Reset and the timing searches need all three replicas; the upset bench runs at both RESET_B levels and needs the flipped replica's own output to change.
     - Open: ``todo:TMR_REPLICA_UPSET``.
   * - C15
     - low
     - The spacing rule's node list misses each replica's output driver, and an upset ahead of the cell on CLK or RESET_B reaches all replicas.
     - Every drain diffusion of a replica is measured, and the upstream limit is recorded.
     - Open: ``todo:TMR_CLOCK_STRIKE``.

Checked and found sound by the reviewer: the drawn INV_X1, MIN3_X1 and MAJ3_X1 in the kit's deck, INV_X1 at twelve width pairs from 0.315 um, every column on a vertical track in either flip, gate straps 0.225 um from the NMOS join row, Metal2 lane ends 0.67 um apart across an abutment, and tap straps stopping short of the Metal1 lanes. Not checked: LVS of the variants, extraction and energy, OpenROAD, abutment, a tap column inside a cell with devices, density and antennas.

Review of the release 1 evidence
--------------------------------

Release 1 was rebuilt from a clean clone and its figures, refusals and documents were checked against the runs that made them. The findings below were repaired before release 2 work began.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - ID
     - Failing case
     - Repair
     - Covered by
   * - E1
     - The kit majority's leakage in the comparison was the sum of its three cells' means, 9 % (typical) and 16 % (slow) below the majority as wired, and nothing checked it.
     - The bench ``leakage_maj3`` measures MAJ3_X1 and the wired kit majority over the eight input states at every corner, with the stretch row maj3_leakage_ratio.
     - ``tests/test_energy_bench.py`` (``test_leakage_bench_against_cells_held_alone``, a second simulation of each cell held alone, and planted swapped and halved figures).
   * - E2
     - The kit side of the majority energy bench was tested only for positive figures.
     - The kit majority is checked against a two-stage RC ln 2 and C VDD\ :sup:`2` calculation with ideal switch cells.
     - ``tests/test_energy_bench.py`` (``test_majority_deck_against_hand_calculation``, ``test_swapped_kit_output_edge_is_caught``).
   * - E3
     - The characteriser's refusals and the drawing's refusal of a cell that needs tap columns had no tests.
     - One test a refusal, each with a missing or garbled input.
     - ``tests/test_characterise.py`` (no corner, no LEF abstract, no extracted netlist, a non-unate arc, an unknown cell, a missing port, no models, a bad process, no OSDI, a time-out, a non-finite figure); ``tests/test_draw.py`` (``test_tap_column_limit``, 16 sites draw and 18 are refused).
   * - E4
     - The Verilog specify tests compared the committed views with the code that wrote them, so a rise and fall swap in the delay reader would pass.
     - A small Liberty with distinct values at every table point. The reader refuses a value that is no number, and the writer refuses a delay that is not finite.
     - ``tests/test_verilog.py`` (``test_small_liberty_middle_point``, ``test_small_liberty_garbled``, ``test_small_liberty_not_finite``).
   * - E5
     - The routed block's layer lengths in the block report added to 1207 um against a total of 1194 um, and Metal2 was not the run's figure.
     - ``make block`` prints the die, the cell area, every layer's length and the number of detailed-routing iterations from the flow's logs, and the report quotes that output.
     - ``doc/block.rst`` (figures of the named run).
   * - E6
     - The planted floating-input patch also removed a via from MIN3_X1, against what its comment said.
     - The patch names MAJ3_X1, and its first lines say that no other cell is touched.
     - ``tests/faults/maj3_input_floating.patch`` in the faults check of ``signoff run``.
   * - E7
     - R4 promised each release's 2-core time, and no document gave it.
     - The run times on 8 and 2 cores are tabled in the reference manual with the run that made them.
     - ``doc/manual.rst`` (Run times).
   * - E8
     - ``.ci/run`` checked PDK_ROOT but not FLOW_HOME, and the block step then stopped with "No rule to make target '/Makefile'".
     - ``.ci/run`` checks FLOW_HOME, openroad and yosys, and the ``block`` target refuses to start without them.
     - ``.ci/run`` and ``make block`` with FLOW_HOME unset (the message "block: FLOW_HOME does not name the OpenROAD flow scripts").
   * - E9
     - The via landing reach (V1.a / 2 + V1.c1) was written as 0.145 um in two files, while Cnt.f, M1.d and M2.d stood in the rule table unread.
     - The reach is computed once from the table. The drawing refuses a metal island under M1.d or M2.d and a diffusion contact closer than Cnt.f to a gate.
     - ``tests/test_draw.py`` (``test_metal_area_limit``, ``test_metal_area_counts_merged_islands``, ``test_contact_space_limit``, each with a case just past the rule).
   * - E10
     - The filler leakage rows read exactly 0 nA, because the extracted fillers hold only a wiring capacitor, and no document said so.
     - The fillers' reason in ``signoff/fuma.toml`` and the cell report say that the rows can fail only on a rail short.
     - ``signoff/fuma.toml``, ``doc/cells.rst``.
   * - E11
     - The specification's locked limits gained area goals against the kit, which the project's copy lacked.
     - The lock is copied, and each goal not met stands in ``signoff/pending`` as ``fuma:goals:NAME`` with its figure.
     - The lock and goals checks of ``signoff run``.

Review of the compact plan
--------------------------

The compact stick of release 2 (gates at the contacted pitch, poly groups, pads that move off crossings, straps off their pads, Metal2 on tracks 3 to 7, the poly lane, narrow tap columns and DigiBnd on every cell) was given with the requirements alone to a fresh reviewer. The reviewer worked the cases below from the rule values and through the kit's deck on small test layouts, and ran Magic's extraction with and without DigiBnd.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - high
     - In three sites the inverter's A strap stands 0.155 um from the nearest grid line, and a landing on the strap itself fails M1.b against the output strap, so A has no access point.
     - An access landing is a bump that may stand up to 0.16 um off its strap, and a gate strap may stand up to 0.3 um off its pads.
     - ``tests/test_lef.py`` (an on-grid landing on every pin of the committed abstracts); INV_X1 in 3 sites through drc and lvs of ``signoff run``.
   * - K2
     - high
     - BUF_X2 needs three gates and four contacted columns, 2.46 um, above the 2.40 um of five sites.
     - None in this template; the goal stays open with its figure.
     - Open: ``fuma:goals:buf_area_ratio``.
   * - K3
     - high
     - Six gate columns need at least 3.84 um, above the 3.744 um that the MAJ3_X1 goal allows.
     - None in this template; the goal stays open with its figure.
     - Open: ``fuma:goals:maj3_area_ratio``.
   * - K4
     - high
     - The mirror adder needs four nets across the channel at one column against three Metal2 tracks, and with a tap column misses its area goal.
     - Metal2 on tracks 3 to 7, the poly lane under the straps, and Metal1 segments between neighbouring straps of one net.
     - ``tests/test_route.py`` (``test_mirror_adder_draws``: the mirror adder routes and draws with a tap column).
   * - K5
     - high
     - MAJ3_X1's pin C is boxed in by trunks on every track, so no Metal2 exit leaves it.
     - Access candidates are refused where trunks stand above and below or on the same track near, and the placement widens the cell where no candidate can be aligned.
     - ``tests/test_route.py`` (``test_blocks_exit``); ``tests/test_lef.py`` on the committed MAJ3_X1.
   * - K6
     - medium
     - Contacted tap ties 0.26 um wide beside strip ends at 0.465 um fail Act.b, Cnt.g1, Cnt.g2, pSD.c1 and pSD.d1.
     - Narrow ties like the side segments, with one contact spot each next to the channel.
     - ``tests/test_template.py`` (dummy cells of 17 and 40 sites with tap columns through the kit's deck); ``tests/test_draw.py`` (``test_tap_column_passes_the_deck``, 20 sites).
   * - K7
     - medium
     - A landing at tracks 3 to 6 on a through strap fails M1.b against a pad or gate strap 0.34 um away; 0.365 um is needed only where the landing overlaps the neighbour in y.
     - Spacing is kept between pieces of Metal1 by their y ranges, and a landing counts as 0.21 um only over its own height.
     - ``tests/test_place.py`` (``test_interact_just_past_metal1_space``).
   * - K8
     - medium
     - The plan aligned one pin, where every pin needs an access point on the grid.
     - Every pin is aligned, the pins with the fewest choices first.
     - ``tests/test_lef.py`` (every pin of every committed abstract).
   * - K9
     - medium
     - A router via with its Metal2 pad upright stands 0.175 um from a trunk on the next track.
     - Access candidates keep two columns from a trunk on their own track and need a clear exit; the LEF test accepts either orientation of the pad.
     - ``tests/test_lef.py``; the routed block.
   * - K10
     - medium
     - Two Metal2 trunks on one track that end at straps 0.34 to 0.48 um apart leave less than M2.b.
     - Trunks on one track keep 0.50 um between their end straps in the placement.
     - ``tests/test_route.py`` (``test_trunks_apart``, ``test_planted_overlap_is_a_clash``).
   * - K11
     - medium
     - A join row under a pad with vertical endcaps stands 0.175 um from it.
     - The pad-side contact margin is 0.09 um, computed from M1.b and the endcaps.
     - ``tests/test_template.py``; drc of every cell in ``signoff run``.
   * - K12
     - low
     - A pad-wide poly bar ends next to another group's pad moved toward it fails Gat.b.
     - Bars end at the gate lines unless the contact's pad reaches further, and the placement keeps Gat.b between the outermost poly of neighbouring groups.
     - drc of every cell in ``signoff run``.
   * - K13
     - medium
     - Half straps, columns that carry two nets, and the transmission-gate flop are not covered by the plan.
     - Half straps are access candidates; a column may carry the NMOS strap of one net and the PMOS strap of another, with their trunks ordered in y.
     - ``tests/test_route.py`` (``test_shared_column_pairs``, ``test_ordered_apart``, ``test_tie_shares_columns``, and ``test_flop_routes`` as a listed miss).
   * - K14
     - low
     - The 3-site inverter relies on DigiBnd; without it the strip ends fail Cnt.c, and the kit's own cells carry no DigiBnd.
     - Every cell carries one DigiBnd rectangle equal to its outline.
     - ``tests/test_draw.py`` (``test_one_digibnd_on_the_outline``).

Checked and found sound by the reviewer: the 3-site inverter geometry in deep and flat runs, pad moves of 0.085 um, the 0.255 um contacted pitch, Cnt.f, Cnt.e, M1.c1, abutment of two rows in all four flips with a tap column, tap-row contacts across the DigiBnd edge, LU.d first firing at 17 sites without taps, and Magic's netlist with and without DigiBnd. Not checked by the reviewer: netgen against the schematics, Magic's DRC, antennas and density, OpenROAD pin access, and whole MAJ3_X1, FA and flop layouts. Of these, ``signoff run`` runs netgen on every whole cell and the routed block runs OpenROAD's pin access on every row cell; Magic's DRC, antennas and density are not run on the cells.

Review of the sizing loop
-------------------------

The sizing loop of release 2 and the sized cells it adds (``fuma/sizing.py``, the sizing benches, MAJ3P_X1 and FAP_X1) were given with the requirements to a fresh reviewer, who read the changes, drew the sized cells under three hash seeds, compared the candidates' extracted netlists with those of the chosen cells, and ran the committed sizing decks at each corner and the drivers' supply with and without the cell. S7 was found by the first ``signoff run`` on the sized cells.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - CI does not rerun the loop, which the reviewer estimated at 15 to 20 minutes on 2 cores.
     - The loop was timed on 2 cores, and with the characterisation of the sized cells the whole CI run would pass 60 minutes; the reference manual says so and how to rerun the loop. CI rebuilds the sized cells from the committed widths. ``make sizing-check`` reruns the loop outside CI and fails unless it makes the committed choice.
     - The reference manual, sections Sizing and Run times; ``[[rebuilt]]`` of ``spice/*.spice`` in ``signoff run``; ``tests/test_sizing.py`` (``test_record_names_its_generator_and_the_chosen_candidates``, ``test_unequal_width_is_a_difference_in_both_orders``, ``test_missing_or_garbled_committed_choice_fails``).
   * - S2
     - medium
     - The sized cells, their rows and the block had no sign-off run, and ``signoff/pending`` still held the loop as not built.
     - ``signoff run`` on the library with the sized cells in the block; the stretch rows missed stand in ``signoff/pending`` with their figures.
     - ``signoff run signoff/fuma.toml``.
   * - S3
     - medium
     - The PDP counted the cell's own supply alone, so wider gates passed their cost to the drivers: with the input energy, the first MAJ3P_X1 choice was 0.3 % worse than MAJ3_X1.
     - The sizing benches count the drivers' energy for the cell's inputs, against a driver chain with no cell, and the loop ranks on that PDP.
     - ``tests/test_energy_bench.py`` (``test_sized_deck_against_hand_calculation``, ``test_sized_deck_counts_input_charge_once``); ``tests/test_sizing.py`` (``test_bench_pdp_counts_the_inputs``).
   * - S4
     - low
     - Both searches stopped at the count, candidates outside the limits spent it, and every mirror candidate whose devices fold failed to draw.
     - 40 candidates a cell; a neighbour outside the limits is no candidate; the record says why each search stopped. Folded mirror candidates still fail and stand as ``todo:SIZING_FOLDS``.
     - ``tests/test_sizing.py`` (``test_search_*``); ``doc/sizing.rst``.
   * - S5
     - low
     - ``fold()`` and the generator's ``--set``, ``--name`` and ``--show`` had no tests, the sizing benches no hand calculation, and the second-simulation test left a netlist behind when it failed.
     - Tests for each; the netlist is removed in a ``finally``.
     - ``tests/test_stick.py`` (``test_fold_pairs_share_a_count``), ``tests/test_sizing.py`` (``test_generator_*``, ``test_candidate_against_the_energy_bench``), ``tests/test_energy_bench.py``.
   * - S6
     - low
     - The loop took a stale extracted netlist of a candidate's name as fresh, and the cell report did not list the sized cells.
     - The loop deletes the candidate's netlist before it extracts; ``doc/cells.rst`` lists MAJ3P_X1 and FAP_X1.
     - ``fuma/sizing.py`` (``evaluate``); ``doc/cells.rst``.
   * - S7
     - high
     - The first MAJ3P_X1 choice (gate 0.925/1.4 um, output 0.74/0.895 um) failed Gat.d: a diffusion wider than the gate beyond its contact ended 0.04 um from that gate's poly. The loop drew, extracted and simulated it, and ran no DRC.
     - Such a diffusion steps down Gat.d short of the narrower gate. The loop runs the kit's DRC deck on the best candidate, and on the next while one fails.
     - ``tests/test_draw.py`` (``test_unequal_widths_across_a_contact_pass_the_deck``); ``tests/test_sizing.py`` (``test_dirty_best_gives_way_to_the_next``).

Checked and found sound by the reviewer: the same GDS for both sized cells under three hash seeds, the chosen cells' extracted netlists equal to those of their candidates, unique candidate names across workers, failed candidates never chosen, the sizing decks equal to the generator's output, and the unchanged Liberty of the other cells. Not checked by the reviewer: the second-simulation test, which writes into ``build/``.

Review of the routed block
--------------------------

The TMR adder block of release 2 (``block/``, ``fuma/block.py``, ``block/report.tcl`` and ``doc/block.rst``) was given with the requirements to a fresh reviewer, who read the changes, ran ``python -m fuma.block`` on changed copies of the routed run's netlists and synthesis log, ran ``block/report.tcl`` on the routed database with garbled inputs, and recomputed the figures of ``doc/block.rst`` from the named runs. B8 was found while the fixes of B1 were tested.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - The proof compared the voted outputs alone, so two good copies outvoted a bad one: seven faults confined to one copy (a vote input tied low, floating, on a primary input or on another bit, S and CO swapped in one FAP_X1, two bits of one copy crossed, two sum bits swapped) passed every check.
     - The proof also compares each vote input with the RTL vote's input of the same name, from the copy that the RTL gives it.
     - ``tests/test_block.py`` (``test_fault_in_one_copy_is_caught_at_the_vote_inputs``, ``test_vote_named_after_no_rtl_vote_fails``, ``test_vote_without_an_rtl_name_fails``); ``make block``.
   * - B2
     - high
     - Three distinct net names were taken as three copies: one copy fed through an added BUF_X2, every vote fed from copy 0, a carry shared by two copies, two inputs of one vote from one copy, and one net under two names through ``assign`` all passed.
     - The cells behind each vote input, followed through plain assignments to the input port buffers, must be at least one and share no cell with the other inputs'.
     - ``tests/test_block.py`` (``test_vote_input_from_another_output_of_the_same_copy_fails``, ``test_copies_merged_behind_a_buffer_fail``, ``test_copies_merged_under_another_name_fail``, ``test_vote_input_with_no_cell_of_its_own_fails``, ``test_vote_with_two_inputs_on_one_net_fails``, ``test_netlist_that_is_not_flat_fails``).
   * - B3
     - medium
     - A log cut off inside the abc run passed with one module counted, and only the last abc run with the Liberty was read.
     - Every such run is read, must be given every module of the synthesised netlist, and must be followed by a later step.
     - ``tests/test_block.py`` (``test_log_that_ends_inside_abc_fails``, ``test_abc_run_with_gates_fails_before_or_after_an_empty_one``, ``test_abc_run_not_given_a_module_fails``).
   * - B4
     - low
     - A BUF_X2 added inside an adder's carry chain passed as a port buffer.
     - An added BUF_X2 must have A on an input port or X on an output port.
     - ``tests/test_block.py`` (``test_final_netlist_that_changed_fails``, ``test_output_port_buffer_is_kept``).
   * - B5
     - low
     - ``block/report.tcl`` reported the last of two Liberty files under both names, stopped with a bare Tcl error on ``ACTIVITY=Inf``, and took ``ACTIVITY=50`` and ``0x1``.
     - One Liberty file a report; the activity is a plain decimal from 0 to 1.
     - ``tests/test_report.py`` (``test_two_liberty_files_fail``, ``test_bad_activity_fails``, ``test_activity_of_one_passes``).
   * - B6
     - low
     - The slow figures pair slow cells with the one nominal extraction, and the document did not say so.
     - ``doc/block.rst`` says so, for the kit columns too.
     - ``doc/block.rst``, section Timing and power.
   * - B7
     - low
     - The block flow's time was printed and kept in no file.
     - ``make block`` also writes it to ``build/block/flow_time.txt``.
     - ``make block``.
   * - B8
     - high
     - With ``miter -ignore_gold_x``, the proof passed a test netlist whose vote input was 1 where the RTL gives 0, and one whose output S was the OR of a sum and a carry, 1 where the RTL gives 0. A constant output of the wrong sense was caught with the option too.
     - The proof runs without ``-ignore_gold_x``; the RTL drives every output.
     - ``tests/test_block.py`` (``test_output_high_where_the_rtl_is_low_is_not_equivalent``, ``test_fault_in_one_copy_is_caught_at_the_vote_inputs``, ``test_wrong_constant_in_either_sense_is_not_equivalent``).

Checked and found sound by the reviewer: the mapping in the routed run (8 FA_X1, 4 FAP_X1, the five votes, 2 TIE with their buffers), no gate given to abc with the Liberty, exactly 14 port buffers added by the flow, the Liberty functions used in the proof for both outputs of FA_X1 and for the ties, the worst path against an independent ``report_checks``, every figure and percentage of ``doc/block.rst`` against the named runs' reports, the per-instance power split, and the merge of the copies when the RTL is flattened. Not checked by the reviewer: a fresh flow run, the Liberty functions of FA_X1 and FAP_X1 against their transistor netlists, the slow and fast Liberty in the proof, the assertion of abc on this library, antennas and density, and the equivalence of the kit's netlists.

Review of the release 2 evidence
--------------------------------

Release 2 was rebuilt from a clean clone of 6454b58 and its figures were checked against runs made outside the project. The findings below were repaired before release 3 work began.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - ID
     - Failing case
     - Repair
     - Covered by
   * - F1
     - The kit comparison left out what a cell costs its drivers. FA_X1's inputs take 1.75 times the input energy of the kit's mapped adder, and with it FA_X1's PDP is 1.105 times the kit's at the typical corner, where the comparison gave 0.892 from the supply alone.
     - Every comparison bench measures the drivers' energy for the cell's inputs on both sides, the stretch rows bound the PDP with inputs (``pdp_ratio``), and the supply-only PDP stays as ``cell_pdp_ratio``.
     - ``tests/test_energy_bench.py`` (``test_kit_deck_against_hand_calculation`` on all four benches, ``test_input_energy_off_by_two_is_caught``, ``test_input_energy_without_the_bare_chain_is_caught``); the spec rows of ``signoff run``; Comparison with the kit.
   * - F2
     - The block table compared flow settings as well as cells: the kit runs kept the platform's timing-driven placement, tie fan-out repair and timing repairs, which the Fuma run turns off.
     - ``make compare`` runs the kit designs with the Fuma switches (``block/switches.mk``) beside the defaults, and reports both with the kit's Liberty 0.1.3 and 0.1.4.
     - ``make compare``; Routed block, section Comparison with the kit.
   * - F3
     - The sizing record did not say why the FA_X1 search stopped: at its count of 40 with six moves of its third round untried.
     - The count is 150 and both searches end by convergence; the record names the reason, and ``make load-range`` gives the added load up to which each sized cell is the better choice.
     - ``doc/sizing.rst``; ``tests/test_loadrange.py``; Comparison with the kit, section Sized cells.
   * - F4
     - BUF_X2 was tabled on the X1 load grid, to 0.3 pF, where the kit tables its X2 cells to 0.6 pF.
     - Each cell is tabled on the kit's load axis of its drive, with the output's ``max_capacitance`` there, and the kit cells' tables are compared with the kit's published ones.
     - ``tests/test_characterise.py`` (``test_drive_from_the_name``, ``test_grid_of_a_drive_ends_at_its_load``, ``test_liberty_tables_of_an_x2_cell_on_its_axis``); ``make kit-tables``; ``tests/test_compare.py``.
   * - F5
     - Pin access got worse with the compact cells: router vias on MAJ3_X1 pins B and C stood 0.19 um apart, and FA_X1 pin A could take only a pad across Metal2, so a dense block needed 6 to 8 detailed-routing passes.
     - In-cell Metal2 stands 0.035 um below its track, an access point needs a router pad laid along Metal2 clear of the cell's Metal2, and no two pins' access points stand within M2.b with such pads. The dense block needs 4 passes, against an aim of 3 (``todo:PIN_ACCESS_PASSES``).
     - ``tests/test_lef.py``, ``tests/test_draw.py``, ``tests/test_place.py``, ``tests/test_template.py`` (pairs just under M2.b, both orders, every committed abstract); ``make dense``; Routed block, section Dense block.

Review of the pin-access change
-------------------------------

The first repair of F5 (in-cell Metal2 off its track, and access points apart in any pad orientation, with FA_X1 and FAP_X1 one site wider) was given with the requirement alone to a fresh reviewer, who read the change, routed the dense block, drew a variant of the rule, and analysed the routed vias from the block's DEF with scripts of their own. The findings were repaired as the table says before the change was merged.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - ID
     - Severity
     - Failing case
     - Repair
     - Covered by
   * - P1
     - high
     - An access point 0.035 um below a trunk's track leaves its router pad exactly M2.b from the trunk, and the router lengthens a Via1 and a Via2 one track apart by 0.01 um to reach M2.d, which gave 12 first-pass gaps of 0.20 um in flipped rows, and a stacked Via2 patch a short at FA_X1 CI.
     - Points on the track just above a trunk are taken last, first only on pins that have no other. MAJ3_X1 and MAJ3P_X1 have none left; MIN3_X1 A, FA_X1 A and B and FAP_X1 A, B and CI still need them. A trunk 0.045 um below its track leaves FAP_X1 with no routed order.
     - ``tests/test_place.py`` (the preference and its order); open as ``todo:ACCESS_MARGIN``.
   * - P2
     - medium
     - Access points held apart in any pad orientation cost FA_X1 and FAP_X1 a site, while with offset trunks the router laid no pad across Metal2 in the dense block.
     - Two pins' points need M2.b only with both pads laid along Metal2, each taken as the kit's 0.21 by 0.29 um Via2 pad. FA_X1 is back at 21 sites. FAP_X1, whose output inverter the sizing loop folds, takes 23 sites, one more than its least placed width, because in 22 its pin CI reaches no grid line (``todo:FAP_CI_GRID``).
     - ``tests/test_template.py`` (the pad against the kit's Via1_YY and Via2_YX); ``signoff run`` drc, lvs, lef and abutment; ``make dense``.
   * - P3
     - medium
     - The Liberty still gave FA_X1 and FAP_X1 their 21-site area.
     - ``make views`` regenerates the Liberty of every redrawn cell, and the liberty check holds its area to the LEF.
     - ``signoff run`` (liberty and rebuilt).
   * - P4
     - medium
     - The dense report counted Recheck markers, which are no DRC violations, with the violations, and its table left out groups.
     - Violations and Recheck markers are counted apart after every pass, every cell-and-pin group of 3 or more is listed, and markers against a cell's own shapes are counted.
     - ``tests/test_droute.py``; Routed block, section Dense block.
   * - P5
     - medium
     - A sixth of the router's pin Via1s stood off the chosen access points, on grid points where the landing overhangs the pin or off the grid, and FA_X1 CI's group came from an off-grid point.
     - Measured and stated. The rule covers the chosen points only.
     - Routed block, section Dense block; open as ``todo:ROUTER_OFF_POINTS``.
   * - P6
     - low
     - The access check used the 0.20 um Via1 pad, where the kit's Via2 pad stacked on it is 0.21 um wide.
     - The check uses the 0.21 um pad.
     - ``tests/test_lef.py``.
   * - P7
     - low
     - A trunk below its track leaves 0.185 um to a router wire on the track below, so it blocks that non-preferred track too.
     - Stated in the reference manual, section Routing, and in the dense block's figures.
     - Routed block, section Dense block.
   * - P8
     - low
     - The pad rule had no test at its diagonal limit and took a garbled distance in one order; the placement's backtracking, its trial cap and its order had no test, and a used-up cap widened the cell silently.
     - Tests at the limit and in both orders, a garbled distance refused either way, and a used-up cap an error that names it.
     - ``tests/test_template.py``, ``tests/test_place.py``, ``tests/test_draw.py``.
   * - P9
     - low
     - The dense block places cells in R0 and MX alone, and its seed does not resample the route, so each figure is one sample.
     - Stated.
     - Routed block, section Dense block; open as ``todo:DENSE_SAMPLES``.

Checked and found sound by the reviewer: the LEF's Metal2 obstructions equal to the drawn Metal2 in all ten cells, the trunks' geometry and the 5 nm grid, drc, lvs, lef and abutment of the change, the committed LEFs equal to a fresh build, pins of abutting cells at least 0.96 um apart across any edge, and every figure of the first Dense block section reproduced from the runs. Not checked by the reviewer: the TMR block, the other checks of ``signoff run``, MY and R180 placements in a routed block, and Via2s stacked on neighbouring points on one track, which would stand 0.19 um apart on Metal3 (``todo:METAL3_STACKED``).

Review of the characterisation change
-------------------------------------

The characteriser of the CI-time repair (one ngspice process for each input instead of each arc, every output at the table's load, the load's charge measured, a step limit of a twentieth of the run, screening of side states, and ``make agreement``) was given with the requirements to a fresh reviewer. The reviewer read the change, counted the Newton iterations of old and new decks of FA_X1, ran MAJ3_X1, MAJ3P_X1 and MIN3_X1 at every corner with every state at every point and with 1000 steps, and simulated FA_X1 with the carry at 1 fF and at the table's load.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 25 25

   * - ID
     - Severity
     - Failing case
     - Repair
     - Covered by
   * - T1
     - high
     - A transient of FA_X1 costs 1.27 times fewer Newton iterations than before (393,043 against 308,893 for the 400 transients of input A at the typical corner), not six times. The truncation tolerance, not the step limit, sets the steps, and the operating point takes 14 % of the iterations.
     - Measured and stated. The tolerances are those with which the tables agree with the sign-off re-simulation, and a looser one leaves that agreement (section Solver settings and accuracy of the reference manual).
     - Reference manual, sections Solver settings and accuracy and Run times; open as ``todo:TRANSIENT_COST``.
   * - T2
     - medium
     - Screening chose a side state that led by 0.05 to 0.6 % at the nine screened points and missed the slowest state elsewhere at the slow and fast corners: MAJ3_X1 B to Y fall at the fast corner, 96.6 ps and 1 fF, by 0.86 %, and a slew of MAJ3P_X1 by 2.0 %, for 8 % of the library's iterations.
     - Screening is gone. Every side state runs at every point.
     - ``tests/test_characterise.py`` (``test_pin_runs_every_state_at_every_point_in_one_deck``); ``make reference``.
   * - T3
     - medium
     - ``make agreement`` read a slew inside the range of several side states as 0 %, and 82 of 285 slew items did, so wrong-state slews pulled the median down.
     - Such slews count in the worst alone and are counted apart; the median is taken over the items of one side state.
     - ``tests/test_agreement.py``.
   * - T4
     - medium
     - The sign-off re-simulation runs with the CI settings, so the agreement measures consistency and not accuracy. Against 1000 steps, INV_X1's delays have a median difference of 0.11 to 0.12 % at the slow and fast corners.
     - ``make reference`` runs at all three corners, and its accuracy table stands beside the agreement in the reference manual.
     - ``make reference``; reference manual, section Solver settings and accuracy.
   * - T5
     - medium
     - Where the sum and the carry of FA_X1 toggle together, each output's internal power held the whole event, so a tool that adds the outputs counted about 70 fJ for an event of about 35 fJ.
     - The event's internal energy is shared evenly among the outputs that toggle. The sign-off energy check passes it.
     - ``tests/test_characterise.py`` (``test_internal_energy_takes_the_measured_load_charge``, ``test_arc_tables_of_two_outputs_read_their_own_fields``); ``signoff run``.
   * - T6
     - medium
     - With the carry at the table's load, FA_X1's sum delay is 1.5 to 1.7 % shorter than with the carry at 1 fF (A rising with B high and CI low, 18.6 ps and 64.8 fF: 370.7 against 376.2 ps), so the tables are optimistic where the carry drives less than the sum, as in a ripple adder.
     - Stated in the reference manual. Equal loads are kept, because the sign-off re-simulation loads every output alike.
     - Reference manual, section Characterisation.
   * - T7
     - low
     - Every transient starts from its operating point, where a floating stack node holds its leakage level. At the slow corner MAJ3_X1 A falling with B high and C low is 2.6 % slower after a sequence that leaves the node low (197.92 against 192.95 ps), 0.34 % past the slowest state's table value.
     - Not repaired. The sign-off re-simulation starts from the operating point too.
     - Open as ``todo:STACK_HISTORY``.
   * - T8
     - medium
     - The input-pin structure cannot characterise a flip-flop: a latch's operating point sets no stored state, D has no combinational arc, states where no output toggles carry no clock power, setup and hold need bisection on the kit's 4 by 4 grid, and the agreement reads no constraint.
     - For the sequential characteriser of release 3.
     - Open as ``todo:SEQ_CONSTRAINTS``.
   * - T9
     - low
     - The energy of a unate arc follows the state that is slowest in delay, so where two states' delays are within a hair it can jump by several per cent (MIN3_X1 B to Y at the slow corner, point [5][6]: 8.06 fJ against 8.73 fJ with 1000 steps).
     - Not repaired. The kit's unconditional groups also take one state's tables, and the sign-off energy check allows a factor of 1.35.
     - ``make reference``, energy rows.
   * - T10
     - medium
     - Found after the review: the routed block's power was made with the Liberty before T5, which counted each sum-and-carry event twice, about a quarter too high.
     - Retaken with the committed Liberty.
     - Routed block, section Timing and power.

Checked and found sound by the reviewer: the cost order of the tasks (1,068 s on 2 workers against 2,135 s of tasks, as an order by measured times gives), the 0 V source in series with each load (a median delay change of 0.002 % and 1.9 % more iterations), the carry tables taken from the sum's transients, the leakage taken before the edge, and the agreement's refusal of failed or unread items. Not checked by the reviewer: FA_X1 and FAP_X1 against the reference at the slow and fast corners, the carry's delay against the sum's load, history in MIN3_X1, MAJ3P_X1 and FA_X1, other seeds of the sign-off's points, ``make kit`` and the CI's wall time.
