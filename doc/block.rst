Routed block
============

The voted bus in ``block/`` is a structural netlist of Fuma cells alone, placed and routed by OpenROAD through ORFS on the ihp-sg13g2 platform with the platform's own files left in place. Each of its eight outputs is the MAJ3_X1 vote of three inputs, each input buffered by BUF_X2. Bit 0 is voted a second time through MIN3_X1 and INV_X1 (output ``z``), FA_X1 adds the three buffered copies of bit 1 (outputs ``s`` and ``co``), and TIE drives the outputs ``hi`` and ``lo``. The flow's filler step closes the rows with FILL4 and FILL1, so every row cell of the library is in the block.

``make block`` runs the flow in ``build/block/work`` and copies ``6_final.odb`` and ``6_final.gds`` to ``build/block/``, where the ``[routed]`` section of ``signoff/fuma.toml`` names them.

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
   * - ``GPL_TIMING_DRIVEN``, ``DONT_BUFFER_PORTS``, ``SKIP_REPAIR_TIE_FANOUT``
     - 0, 1, 1
     - the resizer would otherwise rewrite the structural netlist
   * - ``FILL_CELLS``
     - FILL4 FILL1
     - fillers alone, no decap

No tap cells are inserted, because every Fuma cell carries its own taps, and no kit cell joins the block, because the kit's row is 3.78 um high.

Figures
-------

The figures below are those that ``make block`` printed on 2026-12-20 (8 cores) with the compact release 2 cells, taken from the flow's own logs (``5_2_route.log``, ``6_report.log``) and from ``6_report.json``. The release 1 cells gave a die of 87.935 um and 793 um2 of cells on 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 81.05 by 81.05 um
   * - Cell area (``Design area``)
     - 581 um2, 36 % utilisation, 35 cells
   * - Cells and fillers (``finish__design__instance__area``)
     - 1625.7 um2, 173 instances
   * - Detailed routing
     - 3 iterations, no violation
   * - Wire length
     - 1073 um in all: Metal2 605 um, Metal3 459 um, Metal4 7 um
   * - Flow time
     - 63 s

The router rounds each layer's length on its own, so the three layers add to 1071 um against the total of 1073 um. The routed check of ``signoff run`` finds no DRC violation in the block's GDS and matches its devices in LVS. Timing, antennas and metal density of the block are not judged.
