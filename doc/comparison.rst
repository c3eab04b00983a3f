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
     - 7.258
     - 48.1
     - 12.30
     - 58.0
     - 0.591
     - 1.059
   * - sg13g2_inv_1
     - 5.443
     - 46.2
     - 12.08
     - 58.0
     - 0.558
     -
   * - BUF_X2
     - 14.515
     - 71.8
     - 20.23
     - 174.0
     - 1.453
     - 0.973
   * - sg13g2_buf_2
     - 9.072
     - 74.4
     - 20.08
     - 166.8
     - 1.494
     -
   * - MAJ3_X1
     - 24.192
     - 157.8
     - 11.62
     - 212.1
     - 1.833
     - 0.865
   * - kit majority
     - 23.587
     - 169.2
     - 12.52
     - 290.6
     - 2.119
     -
   * - FA_X1
     - 50.803
     - 300.0
     - 28.33
     - 471.3
     - 8.500
     - 0.892
   * - kit mapped adder
     - 50.803
     - 277.7
     - 34.30
     - 611.7
     - 9.527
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
     - 7.258
     - 74.8
     - 9.72
     - 303.5
     - 0.727
     - 1.062
   * - sg13g2_inv_1
     - 5.443
     - 71.7
     - 9.54
     - 303.5
     - 0.684
     -
   * - BUF_X2
     - 14.515
     - 114.2
     - 16.03
     - 910.2
     - 1.831
     - 0.976
   * - sg13g2_buf_2
     - 9.072
     - 117.9
     - 15.91
     - 873.3
     - 1.876
     -
   * - MAJ3_X1
     - 24.192
     - 250.9
     - 9.28
     - 905.6
     - 2.329
     - 0.879
   * - kit majority
     - 23.587
     - 266.0
     - 9.96
     - 1326.8
     - 2.648
     -
   * - FA_X1
     - 50.803
     - 480.6
     - 22.55
     - 1984.7
     - 10.837
     - 0.906
   * - kit mapped adder
     - 50.803
     - 438.9
     - 27.26
     - 3067.7
     - 11.963
     -

FA_X1 is compared with the kit's mapped full adder, what yosys and ABC make of a one-bit adder on the kit's typical Liberty: g = sg13g2_and2_1(A, CI), x = sg13g2_xor2_1(A, CI), CO = sg13g2_a21o_1(A1 = B, A2 = x, B1 = g) and S = sg13g2_xor2_1(B, x). Both outputs carry the FO4 load, and the FO4 delay is the worst over both outputs' transitions.

BUF_X2, MAJ3_X1 and FA_X1 have the lower PDP. BUF_X2 and MAJ3_X1 are below their kit counterparts at both corners, with shorter delays. INV_X1 is 6 % above sg13g2_inv_1. It has the kit inverter's device sizes, and its drain diffusion is now slightly smaller than the kit's (0.237 and 0.358 um2 against 0.252 and 0.381 um2 in the extracted netlists), so the difference lies in the wiring: the input's pads and strap add 0.26 fF of capacitance to the output against 0.07 fF in the kit cell, which the input's rise and the output's fall both charge. The fast corner (fast_1p32V_m40C) was run by the same command, and gives PDP ratios of 1.057 (INV_X1), 0.975 (BUF_X2), 0.826 (MAJ3_X1) and 0.898 (FA_X1). FA_X1 is 8 to 10 % slower than the kit's mapped adder, whose S path runs through two XOR gates, and spends 17 % less energy per transition.

MAJ3_X1 leaks 0.730 (typical), 0.682 (slow) and 0.747 (fast) times as much as the kit majority as wired, and FA_X1 0.770, 0.647 and 0.910 times as much as the kit's mapped adder, from the stretch rows maj3_leakage_ratio and fa_leakage_ratio of the benches ``leakage_maj3`` and ``leakage_fa`` in the same run.

Sized cells
-----------

MAJ3P_X1 and FAP_X1 are MAJ3_X1 and FA_X1 with the widths that the sizing loop chose (reference manual, section Sizing). The benches ``energy_maj3p`` and ``energy_fap`` hold each sized cell beside its unsized cell, with the drivers and loads of the kit comparison, and also measure the energy that the drivers spend on each cell's inputs. The PDP column has the definition of the tables above, the cell's own supply alone, and so stands beside the kit's PDP from ``energy_maj3`` and ``energy_fa``; the unsized cells give the same figures on both benches to four digits. The PDP with inputs counts the input energy too. It is the figure that the loop minimised and that the rows maj3p_pdp_ratio and fap_pdp_ratio bound at 1.0. The kit's cells are not on the sizing benches, so their input energy was not measured.

