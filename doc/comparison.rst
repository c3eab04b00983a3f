Comparison with the kit
=======================

Each Fuma cell is simulated beside its kit counterpart in the same energy bench, with the same drivers and the same FO4 load. MAJ3_X1 is compared with the kit's majority, ``nand2(nand2(A, B), o21ai(A1=A, A2=B, B1=C))`` built from two sg13g2_nand2_1 and one sg13g2_o21ai_1. A cell is compared with the kit's on the PDP that counts the energy its drivers spend on its inputs (PDP with inputs), because a cell with wide inputs passes part of its cost to the stage before it, and the stretch rows bound that figure. The PDP of the cell's own supply is given beside it.

Typical corner
--------------

typ_1p20V_25C (tt, 1.20 V, 25 C).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - FO4 delay (ps)
     - Energy per transition (fJ)
     - Input energy per transition (fJ)
     - Leakage (pW)
     - PDP with inputs (fJ)
     - PDP, own supply (fJ)
     - Fuma over kit, with inputs
     - Fuma over kit, own supply
   * - INV_X1
     - 7.258
     - 48.1
     - 12.30
     - 2.75
     - 58.0
     - 0.723
     - 0.591
     - 1.080
     - 1.059
   * - sg13g2_inv_1
     - 5.443
     - 46.2
     - 12.08
     - 2.41
     - 58.0
     - 0.669
     - 0.558
     -
     -
   * - BUF_X2
     - 14.515
     - 71.8
     - 20.23
     - 2.81
     - 174.0
     - 1.656
     - 1.453
     - 0.992
     - 0.973
   * - sg13g2_buf_2
     - 9.072
     - 74.4
     - 20.08
     - 2.36
     - 166.8
     - 1.669
     - 1.494
     -
     -
   * - MAJ3_X1
     - 24.192
     - 155.2
     - 11.65
     - 6.94
     - 212.1
     - 2.885
     - 1.808
     - 0.902
     - 0.853
   * - kit majority
     - 23.587
     - 169.2
     - 12.52
     - 6.37
     - 290.6
     - 3.197
     - 2.119
     -
     -
   * - FA_X1
     - 50.803
     - 300.0
     - 28.34
     - 16.34
     - 471.3
     - 13.404
     - 8.502
     - 1.106
     - 0.892
   * - kit mapped adder
     - 50.803
     - 277.7
     - 34.30
     - 9.35
     - 611.7
     - 12.123
     - 9.527
     -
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
     - Input energy per transition (fJ)
     - Leakage (pW)
     - PDP with inputs (fJ)
     - PDP, own supply (fJ)
     - Fuma over kit, with inputs
     - Fuma over kit, own supply
   * - INV_X1
     - 7.258
     - 74.8
     - 9.72
     - 2.15
     - 303.5
     - 0.888
     - 0.727
     - 1.084
     - 1.062
   * - sg13g2_inv_1
     - 5.443
     - 71.7
     - 9.54
     - 1.88
     - 303.5
     - 0.819
     - 0.684
     -
     -
   * - BUF_X2
     - 14.515
     - 114.2
     - 16.03
     - 2.21
     - 910.2
     - 2.083
     - 1.831
     - 0.995
     - 0.976
   * - sg13g2_buf_2
     - 9.072
     - 117.9
     - 15.91
     - 1.85
     - 873.3
     - 2.094
     - 1.876
     -
     -
   * - MAJ3_X1
     - 24.192
     - 246.9
     - 9.32
     - 5.44
     - 905.6
     - 3.644
     - 2.300
     - 0.919
     - 0.868
   * - kit majority
     - 23.587
     - 266.0
     - 9.96
     - 4.96
     - 1326.8
     - 3.967
     - 2.648
     -
     -
   * - FA_X1
     - 50.803
     - 480.6
     - 22.55
     - 12.84
     - 1984.7
     - 17.011
     - 10.838
     - 1.122
     - 0.906
   * - kit mapped adder
     - 50.803
     - 438.9
     - 27.26
     - 7.28
     - 3067.7
     - 15.157
     - 11.963
     -
     -

