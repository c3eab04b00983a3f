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

The flow's port buffering then puts a BUF_X2 on each of the 14 ports A, B, CI, S and CO. It leaves the two ``version`` outputs alone, which the BUF_X2 of ``insbuf`` drive, so the block holds 16 BUF_X2 (``make block`` reports 2 from synthesis and 14 added by the flow, each on a port). The flow otherwise keeps the netlist as mapped: timing-driven placement, the repair of tie fanout, and the repairs after clock-tree synthesis and global routing are off (``block/switches.mk``), and the other repairs found nothing to do. The flow's filler step closes the rows with FILL4 and FILL1, so every row cell of the library is in the block. No tap cells are inserted, because every Fuma cell carries its own taps.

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
     - 0, 1, 1, 1, in ``block/switches.mk``
     - the netlist stays as mapped; ``make compare`` runs the kit with the same file
   * - ``FILL_CELLS``
     - FILL4 FILL1
     - fillers alone, no decap

Timing and power
----------------

``block/report.tcl`` loads the final database with the flow's SDC and SPEF into OpenROAD's OpenSTA, at the typical corner (``lib/fuma_typ_1p20V_25C.lib``) and the slow corner (``lib/fuma_slow_1p08V_125C.lib``), one Liberty file a report. The flow extracts the SPEF once, with the platform's one set of extraction rules, so the slow figures pair slow cells with the same nominal wires; the kit figures below do the same. The SDC times every path from an input to an output against a virtual clock of 10 ns with no input or output delay and 5 fF on each output, so the worst arrival is the worst delay. Power is OpenSTA's vectorless estimate with every input toggling 0.2 times a clock period at a duty of 0.5 (the script takes an activity from 0 to 1), which propagates switching probabilities through the cells' functions and counts no glitch. OpenSTA also gives a tie's output the inputs' activity, though it never switches: by instance (Comparison with the kit), the ties and the buffers behind them add 0.71 uW to the Fuma figure at the typical corner, 0.50 uW to the kit's with the Fuma switches and 0.21 uW to the kit's with the platform's defaults. ``tests/test_report.py`` checks the script's choice of the worst path, its refusals of missing and garbled inputs, and its delay and power for two one-buffer chains against a hand calculation from the Liberty tables.

The figures below are those of the report of ``make block`` in ``.ci/run`` on a clean clone of the commit that brings them, on 2026-12-21 with 8 workers, on the cells of b0f85f1 with the Liberty of ed13724; the cell area, die and routing are from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
   * - Worst delay
     - 1.157 ns
     - 1.855 ns
   * - Worst path
     - B[0], its BUF_X2, the carry of bits 0 to 2 and the sum of bit 3 in FA_X1 of the first copy, the MAJ3_X1 vote of S[3], its BUF_X2
     - the same
   * - Power (internal, switching, leakage)
     - 44.01 uW (26.05, 17.95, 0.010)
     - 35.22 uW (20.96, 14.22, 0.044)
   * - Cell area
     - 1008.8 um2 (36 cells, 16 of them BUF_X2)
     -
   * - Die
     - 88.295 by 88.295 um
     -
   * - Wire length
     - 995 um: Metal2 346 um, Metal3 578 um, Metal4 70 um
     -
   * - Detailed routing
     - 2 iterations, no violation
     -

The worst path ends at S[3] and not at CO, because the sum output of FA_X1 is slower than its carry. The outputs ``version`` are driven by ties and have no timed path. The routed check of ``signoff run`` finds no DRC violation in the block's GDS and matches its devices in LVS. Antennas and metal density of the block are not judged.

Comparison with the kit
-----------------------