Typical corner, sized
~~~~~~~~~~~~~~~~~~~~~

typ_1p20V_25C.

.. list-table::
   :header-rows: 1

   * - Cell
     - FO4 delay (ps)
     - Energy per transition (fJ)
     - Input energy per transition (fJ)
     - PDP (fJ)
     - PDP with inputs (fJ)
   * - MAJ3_X1
     - 157.8
     - 11.62
     - 6.95
     - 1.833
     - 2.930
   * - MAJ3P_X1
     - 166.2
     - 10.82
     - 5.84
     - 1.798
     - 2.769
   * - kit majority
     - 169.2
     - 12.52
     - not measured
     - 2.119
     - not measured
   * - FA_X1
     - 300.0
     - 28.33
     - 16.33
     - 8.500
     - 13.399
   * - FAP_X1
     - 278.7
     - 27.02
     - 17.33
     - 7.529
     - 12.359
   * - kit mapped adder
     - 277.7
     - 34.30
     - not measured
     - 9.527
     - not measured

PDP with inputs, sized over unsized: 0.945 (MAJ3P_X1) and 0.922 (FAP_X1). PDP, sized over unsized: 0.981 and 0.886. PDP, sized over kit: 0.849 and 0.790.

Slow corner, sized
~~~~~~~~~~~~~~~~~~

slow_1p08V_125C.

.. list-table::
   :header-rows: 1

   * - Cell
     - FO4 delay (ps)
     - Energy per transition (fJ)
     - Input energy per transition (fJ)
     - PDP (fJ)
     - PDP with inputs (fJ)
   * - MAJ3_X1
     - 250.9
     - 9.28
     - 5.45
     - 2.329
     - 3.696
   * - MAJ3P_X1
     - 264.7
     - 8.62
     - 4.60
     - 2.283
     - 3.500
   * - kit majority
     - 266.0
     - 9.96
     - not measured
     - 2.648
     - not measured
   * - FA_X1
     - 480.6
     - 22.55
     - 12.83
     - 10.836
     - 17.004
   * - FAP_X1
     - 446.4
     - 21.51
     - 13.60
     - 9.602
     - 15.673
   * - kit mapped adder
     - 438.9
     - 27.26
     - not measured
     - 11.963
     - not measured

PDP with inputs, sized over unsized: 0.947 (MAJ3P_X1) and 0.922 (FAP_X1). PDP, sized over unsized: 0.980 and 0.886. PDP, sized over kit: 0.862 and 0.803.

Fast corner, sized
~~~~~~~~~~~~~~~~~~

fast_1p32V_m40C.

.. list-table::
   :header-rows: 1

   * - Cell
     - FO4 delay (ps)
     - Energy per transition (fJ)
     - Input energy per transition (fJ)
     - PDP (fJ)
     - PDP with inputs (fJ)
   * - MAJ3_X1
     - 101.7
     - 14.40
     - 8.67
     - 1.465
     - 2.347
   * - MAJ3P_X1
     - 107.1
     - 13.41
     - 7.27
     - 1.436
     - 2.215
   * - kit majority
     - 114.0
     - 15.55
     - not measured
     - 1.773
     - not measured
   * - FA_X1
     - 194.6
     - 35.21
     - 20.37
     - 6.850
     - 10.812
   * - FAP_X1
     - 181.7
     - 33.55
     - 21.65
     - 6.094
     - 10.027
   * - kit mapped adder
     - 178.7
     - 42.68
     - not measured
     - 7.627
     - not measured

PDP with inputs, sized over unsized: 0.944 (MAJ3P_X1) and 0.927 (FAP_X1). PDP, sized over unsized: 0.981 and 0.890. PDP, sized over kit: 0.810 and 0.799.

Both sized cells meet their binding rows at every corner and miss the stretch rows' 0.85. MAJ3P_X1 narrows the MIN3 network (0.555 and 0.84 um against 0.74 and 1.12 um) and the output PMOS (0.895 um). It is 5 % slower than MAJ3_X1 and takes 16 % less input energy, so its own PDP falls by 2 % and its PDP with inputs by 5 %. FAP_X1 widens the carry stage (0.925 and 1.4 um) and narrows the output inverters (0.555 and 0.84 um). It is 7 % faster than FA_X1, takes 6 % more input energy and 5 % less of its own, so its own PDP falls by 11 % and its PDP with inputs by 8 %, and it is still 0.4 to 1.7 % slower than the kit's mapped adder.

