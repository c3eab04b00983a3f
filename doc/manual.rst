Fuma reference manual
=====================

Fuma cells are drawn by the project's synthesiser from their Hdl21 schematics. The schematic is written to ``spice/CELL.spice`` and never derived from the layout, so LVS compares the drawing with the circuit as written. The synthesiser reads the same SPICE file, orders the transistors into a stick diagram, routes the cell in Metal1 and Metal2, and draws it with klayout.db from the rule table in ``fuma/rules.py``.

Row template
------------

The site ``FumaSite`` is 0.48 um wide and 5.04 um high (12 Metal1 tracks of 0.42 um). Rails are 0.44 um wide and centred on the row edges. Every cell carries two guard rings that serve as its well taps: a p+ ring around the NMOS half and an n+ ring in NWell around the PMOS half. The ring segments under the rails are the tap rows and hold one contact a site. The side segments are centred on the cell edges, so abutted cells share them, and the inner segments run between the two pad rows. The NWell lower edge is at 2.28 um in every cell.

``fuma/template.py`` computes the vertical plan from the rule table. For Wn = 0.74 um and Wp = 1.12 um it gives the table of the architecture exactly, and a finger may be at most Wn = 0.97 um and Wp = 1.45 um. Every cell, fillers included, is covered by one DigiBnd rectangle (layer 16/0) equal to its outline. The kit's deck relaxes the Activ enclosure of a contact inside DigiBnd from Cnt.c (0.07 um) to Cnt.c.digibnd (0.05 um), and the strip ends use the relaxed value, which is what brings an inverter into three sites. In the review of the compact plan the marker was found to change only Cnt.c and the thick-oxide NWell rules in the kit's decks, and Magic extracted the same netlist with and without it, with the marked region as a substrate of its own tied to VSS through the p+ ring.

A cell of 17 sites or more gets a tap column within every 14 sites, because the deck measures LU.d and LU.d1 along the tie diffusion and the uncontacted inner segments are otherwise too far from a contact. A tap column is a pair of narrow ties like the side segments: a p+ tie from the VSS tap row up to the inner p+ segment and an n+ tie from the VDD tap row down to the inner n+ segment. Each tie has one contact spot next to the channel, strapped to its rail in Metal1, and the spots stand M1.b clear of a Metal1 trunk on track 5, the only Metal1 track that crosses a tap column. Device strips keep the same distance from a tap column as from a cell edge.

pSD gaps narrower than pSD.b are filled where the fill keeps pSD.d from n+ diffusion. A one-site cell therefore covers its NMOS half with one pSD rectangle.

Stick diagram
-------------

Each column of the stick diagram holds one NMOS over one PMOS with the same gate net. ``fuma/stick.py`` pairs the devices and searches gate orders and device orientations for common Euler paths of the two diffusion graphs with the fewest diffusion breaks. The break count is deepened from a lower bound (the trails that each diffusion graph needs), partial orders that cannot finish within it are remembered, and a count of visits moves the search to the next break count. Sixteen passes, each with its own fixed seed for the order of equal choices, collect up to 4,000 orders in all, and a beam search adds the orders that keep the fewest nets open at every column boundary. Equal choices prefer a gate of the previous column's net, whose pads a poly bar can join. A rebuild therefore gives the same cell. A netlist whose gate nets drive unequal numbers of NMOS and PMOS devices, or whose bulks are not on the rails, is refused with an error that names the net or device.

A device wider than the template's finger limit is split by the generator into the fewest fingers that fit, of equal width on the 5 nm grid, before the search. The schematic keeps the single device, and LVS merges the parallel fingers. Fillers have no devices and are drawn from the frame alone, at the width the drawing's filler table gives.

Placement
---------

``fuma/place.py`` places the columns by difference constraints, solved as longest paths from the left edge, on a 1 nm scale so that every bound stays on the 5 nm grid.