``make compare`` takes the same RTL and SDC through the same ORFS flow onto the kit's own cells, as the TMR adder and as the single adder ``adder4``, and runs the Fuma flow once more with ``adder4`` as the top. Each kit design is run twice. ``block/kit/config.mk`` keeps the platform's flow defaults and gives what a user of the kit gets. ``block/kit/switched.mk`` reads it and adds the Fuma block's flow switches from ``block/switches.mk``, so that both libraries pass through the same flow steps. The kit runs use no Fuma cell or view, but the kit's cells, its Liberty, its abc mapping and its port buffering. They set only the core utilisation and margin of the Fuma block, and its power grid ``block/pdn.tcl`` on the kit's Metal1 rails, because the platform's TopMetal straps stop the flow (PDN-0185) on a core narrower than about 54 um. The kit runs are measurements for this section and sign-off does not judge them.

The two kit configurations differ in four flow settings:

.. list-table::
   :header-rows: 1

   * - Setting
     - Platform
     - Fuma
     - Step when enabled
   * - ``GPL_TIMING_DRIVEN``
     - 1
     - 0
     - the synthesis buffers are removed before global placement (``remove_buffers``), which is then timing-driven and repairs slew, capacitance and fanout as it places
   * - ``SKIP_REPAIR_TIE_FANOUT``
     - 0
     - 1
     - each load of a tie gets its own tie cell in floorplanning
   * - ``SKIP_CTS_REPAIR_TIMING``
     - 0
     - 1
     - timing repair after clock-tree synthesis
   * - ``SKIP_INCREMENTAL_REPAIR``
     - 0
     - 1
     - design and timing repair with the parasitics of global routing

Every other flow step runs in both at the platform's settings: port buffering (``DONT_BUFFER_PORTS`` 0), the setup repair of floorplanning in place of the removal of abc's buffers (``REMOVE_ABC_BUFFERS`` 0), the resizer's ``repair_design`` after global placement, abc's speed script (``ABC_AREA`` 0) with a load of 6 fF (``ABC_LOAD_IN_FF``), and ``MATCH_CELL_FOOTPRINT`` 1. No setup repair found a violation in any run, because every path takes about 1 ns of the 10 ns clock. The Fuma configuration further names its own tie, buffer and abc driver cells (BUF_X2 where the platform names sg13g2_buf_1 and sg13g2_buf_4), fills with FILL4 and FILL1 where the platform adds decap cells, and maps the adders and votes before abc (see Mapping). These settings follow from the library and not from the flow.

Both kit TMR runs start from the same synthesised netlist. It keeps ``adder4`` and ``adder4_sized``, and each final netlist holds 21 cells under each of ``add0/``, ``add1/`` and ``add2/add/``, so the three copies stayed apart. Eight of its input nets drive 9 or 12 pins, more than the ``default_max_fanout : 8`` of the kit's Liberty, and the flow buffers them:

* With the platform's defaults, global placement removes the six buffers of synthesis and puts eight sg13g2_buf_1 (``place30`` to ``place37``) on those nets. Each ``version`` output gets its own tie, which then drives the port directly.
* With the Fuma switches, the six synthesis buffers stay, two behind the ties and four between the votes of S and their output port buffers, and ``repair_design`` puts ten sg13g2_buf_1 (``fanout15`` to ``fanout24``) on the eight nets.

The kit TMR adder thus holds 110 cells with the Fuma switches against 102 with the defaults, eight more sg13g2_buf_1 or 58.1 um2. The Fuma Liberty sets no maximum fanout, and no net of the Fuma block drives more than three pins. The single kit adder has no net of more than four pins, no tie and no buffer from synthesis, and both of its runs gave the same final netlist.

``block/report.tcl`` reports each run at both corners. The kit runs are built with the platform's copy of the kit's Liberty in ORFS, revision 0.1.3, and reported with it (``sg13g2_stdcell_typ_1p20V_25C.lib`` and ``sg13g2_stdcell_slow_1p08V_125C.lib``). ``make compare`` also reports the same databases with revision 0.1.4 from the kit's ``libs.ref`` under ``$PDK_ROOT``, into the files ``*_ref_typ.txt`` and ``*_ref_slow.txt``. Both revisions set the maximum fanout of 8.