Fast corner
-----------

fast_1p32V_m40C (ff, 1.32 V, -40 C).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - FO4 delay (ps)
     - Energy per transition (fJ)
     - Input energy per transition (fJ)
     - Leakage (pW)
     - PDP with inputs (fJ)
     - PDP, own supply (fJ)
     - Fuma over kit, with inputs
     - Fuma over kit, own supply
   * - INV_X1
     - 7.258
     - 31.8
     - 15.29
     - 3.42
     - 108.4
     - 0.594
     - 0.486
     - 1.077
     - 1.057
   * - sg13g2_inv_1
     - 5.443
     - 30.6
     - 15.03
     - 3.02
     - 108.4
     - 0.552
     - 0.459
     -
     -
   * - BUF_X2
     - 14.515
     - 47.0
     - 25.11
     - 3.50
     - 325.3
     - 1.346
     - 1.182
     - 0.994
     - 0.975
   * - sg13g2_buf_2
     - 9.072
     - 48.6
     - 24.93
     - 2.94
     - 309.6
     - 1.354
     - 1.211
     -
     -
   * - MAJ3_X1
     - 24.192
     - 100.5
     - 14.42
     - 8.66
     - 541.4
     - 2.319
     - 1.449
     - 0.863
     - 0.817
   * - kit majority
     - 23.587
     - 114.0
     - 15.55
     - 8.02
     - 724.5
     - 2.688
     - 1.773
     -
     -
   * - FA_X1
     - 50.803
     - 194.6
     - 35.21
     - 20.38
     - 1206.1
     - 10.816
     - 6.851
     - 1.112
     - 0.898
   * - kit mapped adder
     - 50.803
     - 178.7
     - 42.68
     - 11.75
     - 1325.0
     - 9.727
     - 7.627
     -
     -

FA_X1 is compared with the kit's mapped full adder, what yosys and ABC make of a one-bit adder on the kit's typical Liberty: g = sg13g2_and2_1(A, CI), x = sg13g2_xor2_1(A, CI), CO = sg13g2_a21o_1(A1 = B, A2 = x, B1 = g) and S = sg13g2_xor2_1(B, x). Both outputs carry the FO4 load, and the FO4 delay is the worst over both outputs' transitions.

With its inputs counted, MAJ3_X1 and BUF_X2 have the lower PDP at every corner, and INV_X1 and FA_X1 the higher. On the cells' own supplies alone, MAJ3_X1, BUF_X2 and FA_X1 are lower and INV_X1 higher. Every Fuma cell takes more input energy than its kit counterpart: 14 % more for INV_X1, 19 % for BUF_X2, 9 % for MAJ3_X1 and 75 % for FA_X1 at the typical corner.

* INV_X1 has the kit inverter's device sizes and is 4 % slower. Its input's pads and strap couple 0.26 fF to the output against 0.07 fF in the kit cell, which the input's rise and the output's fall both charge, so it is 5.7 to 6.2 % above sg13g2_inv_1 on its own supply and 7.7 to 8.4 % above with its inputs.
* BUF_X2 is 3 % faster than sg13g2_buf_2 and spends about as much of its own energy, 2.5 to 2.7 % below on its own supply. Its input takes 0.45 fJ more a transition, which brings it to 0.8 % below with its inputs.
* MAJ3_X1 is one cell where the kit's majority is three, 8 to 12 % faster and 6 to 7 % cheaper on its own supply. Its inputs drive four gates each against the kit's three, 9 % more input energy, and it stays 8 to 14 % below with its inputs.
* FA_X1 spends 17 % less energy than the kit's mapped adder on its own supply, which outweighs its 8 to 10 % longer delay there, but each of its inputs drives the carry and the sum network of the mirror adder, eight gates for A and B and six for CI against six for each input of the kit's four cells, all of the X1 width. With that energy FA_X1 is 10.6 to 12.2 % above the kit's adder, and the row fa_pdp_ratio is missed (``todo:FA_PDP``).

