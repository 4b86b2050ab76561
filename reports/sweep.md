# Sweep over supply and temperature

Made by `avers sweep cells.txt --vdd 1.4:1.95 --temp -40:125 --samples 40 --seed 7` at commit 38b5c3799cf0.

The box is 1.4 to 1.95 V and -40 to 125 C at process tt. The fits saw 40 training points (seed 7); 10 held-out points of an independent hypercube gate them. The reference corner is tt_025C_1v80.

## Held-out errors

An error is a ratio to the bound: 5% or 2 ps for timing, 5% or 0.5 pA for a state's total leakage, whichever is larger. Above 1 is a miss.

| cell | quantity | targets | written | worst / bound | worst error | median / bound |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_8 | delay | 18 | 18 | 0.182 | 2.45 ps (0.91%) | 0.002 |
| lpflow_clkbufkapwr_8 | slew | 18 | 18 | 0.068 | 0.15 ps (0.34%) | 0.004 |
| lpflow_clkbufkapwr_8 | leakage | 2 | 2 | 0.255 | 0.386 pA (1.28%) | 0.005 |
| lpflow_clkinvkapwr_2 | delay | 18 | 18 | 0.602 | 1.2 ps (4.07%) | 0.003 |
| lpflow_clkinvkapwr_2 | slew | 18 | 18 | 0.053 | 0.106 ps (0.31%) | 0.002 |
| lpflow_clkinvkapwr_2 | leakage | 2 | 2 | 0.510 | 0.289 pA (2.55%) | 0.005 |
| lpflow_inputiso0n_1 | delay | 36 | 36 | 0.178 | 12 ps (0.89%) | 0.003 |
| lpflow_inputiso0n_1 | slew | 36 | 36 | 0.165 | 0.917 ps (0.82%) | 0.003 |
| lpflow_inputiso0n_1 | leakage | 4 | 4 | 0.132 | 0.0691 pA (0.66%) | 0.017 |
| lpflow_inputiso1p_1 | delay | 36 | 36 | 0.181 | 12.2 ps (0.90%) | 0.005 |
| lpflow_inputiso1p_1 | slew | 36 | 36 | 0.171 | 14.4 ps (0.85%) | 0.004 |
| lpflow_inputiso1p_1 | leakage | 4 | 4 | 0.307 | 0.154 pA (2.71%) | 0.014 |
| lpflow_inputisolatch_1 | delay | 36 | 36 | 0.164 | 10.6 ps (0.82%) | 0.004 |
| lpflow_inputisolatch_1 | slew | 36 | 36 | 0.206 | 0.973 ps (1.03%) | 0.005 |
| lpflow_inputisolatch_1 | leakage | 6 | 6 | 0.511 | 0.256 pA (2.75%) | 0.033 |
| lpflow_isobufsrc_4 | delay | 36 | 36 | 0.224 | 10.9 ps (1.12%) | 0.003 |
| lpflow_isobufsrc_4 | slew | 36 | 36 | 0.210 | 13.8 ps (1.05%) | 0.006 |
| lpflow_isobufsrc_4 | leakage | 4 | 4 | 0.311 | 0.235 pA (1.55%) | 0.021 |

## Models chosen

Each target's model is chosen by 5-fold cross-validation on the training points alone.

| model | timing targets | leakage rails |
|---|---|---|
| gp | 206 | 43 |
| ridge1 | 0 | 5 |
| ridge2 | 9 | 0 |
| ridge3 | 10 | 0 |
| ridge4 | 135 | 0 |

## Left out

Every target meets the bound at every held-out point, so every model is written.

## Temperature set in the loop

lpflow_inputiso1p_1 A-X/rise at 1.4 V and 125 C, run after a step at -40 C with its temperature set by `option temp`, against a separate ngspice process whose deck sets `.temp`:

| quantity | option temp | .temp | difference |
|---|---|---|---|
| delay | 232.3593 ps | 232.3593 ps | 0.0000% |
| slew | 160.8147 ps | 160.8147 ps | 0.0000% |