The Fuma TMR figures below are those of the table above. The other runs are from ``make compare WORKERS=8`` on 2026-12-21, on the same cells and Liberty, after a ``make block`` with 8 workers whose report equals that of the CI run; the kit runs gave the same figures as the runs of 2b43b64 with 3 workers on 2026-12-20. Power is at activity 0.2, as above. The kit's power includes the leakage of its fill and decap cells, 0.07 uW at the typical corner, which its cell area and cell count leave out.

.. list-table::
   :header-rows: 1

   * - Run
     - Cells
     - Cell area (um2)
     - Die (um)
     - Delay, typical (ns)
     - Delay, slow (ns)
     - Power, typical (uW)
     - Power, slow (uW)
   * - Fuma TMR
     - 36
     - 1008.8
     - 88.295
     - 1.157
     - 1.855
     - 44.01
     - 35.22
   * - Kit TMR, Fuma switches
     - 110
     - 1106.8
     - 91.940
     - 1.026
     - 1.615
     - 51.59
     - 40.48
   * - Kit TMR, defaults
     - 102
     - 1048.7
     - 91.940
     - 1.004
     - 1.575
     - 47.87
     - 37.50
   * - Fuma single
     - 18
     - 406.4
     - 64.415
     - 0.981
     - 1.569
     - 15.37
     - 12.32
   * - Kit single, defaults or Fuma switches
     - 35
     - 344.7
     - 66.675
     - 0.571
     - 0.900
     - 13.89
     - 10.95
   * - Kit TMR, Fuma switches, Liberty 0.1.4
     -
     -
     -
     - 1.082
     - 1.700
     - 54.44
     - 42.51
   * - Kit TMR, defaults, Liberty 0.1.4
     -
     -
     -
     - 1.058
     - 1.658
     - 50.67
     - 39.51
   * - Kit single, Liberty 0.1.4
     -
     -
     -
     - 0.602
     - 0.941
     - 14.48
     - 11.38

The gaps of Fuma are its figure over the kit's less one, with the kit's Liberty 0.1.3 unless the row names 0.1.4:

.. list-table::
   :header-rows: 1

   * - Gap of Fuma
     - TMR, kit with Fuma switches
     - TMR, kit with defaults
     - Single
   * - Cell area
     - -8.9 %
     - -3.8 %
     - +17.9 %
   * - Delay, typical
     - +12.8 %
     - +15.2 %
     - +71.8 %
   * - Delay, slow
     - +14.8 %
     - +17.8 %
     - +74.4 %
   * - Power, typical
     - -14.7 %
     - -8.0 %
     - +10.7 %
   * - Power, slow
     - -13.0 %
     - -6.1 %
     - +12.5 %
   * - Delay, typical, 0.1.4
     - +6.9 %
     - +9.3 %
     - +63.1 %
   * - Delay, slow, 0.1.4
     - +9.1 %
     - +11.9 %
     - +66.7 %
   * - Power, typical, 0.1.4
     - -19.2 %
     - -13.1 %
     - +6.1 %
   * - Power, slow, 0.1.4
     - -17.2 %
     - -10.9 %
     - +8.2 %

With the same flow switches, the Fuma TMR adder takes 8.9 % less cell area than the kit's, on a die 4.0 % narrower, although its row is 1.33 times as high: a mirror FA_X1 is as wide as the kit's mapped one-bit adder, and a vote is one cell where the kit's abc mapping spends three on average, while the sized FAP_X1 of the third copy takes two sites more than FA_X1. The single Fuma adder takes 17.9 % more cell area than the kit's, because its four FA_X1 and 14 BUF_X2 stand against 21 small kit cells and 14 sg13g2_buf_1. The Fuma TMR adder draws 14.7 % less power than the kit's with the same switches and 8.0 % less than with the defaults at the typical corner, because its adder copies and votes draw less and it needs no fanout buffer (Power by instance). The single Fuma adder draws 10.7 % more than the kit's: it has no vote or fanout buffer to gain on, and its 14 port buffers are BUF_X2 against the kit's sg13g2_buf_1; its power was not split by instance, so the share of each is not known. On the same databases, the kit's later Liberty gives 4 % to 6 % more delay and 4 % to 6 % more power, so each gap of delay and power depends on the kit's Liberty by about that much.