MAJ3_X1 leaks 0.730 (typical), 0.682 (slow) and 0.747 (fast) times as much as the kit majority as wired, and FA_X1 0.770, 0.647 and 0.910 times as much as the kit's mapped adder, from the stretch rows maj3_leakage_ratio and fa_leakage_ratio of the benches ``leakage_maj3`` and ``leakage_fa`` in the same run.

Sized cells
-----------

MAJ3P_X1 and FAP_X1 are MAJ3_X1 and FA_X1 with the widths that the sizing loop chose (reference manual, section Sizing). The benches ``energy_maj3p`` and ``energy_fap`` hold each sized cell beside its unsized cell, with the drivers and loads of the kit comparison, and also measure the energy that the drivers spend on each cell's inputs. The figures have the definitions of the tables above, and the kit's come from ``energy_maj3`` and ``energy_fa`` in the same run; the unsized cells give the same figures on both benches to four digits. The PDP with inputs is the figure that the loop minimised and that the rows maj3p_pdp_ratio and fap_pdp_ratio bound at 1.0.

Typical corner, sized
~~~~~~~~~~~~~~~~~~~~~

typ_1p20V_25C.

.. list-table::
   :header-rows: 1

   * - Cell
     - FO4 delay (ps)
     - Energy per transition (fJ)
     - Input energy per transition (fJ)
     - PDP, own supply (fJ)
     - PDP with inputs (fJ)
   * - MAJ3_X1
     - 155.2
     - 11.65
     - 6.94
     - 1.808
     - 2.885
   * - MAJ3P_X1
     - 164.0
     - 10.84
     - 5.83
     - 1.778
     - 2.734
   * - kit majority
     - 169.2
     - 12.52
     - 6.37
     - 2.119
     - 3.197
   * - FA_X1
     - 300.0
     - 28.34
     - 16.34
     - 8.502
     - 13.404
   * - FAP_X1
     - 269.8
     - 26.92
     - 15.58
     - 7.263
     - 11.466
   * - kit mapped adder
     - 277.7
     - 34.30
     - 9.35
     - 9.527
     - 12.123

PDP with inputs, sized over unsized: 0.948 (MAJ3P_X1) and 0.855 (FAP_X1), and sized over kit: 0.855 and 0.946. PDP of the own supply, sized over unsized: 0.983 and 0.854, and sized over kit: 0.839 and 0.762.

Slow corner, sized
~~~~~~~~~~~~~~~~~~

slow_1p08V_125C.

.. list-table::
   :header-rows: 1

   * - Cell
     - FO4 delay (ps)
     - Energy per transition (fJ)
     - Input energy per transition (fJ)
     - PDP, own supply (fJ)
     - PDP with inputs (fJ)
   * - MAJ3_X1
     - 246.9
     - 9.32
     - 5.44
     - 2.300
     - 3.644
   * - MAJ3P_X1
     - 261.1
     - 8.65
     - 4.59
     - 2.258
     - 3.458
   * - kit majority
     - 266.0
     - 9.96
     - 4.96
     - 2.648
     - 3.967
   * - FA_X1
     - 480.6
     - 22.55
     - 12.84
     - 10.838
     - 17.011
   * - FAP_X1
     - 431.9
     - 21.37
     - 12.23
     - 9.231
     - 14.514
   * - kit mapped adder
     - 438.9
     - 27.26
     - 7.28
     - 11.963
     - 15.157

PDP with inputs, sized over unsized: 0.949 (MAJ3P_X1) and 0.853 (FAP_X1), and sized over kit: 0.872 and 0.958. PDP of the own supply, sized over unsized: 0.982 and 0.852, and sized over kit: 0.853 and 0.772.

Fast corner, sized
~~~~~~~~~~~~~~~~~~

fast_1p32V_m40C.