## Temperature inversion

d(delay)/dT is taken from each arc-edge's fitted delay at 25 C by a central difference of 1 C, scanned over the box's supplies in 5 mV steps, with each sign change refined by brentq. A sign of + means that the arc is slower hot. At the sub-grid centre the fitted crossover is checked by direct runs at 0.05 V either side of it, each the delay at 50 C less that at 0 C with one window and time step at both temperatures, taken at a third of the largest step. The spread is its largest change at half and at the whole of that step, and a sign counts only past 3 times its spread. Up to 4 bisections then bracket the direct crossover, which is held to the crossing of the fit's own difference. An arc-edge with no crossover is checked at both ends and the middle of the supply range.

| cell | arc-edge | crossover at the centre | direct differences | fit's difference crosses | direct crossover | tolerance | result |
|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A-X/rise | none (-) | -28.153 ps at 1.4 V (spread 0.001); -7.920 ps at 1.675 V (spread 0.001); -2.795 ps at 1.95 V (spread 0.000) |  |  |  | pass |
| lpflow_inputiso1p_1 | A-X/fall | none (-) | -56.669 ps at 1.4 V (spread 0.017); -13.028 ps at 1.675 V (spread 0.007); -3.009 ps at 1.95 V (spread 0.004) |  |  |  | pass |
| lpflow_inputiso1p_1 | SLEEP-X/rise | none (-) | -27.362 ps at 1.4 V (spread 0.001); -7.274 ps at 1.675 V (spread 0.001); -2.309 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_inputiso1p_1 | SLEEP-X/fall | none (-) | -59.493 ps at 1.4 V (spread 0.022); -13.946 ps at 1.675 V (spread 0.011); -4.014 ps at 1.95 V (spread 0.005) |  |  |  | pass |
| lpflow_inputiso0n_1 | A-X/rise | none (-) | -26.120 ps at 1.4 V (spread 0.002); -5.704 ps at 1.675 V (spread 0.002); -0.738 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_inputiso0n_1 | A-X/fall | none (-) | -23.799 ps at 1.4 V (spread 0.020); -5.340 ps at 1.675 V (spread 0.005); -1.040 ps at 1.95 V (spread 0.000) |  |  |  | pass |
| lpflow_inputiso0n_1 | SLEEP_B-X/rise | none (-) | -26.175 ps at 1.4 V (spread 0.003); -5.855 ps at 1.675 V (spread 0.000); -1.232 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_inputiso0n_1 | SLEEP_B-X/fall | none (-) | -26.977 ps at 1.4 V (spread 0.021); -6.151 ps at 1.675 V (spread 0.001); -1.378 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_isobufsrc_4 | A-X/rise | none (-) | -29.347 ps at 1.4 V (spread 0.000); -6.450 ps at 1.675 V (spread 0.001); -0.895 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_isobufsrc_4 | A-X/fall | none (-) | -35.642 ps at 1.4 V (spread 0.006); -11.238 ps at 1.675 V (spread 0.001); -5.380 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_isobufsrc_4 | SLEEP-X/fall | none (+) | +1.076 ps at 1.4 V (spread 0.000); +1.321 ps at 1.675 V (spread 0.000); +1.643 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_isobufsrc_4 | SLEEP-X/rise | none (-) | -39.164 ps at 1.4 V (spread 0.005); -14.128 ps at 1.675 V (spread 0.001); -7.881 ps at 1.95 V (spread 0.000) |  |  |  | pass |
| lpflow_clkbufkapwr_8 | A-X/rise | 1.774 V (- to +) | -0.459 ps at 1.7241 V (spread 0.002); +0.412 ps at 1.8241 V (spread 0.003) | 1.7738 V | 1.7723 V | 4.9 mV | pass |
| lpflow_clkbufkapwr_8 | A-X/fall | none (-) | -30.777 ps at 1.4 V (spread 0.009); -9.741 ps at 1.675 V (spread 0.004); -4.745 ps at 1.95 V (spread 0.003) |  |  |  | pass |
| lpflow_clkinvkapwr_2 | A-Y/fall | none (+) | +1.294 ps at 1.4 V (spread 0.001); +1.750 ps at 1.675 V (spread 0.001); +2.450 ps at 1.95 V (spread 0.000) |  |  |  | pass |
| lpflow_clkinvkapwr_2 | A-Y/rise | none (-) | -19.685 ps at 1.4 V (spread 0.001); -8.632 ps at 1.675 V (spread 0.001); -6.202 ps at 1.95 V (spread 0.000) |  |  |  | pass |
| lpflow_inputisolatch_1 | D-Q/rise | 1.770 V (- to +) | -0.966 ps at 1.7204 V (spread 0.000); +0.829 ps at 1.8204 V (spread 0.001) | 1.7702 V | 1.7679 V | 6.5 mV | pass |
| lpflow_inputisolatch_1 | D-Q/fall | none (-) | -88.220 ps at 1.4 V (spread 0.002); -23.179 ps at 1.675 V (spread 0.001); -8.702 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_inputisolatch_1 | SLEEP_B-Q/rise | 1.799 V (- to +) | -2.590 ps at 1.749 V (spread 0.002); +0.436 ps at 1.849 V (spread 0.001) | 1.8036 V | 1.8315 V | 116.0 mV | pass |
| lpflow_inputisolatch_1 | SLEEP_B-Q/fall | none (-) | -71.630 ps at 1.4 V (spread 0.023); -13.647 ps at 1.675 V (spread 0.003); -1.086 ps at 1.95 V (spread 0.003) |  |  |  | pass |

