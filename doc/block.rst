Routed block
============

The routed block is a four-bit ripple-carry adder in triple-modular redundancy, written as RTL in ``block/tmr_adder.v`` and taken through synthesis, placement and routing by OpenROAD through ORFS on the ihp-sg13g2 platform. The module ``adder4`` adds A, B and CI with ``+``. The top ``tmr_adder`` instantiates it three times on the same inputs, the third time inside the wrapper ``adder4_sized``, and votes each of the five outputs S[3:0] and CO over the three copies. A two-bit constant output ``version`` gives the block a tie. ``make block`` runs the flow in ``build/block/work``, checks the netlists, reports timing and power, and copies ``6_final.odb`` and ``6_final.gds`` to ``build/block/``, where the ``[routed]`` section of ``signoff/fuma.toml`` names them.

Mapping
-------

yosys-abc stops with an assertion when it maps an adder onto a library without two-input gates, so the adders and the votes are mapped by yosys before abc, with ORFS's own synthesis script:

* ``adder4`` carries ``keep_hierarchy``, so the three copies stay apart. Flattened, yosys merges identical logic and leaves one adder behind three equal vote inputs.
* After yosys's generic synthesis, ``extract_fa`` finds four full adders in ``adder4``, and the techmap ``block/fuma_map.v`` (ORFS's ``ADDER_MAP_FILE``) turns each into FA_X1, a plain ripple from CI to CO.
* The vote modules and ``adder4_sized`` reach synthesis as empty boxes (``SYNTH_BLACKBOXES``), and the same techmap replaces them: ``vote`` by MAJ3_X1, ``vote_sized`` by MAJ3P_X1, ``vote_inverted`` by MIN3_X1 and INV_X1, and ``adder4_sized`` by a ripple of four FAP_X1. S[0] is voted by MAJ3P_X1, S[1] through MIN3_X1 and INV_X1, and S[2], S[3] and CO by MAJ3_X1.
* abc with the library's Liberty is then given no gate. ORFS's ``hilomap`` maps the constant onto TIE, and ``insbuf`` puts a BUF_X2 between each tie and its output port.

The flow then buffers every port with BUF_X2 and otherwise keeps the netlist as mapped: timing-driven placement, the repair of tie fanout, and the repairs after clock-tree synthesis and global routing are off, and the other repairs found nothing to do. The flow's filler step closes the rows with FILL4 and FILL1, so every row cell of the library is in the block. No tap cells are inserted, because every Fuma cell carries its own taps.

``make block`` checks this with ``python -m fuma.block``, and fails if a check fails:

* the synthesised netlist holds library cells alone;
* every run of abc with the Liberty in the synthesis log was given every module of the synthesised netlist and counted no gate in any, and the log goes on past the last such run (the config sets ``YOSYS_FLAGS`` empty, so that yosys writes its whole log);
* every synthesised instance is in the final netlist with the same cell, and the flow added only fillers and BUF_X2 with a pin on a port;
* the cells behind each vote input, followed back through plain assignments and stopping at the input port buffers that the copies share, are at least one, and share no cell with those behind the vote's other two inputs, so no copy feeds two inputs of one vote and no two copies are merged;
* yosys proves the final netlist, with each cell's function from the typical Liberty, equal to the RTL at every output and at every vote input, each vote input against the copy that the RTL gives it (a vote cell ``vote3.vote`` stands for the RTL vote ``vote3``). At the outputs alone, two good copies outvote a bad one, so a fault confined to one copy would pass.

The last two checks and the port condition of the third came from the review of the block (Design review, section Review of the routed block), whose seven one-copy faults and five merges of copies had passed the earlier checks. The proof does not use yosys's ``-ignore_gold_x`` of ``miter``: with it, test netlists whose vote input, or whose output, was 1 where the RTL gives 0 were proved equal.