.. list-table::
   :header-rows: 1

   * - Pair
     - Least distance (um)
     - From
   * - Gate to a contact beside it
     - 0.255
     - Gat.a / 2 + Cnt.f + Cnt.a / 2, so gates stand 0.51 apart across a contacted node
   * - Gate to gate across an uncontacted node
     - 0.31 in lines, 0.48 through the pads
     - Gat.a + Gat.b, and the pad rule below
   * - Strip end contact to a cell edge or a tap column
     - 0.465
     - the side segment's pSD (pSD.a / 2) and pSD.d, then Cnt.c.digibnd and half a contact
   * - Strip end contacts across a diffusion break
     - 0.47
     - Act.b, two enclosures and two half contacts
   * - Pad to pad of different gates
     - 0.48
     - Cnt.a + 2 Cnt.d + Gat.b
   * - Pad to its gate line
     - at most 0.085
     - the 0.30 um pad still covers the 0.13 um line
   * - Metal1 of different nets
     - M1.b between every two pieces within M1.b of each other in y
     - straps 0.16 um wide, a via or access landing 0.21 um wide over its 0.29 um

Adjacent gate columns of one net form a poly group. A poly bar in each pad row joins their pads, and the group has one contact in each pad row, at the same x. A diffusion strap that passes a pad row is a crossing there, and the pads beside it move away from it by up to 0.085 um. A gate strap may stand up to 0.3 um off its pads, joined to them by a jog in each pad row, and each gate strap is then set in the middle of the room that its neighbours leave it, which keeps it off the straps beside it. The cell width is the placed width rounded up to whole sites.

The placement then brings one access point of every pin onto the router's grid: a point x = k 0.48 um, y = j 0.42 um where a 0.21 by 0.29 um Via1 landing fits in the pin's Metal1. The landing is drawn as a bump on one of the pin's straps, at most 0.16 um from the strap's centre. No two pins' access points may stand where router vias on them come within M2.b, with both Metal2 pads laid along Metal2 and each taken as 0.21 by 0.29 um, the kit's Via2 pad, which covers its 0.20 um Via1 pad and a Via2 stacked on it. The router lays no pad across Metal2 at these points, because in-cell Metal2 stands below its track (section Routing). This excludes neighbours on one column (0.42 um apart) and allows neighbours on one track (0.27 um between their pads) and diagonal neighbours. Via2s stacked on two neighbours on one track would stand 0.19 um apart on Metal3, which the rule leaves to the router. A point on the track just above a Metal2 segment keeps exactly M2.b from it, and in a flipped row the router's lengthening of its Metal2 to M2.d brings it 0.20 um from the segment, so the search first allows such points only on the pins that have no other, then on one pin more at a time. Pins with the fewest choices are placed first, and a pin that finds no choice sends the search back to the pin before it. The search of one width takes at most 400 trial placements and stops with an error that names the count when they run out, so that a cell is never widened for that. A cell with no aligned choice for a pin is widened by a site, up to two sites. FA_X1 takes 21 sites, its least placed width. FAP_X1 takes 23, one more than its least placed width, because in 22 sites its pin CI, whose only access candidate is on track 7 of one strap, reaches no grid line.

A rail contact stack drops below another net's pad or landing, but the placement keeps its last contact, with Cnt.c below and M1.c1 above it, M1.b from the Metal1 of every other net, so the drop always leaves one contact. An NMOS of 0.32 to 0.365 um beside a pad moved off an output strap therefore takes four sites, where the drawing used to find no room for the rail contact.

Routing
-------

``fuma/route.py`` routes each cell as a channel between the two pad rows.

