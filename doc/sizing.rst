Sizing record
=============

This file is written by ``python -m fuma.sizing --count 40 MAJ3_X1 FA_X1``. Each candidate was drawn, extracted by ``signoff extract`` and simulated alone on the sized side of its energy bench at the typical corner (FO4 loads, every ordered pair of input vectors). Its PDP counts the energy that the drivers spend on the cell's inputs, and the chosen one has the least PDP of those that pass the kit's DRC deck, which is run on the best candidates in turn until one is clean. A candidate that failed to draw, extract, simulate or pass that deck is listed with its reason and never chosen.

MAJ3_X1 (chosen as MAJ3P_X1: candidate 11)
------------------------------------------

.. list-table::
   :header-rows: 1

   * - Candidate
     - gate.wn (um)
     - gate.wp (um)
     - output.wn (um)
     - output.wp (um)
     - Delay (ps)
     - Energy (fJ)
     - Input energy (fJ)
     - PDP (fJ)
   * - 0
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 157.8
     - 11.62
     - 6.95
     - 2.930
   * - 1
     - 0.555
     - 0.84
     - 0.74
     - 1.12
     - 170.1
     - 11.04
     - 5.84
     - 2.872
   * - 2
     - 0.925
     - 1.4
     - 0.74
     - 1.12
     - 150.7
     - 12.11
     - 7.97
     - 3.026
   * - 3
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - failed
     - failed
     - failed
     - MAJ3_X1_C003: none of 336 orderings routes; first reason: MAJ3_X1_C003: no track left for B from column 7 to 19
   * - 4
     - 0.74
     - 0.895
     - 0.74
     - 1.12
     - 175.5
     - 11.37
     - 6.46
     - 3.128
   * - 5
     - 0.74
     - 1.4
     - 0.74
     - 1.12
     - 149.8
     - 11.93
     - 7.55
     - 2.917
   * - 6
     - 0.74
     - 1.12
     - 0.555
     - 0.84
     - 163.4
     - 11.11
     - 6.94
     - 2.950
   * - 7
     - 0.74
     - 1.12
     - 0.925
     - 1.4
     - 154.4
     - 12.05
     - 6.88
     - 2.922
   * - 8
     - 0.74
     - 1.12
     - 1.11
     - 1.68
     - 154.5
     - 12.34
     - 6.78
     - 2.953
   * - 9
     - 0.74
     - 1.12
     - 0.74
     - 0.895
     - 154.5
     - 11.40
     - 6.95
     - 2.833
   * - 10
     - 0.74
     - 1.12
     - 0.74
     - 1.4
     - 161.6
     - 11.89
     - 6.94
     - 3.045
   * - 11
     - 0.555
     - 0.84
     - 0.74
     - 0.895
     - 166.2
     - 10.82
     - 5.84
     - 2.769
   * - 12
     - 0.925
     - 1.4
     - 0.74
     - 0.895
     - 147.9
     - 11.89
     - 7.97
     - 2.938
   * - 13
     - 1.11
     - 1.68
     - 0.74
     - 0.895
     - failed
     - failed
     - failed
     - MAJ3_X1_C013: none of 336 orderings routes; first reason: MAJ3_X1_C013: no track left for B from column 7 to 19
   * - 14
     - 0.74
     - 0.895
     - 0.74
     - 0.895
     - 171.6
     - 11.15
     - 6.46
     - 3.023
   * - 15
     - 0.74
     - 1.4
     - 0.74
     - 0.895
     - 157.5
     - 11.71
     - 7.55
     - 3.032
   * - 16
     - 0.74
     - 1.12
     - 0.555
     - 0.67
     - 160.8
     - 10.94
     - 6.94
     - 2.876
   * - 17
     - 0.74
     - 1.12
     - 0.925
     - 1.12
     - 150.7
     - 11.78
     - 6.89
     - 2.813
   * - 18
     - 0.74
     - 1.12
     - 1.11
     - 1.34
     - 150.2
     - 12.03
     - 6.78
     - 2.826
   * - 19
     - 0.74
     - 1.12
     - 0.74
     - 0.715
     - 159.0
     - 11.22
     - 6.95
     - 2.890
   * - 20
     - 0.415
     - 0.63
     - 0.74
     - 0.895
     - failed
     - failed
     - failed
     - MAJ3_X1_C020: none of the best 8 placements draws cleanly; first reason: MAJ3_X1_C020: no room for a contact on VDD at c
   * - 21
     - 0.695
     - 1.05
     - 0.74
     - 0.895
     - 156.6
     - 11.26
     - 6.68
     - 2.810
   * - 22
     - 0.83
     - 1.26
     - 0.74
     - 0.895
     - 150.5
     - 11.64
     - 7.45
     - 2.873
   * - 23
     - 0.555
     - 0.67
     - 0.74
     - 0.895
     - failed
     - failed
     - failed
     - MAJ3_X1_C023: none of the best 8 placements draws cleanly; first reason: MAJ3_X1_C023: no room for a contact on VDD at c
   * - 24
     - 0.555
     - 1.05
     - 0.74
     - 0.895
     - 167.9
     - 11.05
     - 6.30
     - 2.913
   * - 25
     - 0.555
     - 0.84
     - 0.555
     - 0.67
     - failed
     - failed
     - failed
     - MAJ3_X1_C025: none of the best 8 placements draws cleanly; first reason: MAJ3_X1_C025: no room for a contact on VSS at c
   * - 26
     - 0.555
     - 0.84
     - 0.925
     - 1.12
     - failed
     - failed
     - failed
     - MAJ3_X1_C026: none of the best 8 placements draws cleanly; first reason: MAJ3_X1_C026: a Metal1 island of 0.0336 um2 at 
   * - 27
     - 0.555
     - 0.84
     - 1.11
     - 1.34
     - failed
     - failed
     - failed
     - MAJ3_X1_C027: none of the best 8 placements draws cleanly; first reason: MAJ3_X1_C027: no room for a contact on VSS at c
   * - 28
     - 0.555
     - 0.84
     - 0.74
     - 0.715
     - 169.1
     - 10.64
     - 5.84
     - 2.788

