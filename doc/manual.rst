Fuma reference manual
=====================

Fuma cells are drawn by the project's synthesiser from their Hdl21 schematics. The schematic is written to ``spice/CELL.spice`` and never derived from the layout, so LVS compares the drawing with the circuit as written. The synthesiser reads the same SPICE file, orders the transistors into a stick diagram, routes the cell in Metal1 and Metal2, and draws it with klayout.db from the rule table in ``fuma/rules.py``.

Row template
------------

The site ``FumaSite`` is 0.48 um wide and 5.04 um high (12 Metal1 tracks of 0.42 um). Rails are 0.44 um wide and centred on the row edges. Every cell carries two guard rings that serve as its well taps: a p+ ring around the NMOS half and an n+ ring in NWell around the PMOS half. The ring segments under the rails are the tap rows and hold one contact a site. The side segments are centred on the cell edges, so abutted cells share them, and the inner segments run between the two pad rows. The NWell lower edge is at 2.28 um in every cell.

``fuma/template.py`` computes the vertical plan from the rule table. For Wn = 0.74 um and Wp = 1.12 um it gives the table of the architecture exactly, and a finger may be at most Wn = 0.97 um and Wp = 1.45 um. A cell of 17 sites or more gets tap columns, one within every 14 sites, because the deck measures LU.d and LU.d1 along the tie diffusion and the uncontacted inner segments are otherwise too far from a contact.

pSD gaps narrower than pSD.b are filled where the fill keeps pSD.d from n+ diffusion. A one-site cell therefore covers its NMOS half with one pSD rectangle.

Stick diagram
-------------

Each column of the stick diagram holds one NMOS over one PMOS with the same gate net. ``fuma/stick.py`` pairs the devices, searches gate orders and device orientations for a common Euler path of the two diffusion graphs, and keeps the orders with the fewest diffusion breaks. The search visits devices in name order and stops after a stated count of candidates (4,000), so a rebuild gives the same cell. A netlist whose gate nets drive unequal numbers of NMOS and PMOS devices, or whose bulks are not on the rails, is refused with an error that names the net or device.

A device wider than the template's finger limit (0.97 um NMOS, 1.45 um PMOS) is split by the generator into the fewest fingers that fit, of equal width on the 5 nm grid, before the search. The schematic keeps the single device, and LVS merges the parallel fingers. Fillers have no devices and are drawn from the frame alone, at the width the drawing's filler table gives.

Columns alternate between diffusion and gate at a pitch of 0.48 um, so gates stand 0.96 um apart against the contacted gate pitch of 0.51 um. Every column lies on a vertical routing track, so every pin has an on-grid access point without a search over the width slack. A diffusion break inserts one empty column. The cell width is the number of columns plus one site. The cost is area: INV_X1 takes 4 sites and MAJ3_X1 14 (see the cell report).

Routing
-------

``fuma/route.py`` routes each cell as a channel.

* A diffusion column on a rail is strapped to that rail in Metal1.
* A net that lies in one half only and has no pin is joined on the contact row next to the pad row (the join row), if no other net leaves that half between its ends. Rail columns under the join keep their contacts on the rail side, at least M1.b from the join.
* Every other net is strapped into the middle channel. A gate column carries a Metal1 strap from its NMOS pad to its PMOS pad, and a diffusion net that lies in both halves of one column carries a through strap.
* The straps of one net are joined by a lane. A lane that passes no other net's strap is Metal1 on track 5 or 6. A lane that passes another strap is Metal2 on track 4, 5 or 6, with a Via1 on each strap it joins. Lanes are assigned by the left-edge method.
* Each pin gets an access point, a column and track where a router via can land on the pin's Metal1 with no Metal2 of the cell on that track nearby. Gate straps reach up to track 7 for this unless a PMOS join passes over them.

Metal2 lanes and access points use only the tracks where a via landing fits on a gate strap between the two pad contacts, so a cell with Wn above 0.915 um loses track 4. An in-half join is refused where the devices it passes differ in width. Orderings are ranked by breaks, then by the number of lanes and Metal2 lanes, then by width. An ordering that does not route or leaves a pin without access is dropped, and a cell with no routed ordering fails with an error. Widening a cell adds no lane, so no widening is tried.

An access point is a grid point on the pin where the Metal1 landing of a Via1 fits, the via's Metal2 pad keeps M2.b from the cell's Metal2 in one orientation, and a vertical Metal2 wire from it reaches the top or the bottom of the cell. The router picks such a point for each pin and labels the pin there, and the LEF test finds the same points in the written abstracts.