Configuration
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``SC_LEF``, ``ADDITIONAL_LEFS``
     - ``lef/fuma_site.lef``, then the cell abstracts
     - the site must be read before the cells; ``SC_LEF`` takes one file
   * - ``TYP_LIB_FILES``, ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``
     - ``lib/fuma_CORNER.lib``
     - the project's Liberty in place of the kit's
   * - ``ADDER_MAP_FILE``, ``SYNTH_BLACKBOXES``
     - ``block/fuma_map.v``; the vote modules and ``adder4_sized``
     - the adders and votes are mapped before abc
   * - ``YOSYS_FLAGS``
     - empty
     - the whole synthesis log, in which the block check reads abc's gate counts
   * - ``PLACE_SITE``, tie, buffer and driver cells, ``DONT_USE_CELLS``, latch and clock-gate maps
     - ``override export``
     - the platform sets them after the design configuration is read
   * - ``MAKE_TRACKS``
     - ``block/make_tracks.tcl``, 0.48 by 0.42 um on Metal1 to Metal5
     - the cells' pins lie on this grid
   * - ``PDN_TCL``
     - ``block/pdn.tcl``: Metal1 followpins 0.44 um wide, Metal4 straps
     - the kit's TopMetal straps do not fit a core under 75.6 um
   * - ``CORE_MARGIN``
     - 20.16 um
     - a multiple of 5.04 and of 0.48 um, so rows and tracks line up
   * - ``GPL_TIMING_DRIVEN``, ``SKIP_REPAIR_TIE_FANOUT``, ``SKIP_CTS_REPAIR_TIMING``, ``SKIP_INCREMENTAL_REPAIR``
     - 0, 1, 1, 1
     - the netlist stays as mapped
   * - ``FILL_CELLS``
     - FILL4 FILL1
     - fillers alone, no decap

Timing and power
----------------

``block/report.tcl`` loads the final database with the flow's SDC and SPEF into OpenROAD's OpenSTA, at the typical corner (``lib/fuma_typ_1p20V_25C.lib``) and the slow corner (``lib/fuma_slow_1p08V_125C.lib``), one Liberty file a report. The flow extracts the SPEF once, with the platform's one set of extraction rules, so the slow figures pair slow cells with the same nominal wires; the kit columns below do the same. The SDC times every path from an input to an output against a virtual clock of 10 ns with no input or output delay and 5 fF on each output, so the worst arrival is the worst delay. Power is OpenSTA's vectorless estimate with every input toggling 0.2 times a clock period at a duty of 0.5 (the script takes an activity from 0 to 1), which propagates switching probabilities through the cells' functions and counts no glitch. OpenSTA also gives a tie's output the inputs' activity, though it never switches: in the per-instance run below, the ties and the buffers behind them add 0.72 uW to the Fuma figure at the typical corner and 0.20 uW to the kit's. ``tests/test_report.py`` checks the script's choice of the worst path, its refusals of missing and garbled inputs, and its delay and power for two one-buffer chains against a hand calculation from the Liberty tables.

The figures below are those that ``make block`` printed on 2026-12-20 with 8 workers, and the cell area and die of the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
   * - Worst delay
     - 1.174 ns
     - 1.880 ns
   * - Worst path
     - B[0], its BUF_X2, the carry of bits 0 to 2 and the sum of bit 3 in FA_X1 of the first copy, the MAJ3_X1 vote of S[3], its BUF_X2
     - the same
   * - Power (internal, switching, leakage)
     - 54.96 uW (36.91, 18.04, 0.010)
     - 44.04 uW (29.72, 14.28, 0.043)
   * - Cell area
     - 989.5 um2 (36 cells, 16 of them BUF_X2)
     -
   * - Die
     - 87.715 by 87.715 um
     -
   * - Wire length
     - 916 um: Metal2 381 um, Metal3 445 um, Metal4 89 um
     -
   * - Detailed routing
     - 3 iterations, no violation
     -

The worst path ends at S[3] and not at CO, because the sum output of FA_X1 is slower than its carry. The outputs ``version`` are driven by ties and have no timed path. The routed check of ``signoff run`` finds no DRC violation in the block's GDS and matches its devices in LVS. Antennas and metal density of the block are not judged.

Comparison with the kit
-----------------------

``make compare`` takes the same RTL and SDC through the same ORFS flow onto the kit's own cells, once as the TMR adder and once as the single adder ``adder4``, both with ``block/kit/config.mk``, and the Fuma flow once more with ``adder4`` as the top. The kit runs use the platform's defaults and no Fuma cell or view: its cells, its Liberty, its abc mapping and its port buffering. They set only the core utilisation and margin of the Fuma block, and its power grid ``block/pdn.tcl`` on the kit's Metal1 rails, because the platform's TopMetal straps stop the flow (PDN-0185) on a core narrower than about 54 um. ``block/report.tcl`` then reports each run at both corners with the kit's ``sg13g2_stdcell_typ_1p20V_25C.lib`` and ``sg13g2_stdcell_slow_1p08V_125C.lib`` from the platform. The kit runs are measurements for this table and sign-off does not judge them. In the kit's TMR run, the synthesised netlist keeps ``adder4`` and ``adder4_sized``, and the final netlist holds 21 cells under each of ``add0/``, ``add1/`` and ``add2/add/``, so its three copies stayed apart.