Crossover at every sub-grid point (kit index_1 and index_2 positions), from the fitted models alone:

| cell | arc-edge | 1,1 | 1,4 | 1,7 | 4,1 | 4,4 | 4,7 | 7,1 | 7,4 | 7,7 |
|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A-X/rise | 1.695 V (- to +) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) |
| lpflow_inputiso1p_1 | A-X/fall | none (-) | none (-) | 1.455 V (- to +) | none (-) | none (-) | 1.469 V (- to +) | none (-) | none (-) | none (-) |
| lpflow_inputiso1p_1 | SLEEP-X/rise | 1.629 V (- to +) | none (-) | none (-) | 1.874 V (- to +) | none (-) | none (-) | none (-) | none (-) | none (-) |
| lpflow_inputiso1p_1 | SLEEP-X/fall | none (-) | 1.943 V (- to +) | 1.460 V (- to +) | none (-) | none (-) | 1.472 V (- to +) | none (-) | none (-) | none (-) |
| lpflow_inputiso0n_1 | A-X/rise | 1.562 V (- to +) | 1.889 V (- to +) | none (-) | 1.774 V (- to +) | none (-) | none (-) | none (-) | none (-) | none (-) |
| lpflow_inputiso0n_1 | A-X/fall | none (-) | 1.739 V (- to +) | none (+) | none (-) | none (-) | none (+) | none (-) | none (-) | none (-) |
| lpflow_inputiso0n_1 | SLEEP_B-X/rise | 1.536 V (- to +) | 1.819 V (- to +) | none (-) | 1.824 V (- to +) | none (-) | none (-) | none (-) | none (-) | none (-) |
| lpflow_inputiso0n_1 | SLEEP_B-X/fall | none (-) | 1.808 V (- to +) | none (+) | none (-) | none (-) | none (+) | none (-) | none (-) | none (-) |
| lpflow_isobufsrc_4 | A-X/rise | 1.661 V (- to +) | 1.941 V (- to +) | none (-) | 1.824 V (- to +) | none (-) | none (-) | none (-) | none (-) | none (-) |
| lpflow_isobufsrc_4 | A-X/fall | none (-) | none (-) | 1.538 V (- to +) | none (-) | none (-) | 1.606 V (- to +) | none (-) | none (-) | none (-) |
| lpflow_isobufsrc_4 | SLEEP-X/fall | none (+) | none (+) | none (+) | none (+) | none (+) | none (+) | 1.813 V (- to +) | 1.866 V (- to +) | 1.511 V (- to +) |
| lpflow_isobufsrc_4 | SLEEP-X/rise | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) |
| lpflow_clkbufkapwr_8 | A-X/rise | 1.530 V (- to +) | 1.614 V (- to +) | none (-) | 1.760 V (- to +) | 1.774 V (- to +) | none (-) | 1.947 V (- to +) | none (-) | none (-) |
| lpflow_clkbufkapwr_8 | A-X/fall | none (-) | none (-) | none (+) | none (-) | none (-) | none (+) | none (-) | none (-) | none (-) |
| lpflow_clkinvkapwr_2 | A-Y/fall | none (+) | none (+) | none (+) | 1.785 V (- to +) | none (+) | none (+) | 1.729 V (- to +) | 1.830 V (- to +) | none (+) |
| lpflow_clkinvkapwr_2 | A-Y/rise | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) |
| lpflow_inputisolatch_1 | D-Q/rise | 1.463 V (- to +) | 1.636 V (- to +) | none (-) | 1.581 V (- to +) | 1.770 V (- to +) | none (-) | none (-) | none (-) | none (-) |
| lpflow_inputisolatch_1 | D-Q/fall | none (-) | none (-) | 1.542 V (- to +) | none (-) | none (-) | 1.578 V (- to +) | none (-) | none (-) | none (-) |
| lpflow_inputisolatch_1 | SLEEP_B-Q/rise | 1.674 V (- to +) | 1.780 V (- to +) | none (-) | 1.734 V (- to +) | 1.799 V (- to +) | none (-) | none (-) | none (-) | none (-) |
| lpflow_inputisolatch_1 | SLEEP_B-Q/fall | none (-) | none (-) | 1.508 V (- to +) | none (-) | none (-) | 1.510 V (- to +) | none (-) | none (-) | 1.677 V (- to +) |

