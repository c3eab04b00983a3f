Comparison with the kit
=======================

Each Fuma cell is simulated beside its kit counterpart in the same energy bench, with the same drivers and the same FO4 load. MAJ3_X1 is compared with the kit's majority, ``nand2(nand2(A, B), o21ai(A1=A, A2=B, B1=C))`` built from two sg13g2_nand2_1 and one sg13g2_o21ai_1.

Typical corner
--------------

typ_1p20V_25C (tt, 1.20 V, 25 C).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - FO4 delay (ps)
     - Energy per transition (fJ)
     - Leakage (pW)
     - PDP (fJ)
     - PDP, Fuma over kit
   * - INV_X1
     - 9.677
     - 49.0
     - 12.45
     - 58.0
     - 0.609
     - 1.101
   * - sg13g2_inv_1
     - 5.443
     - 46.1
     - 12.00
     - 58.0
     - 0.553
     -
   * - BUF_X2
     - 19.354
     - 76.9
     - 21.30
     - 174.0
     - 1.637
     - 1.098
   * - sg13g2_buf_2
     - 9.072
     - 74.6
     - 19.98
     - 166.8
     - 1.491
     -
   * - MAJ3_X1
     - 33.869
     - 162.3
     - 11.88
     - 212.1
     - 1.927
     - 0.916
   * - kit majority
     - 23.587
     - 168.9
     - 12.46
     - 290.6
     - 2.104
     -

Slow corner
-----------

slow_1p08V_125C (ss, 1.08 V, 125 C).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - FO4 delay (ps)
     - Energy per transition (fJ)
     - Leakage (pW)
     - PDP (fJ)
     - PDP, Fuma over kit
   * - INV_X1
     - 9.677
     - 76.6
     - 9.87
     - 303.5
     - 0.756
     - 1.110
   * - sg13g2_inv_1
     - 5.443
     - 71.9
     - 9.47
     - 303.5
     - 0.681
     -
   * - BUF_X2
     - 19.354
     - 123.1
     - 16.99
     - 910.3
     - 2.092
     - 1.115
   * - sg13g2_buf_2
     - 9.072
     - 118.5
     - 15.83
     - 873.3
     - 1.876
     -
   * - MAJ3_X1
     - 33.869
     - 259.3
     - 9.52
     - 905.6
     - 2.470
     - 0.939
   * - kit majority
     - 23.587
     - 265.5
     - 9.91
     - 1326.8
     - 2.631
     -

MAJ3_X1 has the lower PDP at both corners, with a shorter delay and less energy than the three kit cells. INV_X1 and BUF_X2 are about 10 % above their kit counterparts. INV_X1 has the kit inverter's device sizes (0.74 and 1.12 um), so the difference lies in the layout: its extracted drain diffusion areas are 0.41 and 0.63 um2 against 0.25 and 0.38 um2, and its wiring capacitance is 1.06 fF against 0.89 fF. The fast corner (fast_1p32V_m40C) was run by the same command, and gives PDP ratios of 1.088 (INV_X1), 1.086 (BUF_X2) and 0.870 (MAJ3_X1).

MAJ3_X1 leaks 0.730 (typical), 0.683 (slow) and 0.747 (fast) times as much as the kit majority as wired, from the stretch row maj3_leakage_ratio of the bench ``leakage_maj3`` in the same run.

Sources of the figures
----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - Area
     - ``SIZE`` of the macro in ``lef/CELL.lef`` and in the kit's ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef``. The kit majority is the sum of its three cells.
   * - FO4 delay, energy, PDP
     - ``signoff run signoff/fuma.toml --only spec -v``, 2026-12-19, benches ``energy_inv``, ``energy_buf`` and ``energy_maj3`` at each corner of the table (figures ``fuma_delay_ps``, ``fuma_energy_fj``, ``fuma_pdp_fj``, the ``kit_`` figures and ``pdp_ratio``).
   * - Leakage, Fuma
     - ``cell_leakage_power`` (the mean over input states) of ``lib/fuma_CORNER.lib``, the Liberty that the project's characteriser writes (``make lib``), as it stood on 2026-12-19.
   * - Leakage, kit
     - ``cell_leakage_power`` of ``build/kit/kit_CORNER.lib``, written by ``make kit`` on 2026-12-19. The kit majority is measured as wired by the bench ``leakage_maj3`` (``signoff sim signoff/fuma.toml leakage_maj3``, 2026-12-19, figure ``kit_leakage_pw``), the mean over the eight states of A, B and C of VDD times its supply current, with every high input tied to that supply as in the characteriser's leakage runs.

Method
------

The benches are ``benches/energy_inv.sp``, ``benches/energy_buf.sp`` and ``benches/energy_maj3.sp``, written by ``python3 benches/energy.py``. Each input is driven from an ideal source with 50 ps edges through two INV_X1 stages, and each output drives four INV_X1 inputs, for the kit cells too. The inputs step through a sequence in which every ordered pair of distinct input vectors appears once as consecutive vectors (0, 1, 0 for one input and 56 changes for three), one vector a nanosecond. In the waveforms of the slow corner, every output is within 1 mV of its rail before the next vector. All cells, kit cells included, are the netlists of ``signoff extract``, which carry the devices and the wiring capacitance.

The delay of an output transition is measured from the 50 % point of each input that changed, at the cell's own pin, to the 50 % point of the output, and the FO4 delay is the largest over all output transitions. The energy is that of the cell's own VDD source over the whole sequence, so it contains the charging of the load gates and the cell's leakage, but not the energy of the drivers or of the loads. The energy per transition is that energy over the number of vector changes, and the average power is the same energy over the sequence's duration, so with one vector a nanosecond the power in uW equals the energy per transition in fJ. The PDP is the average power times the FO4 delay, as defined in Low Power Dynamic CMOS Full-Adder Cell, section IV. ``tests/test_energy_bench.py`` runs the same decks with ideal switch cells in place of the extracted ones and compares the results with RC ln 2 and C VDD\ :sup:`2`, for the kit majority as the sum of its two stages. The leakage bench holds one MAJ3_X1 and one wired kit majority for each of the eight input states in one operating point. The same test file compares it at every corner with a second simulation, in which each cell is simulated alone at the inputs that the majority gives it, powered up and held for 10 ms, and the kit cells are summed for each state. The two agreed within 1.2e-5 of each figure in the run of 2026-12-19.

Left out
--------

- Antennas, because sign-off does not judge antennas on a cell library.
- The wiring between the three kit cells of the majority. They are joined by ideal nets in the bench, and their area is the sum of the three cells, with no routing.
- Wire resistance, because the extraction gives capacitance only.
- The energy that the drivers spend on the cell's input capacitance, which is drawn from the drivers' supply.
- The two rows differ in height (5.04 um for Fuma and 3.78 um for the kit), and each area is that of its own row.