The Fuma TMR figures are those of ``make block`` above; the other three columns are from ``make compare`` on 2026-12-20 with 8 workers. Power is at activity 0.2, as above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Fuma TMR
     - Kit TMR
     - Fuma single
     - Kit single
   * - Cell area (um2)
     - 989.5
     - 1048.7
     - 406.4
     - 344.7
   * - Cells
     - 36
     - 102
     - 18
     - 35
   * - Die (um)
     - 87.715
     - 91.940
     - 64.415
     - 66.675
   * - Worst delay, typical (ns)
     - 1.174
     - 1.004
     - 0.986
     - 0.571
   * - Worst delay, slow (ns)
     - 1.880
     - 1.575
     - 1.575
     - 0.900
   * - Power, typical (uW)
     - 54.96
     - 47.87
     - 19.45
     - 13.89
   * - Power, slow (uW)
     - 44.04
     - 37.50
     - 15.60
     - 10.95

The Fuma TMR adder takes 5.6 % less cell area than the kit's, on a die 4.6 % narrower, although its row is 1.33 times as high: a mirror FA_X1 is as wide as the kit's mapped one-bit adder, and a vote is one cell where the kit's abc mapping spends three on average.

Fuma is worse in delay and power:

* The TMR adder is 17 % slower at the typical corner and 19 % at the slow corner. Its carry ripples through four FA_X1, about 0.2 ns a bit, where abc maps the kit's ``+`` as a lookahead of a21oi, nor3 and o21ai cells ending in xnor2. The single adder shows the same: 0.986 ns against 0.571 ns.
* The TMR adder draws 15 % more power at the typical corner and 17 % more at the slow corner. By instance (OpenROAD's ``report_power -instances`` on the same databases at the typical corner, run on 2026-12-20 outside the Makefile), the port buffers draw 15.1 uW against the kit's 9.6 uW, because the library's only buffer is BUF_X2 and the kit flow buffers with sg13g2_buf_1. The adders draw 33.0 uW against 26.4 uW. The votes draw 6.1 uW against 7.0 uW for the kit's vote logic, and the kit flow's eight placement buffers another 4.5 uW. The energy bench, which simulates every ordered pair of input vectors with their glitches, gives FA_X1 11 % less PDP than the kit's mapped one-bit adder (Comparison with the kit, typical corner). This estimate counts no glitch, and the kit's lookahead mapping is not the one-bit mapping of that bench. Which of the two accounts for the adders' gap was not isolated.
* The single Fuma adder takes 18 % more cell area than the kit's: its four FA_X1 and 14 BUF_X2 against 21 small kit cells and 14 sg13g2_buf_1.

Dense block
-----------

The dense block measures pin access in a block denser than the TMR adder. ``python -m fuma.dense`` writes ``block/dense/dense.v`` from the seed 2026: 400 row cells (64 FA_X1, 40 FAP_X1, 64 MAJ3_X1, 40 MAJ3P_X1, 56 MIN3_X1, 72 INV_X1, 52 BUF_X2 and 12 TIE), 48 inputs and 32 outputs. Each cell takes its inputs from the primary inputs and from the outputs of cells made before it, mostly from the 48 nets made last, so the netlist has no combinational loop and its wiring stays local. A cell output drives at most four inputs and a tie output two. Every net that drives nothing is an output, and cell outputs drawn at random bring the outputs to 32. The test of the generator holds the committed netlist equal to a fresh one.

``make dense`` routes it through ORFS with ``block/dense/config.mk``, which includes the block configuration and sets ``SYNTH_NETLIST_FILES`` to the netlist, so synthesis copies it unchanged. Ports are not buffered (``DONT_BUFFER_PORTS=1``), the SDC's 100 ns clock leaves the repairs nothing to do, the core utilisation is 90 % with a placement density of 0.93, and detailed routing runs with ``-or_seed 7`` and a DRC report after every pass. The flow writes no report after the first pass, so ``make dense`` runs detailed routing once more from the same global route, stopped after that pass (``-droute_end_iter 0``). ``block/dense/pins.tcl`` writes every placed pin shape, and ``python -m fuma.droute`` reads the route log, the first-pass report, the pin shapes and the global-route log into ``build/dense/report.txt``. A first-pass marker is counted at every cell pin of its nets whose Metal1 comes within M2.b (0.21 um) of it, because the router's via pads stand over the pins. The report refuses a log without passes, a pass without its count, a first-pass report whose count differs from the route log's, and any line it cannot read. The block is a measurement and ``make test`` does not run it.

Both runs below are ``make dense WORKERS=3`` on 2026-12-20. The first has the cells of 6454b58, from the files of 1339512, and the second the cells of 3b8f605, in which the in-cell Metal2 stands below its track and no two pins' access points are neighbours (reference manual, sections Placement and Routing). With FA_X1 and FAP_X1 one site wider, the placed utilisation rose from 91 to 92 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - 6454b58 cells
     - 3b8f605 cells
   * - Violations after each pass
     - 417, 141, 135, 6, 1, 1, 0
     - 147, 5, 4, 0
   * - Passes
     - 7
     - 4
   * - First-pass Metal2 spacing markers
     - 345
     - 70
   * - Vertical resource, Metal2 against Metal4 (global route)
     - 2985 / 5075 = 0.588
     - 2964 / 5132 = 0.578
   * - ORFS flow up to the routed database
     - 248 s
     - 139 s

First-pass violations by cell and pin, the largest groups of either run:

.. list-table::
   :header-rows: 1

   * - Cell and pin
     - 6454b58 cells
     - 3b8f605 cells
   * - MAJ3_X1 C
     - 95
     - 4
   * - MAJ3_X1 B
     - 80
     - 3
   * - MAJ3P_X1 B
     - 55
     - 1
   * - MAJ3P_X1 C
     - 54
     - 2
   * - FA_X1 A
     - 44
     - 1
   * - MIN3_X1 A
     - 25
     - 2
   * - FAP_X1 A
     - 20
     - 0
   * - MAJ3_X1 A
     - 12
     - 2
   * - FA_X1 CI
     - 1
     - 16
   * - MAJ3_X1 Y
     - 1
     - 7
   * - No pin within 0.21 um
     - 90
     - 81
   * - All markers
     - 417
     - 147

On the 6454b58 cells, the groups of MAJ3_X1 and MAJ3P_X1 are B and C, whose only access points stood 0.48 um apart on track 6, so that via pads laid across Metal2 came 0.19 um apart, and pads laid along Metal2 came 0.175 um from the in-cell Metal2 on track 5. FA_X1 and FAP_X1 pin A, at track 7 over the Metal2 on track 6, could take only a pad across Metal2. That pad stands 0.175 um from the 0.21 um pad of the router's Via2 one track above, a same-net spacing marker that took the router the most passes to clear.

The aim of at most three passes is not reached. On the 3b8f605 cells, the markers left after the first pass are same-net Metal2 spacing of the router's own vias. At MAJ3_X1 C, MAJ3P_X1 C, MIN3_X1 Y and FA_X1 CI the router still lays a Via1 pad across Metal2 one track from its Via2, at points where a pad along Metal2 fits, or takes an off-grid point on FA_X1 CI's third strap between two trunks and jogs 0.24 um to the grid on Metal2. In flipped rows, MAJ3_X1 and MAJ3P_X1 C also meet the 0.01 um by which the router lengthens a Via1 and a Via2 one track apart to reach M2.d, which brings their Metal2 to 0.20 um from the trunk below. A trunk 0.045 um below its track would clear that, but in a build from an uncommitted tree it took FAP_X1 to 24 sites, so it was not taken.

Flow times
----------

The Fuma block's flow took 104 s in ``make block`` with 8 workers on 2026-12-20, on an otherwise idle machine (the flow step alone, from the ``block flow`` line, which ``make block`` now also writes to ``build/block/flow_time.txt``). In ``make compare`` with 8 workers the same day, the kit's TMR flow took 87 s, the kit's single adder 71 s and the Fuma single adder 104 s. In the 2-core run of ``.ci/run`` on a clean clone of d62c8d7 (under ``taskset -c 6,7``), the Fuma block's flow took 148 s. The machine's speed changed during that day, and a later 8-worker run of the same flow took 141 s (reference manual, section Run times).
