Sizing record
=============

This file is written by ``python -m fuma.sizing --count 150 MAJ3_X1 FA_X1``. Each candidate was drawn, extracted by ``signoff extract`` and simulated alone on the sized side of its energy bench at the typical corner (FO4 loads, every ordered pair of input vectors). Its PDP counts the energy that the drivers spend on the cell's inputs, and the chosen one has the least PDP of those that pass the kit's DRC deck, which is run on the best candidates in turn until one is clean. A candidate that failed to draw, extract, simulate or pass that deck is listed with its reason and never chosen.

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
     - 155.9
     - 11.61
     - 6.86
     - 2.879
   * - 1
     - 0.555
     - 0.84
     - 0.74
     - 1.12
     - 167.7
     - 11.02
     - 5.75
     - 2.813
   * - 2
     - 0.925
     - 1.4
     - 0.74
     - 1.12
     - 149.7
     - 12.11
     - 7.91
     - 2.996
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
     - 173.2
     - 11.35
     - 6.37
     - 3.069
   * - 5
     - 0.74
     - 1.4
     - 0.74
     - 1.12
     - 148.3
     - 11.91
     - 7.46
     - 2.873
   * - 6
     - 0.74
     - 1.12
     - 0.555
     - 0.84
     - 161.6
     - 11.08
     - 6.85
     - 2.897
   * - 7
     - 0.74
     - 1.12
     - 0.925
     - 1.4
     - 153.3
     - 12.06
     - 6.82
     - 2.894
   * - 8
     - 0.74
     - 1.12
     - 1.11
     - 1.68
     - 153.2
     - 12.31
     - 6.77
     - 2.923
   * - 9
     - 0.74
     - 1.12
     - 0.74
     - 0.895
     - 152.6
     - 11.38
     - 6.86
     - 2.783
   * - 10
     - 0.74
     - 1.12
     - 0.74
     - 1.4
     - 159.9
     - 11.89
     - 6.86
     - 2.997
   * - 11
     - 0.555
     - 0.84
     - 0.74
     - 0.895
     - 163.6
     - 10.80
     - 5.75
     - 2.708
   * - 12
     - 0.925
     - 1.4
     - 0.74
     - 0.895
     - 147.0
     - 11.88
     - 7.91
     - 2.907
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
     - 169.3
     - 11.13
     - 6.37
     - 2.963
   * - 15
     - 0.74
     - 1.4
     - 0.74
     - 0.895
     - 156.1
     - 11.68
     - 7.46
     - 2.987
   * - 16
     - 0.74
     - 1.12
     - 0.555
     - 0.67
     - 158.8
     - 10.91
     - 6.84
     - 2.820
   * - 17
     - 0.74
     - 1.12
     - 0.925
     - 1.12
     - 149.5
     - 11.78
     - 6.82
     - 2.782
   * - 18
     - 0.74
     - 1.12
     - 1.11
     - 1.34
     - 148.8
     - 12.00
     - 6.76
     - 2.793
   * - 19
     - 0.74
     - 1.12
     - 0.74
     - 0.715
     - 157.6
     - 11.20
     - 6.86
     - 2.845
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
     - 154.6
     - 11.24
     - 6.59
     - 2.757
   * - 22
     - 0.83
     - 1.26
     - 0.74
     - 0.895
     - 149.0
     - 11.62
     - 7.37
     - 2.829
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
     - 165.9
     - 11.03
     - 6.20
     - 2.859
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
     - 167.1
     - 10.62
     - 5.75
     - 2.735

The search stopped after 29 candidates because a whole round found nothing better.