### Finer direct sweep

`sky130_fd_sc_hd__lpflow_clkbufkapwr_8/A-X/rise`: the difference was run directly at 21 supplies from 1.6738 to 1.8738 V. Its sign change lies at 1.7723 V, against the fit's 1.7738 V and a tolerance of 4.9 mV: pass.

## Histograms

delay (1800 held-out points, error / bound):

```
0 to 0.1    1714  ########################################
0.1 to 0.2    80  ##
0.2 to 0.3     4  #
0.3 to 0.4     0
0.4 to 0.5     0
0.5 to 0.6     1  #
0.6 to 0.7     1  #
0.7 to 0.8     0
0.8 to 0.9     0
0.9 to 1       0
> 1            0
```

slew (1800 held-out points, error / bound):

```
0 to 0.1    1715  ########################################
0.1 to 0.2    82  ##
0.2 to 0.3     3  #
0.3 to 0.4     0
0.4 to 0.5     0
0.5 to 0.6     0
0.6 to 0.7     0
0.7 to 0.8     0
0.8 to 0.9     0
0.9 to 1       0
> 1            0
```

leakage (220 held-out points, error / bound):

```
0 to 0.1    196  ########################################
0.1 to 0.2   12  ###
0.2 to 0.3    6  ##
0.3 to 0.4    3  #
0.4 to 0.5    1  #
0.5 to 0.6    2  #
0.6 to 0.7    0
0.7 to 0.8    0
0.8 to 0.9    0
0.9 to 1      0
> 1           0
```

## Gate

Made by `avers gate` on the same folder.