Worst path
~~~~~~~~~~

In every TMR run the worst path runs from bit 0 of an input through one adder copy and the vote of S[3] to S[3]. The segments below are differences of the arrivals that ``block/report.tcl`` lists for the worst path at the typical corner: each is the arrival at the segment's last output pin less the arrival at the output pin before it, so it holds the wire into the segment, and the output port buffer also the wire to the port.

.. list-table::
   :header-rows: 1

   * - Segment (ns)
     - Fuma TMR
     - Kit TMR, Fuma switches
     - Kit TMR, defaults
   * - Start
     - B[0]
     - A[0]
     - A[0]
   * - Input port buffer
     - 0.101
     - 0.067
     - 0.105
   * - Fanout buffer
     -
     - 0.206 (``fanout24``)
     - 0.190 (``place35``)
   * - Adder copy
     - 0.881 (``add0``, four FA_X1)
     - 0.479 (``add1``, nor2, nor3, o21ai, xnor2)
     - 0.488 (``add1``, a21oi, nor3, o21ai, xnor2)
   * - Vote
     - 0.111 (MAJ3_X1)
     - 0.134 (a21oi, nor2)
     - 0.139 (a21oi, nor2)
   * - Synthesis buffer
     -
     - 0.066
     -
   * - Output port buffer
     - 0.063
     - 0.073
     - 0.081
   * - Worst delay
     - 1.157
     - 1.026
     - 1.004

The kit's worst path carries in both runs one of the buffers that the maximum fanout of its Liberty caused, and with the Fuma switches also a synthesis buffer. The adder copies alone take 0.881 ns in Fuma against 0.479 ns and 0.488 ns in the kit, and 1.376 ns against 0.758 ns and 0.769 ns at the slow corner. The carry of the Fuma copy ripples through four FA_X1, about 0.2 ns a bit, where abc maps the kit's ``+`` as a lookahead ending in xnor2. The single adders show the same, at 0.981 ns against 0.571 ns.

Power by instance
~~~~~~~~~~~~~~~~~

The table splits the typical power of the TMR runs by instance, at the activity and with the Liberty of the report, in commands run outside the Makefile; the groups add up to the report's total. The Fuma column was taken on 2026-12-21 with OpenSTA's ``report_power -instances`` over every instance, grouped by instance name, from the database of the ``make block`` with 8 workers whose report equals that of the CI run. The kit columns were taken on 2026-12-20 from the databases of the runs of 2b43b64 with OpenSTA's ``sta::instance_power``, and the kit runs of ``make compare`` on 2026-12-21 gave the same totals.

.. list-table::
   :header-rows: 1

   * - Group (uW, cells)
     - Fuma TMR
     - Kit TMR, Fuma switches
     - Kit TMR, defaults
   * - Adder copies
     - 22.35 (12)
     - 25.73 (63)
     - 26.39 (63)
   * - Votes
     - 6.11 (6)
     - 7.06 (15)
     - 7.02 (15)
   * - Port buffers
     - 14.85 (14)
     - 8.21 (14)
     - 9.65 (14)
   * - Fanout buffers
     -
     - 6.62 (10)
     - 4.54 (8)
   * - Synthesis buffers ahead of S
     -
     - 3.40 (4)
     -
   * - Ties and the buffers behind them
     - 0.71 (4)
     - 0.50 (4)
     - 0.21 (2)
   * - Fill and decap cells
     - 0
     - 0.07
     - 0.07