FA_X1 (chosen as FAP_X1: candidate 36)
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
     - 300.4
     - 28.40
     - 16.41
     - 13.461
   * - 1
     - 0.555
     - 0.84
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 335.4
     - 28.64
     - 15.33
     - 14.743
   * - 2
     - 0.925
     - 1.4
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 284.2
     - 28.44
     - 17.48
     - 13.048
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
     - 333.1
     - 28.46
     - 15.94
     - 14.786
   * - 5
     - 0.74
     - 1.4
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 295.9
     - 28.47
     - 17.00
     - 13.453
   * - 6
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 0.555
     - 0.84
     - 307.7
     - 26.91
     - 15.23
     - 12.966
   * - 7
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 0.925
     - 1.4
     - 302.1
     - 29.79
     - 17.59
     - 14.311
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
     - 27.82
     - 15.89
     - 13.317
   * - 10
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 0.74
     - 1.4
     - 311.5
     - 29.07
     - 17.06
     - 14.366
   * - 11
     - 0.74
     - 1.12
     - 0.555
     - 0.84
     - 0.74
     - 1.12
     - 300.4
     - 27.08
     - 16.41
     - 13.066
   * - 12
     - 0.74
     - 1.12
     - 0.925
     - 1.4
     - 0.74
     - 1.12
     - 309.4
     - 29.62
     - 16.41
     - 14.239
   * - 13
     - 0.74
     - 1.12
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - 280.9
     - 28.11
     - 15.81
     - 12.338
   * - 14
     - 0.74
     - 1.12
     - 0.74
     - 0.895
     - 0.74
     - 1.12
     - 305.2
     - 27.85
     - 16.41
     - 13.507
   * - 15
     - 0.74
     - 1.12
     - 0.74
     - 1.4
     - 0.74
     - 1.12
     - 298.1
     - 29.06
     - 16.41
     - 13.555
   * - 16
     - 0.555
     - 0.84
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - 309.3
     - 27.97
     - 14.74
     - 13.210
   * - 17
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - 262.3
     - 28.35
     - 16.78
     - 11.841
   * - 18
     - 1.11
     - 1.68
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - failed
     - failed
     - failed
     - FA_X1_C018: none of 3789 orderings routes; first reason: FA_X1_C018: no track left for ppsb from column 10 to 26
   * - 19
     - 0.74
     - 0.895
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - 310.5
     - 28.00
     - 15.34
     - 13.455
   * - 20
     - 0.74
     - 1.4
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - 285.2
     - 28.41
     - 16.39
     - 12.775
   * - 21
     - 0.74
     - 1.12
     - 1.11
     - 1.68
     - 0.555
     - 0.84
     - 290.8
     - 26.79
     - 14.61
     - 12.040
   * - 22
     - 0.74
     - 1.12
     - 1.11
     - 1.68
     - 0.925
     - 1.4
     - 275.0
     - 29.35
     - 16.91
     - 12.720
   * - 23
     - 0.74
     - 1.12
     - 1.11
     - 1.68
     - 1.11
     - 1.68
     - failed
     - failed
     - failed
     - FA_X1_C023: none of 4002 orderings routes; first reason: FA_X1_C023: no track left for nssb0 from column 18 to 22
   * - 24
     - 0.74
     - 1.12
     - 1.11
     - 1.68
     - 0.74
     - 0.895
     - 294.1
     - 27.62
     - 15.29
     - 12.617
   * - 25
     - 0.74
     - 1.12
     - 1.11
     - 1.68
     - 0.74
     - 1.4
     - 292.3
     - 28.77
     - 16.45
     - 13.221
   * - 26
     - 0.74
     - 1.12
     - 0.83
     - 1.26
     - 0.74
     - 1.12
     - 301.0
     - 28.95
     - 16.37
     - 13.643
   * - 27
     - 0.74
     - 1.12
     - 1.39
     - 2.1
     - 0.74
     - 1.12
     - 292.2
     - 29.64
     - 15.82
     - 13.287
   * - 28
     - 0.74
     - 1.12
     - 1.665
     - 2.52
     - 0.74
     - 1.12
     - 303.4
     - 31.03
     - 15.77
     - 14.199
   * - 29
     - 0.74
     - 1.12
     - 1.11
     - 1.345
     - 0.74
     - 1.12
     - failed
     - failed
     - failed
     - FA_X1_C029: gate net cob drives 3 NMOS and 2 PMOS devices; the ordering stacks one NMOS over one PMOS of the same gate i
   * - 30
     - 0.74
     - 1.12
     - 1.11
     - 2.1
     - 0.74
     - 1.12
     - 285.3
     - 28.90
     - 15.81
     - 12.753
   * - 31
     - 0.695
     - 1.05
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - 286.8
     - 28.06
     - 15.54
     - 12.504
   * - 32
     - 1.155
     - 1.75
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - failed
     - failed
     - failed
     - FA_X1_C032: none of 4001 orderings routes; first reason: FA_X1_C032: no track left for pscob0 from column 14 to 22
   * - 33
     - 1.39
     - 2.1
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - failed
     - failed
     - failed
     - FA_X1_C033: none of 3789 orderings routes; first reason: FA_X1_C033: no track left for ppsb from column 10 to 26
   * - 34
     - 0.925
     - 1.12
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - 287.2
     - 28.12
     - 16.20
     - 12.728
   * - 35
     - 0.925
     - 1.75
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - failed
     - failed
     - failed
     - FA_X1_C035: gate net A drives 4 NMOS and 6 PMOS devices; the ordering stacks one NMOS over one PMOS of the same gate in 
   * - 36
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.555
     - 0.84
     - 272.5
     - 27.11
     - 15.60
     - 11.637
   * - 37
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.925
     - 1.4
     - 257.5
     - 29.61
     - 17.97
     - 12.251
   * - 38
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 1.11
     - 1.68
     - failed
     - failed
     - failed
     - FA_X1_C038: none of 4002 orderings routes; first reason: FA_X1_C038: no track left for nssb0 from column 18 to 22
   * - 39
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.74
     - 0.895
     - 279.6
     - 27.88
     - 16.27
     - 12.344
   * - 40
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.74
     - 1.4
     - 272.9
     - 28.98
     - 17.43
     - 12.664
   * - 41
     - 0.925
     - 1.4
     - 0.83
     - 1.26
     - 0.74
     - 1.12
     - 284.9
     - 28.98
     - 17.48
     - 13.237
   * - 42
     - 0.925
     - 1.4
     - 1.39
     - 2.1
     - 0.74
     - 1.12
     - 271.3
     - 29.82
     - 16.79
     - 12.649
   * - 43
     - 0.925
     - 1.4
     - 1.665
     - 2.52
     - 0.74
     - 1.12
     - 281.5
     - 31.23
     - 16.80
     - 13.521
   * - 44
     - 0.925
     - 1.4
     - 1.11
     - 1.345
     - 0.74
     - 1.12
     - failed
     - failed
     - failed
     - FA_X1_C044: gate net cob drives 3 NMOS and 2 PMOS devices; the ordering stacks one NMOS over one PMOS of the same gate i
   * - 45
     - 0.925
     - 1.4
     - 1.11
     - 2.1
     - 0.74
     - 1.12
     - 270.4
     - 29.11
     - 16.78
     - 12.410
   * - 46
     - 0.695
     - 1.05
     - 1.11
     - 1.68
     - 0.555
     - 0.84
     - failed
     - failed
     - failed
     - FA_X1_C046: none of the best 8 placements draws cleanly; first reason: FA_X1_C046: no room for a contact on VSS at colum
   * - 47
     - 1.155
     - 1.75
     - 1.11
     - 1.68
     - 0.555
     - 0.84
     - failed
     - failed
     - failed
     - FA_X1_C047: none of 4001 orderings routes; first reason: FA_X1_C047: no track left for pscob0 from column 14 to 22
   * - 48
     - 1.39
     - 2.1
     - 1.11
     - 1.68
     - 0.555
     - 0.84
     - failed
     - failed
     - failed
     - FA_X1_C048: none of 3789 orderings routes; first reason: FA_X1_C048: no track left for ppsb from column 10 to 26
   * - 49
     - 0.925
     - 1.12
     - 1.11
     - 1.68
     - 0.555
     - 0.84
     - 297.0
     - 26.85
     - 15.01
     - 12.433
   * - 50
     - 0.925
     - 1.75
     - 1.11
     - 1.68
     - 0.555
     - 0.84
     - failed
     - failed
     - failed
     - FA_X1_C050: gate net A drives 4 NMOS and 6 PMOS devices; the ordering stacks one NMOS over one PMOS of the same gate in 
   * - 51
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.415
     - 0.63
     - 288.5
     - 26.22
     - 14.68
     - 11.801
   * - 52
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.695
     - 1.05
     - 264.1
     - 28.05
     - 16.49
     - 11.764
   * - 53
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.83
     - 1.26
     - 259.6
     - 28.97
     - 17.37
     - 12.031
   * - 54
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.555
     - 0.67
     - 293.9
     - 26.75
     - 15.18
     - 12.321
   * - 55
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.555
     - 1.05
     - 281.9
     - 27.57
     - 16.08
     - 12.307
   * - 56
     - 0.925
     - 1.4
     - 0.83
     - 1.26
     - 0.555
     - 0.84
     - failed
     - failed
     - failed
     - FA_X1_C056: none of the best 8 placements draws cleanly; first reason: FA_X1_C056: a Metal1 island of 0.0336 um2 at (6.0
   * - 57
     - 0.925
     - 1.4
     - 1.39
     - 2.1
     - 0.555
     - 0.84
     - 282.6
     - 28.53
     - 15.60
     - 12.470
   * - 58
     - 0.925
     - 1.4
     - 1.665
     - 2.52
     - 0.555
     - 0.84
     - 294.0
     - 29.91
     - 15.60
     - 13.382
   * - 59
     - 0.925
     - 1.4
     - 1.11
     - 1.345
     - 0.555
     - 0.84
     - failed
     - failed
     - failed
     - FA_X1_C059: gate net cob drives 3 NMOS and 2 PMOS devices; the ordering stacks one NMOS over one PMOS of the same gate i
   * - 60
     - 0.925
     - 1.4
     - 1.11
     - 2.1
     - 0.555
     - 0.84
     - 282.0
     - 27.84
     - 15.59
     - 12.250

The search stopped after 61 candidates because a whole round found nothing better.

The search took 469 s.