```
held-out gate: 382 written targets gated again at 10 points, 0 problems
pending list: 0 left-out targets, 0 problems
crossovers: 20 arc-edges scanned again, 3 crossovers at the sub-grid centre, 20 of 20 direct checks pass
finer direct sweep at sky130_fd_sc_hd__lpflow_clkbufkapwr_8/A-X/rise: 1.7723 V against the fit's 1.7738 V, tolerance 4.9 mV, pass
option temp against .temp, sky130_fd_sc_hd__lpflow_inputiso1p_1 A-X/rise delay at 1.4 V, 125 C: 232.3593 ps against 232.3593 ps, 0.000%
option temp against .temp, sky130_fd_sc_hd__lpflow_inputiso1p_1 A-X/rise slew at 1.4 V, 125 C: 160.8147 ps against 160.8147 ps, 0.000%
sky130_fd_sc_hd__lpflow_inputiso1p_1/A-X/rise/delay_4_4: sweep 162.8215 ps, avers lib cell_rise 162.8025 ps, 0.012%
sky130_fd_sc_hd__lpflow_inputiso1p_1/A-X/rise/slew_4_4: sweep 113.0545 ps, avers lib rise_transition 113.0385 ps, 0.014%
sky130_fd_sc_hd__lpflow_inputiso1p_1/A-X/fall/delay_4_4: sweep 294.8480 ps, avers lib cell_fall 294.8526 ps, 0.002%
sky130_fd_sc_hd__lpflow_inputiso1p_1/A-X/fall/slew_4_4: sweep 81.6789 ps, avers lib fall_transition 81.6480 ps, 0.038%
sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP-X/rise/delay_4_4: sweep 168.1096 ps, avers lib cell_rise 168.0947 ps, 0.009%
sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP-X/rise/slew_4_4: sweep 113.2086 ps, avers lib rise_transition 113.1906 ps, 0.016%
sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP-X/fall/delay_4_4: sweep 311.8929 ps, avers lib cell_fall 311.8965 ps, 0.001%
sky130_fd_sc_hd__lpflow_inputiso1p_1/SLEEP-X/fall/slew_4_4: sweep 81.6577 ps, avers lib fall_transition 81.6306 ps, 0.033%
sky130_fd_sc_hd__lpflow_inputiso0n_1/A-X/rise/delay_4_4: sweep 186.8418 ps, avers lib cell_rise 186.8294 ps, 0.007%
sky130_fd_sc_hd__lpflow_inputiso0n_1/A-X/rise/slew_4_4: sweep 114.1252 ps, avers lib rise_transition 114.0974 ps, 0.024%
sky130_fd_sc_hd__lpflow_inputiso0n_1/A-X/fall/delay_4_4: sweep 201.8123 ps, avers lib cell_fall 201.8132 ps, 0.000%
sky130_fd_sc_hd__lpflow_inputiso0n_1/A-X/fall/slew_4_4: sweep 60.0193 ps, avers lib fall_transition 60.0141 ps, 0.009%
sky130_fd_sc_hd__lpflow_inputiso0n_1/SLEEP_B-X/rise/delay_4_4: sweep 186.9946 ps, avers lib cell_rise 186.9830 ps, 0.006%
sky130_fd_sc_hd__lpflow_inputiso0n_1/SLEEP_B-X/rise/slew_4_4: sweep 114.0876 ps, avers lib rise_transition 114.0607 ps, 0.024%
sky130_fd_sc_hd__lpflow_inputiso0n_1/SLEEP_B-X/fall/delay_4_4: sweep 220.1478 ps, avers lib cell_fall 220.1490 ps, 0.001%
sky130_fd_sc_hd__lpflow_inputiso0n_1/SLEEP_B-X/fall/slew_4_4: sweep 60.9144 ps, avers lib fall_transition 60.8947 ps, 0.032%
sky130_fd_sc_hd__lpflow_isobufsrc_4/A-X/rise/delay_4_4: sweep 173.5833 ps, avers lib cell_rise 173.5816 ps, 0.001%
sky130_fd_sc_hd__lpflow_isobufsrc_4/A-X/rise/slew_4_4: sweep 95.5138 ps, avers lib rise_transition 95.5112 ps, 0.003%
sky130_fd_sc_hd__lpflow_isobufsrc_4/A-X/fall/delay_4_4: sweep 190.4451 ps, avers lib cell_fall 190.4462 ps, 0.001%
sky130_fd_sc_hd__lpflow_isobufsrc_4/A-X/fall/slew_4_4: sweep 39.6009 ps, avers lib fall_transition 39.5885 ps, 0.031%
sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP-X/fall/delay_4_4: sweep 60.3964 ps, avers lib cell_fall 60.4022 ps, 0.010%
sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP-X/fall/slew_4_4: sweep 40.4823 ps, avers lib fall_transition 40.4721 ps, 0.025%
sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP-X/rise/delay_4_4: sweep 148.8578 ps, avers lib cell_rise 148.8507 ps, 0.005%
sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP-X/rise/slew_4_4: sweep 95.9446 ps, avers lib rise_transition 95.9222 ps, 0.023%
sky130_fd_sc_hd__lpflow_clkbufkapwr_8/A-X/rise/delay_4_4: sweep 152.1173 ps, avers lib cell_rise 152.1147 ps, 0.002%
sky130_fd_sc_hd__lpflow_clkbufkapwr_8/A-X/rise/slew_4_4: sweep 47.3641 ps, avers lib rise_transition 47.3612 ps, 0.006%
sky130_fd_sc_hd__lpflow_clkbufkapwr_8/A-X/fall/delay_4_4: sweep 182.5790 ps, avers lib cell_fall 182.5798 ps, 0.000%
sky130_fd_sc_hd__lpflow_clkbufkapwr_8/A-X/fall/slew_4_4: sweep 41.0962 ps, avers lib fall_transition 41.0830 ps, 0.032%
sky130_fd_sc_hd__lpflow_clkinvkapwr_2/A-Y/fall/delay_4_4: sweep 95.4796 ps, avers lib cell_fall 95.4854 ps, 0.006%
sky130_fd_sc_hd__lpflow_clkinvkapwr_2/A-Y/fall/slew_4_4: sweep 65.5092 ps, avers lib fall_transition 65.4784 ps, 0.047%
sky130_fd_sc_hd__lpflow_clkinvkapwr_2/A-Y/rise/delay_4_4: sweep 103.1703 ps, avers lib cell_rise 103.1708 ps, 0.000%
sky130_fd_sc_hd__lpflow_clkinvkapwr_2/A-Y/rise/slew_4_4: sweep 65.9765 ps, avers lib rise_transition 65.9665 ps, 0.015%
sky130_fd_sc_hd__lpflow_inputisolatch_1/D-Q/rise/delay_4_4: sweep 230.7889 ps, avers lib cell_rise 230.7767 ps, 0.005%
sky130_fd_sc_hd__lpflow_inputisolatch_1/D-Q/rise/slew_4_4: sweep 119.1191 ps, avers lib rise_transition 119.1123 ps, 0.006%
sky130_fd_sc_hd__lpflow_inputisolatch_1/D-Q/fall/delay_4_4: sweep 405.9829 ps, avers lib cell_fall 405.9824 ps, 0.000%
sky130_fd_sc_hd__lpflow_inputisolatch_1/D-Q/fall/slew_4_4: sweep 105.3884 ps, avers lib fall_transition 105.3631 ps, 0.024%
sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B-Q/rise/delay_4_4: sweep 348.7067 ps, avers lib cell_rise 348.6679 ps, 0.011%
sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B-Q/rise/slew_4_4: sweep 119.1585 ps, avers lib rise_transition 119.1294 ps, 0.024%
sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B-Q/fall/delay_4_4: sweep 402.2920 ps, avers lib cell_fall 402.2958 ps, 0.001%
sky130_fd_sc_hd__lpflow_inputisolatch_1/SLEEP_B-Q/fall/slew_4_4: sweep 105.0812 ps, avers lib fall_transition 105.0725 ps, 0.008%
the sweep in build/sweep/tt_1.4-1.95V_-40-125C_40s_seed7 passes its gate
```