* A diffusion column on a rail is strapped to that rail in Metal1.
* A net that lies in one half only and has no pin is joined on the contact row next to the pad row (the join row), if no other net leaves that half between its ends, no tap column stands there and no other join of that half overlaps it. Rail columns under the join keep their contacts on the rail side, at least M1.b from the join.
* Every other net is strapped into the channel: each poly group by one gate strap from its NMOS pad to its PMOS pad, and each diffusion column of the net by a half strap, or by a through strap where the net is in both halves of the column. A column may carry the NMOS strap of one net and the PMOS strap of another, and that column's trunks then run with the NMOS one below.
* The straps of a net are joined by a trunk, split at the straps into segments: Metal1 between neighbouring straps with no other net's strap between them, and Metal2 over each run of gaps that has one. The longest Metal2 segments that keep apart run instead in the poly lane, a pad-high GatPoly row between the two inner rings that passes under every strap and joins each of its straps through a contact.
* Metal1 segments run on tracks 5, 4 and 6, and only on track 5 across a tap column. Metal2 segments run on tracks 5, 4, 6, 3 and 7, with a Via1 and its landing on every strap they join, and where a Metal1 segment finds no track it crosses in Metal2 too. A Metal2 segment and its vias stand 0.035 um below their track (0.42 um less half a router pad of 0.29 um, M2.b and half the 0.20 um segment), so that a router via on the track above keeps M2.b with its pad laid along Metal2.

Orderings are ranked by breaks, then by the number of Metal2 segments and their span, and the best 48 are placed, with every choice of contact member in their poly groups (up to 16) and, where a cell needs one, a tap column at each place that can hold one. The best placement by breaks, sites and Metal2 is drawn, and the drawing's own checks (Metal1 and Metal2 spacing between nets, notches, metal areas, contact space to gates, pin access) either pass it or pass on to the next, up to eight.

An access point is a grid point on the pin where the Metal1 landing of a Via1 fits, the router's Metal2 pad laid along Metal2 (0.21 um wide, 0.29 um high, as in section Placement) keeps M2.b from the cell's Metal2, and a vertical Metal2 wire from it reaches the top or the bottom of the cell without meeting the cell's Metal2. A pad that fits only across Metal2 is not enough, because it stands 0.175 um from the 0.21 um pad of the router's Via2 one track away, and the router then needs pass after pass to clear that same-net spacing. A point on the track just below a Metal2 segment is therefore no access point, and one on the track just above it is, with no margin. The offset also keeps a router wire along Metal2 on the track below a segment 0.185 um from it, so that track is lost to the router beside the segment. Straps that reach a diffusion offer tracks 2, 3, 8 and 9 over it, and gate straps tracks 3 to 7. The drawing's own checks find the access points in the drawn cell and require every pin's label to stand on one of its own access points, with no two labels within M2.b as above. The LEF test finds a set of such points in the written abstracts. Routed block, section Dense block, gives the result in a dense block.

The topmost NMOS contact and the lowest PMOS contact keep 0.09 um from the diffusion edge on the pad side, so that a join row keeps M1.b from a pad's Metal1 endcap, and a contact stack that ends below another net's pad, via landing or access landing drops by what M1.b asks. A pad's Metal1 has its endcaps to the sides where that keeps M1.b from every crossing, and above and below otherwise.

Views
-----

The LEF abstract gives the size on ``FumaSite``, the rails as VDD and VSS with ``SHAPE ABUTMENT``, each signal pin's Metal1, and every other Metal1 and all Metal2 as OBS. The rails keep their full 0.44 um width across the row edge, as in the kit's own abstracts. The Verilog model is a gate-level description of the function. Specify delays come with the Liberty files.

Characterisation
----------------

``python -m fuma.characterise CELL...`` writes ``PREFIX_CORNER.lib`` for each corner of the locked limits file from the netlists that ``signoff extract`` writes to ``build/extracted/``. ``make lib`` runs it on the library into ``build/lib/``, and ``make views`` copies the result to ``lib/``. ``make kit`` runs the same code on sg13g2_inv_1, sg13g2_buf_2, sg13g2_nand2_1 and sg13g2_o21ai_1 into ``build/kit/``, for the comparison documents alone.

Each input of each cell at each corner is one ngspice process (one thread) in its own run folder. It holds every side state of that input in which an output toggles, both input edges and every grid point, with the input's capacitance runs. Each transient starts from its own operating point and measures every output that toggles, so the carry tables of FA_X1 come from the transients of its sum. The leakage of each cell at each corner is one more process. Processes run in a pool whose size defaults to the machine's cores (``WORKERS`` in the Makefile), the costliest first, by the input's side states times the cell's transistors, so that the adders' inputs do not run alone at the end.