The topmost NMOS contact and the lowest PMOS contact keep 0.085 um from the diffusion edge on the pad side. Diffusion contacts at the ends of a strip move inward by up to 5 nm where the side pSD of the ring would otherwise come within pSD.d of the diffusion.

Views
-----

The LEF abstract gives the size on ``FumaSite``, the rails as VDD and VSS with ``SHAPE ABUTMENT``, each signal pin's Metal1, and every other Metal1 and all Metal2 as OBS. The rails keep their full 0.44 um width across the row edge, as in the kit's own abstracts. The Verilog model is a gate-level description of the function. Specify delays come with the Liberty files.

Characterisation
----------------

``python -m fuma.characterise CELL...`` writes ``PREFIX_CORNER.lib`` for each corner of the locked limits file from the netlists that ``signoff extract`` writes to ``build/extracted/``. ``make lib`` runs it on the library into ``build/lib/``, and ``make views`` copies the result to ``lib/``. ``make kit`` runs the same code on sg13g2_inv_1, sg13g2_buf_2, sg13g2_nand2_1 and sg13g2_o21ai_1 into ``build/kit/``.

Each arc at each corner is one ngspice process (one thread) in its own run folder, and holds every grid point, side state and edge of the arc, together with the related pin's capacitance runs. The leakage of each cell at each corner is a second process. Processes run in a pool whose size defaults to the machine's cores (``WORKERS`` in the Makefile).

.. list-table::
   :header-rows: 1

   * - Figure
     - Method
   * - Delay and slew tables
     - 7 by 7 on the kit's grids (slew 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF), 50 % delay thresholds and 20 to 80 % slew thresholds. The input is a straight ramp whose 20 to 80 % time is the table's slew, from an ideal source, and the load a capacitor.
   * - Side states
     - Every side state that sensitises the arc is simulated, and each table point holds the slowest one. The slew and energy at that point come from the same state.
   * - Internal energy
     - Supply charge times VDD over the run, less the leakage over the same time, less the load's C VDD\ :sup:`2` on the rising output edge, in pJ.
   * - Pin capacitance
     - Charge from the pin's source over the swing, on a 50 ps edge into a 1 fF load, averaged over the sensitising states.
   * - Leakage
     - Supply power at the operating point of every input vector, as ``leakage_power`` with its ``when``, and their mean as ``cell_leakage_power``.

Verilog specify delays are the middle point (slew 0.3294 ns, load 0.0648 pF) of the committed typical tables, so a rebuilt Verilog model follows the committed Liberty and never a fresh run's noise.

The transient runs take at least 200 time steps each. In a run of MAJ3_X1 and INV_X1 at the slow corner on 2026-12-19 against 400 steps, 50 and 100 steps left the delays and slews within 0.8 % but moved the internal energy of the first slew row by up to 8 %, because the energy is the difference of two larger charges, while 200 steps kept it within 0.8 %.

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

TMR cells
---------

TMRDFF_X1 (not built yet) holds three DFFR replicas and a MAJ3 voter in one row. The following rules apply to it, from the second review of the plan and the review of the changed plan.

* The cell is assembled from placed sub-cells (three replicas, the voter and tap columns), not ordered as one netlist, and a trial TMRDFF_X1 is routed before the router is extended for release 3.
* Each replica has its own clock and reset buffers, placed with that replica. The 10 um spacing rule covers every drain diffusion of a replica (storage nodes, clock and reset buffers, output driver), assigned to its replica through the extracted netlist, and ``fuma/spacing.py`` measures all of them. An upset of CLK or RESET_B ahead of the cell reaches all three replicas and is outside what the cell can close.
* A binding bench on the extracted cell flips the master and the slave of each replica in turn, for both data values, both clock levels and both RESET_B levels. It requires the flipped replica's own output to change and Q to stay correct. A planted fault wires the voter to Q1, Q1, Q3 and must be caught by it.
* Setup, hold, recovery and removal searches, and the reset function, require all three replicas to take the new state, not Q alone.
* D, CLK, RESET_B and the far replica's output cross the middle replica, more nets than the channel carries. Such nets run on horizontal Metal3 trunks with short Metal2 stubs, covered by OBS in the LEF, and the trunks are counted against the block's Metal3 tracks.
