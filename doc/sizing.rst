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
     - 155.2
     - 11.65
     - 6.94
     - 2.885
   * - 1
     - 0.555
     - 0.84
     - 0.74
     - 1.12
     - 168.0
     - 11.06
     - 5.83
     - 2.839
   * - 2
     - 0.925
     - 1.4
     - 0.74
     - 1.12
     - 149.0
     - 12.15
     - 7.99
     - 2.999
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
     - 173.4
     - 11.39
     - 6.45
     - 3.095
   * - 5
     - 0.74
     - 1.4
     - 0.74
     - 1.12
     - 148.4
     - 11.96
     - 7.54
     - 2.893
   * - 6
     - 0.74
     - 1.12
     - 0.555
     - 0.84
     - 160.9
     - 11.13
     - 6.93
     - 2.906
   * - 7
     - 0.74
     - 1.12
     - 0.925
     - 1.4
     - 152.4
     - 12.10
     - 6.90
     - 2.895
   * - 8
     - 0.74
     - 1.12
     - 1.11
     - 1.68
     - 153.4
     - 12.35
     - 6.83
     - 2.942
   * - 9
     - 0.74
     - 1.12
     - 0.74
     - 0.895
     - 151.9
     - 11.42
     - 6.94
     - 2.789
   * - 10
     - 0.74
     - 1.12
     - 0.74
     - 1.4
     - 159.1
     - 11.93
     - 6.94
     - 3.002
   * - 11
     - 0.555
     - 0.84
     - 0.74
     - 0.895
     - 164.0
     - 10.84
     - 5.83
     - 2.734
   * - 12
     - 0.925
     - 1.4
     - 0.74
     - 0.895
     - 146.2
     - 11.92
     - 7.99
     - 2.911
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
     - 169.6
     - 11.17
     - 6.45
     - 2.990
   * - 15
     - 0.74
     - 1.4
     - 0.74
     - 0.895
     - 156.1
     - 11.73
     - 7.54
     - 3.008
   * - 16
     - 0.74
     - 1.12
     - 0.555
     - 0.67
     - 158.2
     - 10.96
     - 6.92
     - 2.829
   * - 17
     - 0.74
     - 1.12
     - 0.925
     - 1.12
     - 148.7
     - 11.82
     - 6.90
     - 2.784
   * - 18
     - 0.74
     - 1.12
     - 1.11
     - 1.34
     - 148.9
     - 12.05
     - 6.82
     - 2.810
   * - 19
     - 0.74
     - 1.12
     - 0.74
     - 0.715
     - 157.6
     - 11.24
     - 6.93
     - 2.864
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
     - 154.2
     - 11.29
     - 6.67
     - 2.768
   * - 22
     - 0.83
     - 1.26
     - 0.74
     - 0.895
     - 148.3
     - 11.66
     - 7.45
     - 2.836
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
     - 166.1
     - 11.08
     - 6.29
     - 2.884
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
     - 167.3
     - 10.66
     - 5.82
     - 2.757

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
     - 300.0
     - 28.34
     - 16.34
     - 13.404
   * - 1
     - 0.555
     - 0.84
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 334.7
     - 28.59
     - 15.26
     - 14.676
   * - 2
     - 0.925
     - 1.4
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 277.9
     - 28.25
     - 17.33
     - 12.669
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
     - 28.40
     - 15.86
     - 14.718
   * - 5
     - 0.74
     - 1.4
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 295.7
     - 28.42
     - 16.92
     - 13.407
   * - 6
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 0.555
     - 0.84
     - 307.7
     - 26.85
     - 15.15
     - 12.922
   * - 7
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 0.925
     - 1.4
     - 295.9
     - 29.59
     - 17.44
     - 13.915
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
     - 15.82
     - 13.278
   * - 10
     - 0.74
     - 1.12
     - 0.74
     - 1.12
     - 0.74
     - 1.4
     - 311.1
     - 29.01
     - 16.98
     - 14.308
   * - 11
     - 0.74
     - 1.12
     - 0.555
     - 0.84
     - 0.74
     - 1.12
     - 300.3
     - 27.05
     - 16.34
     - 13.029
   * - 12
     - 0.74
     - 1.12
     - 0.925
     - 1.4
     - 0.74
     - 1.12
     - 302.8
     - 29.46
     - 16.26
     - 13.844
   * - 13
     - 0.74
     - 1.12
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - 276.8
     - 27.92
     - 15.81
     - 12.106
   * - 14
     - 0.74
     - 1.12
     - 0.74
     - 0.895
     - 0.74
     - 1.12
     - 304.9
     - 27.80
     - 16.34
     - 13.458
   * - 15
     - 0.74
     - 1.12
     - 0.74
     - 1.4
     - 0.74
     - 1.12
     - 297.7
     - 28.99
     - 16.33
     - 13.492
   * - 16
     - 0.555
     - 0.84
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - 305.3
     - 27.79
     - 14.75
     - 12.985
   * - 17
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - 259.4
     - 28.13
     - 16.77
     - 11.647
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
     - 306.2
     - 27.81
     - 15.34
     - 13.211
   * - 20
     - 0.74
     - 1.4
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - 282.1
     - 28.18
     - 16.39
     - 12.575
   * - 21
     - 0.74
     - 1.12
     - 1.11
     - 1.68
     - 0.555
     - 0.84
     - 286.6
     - 26.63
     - 14.61
     - 11.821
   * - 22
     - 0.74
     - 1.12
     - 1.11
     - 1.68
     - 0.925
     - 1.4
     - 271.2
     - 29.13
     - 16.90
     - 12.482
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
     - 291.7
     - 27.43
     - 15.29
     - 12.463
   * - 25
     - 0.74
     - 1.12
     - 1.11
     - 1.68
     - 0.74
     - 1.4
     - 288.2
     - 28.57
     - 16.45
     - 12.976
   * - 26
     - 0.74
     - 1.12
     - 0.83
     - 1.26
     - 0.74
     - 1.12
     - 300.4
     - 28.87
     - 16.30
     - 13.572
   * - 27
     - 0.74
     - 1.12
     - 1.39
     - 2.1
     - 0.74
     - 1.12
     - 287.7
     - 29.45
     - 15.82
     - 13.023
   * - 28
     - 0.74
     - 1.12
     - 1.665
     - 2.52
     - 0.74
     - 1.12
     - 298.6
     - 30.84
     - 15.76
     - 13.913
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
     - 282.6
     - 28.71
     - 15.81
     - 12.582
   * - 31
     - 0.695
     - 1.05
     - 1.11
     - 1.68
     - 0.74
     - 1.12
     - 282.7
     - 27.87
     - 15.55
     - 12.275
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
     - 282.9
     - 27.92
     - 16.18
     - 12.474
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
     - 269.8
     - 26.92
     - 15.58
     - 11.466
   * - 37
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.925
     - 1.4
     - 254.4
     - 29.36
     - 17.95
     - 12.037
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
     - 277.1
     - 27.66
     - 16.25
     - 12.168
   * - 40
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.74
     - 1.4
     - 268.9
     - 28.75
     - 17.41
     - 12.414
   * - 41
     - 0.925
     - 1.4
     - 0.83
     - 1.26
     - 0.74
     - 1.12
     - 278.7
     - 28.80
     - 17.33
     - 12.858
   * - 42
     - 0.925
     - 1.4
     - 1.39
     - 2.1
     - 0.74
     - 1.12
     - 267.1
     - 29.61
     - 16.77
     - 12.389
   * - 43
     - 0.925
     - 1.4
     - 1.665
     - 2.52
     - 0.74
     - 1.12
     - 277.1
     - 31.02
     - 16.78
     - 13.243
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
     - 267.7
     - 28.89
     - 16.77
     - 12.222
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
     - 292.6
     - 26.68
     - 14.99
     - 12.194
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
     - 298.2
     - 26.05
     - 14.67
     - 12.145
   * - 52
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.695
     - 1.05
     - 261.5
     - 27.83
     - 16.47
     - 11.585
   * - 53
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.83
     - 1.26
     - 256.3
     - 28.73
     - 17.35
     - 11.809
   * - 54
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.555
     - 0.67
     - 298.4
     - 26.56
     - 15.17
     - 12.453
   * - 55
     - 0.925
     - 1.4
     - 1.11
     - 1.68
     - 0.555
     - 1.05
     - 277.9
     - 27.37
     - 16.06
     - 12.071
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
     - FA_X1_C056: none of the best 8 placements draws cleanly; first reason: FA_X1_C056: a Metal1 island of 0.0336 um2 at (5.8
   * - 57
     - 0.925
     - 1.4
     - 1.39
     - 2.1
     - 0.555
     - 0.84
     - 278.3
     - 28.35
     - 15.58
     - 12.226
   * - 58
     - 0.925
     - 1.4
     - 1.665
     - 2.52
     - 0.555
     - 0.84
     - 289.4
     - 29.74
     - 15.58
     - 13.117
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
     - 279.3
     - 27.66
     - 15.58
     - 12.075

The search stopped after 61 candidates because a whole round found nothing better.

The search took 476 s.