The adder copies draw 13 % less than the kit's with the Fuma switches and 15 % less than with the defaults. The energy bench points the same way: simulating every ordered pair of input vectors with their glitches, it gives FA_X1 17 % less energy on its own supply than the kit's mapped one-bit adder, and 75 % more input energy (document Comparison with the kit, section Typical corner). OpenSTA's estimate counts no glitch, and the kit's lookahead mapping is not the one-bit mapping of that bench, so the two are not compared in figures. OpenSTA charges a net's switching power to the cell that drives it, so the copies' input energy is in the port buffers' figure: the nine Fuma input buffers draw 7.46 uW, 5.58 uW of it switching, and the five output buffers 7.39 uW, 4.66 uW of it internal. The port buffers draw more in Fuma also because the library's only buffer is BUF_X2, where the kit flow buffers with sg13g2_buf_1; the kit's port buffers were not split into internal and switching power, so the share of each cause is not known. The kit's fanout and synthesis buffers draw 10.0 uW with the Fuma switches and 4.5 uW with the defaults, the main difference between the two kit runs.

Dense block
-----------

The dense block measures pin access in a block denser than the TMR adder. ``python -m fuma.dense`` writes ``block/dense/dense.v`` from the seed 2026: 400 row cells (64 FA_X1, 40 FAP_X1, 64 MAJ3_X1, 40 MAJ3P_X1, 56 MIN3_X1, 72 INV_X1, 52 BUF_X2 and 12 TIE), 48 inputs and 32 outputs. Each cell takes its inputs from the primary inputs and from the outputs of cells made before it, mostly from the 48 nets made last, so the netlist has no combinational loop and its wiring stays local. A cell output drives at most four inputs and a tie output two. Every net that drives nothing is an output, and cell outputs drawn at random bring the outputs to 32. The test of the generator holds the committed netlist equal to a fresh one.

``make dense`` routes it through ORFS with ``block/dense/config.mk``, which includes the block configuration and sets ``SYNTH_NETLIST_FILES`` to the netlist, so synthesis copies it unchanged. Ports are not buffered (``DONT_BUFFER_PORTS=1``), the SDC's 100 ns clock leaves the repairs nothing to do, the core utilisation is 90 % with a placement density of 0.93, and detailed routing runs with ``-or_seed 7`` and a DRC report after every pass. The flow writes no report after the first pass, so ``make dense`` runs detailed routing once more from the same global route, stopped after that pass (``-droute_end_iter 0``). ``block/dense/pins.tcl`` writes every placed pin shape, and ``python -m fuma.droute`` reads the route log, the report of every pass, the pin shapes and the global-route log into ``build/dense/report.txt``. The router's count after each pass holds its Recheck markers, areas that it leaves to check again, with the violations, so the report counts the two apart from the report of each pass. A first-pass marker is counted at every cell pin of its nets whose Metal1 comes within M2.b (0.21 um) of it, because the router's via pads stand over the pins, so a marker near pins of two cells counts for each. The report lists every cell-and-pin group of 3 markers or more and counts the smaller groups. It refuses a log without passes, a pass without its count, a report whose count differs from the route log's, a missing report, and any line it cannot read. The block is a measurement and ``make test`` does not run it.

Every run below is ``make dense WORKERS=3`` on 2026-12-20, one after another on the same machine. The cells are those of 6454b58 (from the files of 1339512), of 3b8f605, in which the in-cell Metal2 stands below its track and no two pins' access points stand within M2.b in any pad orientation, of 6411dac, which adds the sized FAP_X1 with its folded output inverter, of b077c20 on branch access2, in which access points are held apart with both pads laid along Metal2 (reference manual, sections Placement and Routing), and of b0f85f1, whose BUF_X2 takes back its narrower output drains (the placements of one ordering ranked by their span). The last run was made with 4 workers in the project's tree. The first three runs were made in exports of 1339512, 3b8f605 and 6411dac, and their reports were written from the same files by ``python -m fuma.droute`` of b077c20. The counts of the 6454b58 and 3b8f605 runs equal those of the runs made earlier the same day, whose report counted Recheck markers with the violations. Each column is one sample: ``-or_seed 7`` does not change the placement, and the block places its cells in R0 and MX only (215 and 185 in the b077c20 run), so the flips MY and R180 are not routed.