Characteriser against the kit's tables
--------------------------------------

The kit cells of the comparison are characterised by the project's own code on their ``signoff extract`` netlists (``make kit``), so that both sides of every table come from one method. ``make kit-tables`` compares those tables point by point with the kit's published Liberty of the same corner, revision 0.1.4 in the kit's ``libs.ref``, with ``python -m fuma.characterise.compare``. A difference is the project's figure over the kit's less one, in per cent of the kit's value, and never less than 1 % of the largest value of that table, so that an energy near zero does not read as a large error. Internal energy is compared as rise plus fall at each point, because the kit's Liberty shares a transition's internal energy between its two edges (sg13g2_inv_1 at a slew of 0.33 ns and 65 fF: 1.69 fJ on rise and 1.72 fJ on fall, against 3.89 and -0.29 fJ in the project's table). Each cell is tabled on the load axis of its drive, so sg13g2_buf_2 runs to 0.6 pF as in the kit.

The figures are from ``make kit-tables WORKERS=4`` on commit 566d360, 2026-12-20, each the median of the absolute differences and, after the slash, the difference of largest magnitude, in per cent, at the typical, slow and fast corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - Table
     - Typical
     - Slow
     - Fast
   * - sg13g2_inv_1
     - delay
     - 4.9 / -12.7
     - 4.4 / -12.3
     - 4.1 / -11.7
   * -
     - slew
     - 5.3 / -18.2
     - 2.9 / -19.3
     - 4.9 / -16.3
   * -
     - energy
     - 7.0 / +36.1
     - 5.8 / +42.2
     - 4.9 / +28.5
   * -
     - capacitance
     - 7.9 / +9.9
     - 10.1 / +12.4
     - 5.3 / +6.8
   * - sg13g2_buf_2
     - delay
     - 2.3 / -8.9
     - 2.0 / -10.7
     - 2.4 / -11.3
   * -
     - slew
     - 0.9 / -14.3
     - 0.5 / -14.9
     - 1.5 / -9.3
   * -
     - energy
     - 1.6 / -3.9
     - 1.2 / +12.4
     - 3.2 / +5.6
   * -
     - capacitance
     - 15.8 / +17.8
     - 19.5 / +21.9
     - 11.4 / +12.7
   * - sg13g2_nand2_1
     - delay
     - 4.0 / +11.8
     - 3.8 / -9.7
     - 3.7 / -25.5
   * -
     - slew
     - 3.5 / -14.3
     - 2.2 / -15.0
     - 4.1 / -13.1
   * -
     - energy
     - 7.4 / +51.2
     - 8.8 / +55.1
     - 6.8 / +48.0
   * -
     - capacitance
     - 10.6 / +16.3
     - 12.6 / +19.4
     - 8.4 / +12.4
   * - sg13g2_o21ai_1
     - delay
     - 3.6 / +43.8
     - 3.3 / +35.7
     - 3.8 / +43.4
   * -
     - slew
     - 2.6 / +36.1
     - 1.6 / +37.4
     - 3.1 / +38.1
   * -
     - energy
     - 7.6 / +92.8
     - 6.9 / +96.0
     - 6.4 / +81.0
   * -
     - capacitance
     - 6.8 / +16.7
     - 8.9 / +18.9
     - 6.5 / +13.8

The medians lie within 5.3 % for delay and slew, as for the kit's other cells, and the largest differences sit at the corners of the grids, where the slowest input slew meets the smallest load. The kit writes the arc from B1 of sg13g2_o21ai_1 once for each state of A1 and A2 that sensitises it and once without a condition. The project writes the unconditional group alone, with the slowest state at every point, so the five conditional groups are left out of the comparison, and the unconditional group, whose state the kit does not name, gives the largest differences (+36 to +44 % in delay). The input capacitances of the extracted cells lie 5 to 22 % above the kit's.

Sources of the figures
----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - Area
     - ``SIZE`` of the macro in ``lef/CELL.lef`` and in the kit's ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef``. The kit majority and the kit's mapped adder are the sums of their cells.
   * - FO4 delay, energy, PDP
     - ``signoff run signoff/fuma.toml``, 2026-12-20, benches ``energy_inv``, ``energy_buf``, ``energy_maj3`` and ``energy_fa`` at each corner of the table, as printed in ``build/signoff/fuma/spec/BENCH/CORNER/run.log`` (figures ``fuma_delay_ps``, ``fuma_energy_fj``, ``fuma_pdp_fj``, the ``kit_`` figures and ``pdp_ratio``).
   * - Sized cells
     - ``signoff run signoff/fuma.toml -v``, 2026-12-20, benches ``energy_maj3p`` and ``energy_fap`` at each corner, as printed in ``build/signoff/fuma/spec/BENCH/CORNER/run.log`` (figures ``sized_`` and ``unsized_`` with ``delay_ps``, ``energy_fj``, ``input_fj``, ``cell_pdp_fj`` and ``pdp_fj``, and ``pdp_ratio``, ``cell_pdp_ratio``); the kit's PDP from ``energy_maj3`` and ``energy_fa`` in the same run.
   * - Leakage, Fuma
     - ``cell_leakage_power`` (the mean over input states) of ``lib/fuma_CORNER.lib``, the Liberty that the project's characteriser writes (``make lib``), as it stood on 2026-12-20.
   * - Leakage, kit
     - ``cell_leakage_power`` of ``build/kit/kit_CORNER.lib``, written by ``make kit`` on 2026-12-20. The kit majority and the kit's mapped adder are measured as wired by the benches ``leakage_maj3`` and ``leakage_fa`` (``signoff run signoff/fuma.toml``, 2026-12-20, figures ``kit_leakage_pw``), the mean over the eight input states of VDD times the supply current, with every high input tied to that supply as in the characteriser's leakage runs.

Method
------

The benches are ``benches/energy_inv.sp``, ``benches/energy_buf.sp``, ``benches/energy_maj3.sp`` and ``benches/energy_fa.sp``, written by ``python3 benches/energy.py``. Each input is driven from an ideal source with 50 ps edges through two INV_X1 stages, and each output drives four INV_X1 inputs, for the kit cells too. The inputs step through a sequence in which every ordered pair of distinct input vectors appears once as consecutive vectors (0, 1, 0 for one input and 56 changes for three), one vector a nanosecond. In the waveforms of the slow corner, every output is within 1 mV of its rail before the next vector. All cells, kit cells included, are the netlists of ``signoff extract``, which carry the devices and the wiring capacitance.

The delay of an output transition is measured from the 50 % point of each input that changed, at the cell's own pin, to the 50 % point of each output that changed, and the FO4 delay is the largest over all of them. The energy is that of the cell's own VDD source over the whole sequence, so it contains the charging of the load gates and the cell's leakage, but not the energy of the drivers or of the loads. The energy per transition is that energy over the number of vector changes, and the average power is the same energy over the sequence's duration, so with one vector a nanosecond the power in uW equals the energy per transition in fJ. The PDP is the average power times the FO4 delay, as defined in Low Power Dynamic CMOS Full-Adder Cell, section IV. ``tests/test_energy_bench.py`` runs the same decks with ideal switch cells in place of the extracted ones and compares the results with RC ln 2 and C VDD\ :sup:`2`, for the kit majority and the kit's mapped adder as the sums of their stages (for the adder's S, with the partial swings of its glitches), and it runs yosys and ABC on a one-bit adder with the kit's typical Liberty to check that the bench wires the adder as they map it. The leakage benches hold one Fuma cell and one wired kit counterpart for each of the eight input states in one operating point. The same test file compares it at every corner with a second simulation, in which each cell is simulated alone at the inputs that the wiring gives it, powered up and held for 10 ms, and the kit cells are summed for each state. The two agreed within 1.2e-5 of each figure in a run of 2026-12-19 on the release 1 cells.

Left out
--------

- Antennas, because sign-off does not judge antennas on a cell library.
- The wiring between the kit cells of the majority and of the mapped adder. They are joined by ideal nets in the benches, and their areas are the sums of their cells, with no routing.
- The resistance of the poly lanes, which the extraction leaves out with all wire resistance. A lane is 0.30 um wide and at most a few micrometres long, some 10 squares of salicided poly.
- Wire resistance, because the extraction gives capacitance only.
- The energy that the drivers spend on the cell's input capacitance, which is drawn from the drivers' supply.
- The two rows differ in height (5.04 um for Fuma and 3.78 um for the kit), and each area is that of its own row.