The search stopped after 29 candidates because a whole round found nothing better.

FA_X1 (chosen as FAP_X1: candidate 26)
--------------------------------------

.. list-table::
   :header-rows: 1

   * - Candidate
     - carry.wn (um)
     - carry.wp (um)
     - output.wn (um)
     - output.wp (um)
     - sum.wn (um)
     - sum.wp (um)
     - Delay (ps)
     - Energy (fJ)
     - Input energy (fJ)
     - PDP (fJ)
   * - 0
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 300.0
     - 28.33
     - 16.33
     - 13.399
   * - 1
     - 0.555
     - 0.84
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 334.7
     - 28.58
     - 15.25
     - 14.670
   * - 2
     - 0.925
     - 1.4
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 277.1
     - 28.20
     - 17.33
     - 12.617
   * - 3
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - failed
     - failed
     - failed
     - FA_X1_C003: none of 3646 orderings routes; first reason: FA_X1_C003: no track left for pscob0 from column 16 to 24
   * - 4
     - 0.74
     - 0.895
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 332.5
     - 28.39
     - 15.85
     - 14.712
   * - 5
     - 0.74
     - 1.4
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 295.7
     - 28.42
     - 16.91
     - 13.403
   * - 6
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 0.555
     - 0.84
     - 307.7
     - 26.84
     - 15.14
     - 12.917
   * - 7
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 0.925
     - 1.4
     - 295.1
     - 29.54
     - 17.44
     - 13.863
   * - 8
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 1.11
     - 1.68
     - failed
     - failed
     - failed
     - FA_X1_C008: none of 4035 orderings routes; first reason: FA_X1_C008: no track left for ppcob from column 6 to 36
   * - 9
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 0.74
     - 0.895
     - 304.7
     - 27.77
     - 15.80
     - 13.274
   * - 10
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 0.74
     - 1.4
     - 311.1
     - 29.01
     - 16.97
     - 14.303
   * - 11
     - 0.74
     - 1.12
     - 0.555
     - 0.84
     - 0.74
     - 1.12
     - 300.3
     - 27.05
     - 16.33
     - 13.024
   * - 12
     - 0.74
     - 1.12
     - 0.925
     - 1.4
     - 0.74
     - 1.12
     - 301.9
     - 29.42
     - 16.26
     - 13.791
   * - 13
     - 0.74
     - 1.12
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - failed
     - failed
     - failed
     - FA_X1_C013: none of the best 8 placements draws cleanly; first reason: FA_X1_C013: no room for a contact on VSS at colum
   * - 14
     - 0.74
     - 1.12
     - 0.74
     - 0.895
     - 0.74
     - 1.12
     - 304.9
     - 27.79
     - 16.33
     - 13.453
   * - 15
     - 0.74
     - 1.12
     - 0.74
     - 1.4
     - 0.74
     - 1.12
     - 297.7
     - 28.98
     - 16.32
     - 13.486
   * - 16
     - 0.695
     - 1.05
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 307.2
     - 28.38
     - 16.06
     - 13.654
   * - 17
     - 1.155
     - 1.75
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - failed
     - failed
     - failed
     - FA_X1_C017: none of 3778 orderings routes; first reason: FA_X1_C017: no track left for pscob0 from column 12 to 20
   * - 18
     - 1.39
     - 2.1
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - failed
     - failed
     - failed
     - FA_X1_C018: none of 3646 orderings routes; first reason: FA_X1_C018: no track left for pscob0 from column 16 to 24
   * - 19
     - 0.925
     - 1.12
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 303.9
     - 28.16
     - 16.74
     - 13.647
   * - 20
     - 0.925
     - 1.75
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - failed
     - failed
     - failed
     - FA_X1_C020: gate net A drives 4 NMOS and 6 PMOS devices; the ordering stacks one NMOS over one PMOS of the same gate in 
   * - 21
     - 0.925
     - 1.4
     - 0.74
     - 1.12
     - 0.555
     - 0.84
     - failed
     - failed
     - failed
     - FA_X1_C021: none of the best 8 placements draws cleanly; first reason: FA_X1_C021: a Metal1 island of 0.0336 um2 at (5.8
   * - 22
     - 0.925
     - 1.4
     - 0.74
     - 1.12
     - 0.925
     - 1.4
     - 273.6
     - 29.51
     - 18.50
     - 13.136
   * - 23
     - 0.925
     - 1.4
     - 0.74
     - 1.12
     - 1.11
     - 1.68
     - failed
     - failed
     - failed
     - FA_X1_C023: none of 4035 orderings routes; first reason: FA_X1_C023: no track left for ppcob from column 6 to 36
   * - 24
     - 0.925
     - 1.4
     - 0.74
     - 1.12
     - 0.74
     - 0.895
     - 285.9
     - 27.68
     - 16.81
     - 12.721
   * - 25
     - 0.925
     - 1.4
     - 0.74
     - 1.12
     - 0.74
     - 1.4
     - 287.4
     - 28.86
     - 17.98
     - 13.461
   * - 26
     - 0.925
     - 1.4
     - 0.555
     - 0.84
     - 0.74
     - 1.12
     - 278.7
     - 27.02
     - 17.33
     - 12.359
   * - 27
     - 0.925
     - 1.4
     - 0.925
     - 1.4
     - 0.74
     - 1.12
     - 279.6
     - 29.32
     - 17.32
     - 13.043
   * - 28
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - failed
     - failed
     - failed
     - FA_X1_C028: none of the best 8 placements draws cleanly; first reason: FA_X1_C028: no room for a contact on VSS at colum
   * - 29
     - 0.925
     - 1.4
     - 0.74
     - 0.895
     - 0.74
     - 1.12
     - 282.5
     - 27.71
     - 17.33
     - 12.722
   * - 30
     - 0.925
     - 1.4
     - 0.74
     - 1.4
     - 0.74
     - 1.12
     - 276.5
     - 28.82
     - 17.33
     - 12.759
   * - 31
     - 0.695
     - 1.05
     - 0.555
     - 0.84
     - 0.74
     - 1.12
     - 307.1
     - 27.07
     - 16.06
     - 13.243
   * - 32
     - 1.155
     - 1.75
     - 0.555
     - 0.84
     - 0.74
     - 1.12
     - failed
     - failed
     - failed
     - FA_X1_C032: none of 3778 orderings routes; first reason: FA_X1_C032: no track left for pscob0 from column 12 to 20
   * - 33
     - 1.39
     - 2.1
     - 0.555
     - 0.84
     - 0.74
     - 1.12
     - failed
     - failed
     - failed
     - FA_X1_C033: none of 3646 orderings routes; first reason: FA_X1_C033: no track left for pscob0 from column 16 to 24
   * - 34
     - 0.925
     - 1.12
     - 0.555
     - 0.84
     - 0.74
     - 1.12
     - 304.1
     - 26.92
     - 16.74
     - 13.279
   * - 35
     - 0.925
     - 1.75
     - 0.555
     - 0.84
     - 0.74
     - 1.12
     - failed
     - failed
     - failed
     - FA_X1_C035: gate net A drives 4 NMOS and 6 PMOS devices; the ordering stacks one NMOS over one PMOS of the same gate in 
   * - 36
     - 0.925
     - 1.4
     - 0.555
     - 0.84
     - 0.555
     - 0.84
     - failed
     - failed
     - failed
     - FA_X1_C036: none of the best 8 placements draws cleanly; first reason: FA_X1_C036: a Metal1 island of 0.0336 um2 at (5.8
   * - 37
     - 0.925
     - 1.4
     - 0.555
     - 0.84
     - 0.925
     - 1.4
     - 276.0
     - 28.23
     - 18.50
     - 12.899
   * - 38
     - 0.925
     - 1.4
     - 0.555
     - 0.84
     - 1.11
     - 1.68
     - failed
     - failed
     - failed
     - FA_X1_C038: none of 4035 orderings routes; first reason: FA_X1_C038: no track left for ppcob from column 6 to 36
   * - 39
     - 0.925
     - 1.4
     - 0.555
     - 0.84
     - 0.74
     - 0.895
     - 287.4
     - 26.52
     - 16.81
     - 12.451

The search stopped after 40 candidates because it reached the count of 40 candidates.

The search took 482 s.