.. list-table::
   :header-rows: 1

   * - Figure
     - 6454b58 cells
     - 3b8f605 cells
     - 6411dac cells
     - b077c20 cells
     - b0f85f1 cells
   * - FA_X1 and FAP_X1 sites
     - 21, 21
     - 22, 22
     - 22, 23
     - 21, 23
     - 21, 23
   * - Placed utilisation
     - 91 %
     - 92 %
     - 93 %
     - 92 %
     - 92 %
   * - Markers after each pass
     - 417, 141, 135, 6, 1, 1, 0
     - 147, 5, 4, 0
     - 114, 3, 1, 0
     - 135, 11, 5, 0
     - 120, 9, 8, 0
   * - Violations after each pass
     - 355, 141, 135, 6, 1, 1, 0
     - 89, 5, 4, 0
     - 59, 3, 1, 0
     - 76, 11, 5, 0
     - 70, 9, 8, 0
   * - Recheck markers after each pass
     - 62, then none
     - 58, then none
     - 55, then none
     - 59, then none
     - 50, then none
   * - Passes
     - 7
     - 4
     - 4
     - 4
     - 4
   * - First-pass violations against a cell's own shapes
     - 63
     - 20
     - 23
     - 18
     - 12
   * - First-pass violations between two nets
     - 96
     - 20
     - 3
     - 9
     - 15
   * - First-pass violations of one net alone
     - 196
     - 49
     - 33
     - 49
     - 43
   * - Vertical resource, Metal2 against Metal4 (global route)
     - 2985 / 5075 = 0.588
     - 2964 / 5132 = 0.578
     - 2930 / 5151 = 0.569
     - 2952 / 5113 = 0.577
     - 2945 / 5113 = 0.576
   * - ORFS flow up to the routed database
     - 198 s
     - 108 s
     - 119 s
     - 117 s
     - 124 s

First-pass violations by cell and pin, every group of 3 or more in any run:

.. list-table::
   :header-rows: 1

   * - Cell and pin
     - 6454b58 cells
     - 3b8f605 cells
     - 6411dac cells
     - b077c20 cells
   * - MAJ3_X1 C
     - 92
     - 4
     - 2
     - 2
   * - MAJ3_X1 B
     - 80
     - 2
     - 1
     - 0
   * - MAJ3P_X1 C
     - 54
     - 2
     - 1
     - 0
   * - MAJ3P_X1 B
     - 53
     - 1
     - 3
     - 0
   * - FA_X1 A
     - 44
     - 1
     - 0
     - 0
   * - MIN3_X1 A
     - 25
     - 1
     - 1
     - 4
   * - FAP_X1 CO
     - 1
     - 1
     - 1
     - 24
   * - FAP_X1 A
     - 20
     - 0
     - 1
     - 0
   * - FA_X1 CI
     - 1
     - 16
     - 3
     - 0
   * - MAJ3_X1 A
     - 11
     - 2
     - 2
     - 2
   * - MAJ3P_X1 A
     - 9
     - 1
     - 2
     - 2
   * - MAJ3_X1 Y
     - 1
     - 7
     - 6
     - 3
   * - MIN3_X1 Y
     - 7
     - 5
     - 3
     - 3
   * - FAP_X1 B
     - 1
     - 0
     - 2
     - 5
   * - FA_X1 S
     - 0
     - 5
     - 3
     - 0
   * - FAP_X1 CI
     - 4
     - 0
     - 0
     - 2
   * - FA_X1 B
     - 3
     - 2
     - 1
     - 4
   * - No pin within 0.21 um
     - 35
     - 32
     - 22
     - 21
   * - Smaller groups, markers (groups)
     - 8 (7)
     - 20 (15)
     - 19 (14)
     - 12 (8)

The Recheck markers of the first pass lie near no pin, but for MAJ3_X1 C (3 of 62) in the 6454b58 run and BUF_X2 A (4) and FAP_X1 CO (3 of 58) in the 3b8f605 run, and no other group reaches 3.

