Cell report
===========

Each cell's width and area beside the kit's counterpart. The Fuma areas are the lvs figure ``CELL.area_um2`` (the LEF area on ``FumaSite``) of ``signoff run signoff/fuma.toml`` in ``.ci/run`` on a clean clone, 2026-12-19. The kit areas are those of the kit's LEF, on its 3.78 um row.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Width (um)
     - Area (um2)
     - Kit counterpart
     - Kit area (um2)
     - Ratio
   * - INV_X1
     - 4
     - 1.92
     - 9.677
     - sg13g2_inv_1
     - 5.44
     - 1.78
   * - MAJ3_X1
     - 14
     - 6.72
     - 33.869
     - two sg13g2_nand2_1 and one sg13g2_o21ai_1
     - 23.59
     - 1.44

The Fuma row is 5.04 um high against the kit's 3.78 um, because both device halves carry a guard ring. Columns sit at a 0.48 um pitch, so gates stand 0.96 um apart where the kit packs them at the contacted pitch, and MAJ3_X1 spends one site on its uncontacted series node. The kit cells carry their own contacted tap rows under the rails, as the Fuma cells do, so neither side needs tap cells. The kit majority is the sum of three cell areas and leaves out the wiring between them.

Sign-off does not judge antennas on a cell library, and no figure here includes them.
