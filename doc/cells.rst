Cell report
===========

Each cell's width and area beside the kit's counterpart, with the release 1 width and the width that the compact core was expected to reach. The Fuma areas are the lvs figure ``CELL.area_um2`` (the LEF area on ``FumaSite``) of ``signoff run signoff/fuma.toml`` on 2026-12-20, and the sites are those that ``make gds`` printed in the same build. The kit areas are those of the kit's LEF, on its 3.78 um row.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Width (um)
     - Area (um2)
     - Kit counterpart
     - Kit area (um2)
     - Ratio
     - Release 1 sites
     - Expected
   * - INV_X1
     - 3
     - 1.44
     - 7.258
     - sg13g2_inv_1
     - 5.44
     - 1.33
     - 4
     - 3 sites
   * - BUF_X2
     - 6
     - 2.88
     - 14.515
     - sg13g2_buf_2
     - 9.07
     - 1.60
     - 8
     - 5 or 6 sites
   * - TIE
     - 5
     - 2.40
     - 12.096
     - sg13g2_tiehi and sg13g2_tielo
     - 14.52
     - 0.83
     - 8
     - 4 or 5 sites
   * - MIN3_X1
     - 8
     - 3.84
     - 19.354
     - none
     - 
     - 
     - 12
     - 7 or 8 sites
   * - MAJ3_X1
     - 10
     - 4.80
     - 24.192
     - two sg13g2_nand2_1 and one sg13g2_o21ai_1
     - 23.59
     - 1.03
     - 14
     - 8 or 9 sites
   * - MAJ3P_X1
     - 10
     - 4.80
     - 24.192
     - two sg13g2_nand2_1 and one sg13g2_o21ai_1
     - 23.59
     - 1.03
     - 
     - 
   * - FA_X1
     - 21
     - 10.08
     - 50.803
     - the kit's mapped full adder (sg13g2_a21o_1, sg13g2_and2_1 and two sg13g2_xor2_1)
     - 50.80
     - 1.00
     - 
     - 
   * - FAP_X1
     - 23
     - 11.04
     - 55.642
     - the kit's mapped full adder
     - 50.80
     - 1.10
     - 
     - 
   * - FILL1
     - 1
     - 0.48
     - 2.419
     - sg13g2_fill_1
     - 1.81
     - 1.34
     - 1
     - 
   * - FILL4
     - 4
     - 1.92
     - 9.677
     - sg13g2_fill_4
     - 7.26
     - 1.33
     - 4
     - 

The row is 5.04 um high against the kit's 3.78 um, because both device halves carry a guard ring, so a Fuma cell matches the kit's area only at three quarters of its width. Gates stand 0.51 um apart across a contacted node and 0.48 um across an uncontacted one, as in the kit, and the first gate stands 0.72 um from the cell edge against the kit's 0.715 um: the ring's side segments keep the strip 0.335 um from the edge where the kit's strips start 0.31 um in, and the relaxed contact enclosure inside DigiBnd gives back 0.02 um. INV_X1 reaches three sites with the relaxed contact enclosure inside DigiBnd and meets its area goal. BUF_X2 needs three gates and four contacted columns, 2.46 um, so it takes six sites and misses its goal. MAJ3_X1 needs at least 3.84 um for its six gates and takes ten sites, one more than its least placed width of 4.10 um rounds to, because its pin C has no access point on the grid in nine. MIN3_X1 and TIE reach the expected widths. FA_X1 is the 28-device mirror adder of Low Power Dynamic CMOS Full-Adder Cell, section II: a carry stage that is the MIN3_X1 network on A, B and CI, a sum stage of the same form on A, B, CI and the inner carry node, and two output inverters. It takes 21 sites, its least placed width, and misses its goal of 0.90: at 17 sites or more it needs a tap column, which puts 0.93 um between the two strip ends against 0.47 um for a plain break, and A, B, CI and the inner carry node run across the cell on four Metal2 trunks, whose vias keep the straps beside them 0.365 um off. The kit's mapped adder is what yosys and ABC make of a one-bit adder on the kit's typical Liberty, and its area is the sum of its four cells with no wiring. MAJ3P_X1 and FAP_X1 are MAJ3_X1 and FA_X1 with the widths that the sizing loop chose for the least PDP (see the reference manual, section Sizing, and the Sizing record). MAJ3P_X1 takes the sites of MAJ3_X1. FAP_X1, whose output inverter is folded, has a least placed width of 22 sites and takes 23, because in 22 its pin CI reaches no grid line (reference manual, section Placement). The FA_X1 and FAP_X1 rows are the lvs figures of ``signoff run signoff/fuma.toml --only drc,lvs,lef,abutment,original`` on 2026-12-20 at b077c20, with 3 workers, after access points were held apart with pads laid along Metal2 only. TIE is now the four-device tie of two diode-connected keepers and a cross-coupled pair. The kit cells carry their own contacted tap rows under the rails, as the Fuma cells do, so neither side needs tap cells. The kit majority is the sum of three cell areas and leaves out the wiring between them. TIE gives both HI and LO, so it is set beside the kit's two tie cells together.

BUF_X2 folds its output stage (Wn 1.48 um, Wp 2.24 um in the schematic) into two fingers of 0.74 um and 1.12 um. TIE holds two diode-connected keepers that pull LO down and HI up from any start, and a cross-coupled pair that then drives HI through a PMOS channel and LO through an NMOS channel, so no gate sits on a rail and each gate net drives one NMOS and one PMOS. FILL1 and FILL4 hold the rails, rings and wells alone, and the one-site filler covers its NMOS half with one pSD rectangle. They have no logic and no arcs, so sign-off judges them by the bench ``benches/fill_leakage.sp``, which reads each filler's supply current at every corner against the rows fill1_leakage and fill4_leakage. The extracted fillers hold only a wiring capacitor between VDD and VSS, so the bench reads exactly 0 nA, and these rows can fail only on a short between the rails. They say nothing about the leakage of the wells or the rings.

Sign-off does not judge antennas on a cell library, and no figure here includes them.