On the 6454b58 cells, the groups of MAJ3_X1 and MAJ3P_X1 are B and C, whose only access points stood 0.48 um apart on track 6, so that via pads laid across Metal2 came 0.19 um apart, and pads laid along Metal2 came 0.175 um from the in-cell Metal2 on track 5. FA_X1 and FAP_X1 pin A, at track 7 over the Metal2 on track 6, could take only a pad across Metal2. That pad stands 0.175 um from the 0.21 um pad of the router's Via2 one track above, a same-net spacing marker that took the router the most passes to clear.

The b077c20 and b0f85f1 cells route in 4 passes, as those of 3b8f605 and 6411dac, and the aim of at most three passes is not reached (``todo:PIN_ACCESS_PASSES``). In the b0f85f1 run only FAP_X1 CO (28) and MAJ3_X1 Y (5) reach 3 first-pass violations, and 14 smaller groups hold 19. Against the 6411dac cells, which differ in the access rule and in rail contacts kept from landings, the first pass has 17 more violations and 5 fewer against the cells' own shapes. The FAP_X1 CO group of the b077c20 run is same-net spacing: the router puts a Via1 on CO's strap at x = 6.96 um, half-way between two grid lines, whose pad stands 0.035 to 0.04 um from the router's own Metal2 on the column of the chosen point, x = 7.20 um. In the 6411dac cell that strap stood at x = 6.755 um, under its chosen point at x = 6.72 um.

The router does not keep to the chosen points. Of the Via1s on cell pins in the final route, 1197 of 1453 stand on the chosen point in the 3b8f605 run, 1190 of 1458 in the 6411dac run and 1063 of 1463 in the b077c20 run. The others stand on grid points where the landing overhangs the pin (194, 203 and 341) or off the grid (62, 65 and 59), on other tracks of the pin's straps or on its other straps. The b077c20 cells keep the chosen points off the track just above a Metal2 trunk wherever a pin has such a point, and the router Via1 pads that stand exactly M2.b from the cells' Metal2 fell from 532 (3b8f605) and 547 (6411dac) to 393, of which 265 stand on chosen points of pins with no other choice (FA_X1 A and B, FAP_X1 A, B and CI) or none in a full set (MIN3_X1 A), and 128 on other points. In flipped rows the router lengthens such a pad by 0.01 um towards the trunk to reach M2.d. A trunk 0.045 um below its track would clear that. In a build of b077c20 with only that offset changed, which was not committed, FA_X1 kept 21 sites and the other cells their widths, but FAP_X1 found no routed ordering (no track left for CI), so the offset was not taken. These Via1 counts were made from the DEF of each run's routed database against the committed abstracts by a script that is not part of the project, and they are not in the report.

The trunk offset costs the router one Metal2 track beside each in-cell Metal2 trunk, because a router wire along Metal2 on the track below stands 0.185 um from it. The vertical Metal2 resource of the global route fell from 2985 to 2964 from the 6454b58 to the 3b8f605 cells, which added the offset and widened FA_X1 and FAP_X1, while the Metal4 resource rose from 5075 to 5132. Both moved again with the later cell widths, so the share of the offset alone was not measured.

Flow times
----------

Each time is the flow step alone, from the line ``RUN flow: N s`` that the target prints and writes to ``build/block/flow_time.txt`` or ``build/compare/RUN_flow.txt``, in runs of 2026-12-20 on the 8-core machine while other jobs shared it. The later runs are ``make block`` and ``make compare`` with 4 workers on the cells of b0f85f1, the earlier ones the same targets with 3 workers on 2b43b64.

.. list-table::
   :header-rows: 1

   * - Flow
     - 2b43b64, 3 workers (s)
     - b0f85f1, 4 workers (s)
   * - Fuma TMR (``make block``)
     - 107
     - 83
   * - Kit TMR, defaults
     - 85
     - 75
   * - Kit single, defaults
     - 65
     - 69
   * - Kit TMR, Fuma switches
     - 84
     - 91
   * - Kit single, Fuma switches
     - 68
     - 72
   * - Fuma single
     - 86
     - 94

The 2-core times of the block flow in CI are in the reference manual, section Run times.