.. list-table::
   :header-rows: 1

   * - Figure
     - Method
   * - Delay and slew tables
     - 7 by 7 on the kit's grids: slew 0.0186 to 2.5074 ns, and load from 0.001 pF to 0.3 pF times the cell's drive, as the kit tables its cells of each drive (BUF_X2 and sg13g2_buf_2 to 0.6 pF, with the output's ``max_capacitance`` there). 50 % delay thresholds and 20 to 80 % slew thresholds. The input is a straight ramp whose 20 to 80 % time is the table's slew, from an ideal source. Every output carries a capacitor of the table's load, as in the sign-off re-simulation.
   * - Side states
     - A unate arc is written as one timing group whose every point holds the slowest state, with the slew and energy of that state. A binate arc (S of FA_X1 in each input) is written as the kit's Liberty writes sg13g2_xor2_1: one timing group and one internal_power group for each state, with its ``when``, ``sdf_cond`` and its own sense, and one unconditional ``non_unate`` group built from the states' results, the slowest state at every point. Every state of a binate arc or of an arc with one state runs at every point.
   * - Internal energy
     - Supply charge times VDD over the run, less the leakage over the same time, less VDD times the charge that each rising output's load took, in pJ. Each load sits behind a 0 V source of its own, so its charge is integrated on the same time steps as the supply's. Where the sum and the carry of FA_X1 or FAP_X1 toggle in one event, the event's energy is shared evenly between the two outputs' groups, so a power tool that adds both counts it once.
   * - Pin capacitance
     - Charge from the pin's source over the swing, on a 50 ps edge into a 1 fF load on every output, averaged over the pin's side states.
   * - Leakage
     - Supply power at the operating point of every input vector, as ``leakage_power`` with its ``when``, and their mean as ``cell_leakage_power``.

Verilog specify delays are the middle point of the committed typical tables (slew 0.3294 ns, and load 0.0648 pF for an X1 cell), so a rebuilt Verilog model follows the committed Liberty and never a fresh run's noise. A binate arc gets one conditional path for each state and ``ifnone`` paths with the unconditional table's delay, as in the kit's models. Icarus Verilog 13 ignores ``ifnone`` on an edge-sensitive path with a warning, for the kit's models too, and the conditional paths cover every state.

Solver settings and accuracy
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Transients run with ``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``, and the longest time step of a run is its length over 20. The run is 0.1 ns of flat input, the ramp, and 1 ns plus 60 ns for each pF of load. ``make agreement`` holds the tables to the sign-off re-simulation of the same CI run: the difference of every delay and slew item of the arcs check, at a median of 0.1 % or less and a worst of 1 %. A delay re-simulated in several side states is held to the slowest, and a slew to the nearest end of the states' range.

``make reference`` characterises INV_X1, MAJ3_X1 and FA_X1 at every corner with tight settings (``--reference``: ``reltol=1e-4 chgtol=1e-17`` and at least 1000 time steps a run), with the CI settings, and with the CI settings and at least 200 steps a run, the step limit before them. ``python -m fuma.characterise.compare`` gives each run's difference from the tight one, by table kind, with energy compared as rise plus fall, and the run fails unless the CI settings stay within the bounds of ``ACCURACY`` in the Makefile.

The CI settings against the tight run, from ``make reference WORKERS=6`` on 2026-12-21 (median and, after the slash, worst difference in per cent):

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Delay
     - Slew
     - Energy
     - Capacitance
   * - INV_X1
     - typical
     - 0.090 / -0.331
     - 0.505 / +0.895
     - 0.123 / +1.589
     - 0.036 / -0.057
   * - INV_X1
     - slow
     - 0.105 / -0.370
     - 0.475 / +0.861
     - 0.084 / +1.086
     - 0.053 / -0.064
   * - INV_X1
     - fast
     - 0.097 / -0.295
     - 0.532 / +0.802
     - 0.245 / +1.146
     - 0.029 / -0.030
   * - MAJ3_X1
     - typical
     - 0.038 / -0.104
     - 0.347 / +0.731
     - 0.079 / -3.070
     - 0.033 / -0.041
   * - MAJ3_X1
     - slow
     - 0.040 / +0.119
     - 0.293 / +0.857
     - 0.082 / -3.133
     - 0.035 / -0.050
   * - MAJ3_X1
     - fast
     - 0.038 / +0.115
     - 0.379 / +0.766
     - 0.078 / +0.248
     - 0.030 / -0.045
   * - FA_X1
     - typical
     - 0.035 / -0.138
     - 0.311 / +0.844
     - 0.031 / -5.607
     - 0.011 / -0.013
   * - FA_X1
     - slow
     - 0.037 / -0.117
     - 0.294 / +0.830
     - 0.037 / -3.446
     - 0.013 / -0.022
   * - FA_X1
     - fast
     - 0.034 / -0.134
     - 0.310 / +0.856
     - 0.029 / -2.747
     - 0.008 / -0.015

The bounds of ``ACCURACY`` hold the three cells together at each corner to a median of 0.1 % and a worst of 0.5 % in delay, 0.5 % and 1 % in slew, 0.5 % and 10 % in energy, and 0.1 % and 0.2 % in capacitance. The CI delays come out short of the tight ones and the largest slew differences are long. INV_X1, the fastest cell, has the largest median delay difference. The largest energy differences sit in the carry of FA_X1 at a slew of 0.0966 ns and heavy loads, where the carry's two side states are within 0.1 % in delay and the table takes the energy of whichever is slower (T9 of the review of the characterisation change). Against the sign-off re-simulation, ``make agreement`` gave a median of 0.000 % and a worst of 0.139 % in delay, and 0.035 % and 0.343 % in slew (``signoff run`` of the library characterised on 2026-12-21 with ``make lib WORKERS=6``), with 125 slew items re-simulated in several side states, 82 of them inside their states' range. The sign-off prints its figures to four digits, so most delay items read exactly 0 %.

Where the sum and carry of FA_X1 share a load, the sum's delay is 1.5 to 1.7 % shorter than with the carry at 1 fF (T6 of the same review), so its tables are that much optimistic where the carry drives less than the sum.

Each lever was measured on its own before it was kept. Costs are Newton iterations, which a run repeats whatever the machine's load, and the time of the tasks, which on this machine varied by 30 % in a day.

.. list-table::
   :header-rows: 1

   * - Lever
     - Measured
     - Kept
   * - One process for each input, every output measured in each transient
     - FA_X1's carry tables come from its sum's transients: 13,200 transients for the library at three corners against 16,800
     - yes
   * - Every output at the table's load
     - FA_X1 and FAP_X1 sum delays move by up to 4 %, and the worst delay difference from the sign-off re-simulation falls from 4.06 % to 0.14 %
     - yes
   * - Longest time step of a twentieth of the run, not a two-hundredth
     - 4.03 million iterations for INV_X1, MAJ3_X1 and FA_X1 at three corners against 5.35 million, 966 against 1327 s of tasks; accuracy in the table above against a median of 0.024 to 0.036 % and a worst of 0.18 to 0.25 % in delay with the shorter step
     - yes
   * - The load's charge measured behind a 0 V source
     - INV_X1's energy against the reference at the typical corner: a median of 0.29 % and a worst of 1.6 %, against 3.0 % and 17 % with C VDD\ :sup:`2` subtracted; 1.9 % more iterations
     - yes
   * - Screening the side states of a unate arc at nine points
     - 8 % of the library's iterations, and a wrong state at points off the screen at the slow and fast corners (T2)
     - no
   * - Both input edges in one transient
     - about a fifth fewer iterations on FA_X1's input A, but the second edge starts from the first edge's history, and the sum's delays move by up to 6 % from those of a start at the operating point, which the sign-off re-simulation makes
     - no
   * - Seven loads on seven copies of the cell in one transient
     - 1.13 to 1.30 times the time of seven transients (MAJ3_X1 input A, one side state, rising input, seven slews, two runs on one core), because each iteration evaluates every copy
     - no
   * - ``abstol`` of 1 nA a volt of the supply, as the sign-off re-simulation sets it, not ngspice's 1 pA
     - 283,619 iterations for FA_X1's input A at the typical corner against 303,193 (6.5 % fewer), and 8.41 million for the library against 8.96 million; the worst delay difference from the sign-off re-simulation fell from 0.139 % to 0.096 %, but INV_X1's slews moved to 1.28 % from the tight run at the slow corner, past the bound of 1 % (``make reference WORKERS=6``, second run of 2026-12-21)
     - no
   * - ``trtol`` 1 or 7
     - 35 to 60 % fewer iterations on MAJ3_X1 input A, slews 1.2 to 6.6 % off the reference in median, and tables that leave the sign-off re-simulation, which runs with the CI tolerances
     - no
   * - ``method=trap``
     - 21 % fewer iterations on MAJ3_X1 at equal accuracy against the reference, and a median slew difference of 0.085 % from a run with the sign-off re-simulation's options, close to the 0.1 % bar
     - no
   * - A shorter tail, 0.3 ns plus 20 ns a pF
     - 4 % fewer to 2 % more iterations, because the step follows the run's length
     - no
   * - Fewer processes
     - loading the models takes 0.3 s a process, against 2 s of transients for INV_X1's input and about 90 s for each input of FA_X1
     - no change
   * - Costliest task first, by side states times transistors
     - on 2 workers the same finish as an order by the measured task times (review of the characterisation change)
     - yes
   * - ``make kit`` out of ``make test``
     - nothing in CI reads the kit cells' Liberty; 60 to 65 s on 2 cores
     - yes

All together, the library at three corners takes 8.96 million iterations in 13,200 transients, against 15.84 million in 16,800 for the earlier characteriser's decks run again with an iteration count: 1.77 times fewer in all and 1.39 times fewer a transient. That is short of the six times that release 3 needs, because the solver's truncation tolerance sets the step in the ramp and the transition, and it is the tolerance with which the tables agree with the sign-off re-simulation (``todo:TRANSIENT_COST``). FA_X1 and FAP_X1 take 63 % of the iterations.

Sizing
------

``python -m fuma.sizing MAJ3_X1 FA_X1`` (``make sizing``) searches the device widths of MAJ3_X1 and FA_X1 for the least PDP, as Low Power Dynamic CMOS Full-Adder Cell, section IV, sizes its adders. The widths come in groups, each an NMOS and a PMOS width of the generator: for MAJ3_X1 the MIN3 network (``gate``) and the output inverter (``output``), and for FA_X1 the carry stage (``carry``), the sum stage (``sum``) and the two output inverters (``output``). MAJ3_X1 is sized with its output inverter, so it needs no inverters added for the comparison.

A candidate is written by the generator under its own name (``python -m fuma.circuits DIR CELL --name NAME --set group.wn=UM``), drawn, and extracted by ``signoff extract`` from a configuration in its own run folder under ``build/sizing/``. It is then simulated alone at the typical corner on the sized side of the bench ``energy_maj3p`` or ``energy_fap``, one ngspice thread a run, with the candidates shared among ``WORKERS`` processes. A candidate that fails to draw, extract or simulate is recorded with its reason and never chosen.

The search starts from the unsized widths. Each round takes the best candidate so far and tries, group by group, its NMOS and PMOS widths scaled together by 0.75, 1.25 and 1.5, and its PMOS width alone by 0.8 and 1.25, each rounded to the 5 nm grid. A width under 0.37 um (the search's floor, since a narrower NMOS beside a rail contact draws only in a wider cell) or over two fingers of the template's limits (1.94 um NMOS, 2.9 um PMOS) makes no candidate. The search stops when a whole round finds nothing better, or at 150 candidates a cell. A round of FA_X1 holds 15 candidates (three groups of five). In the record's run the FA_X1 search ended by convergence after 61 candidates and the MAJ3_X1 search after 29, where the earlier count of 40 had stopped FA_X1 with six moves of its third round untried. The kit's DRC deck then runs on the best candidate, and on the next best while one fails. The loop writes the chosen widths to ``fuma/circuits/sized.toml``, from which the generator builds MAJ3P_X1 and FAP_X1 (P for the least PDP), and the record of every candidate to ``doc/sizing.rst``.

The PDP of the sizing benches counts the energy that the drivers spend on the cell's inputs. Each side's last driver stage has a supply of its own, and a third driver chain with no cell gives what those stages spend on themselves. Without that energy, wider gates pass their cost to the stage before them: in the record's run, MAJ3_X1 candidate 12 (gate 0.925/1.4 um, output PMOS 0.895 um) has 3.6 % less PDP than the unsized cell on the cell's own supply (energy times delay, 11.92 fJ by 146.2 ps against 11.65 fJ by 155.2 ps), and 0.9 % more with its inputs counted. The comparison benches against the kit count it in the same way on both sides.

CI does not rerun the loop, because on 2 cores the loop with the characterisation of the library would take the whole run past 60 minutes (see Run times). ``make sizing-check`` reruns it with the machine's cores, writes the choice and record under ``build/sizing/``, and fails unless the chosen widths equal those of ``fuma/circuits/sized.toml`` (``--expect``); the record is not compared, because it holds the loop's time. CI rebuilds MAJ3P_X1 and FAP_X1 from the committed widths, and signoff judges them as library cells, with the rows ``maj3p_pdp_ratio`` and ``fap_pdp_ratio``. To change the sizing, run ``make sizing``, then ``make views``, and commit ``fuma/circuits/sized.toml``, ``doc/sizing.rst`` and the views.

Run times
---------

Release 1 was timed twice on 2026-12-19. The 8-core run is ``make venvs test`` in a fresh checkout of the commit before the release 1 repairs. The 2-core run is ``.ci/run`` on a clean clone of the commit with the repairs, under ``taskset -c 2,3`` so that ``nproc`` and ``WORKERS`` give 2.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores
     - 2 cores
   * - Unit tests
     - 96 s (320 tests)
     - 137 s (384 tests)
   * - Characterisation of the library, 45 processes at 3 corners
     - 62.0 s
     - 200.2 s
   * - Characterisation of the kit cells, 33 processes
     - 30.0 s
     - 73.2 s
   * - Block flow
     - 66 s
     - 55 s
   * - Whole run
     - 384 s
     - 656 s

Release 2 was timed on 2026-12-20. The 8-core run is ``make venvs test`` in a fresh checkout of 6527fd0 (the unit tests on ``WORKERS`` processes and the arcs with the most side states first), during part of which a reviewer's one-core runs shared the machine. The 2-core run is ``.ci/run`` on a clean clone of d62c8d7, under ``taskset -c 6,7``, with the other cores idle. The sizing loop is ``make sizing-check``: with 8 workers on 6527fd0 on the idle machine, and with 2 under ``taskset -c 4,5`` on 46ec9ed while a 2-core CI run took cores 6 and 7. The machine's speed changed during the day: on 8 workers with nothing else running, characterising the library took 480 s at 09:25, and after 11:00 626 s with the longest-first order and 660 s without it; the block flow took 104 s and later 141 s.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores
     - 2 cores
   * - Unit tests
     - 189 s (743 tests)
     - 338 s (782 tests)
   * - Characterisation of the library, 99 processes at 3 corners
     - 598.8 s
     - 1899.8 s
   * - Characterisation of the kit cells, 33 processes
     - 22.7 s
     - 65.2 s
   * - Block flow
     - 124 s
     - 148 s
   * - Whole run
     - 1233 s
     - 2975 s
   * - Sizing loop, not in CI
     - 460.4 s
     - 912.1 s

With the sizing loop, the 2-core run would take about 3890 s, past the 60 minutes that CI has. The characterisation of the library is 64 % of the 2-core run. Before the unit tests were spread over the workers and the arcs ordered, the 2-core run of 46ec9ed took 3198 s (library characterisation 1926.1 s), while a sizing loop ran on two other cores.

The characteriser of the CI-time repair (section Characterisation) was timed in ``.ci/run`` on a clean clone of 5ae6c2e under ``taskset -c 4,5``, so that ``nproc`` and ``WORKERS`` give 2, on 2026-12-21, with single-core runs of other work on the machine's other cores for part of the characterisation. The step times come from the ``==`` lines that ``make`` prints as each step begins.

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores
   * - System packages, tools and venvs
     - 75 s
   * - Schematics, GDS, LEF and extraction of the library and the kit cells
     - 65 s
   * - Characterisation of the library, 66 processes at 3 corners
     - 1336 s
   * - Unit tests
     - 405 s
   * - Block flow and its checks
     - 134 s
   * - ``signoff run``
     - 548 s
   * - ``make agreement``
     - under 1 s
   * - Whole run
     - 2564 s (42.7 min)

The 25 minutes that this repair aimed at are not reached (``todo:CI_TIME``). The characterisation of the library is still 52 % of the run, because its cost a transient fell by 1.39 times and not by six (section Solver settings and accuracy).

Release 3 adds DFFR_X1 (about 4,500 transient equivalents at three corners), TMRDFF_X1 (the same count on about four times the devices) and TFILT_X1 to CI, with their benches and a registered block. At today's cost a transient, the 2-core run would take about 91 minutes against the 45 minutes that release 3 has:

.. list-table::
   :header-rows: 1

   * - Line
     - 2 cores
     - Basis
   * - System packages, tools and venvs
     - 75 s
     - as measured
   * - Views of 13 cells
     - 80 s
     - as measured for 10, and three more cells
   * - Characterisation of the release 2 cells
     - 1336 s
     - as measured
   * - DFFR_X1, sequential arcs at 3 corners
     - 500 s
     - 4,500 transients at 0.22 s each, the cost of a transient of FA_X1 (28 devices) on one core
   * - TMRDFF_X1, sequential arcs at 3 corners
     - 1980 s
     - 4,500 transients on four times the devices
   * - TFILT_X1
     - 15 s
     - one input, one side state, 300 transients of a small cell
   * - Unit tests
     - 505 s
     - as measured, and about 100 s of tests for the new cells
   * - Registered block with its clock tree
     - 200 s
     - as measured, and the clock tree
   * - ``signoff run`` with the new cells and benches
     - 840 s
     - as measured, 40 % more for three cells, and the replica-upset bench (48 cases at 3 corners, about 1 s each)
   * - Whole run
     - about 5,500 s
     -

To fit, TMRDFF_X1's searches must start from DFFR_X1's results with brackets a few steps wide, so that the TMR cell costs about a fifth of the transients that a search from scratch takes, and the sequential searches of both cells must share transients wherever a grid point allows (``todo:TRANSIENT_COST``).

TMR cells
---------

TMRDFF_X1 (not built yet) holds three DFFR replicas and a MAJ3 voter in one row. The following rules apply to it, from the second review of the plan and the review of the changed plan.

* The cell is assembled from placed sub-cells (three replicas, the voter and tap columns), not ordered as one netlist, and a trial TMRDFF_X1 is routed before the router is extended for release 3.
* Each replica has its own clock and reset buffers, placed with that replica. The 10 um spacing rule covers every drain diffusion of a replica (storage nodes, clock and reset buffers, output driver), assigned to its replica through the extracted netlist, and ``fuma/spacing.py`` measures all of them. An upset of CLK or RESET_B ahead of the cell reaches all three replicas and is outside what the cell can close.
* A binding bench on the extracted cell flips the master and the slave of each replica in turn, for both data values, both clock levels and both RESET_B levels. It requires the flipped replica's own output to change and Q to stay correct. A planted fault wires the voter to Q1, Q1, Q3 and must be caught by it.
* Setup, hold, recovery and removal searches, and the reset function, require all three replicas to take the new state, not Q alone.
* D, CLK, RESET_B and the far replica's output cross the middle replica, more nets than the channel carries. Such nets run on horizontal Metal3 trunks with short Metal2 stubs, covered by OBS in the LEF, and the trunks are counted against the block's Metal3 tracks.
