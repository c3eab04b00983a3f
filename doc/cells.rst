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
   * - BUF_X2
     - 8
     - 3.84
     - 19.354
     - sg13g2_buf_2
     - 9.07
     - 2.13
   * - TIE
     - 8
     - 3.84
     - 19.354
     - sg13g2_tiehi and sg13g2_tielo
     - 14.52
     - 1.33
   * - MIN3_X1
     - 12
     - 5.76
     - 29.030
     - none
     - 
     - 
   * - MAJ3_X1
     - 14
     - 6.72
     - 33.869
     - two sg13g2_nand2_1 and one sg13g2_o21ai_1
     - 23.59
     - 1.44
   * - FILL1
     - 1
     - 0.48
     - 2.419
     - sg13g2_fill_1
     - 1.81
     - 1.34
   * - FILL4
     - 4
     - 1.92
     - 9.677
     - sg13g2_fill_4
     - 7.26
     - 1.33

The Fuma row is 5.04 um high against the kit's 3.78 um, because both device halves carry a guard ring. Columns sit at a 0.48 um pitch, so gates stand 0.96 um apart where the kit packs them at the contacted pitch, and MAJ3_X1 spends one site on its uncontacted series node. The kit cells carry their own contacted tap rows under the rails, as the Fuma cells do, so neither side needs tap cells. The kit majority is the sum of three cell areas and leaves out the wiring between them. TIE gives both HI and LO, so it is set beside the kit's two tie cells together.

BUF_X2 folds its output stage (Wn 1.48 um, Wp 2.24 um in the schematic) into two fingers of 0.74 um and 1.12 um. TIE holds a diode-connected NMOS that keeps its bias node low, so HI is driven through a PMOS channel and LO through an NMOS channel, and no gate sits on a rail. FILL1 and FILL4 hold the rails, rings and wells alone, and the one-site filler covers its NMOS half with one pSD rectangle. They have no logic and no arcs, so sign-off judges them by the bench ``benches/fill_leakage.sp``, which reads each filler's supply current at every corner against the rows fill1_leakage and fill4_leakage. The extracted fillers hold only a wiring capacitor between VDD and VSS, so the bench reads exactly 0 nA, and these rows can fail only on a short between the rails. They say nothing about the leakage of the wells or the rings.

Sign-off does not judge antennas on a cell library, and no figure here includes them.