.. list-table::
   :header-rows: 1

   * - Cell
     - FO4 delay (ps)
     - Energy per transition (fJ)
     - Input energy per transition (fJ)
     - PDP, own supply (fJ)
     - PDP with inputs (fJ)
   * - MAJ3_X1
     - 100.5
     - 14.42
     - 8.66
     - 1.449
     - 2.319
   * - MAJ3P_X1
     - 105.8
     - 13.43
     - 7.26
     - 1.421
     - 2.189
   * - kit majority
     - 114.0
     - 15.55
     - 8.02
     - 1.773
     - 2.688
   * - FA_X1
     - 194.6
     - 35.21
     - 20.38
     - 6.851
     - 10.816
   * - FAP_X1
     - 176.6
     - 33.61
     - 19.45
     - 5.934
     - 9.369
   * - kit mapped adder
     - 178.7
     - 42.68
     - 11.75
     - 7.627
     - 9.727

PDP with inputs, sized over unsized: 0.944 (MAJ3P_X1) and 0.866 (FAP_X1), and sized over kit: 0.814 and 0.963. PDP of the own supply, sized over unsized: 0.980 and 0.866, and sized over kit: 0.801 and 0.778.

Both sized cells meet their binding rows at every corner and miss the stretch rows' 0.85 (MAJ3P_X1 at 0.944 to 0.949, FAP_X1 at 0.853 to 0.866). MAJ3P_X1 narrows the MIN3 network (0.555 and 0.84 um against 0.74 and 1.12 um) and the output PMOS (0.895 um). It is 5 to 6 % slower than MAJ3_X1 and takes 16 % less input energy, so its own PDP falls by 2 % and its PDP with inputs by 5 %. FAP_X1 widens the carry stage (0.925 and 1.4 um) and the output inverters (1.11 and 1.68 um, each folded into two fingers) and narrows the sum stage (0.555 and 0.84 um). It is 9 to 10 % faster than FA_X1, and 1 to 3 % faster than the kit's mapped adder, and takes 5 % less of its own energy and 5 % less input energy, so both its PDPs fall by 13 to 15 %. With its inputs counted it is 3.7 to 5.4 % below the kit's mapped adder, although its inputs take 1.67 times the kit adder's input energy, so FAP_X1 is the library's adder of the lower PDP at the FO4 load.

Load range
~~~~~~~~~~

The sized cells were chosen at the FO4 load of the benches. ``make load-range`` runs ``energy_maj3p`` and ``energy_fap`` at the typical corner with a capacitor added on every output beside the four INV_X1 loads, one vector every 1 ns plus 1 ns for each 50 fF, so that every output settles, and gives the PDP with inputs at one vector a nanosecond, the energy per transition with inputs times the FO4 delay.

In ``make load-range WORKERS=6`` on 2026-12-20 at b0f85f1, each sized cell over its unsized cell:

.. list-table::
   :header-rows: 1

   * - Added load (fF)
     - MAJ3P_X1, PDP with inputs
     - MAJ3P_X1, delay
     - FAP_X1, PDP with inputs
     - FAP_X1, delay
   * - 0
     - 0.948
     - 1.057
     - 0.855
     - 0.899
   * - 5
     - 0.957
     - 1.054
     - 0.853
     - 0.895
   * - 10
     - 0.981
     - 1.072
     - 0.849
     - 0.887
   * - 15
     - 1.012
     - 1.097
     - 0.843
     - 0.879
   * - 20
     - 1.040
     - 1.121
     - 0.837
     - 0.869
   * - 30
     - 1.089
     - 1.161
     - 0.823
     - 0.851
   * - 50
     - 1.126
     - 1.185
     - 0.804
     - 0.827
   * - 100
     - 1.166
     - 1.205
     - 0.773
     - 0.787
   * - 200
     - 1.198
     - 1.221
     - 0.739
     - 0.747
   * - 300
     - 1.211
     - 1.229
     - 0.721
     - 0.727

MAJ3P_X1 is the better choice up to 10 fF of added load and not from 15 fF on. It is slower than MAJ3_X1 at every load and gains only by its smaller input energy, which the growing load outweighs. FAP_X1 is the better choice at every load simulated, to 300 fF, in PDP with inputs and in delay: its output inverters are 1.5 times those of FA_X1, so it is 10 % faster at the FO4 load and 27 % faster at 300 fF (822 against 1131 ps).

Characteriser against the kit's tables
--------------------------------------

The kit cells of the comparison are characterised by the project's own code on their ``signoff extract`` netlists (``make kit``), so that both sides of every table come from one method. ``make kit-tables`` compares those tables point by point with the kit's published Liberty of the same corner, revision 0.1.4 in the kit's ``libs.ref``, with ``python -m fuma.characterise.compare``. A difference is the project's figure over the kit's less one, in per cent of the kit's value, and never less than 1 % of the largest value of that table, so that an energy near zero does not read as a large error. Internal energy is compared as rise plus fall at each point, because the kit's Liberty shares a transition's internal energy between its two edges (sg13g2_inv_1 at a slew of 0.33 ns and 65 fF: 1.69 fJ on rise and 1.72 fJ on fall, against 4.05 and -0.18 fJ in the project's table). Each cell is tabled on the load axis of its drive, so sg13g2_buf_2 runs to 0.6 pF as in the kit.

The figures are from ``make kit-tables WORKERS=6`` on 2026-12-21 with the characteriser of the CI-time repair (reference manual, section Characterisation), each the median of the absolute differences and, after the slash, the difference of largest magnitude, in per cent, at the typical, slow and fast corners.

.. list-table::
   :header-rows: 1

   * - Cell
     - Table
     - Typical
     - Slow
     - Fast
   * - sg13g2_inv_1
     - delay
     - 4.8 / -12.6
     - 4.4 / -12.3
     - 4.1 / -11.7
   * -
     - slew
     - 5.2 / -18.1
     - 2.6 / -18.9
     - 4.9 / -16.3
   * -
     - energy
     - 7.9 / +44.8
     - 6.8 / +50.7
     - 7.3 / +56.1
   * -
     - capacitance
     - 7.9 / +9.9
     - 10.1 / +12.4
     - 5.3 / +6.8
   * - sg13g2_buf_2
     - delay
     - 2.2 / -8.9
     - 1.9 / -10.6
     - 2.4 / -11.3
   * -
     - slew
     - 0.9 / -14.5
     - 0.4 / -14.8
     - 1.4 / -9.2
   * -
     - energy
     - 2.3 / +14.9
     - 1.7 / +16.9
     - 3.1 / +14.0
   * -
     - capacitance
     - 15.8 / +17.8
     - 19.4 / +21.8
     - 11.4 / +12.7
   * - sg13g2_nand2_1
     - delay
     - 4.0 / +11.8
     - 3.7 / -9.7
     - 3.6 / -25.6
   * -
     - slew
     - 3.3 / -14.2
     - 2.1 / -14.4
     - 4.1 / -13.0
   * -
     - energy
     - 9.9 / +58.6
     - 10.4 / +57.6
     - 7.9 / +54.4
   * -
     - capacitance
     - 10.6 / +16.3
     - 12.7 / +19.4
     - 8.4 / +12.4
   * - sg13g2_o21ai_1
     - delay
     - 3.6 / +43.8
     - 3.2 / +35.6
     - 3.7 / +43.3
   * -
     - slew
     - 2.5 / +36.1
     - 1.6 / +37.3
     - 2.9 / +38.3
   * -
     - energy
     - 7.8 / +99.8
     - 7.3 / +98.2
     - 7.0 / +98.6
   * -
     - capacitance
     - 6.8 / +16.7
     - 8.8 / +18.9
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
     - ``signoff run signoff/fuma.toml -v``, 2026-12-20, on the cells of b0f85f1, benches ``energy_inv``, ``energy_buf``, ``energy_maj3`` and ``energy_fa`` at each corner of the table, as printed in ``build/signoff/fuma/spec/BENCH/CORNER/run.log`` (figures ``fuma_delay_ps``, ``fuma_energy_fj``, ``fuma_input_fj``, ``fuma_pdp_fj``, ``fuma_cell_pdp_fj``, the ``kit_`` figures, ``pdp_ratio`` and ``cell_pdp_ratio``).
   * - Sized cells
     - the same run, benches ``energy_maj3p`` and ``energy_fap`` at each corner, as printed in ``build/signoff/fuma/spec/BENCH/CORNER/run.log`` (figures ``sized_`` and ``unsized_`` with ``delay_ps``, ``energy_fj``, ``input_fj``, ``cell_pdp_fj`` and ``pdp_fj``, and ``pdp_ratio``, ``cell_pdp_ratio``); the kit's PDP from ``energy_maj3`` and ``energy_fa`` in the same run.
   * - Leakage, Fuma
     - ``cell_leakage_power`` (the mean over input states) of ``lib/fuma_CORNER.lib``, the Liberty that the project's characteriser writes (``make lib``), as committed in b0f85f1.
   * - Leakage, kit
     - ``cell_leakage_power`` of ``build/kit/kit_CORNER.lib``, written by ``make kit`` on 2026-12-20. The kit majority and the kit's mapped adder are measured as wired by the benches ``leakage_maj3`` and ``leakage_fa`` (``signoff run signoff/fuma.toml``, 2026-12-20, figures ``kit_leakage_pw``), the mean over the eight input states of VDD times the supply current, with every high input tied to that supply as in the characteriser's leakage runs.

Method
------

The benches are ``benches/energy_inv.sp``, ``benches/energy_buf.sp``, ``benches/energy_maj3.sp`` and ``benches/energy_fa.sp``, written by ``python3 benches/energy.py``. Each input is driven from an ideal source with 50 ps edges through two INV_X1 stages, and each output drives four INV_X1 inputs, for the kit cells too. The inputs step through a sequence in which every ordered pair of distinct input vectors appears once as consecutive vectors (0, 1, 0 for one input and 56 changes for three), one vector a nanosecond. In the waveforms of the slow corner, every output is within 1 mV of its rail before the next vector. All cells, kit cells included, are the netlists of ``signoff extract``, which carry the devices and the wiring capacitance.

The delay of an output transition is measured from the 50 % point of each input that changed, at the cell's own pin, to the 50 % point of each output that changed, and the FO4 delay is the largest over all of them. The energy is that of the cell's own VDD source over the whole sequence, so it contains the charging of the load gates and the cell's leakage, but not the energy of the drivers or of the loads. The last driver stage of each side has a supply of its own, and a third driver chain with no cell gives what those stages spend on themselves, so the input energy is the side's last-stage supply less that of the bare chain. The energy per transition is that energy over the number of vector changes, and the average power is the same energy over the sequence's duration, so with one vector a nanosecond the power in uW equals the energy per transition in fJ. The PDP of the cell's own supply is the average power times the FO4 delay, as defined in Low Power Dynamic CMOS Full-Adder Cell, section IV, and the PDP with inputs adds the input energy to that power. ``tests/test_energy_bench.py`` runs the same decks with ideal switch cells in place of the extracted ones and compares the results with RC ln 2 and C VDD\ :sup:`2`, the input energy of each side with C VDD\ :sup:`2` for every rise of an input pin over the capacitance of the cells it drives, for the kit majority and the kit's mapped adder as the sums of their stages (for the adder's S, with the partial swings of its glitches), and it runs yosys and ABC on a one-bit adder with the kit's typical Liberty to check that the bench wires the adder as they map it. The leakage benches hold one Fuma cell and one wired kit counterpart for each of the eight input states in one operating point. The same test file compares it at every corner with a second simulation, in which each cell is simulated alone at the inputs that the wiring gives it, powered up and held for 10 ms, and the kit cells are summed for each state. The two agreed within 1.2e-5 of each figure in a run of 2026-12-19 on the release 1 cells.

Left out
--------

- Antennas, because sign-off does not judge antennas on a cell library.
- The wiring between the kit cells of the majority and of the mapped adder. They are joined by ideal nets in the benches, and their areas are the sums of their cells, with no routing.
- The resistance of the poly lanes, which the extraction leaves out with all wire resistance. A lane is 0.30 um wide and at most a few micrometres long, some 10 squares of salicided poly.
- Wire resistance, because the extraction gives capacitance only.
- The two rows differ in height (5.04 um for Fuma and 3.78 um for the kit), and each area is that of its own row.
