# Sweep over supply and temperature

Made by `avers sweep cells.txt --vdd 1.4:1.95 --temp -40:125 --samples 40 --seed 7 --out build/all` at commit e4139e538cb5.

The box is 1.4 to 1.95 V and -40 to 125 C at process tt. The first design holds 40 training points (seed 7), and the rounds below added 192 more in all. 20 held-out points of an independent hypercube gate the fits, which never see them. The reference corner is tt_025C_1v80.

## Held-out errors

An error is a ratio to the bound: 5% or 2 ps for timing, 5% or 0.5 pA for a state's total leakage, whichever is larger. Above 1 is a miss.

| cell | quantity | targets | written | worst / bound | worst error | median / bound |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_8 | delay | 18 | 18 | 0.246 | 7.66 ps (1.23%) | 0.007 |
| lpflow_clkbufkapwr_8 | slew | 18 | 18 | 0.144 | 12.4 ps (0.72%) | 0.006 |
| lpflow_clkbufkapwr_8 | leakage | 2 | 2 | 0.030 | 0.0149 pA (0.15%) | 0.006 |
| lpflow_clkinvkapwr_2 | delay | 18 | 18 | 0.153 | 7.72 ps (0.76%) | 0.002 |
| lpflow_clkinvkapwr_2 | slew | 18 | 18 | 0.155 | 0.467 ps (0.78%) | 0.003 |
| lpflow_clkinvkapwr_2 | leakage | 2 | 2 | 0.088 | 0.0501 pA (0.44%) | 0.005 |
| lpflow_inputiso0n_1 | delay | 36 | 36 | 0.159 | 11.6 ps (0.79%) | 0.002 |
| lpflow_inputiso0n_1 | slew | 36 | 36 | 0.160 | 13.8 ps (0.80%) | 0.003 |
| lpflow_inputiso0n_1 | leakage | 4 | 4 | 0.025 | 0.0145 pA (0.13%) | 0.002 |
| lpflow_inputiso1p_1 | delay | 36 | 36 | 0.145 | 9.73 ps (0.72%) | 0.007 |
| lpflow_inputiso1p_1 | slew | 36 | 36 | 0.151 | 13.5 ps (0.76%) | 0.008 |
| lpflow_inputiso1p_1 | leakage | 4 | 4 | 0.045 | 0.0226 pA (0.39%) | 0.002 |
| lpflow_inputisolatch_1 | delay | 36 | 36 | 0.155 | 17.4 ps (0.77%) | 0.003 |
| lpflow_inputisolatch_1 | slew | 36 | 36 | 0.156 | 18.2 ps (0.78%) | 0.005 |
| lpflow_inputisolatch_1 | leakage | 6 | 6 | 0.070 | 0.0348 pA (0.35%) | 0.005 |
| lpflow_isobufsrc_4 | delay | 36 | 36 | 0.157 | 8.32 ps (0.79%) | 0.003 |
| lpflow_isobufsrc_4 | slew | 36 | 36 | 0.160 | 0.797 ps (0.80%) | 0.004 |
| lpflow_isobufsrc_4 | leakage | 4 | 4 | 0.057 | 0.0435 pA (0.28%) | 0.005 |

## Added points

After each fit, the five fold models of every target are compared over 1000 candidate points (seed 2007). A cell whose largest range of fold predictions exceeds 0.5 of the bound gets 8 added training points, picked by that range and each at least 0.05 of the box's diagonal from every training point, for at most 4 rounds. Held-out points take no part in the choice.

| cell | first fits | rounds | points added | last fits | stopped by |
|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | 6.986 (A&!SLEEP/leakage at 1.942 V, -36.6 C) | 4 | 32 | 0.639 (A&SLEEP/leakage at 1.402 V, 123.3 C) | the limit of 4 rounds, still at 0.639 times the bound |
| lpflow_inputiso0n_1 | 12.762 (A&SLEEP_B/leakage at 1.933 V, -38.6 C) | 4 | 32 | 0.628 (A&!SLEEP_B/leakage at 1.933 V, 34.8 C) | the limit of 4 rounds, still at 0.628 times the bound |
| lpflow_isobufsrc_4 | 10.642 (!A&!SLEEP/leakage at 1.933 V, -38.6 C) | 4 | 32 | 1.082 (!A&SLEEP/leakage at 1.402 V, 123.3 C) | the limit of 4 rounds, still at 1.08 times the bound |
| lpflow_clkbufkapwr_8 | 10.678 (!A/leakage at 1.933 V, -38.6 C) | 4 | 32 | 0.394 (A-X/rise/slew_7_7 at 1.941 V, 123.5 C) | within half of the bound |
| lpflow_clkinvkapwr_2 | 12.959 (A/leakage at 1.933 V, -38.6 C) | 4 | 32 | 0.868 (A/leakage at 1.933 V, -38.6 C) | the limit of 4 rounds, still at 0.868 times the bound |
| lpflow_inputisolatch_1 | 9.404 (!D&!SLEEP_B&Q/leakage at 1.942 V, -36.6 C) | 4 | 32 | 0.908 (!D&SLEEP_B&!Q/leakage at 1.402 V, 123.3 C) | the limit of 4 rounds, still at 0.908 times the bound |

lpflow_inputiso1p_1 round 1: largest disagreement 6.986 before, 1.058 after (18 targets still over 0.5). Points: (1.924 V, -30.5 C), (1.881 V, -38.9 C), (1.947 V, 10.9 C), (1.828 V, -36.8 C), (1.946 V, -7.9 C), (1.911 V, 4.1 C), (1.408 V, 109.9 C), (1.782 V, -38.8 C).

lpflow_inputiso1p_1 round 2: largest disagreement 1.058 before, 1.189 after (5 targets still over 0.5). Points: (1.458 V, -39.6 C), (1.908 V, 121.5 C), (1.518 V, -39.1 C), (1.949 V, 62.5 C), (1.427 V, -31.2 C), (1.450 V, 108.8 C), (1.916 V, 54.5 C), (1.544 V, 121.7 C).

lpflow_inputiso1p_1 round 3: largest disagreement 1.189 before, 0.694 after (3 targets still over 0.5). Points: (1.548 V, 96.6 C), (1.592 V, 95.8 C), (1.647 V, 97.5 C), (1.511 V, -6.1 C), (1.513 V, -18.2 C), (1.553 V, -12.2 C), (1.938 V, 88.5 C), (1.471 V, 0.8 C).

lpflow_inputiso1p_1 round 4: largest disagreement 0.694 before, 0.639 after (3 targets still over 0.5). Points: (1.766 V, 124.9 C), (1.721 V, 124.7 C), (1.499 V, 23.0 C), (1.853 V, 115.8 C), (1.832 V, 99.3 C), (1.480 V, 35.8 C), (1.840 V, 78.4 C), (1.853 V, 65.3 C).

lpflow_inputiso0n_1 round 1: largest disagreement 12.762 before, 1.769 after (15 targets still over 0.5). Points: (1.881 V, -38.9 C), (1.924 V, -30.5 C), (1.811 V, -39.9 C), (1.941 V, 0.5 C), (1.943 V, 16.0 C), (1.843 V, -30.3 C), (1.896 V, 5.2 C), (1.874 V, -9.0 C).

lpflow_inputiso0n_1 round 2: largest disagreement 1.769 before, 2.278 after (4 targets still over 0.5). Points: (1.408 V, 109.9 C), (1.908 V, 121.5 C), (1.458 V, -39.6 C), (1.584 V, 105.9 C), (1.659 V, 101.4 C), (1.702 V, 105.6 C), (1.427 V, -31.2 C), (1.551 V, 99.1 C).

lpflow_inputiso0n_1 round 3: largest disagreement 2.278 before, 1.032 after (4 targets still over 0.5). Points: (1.573 V, 123.1 C), (1.721 V, 124.7 C), (1.766 V, 124.9 C), (1.938 V, 88.5 C), (1.450 V, 108.8 C), (1.832 V, 99.3 C), (1.949 V, 62.5 C), (1.742 V, 114.5 C).

lpflow_inputiso0n_1 round 4: largest disagreement 1.032 before, 0.628 after (3 targets still over 0.5). Points: (1.540 V, -6.9 C), (1.515 V, 17.1 C), (1.568 V, 1.9 C), (1.588 V, -8.5 C), (1.491 V, -7.2 C), (1.470 V, 4.3 C), (1.486 V, 27.6 C), (1.587 V, 12.6 C).

lpflow_isobufsrc_4 round 1: largest disagreement 10.642 before, 2.269 after (28 targets still over 0.5). Points: (1.881 V, -38.9 C), (1.924 V, -30.5 C), (1.947 V, 10.9 C), (1.828 V, -36.8 C), (1.408 V, 109.9 C), (1.911 V, 4.1 C), (1.949 V, 62.5 C), (1.946 V, -7.9 C).

lpflow_isobufsrc_4 round 2: largest disagreement 2.269 before, 9.279 after (9 targets still over 0.5). Points: (1.908 V, 121.5 C), (1.721 V, 124.7 C), (1.766 V, 124.9 C), (1.742 V, 114.5 C), (1.847 V, -19.3 C), (1.606 V, 121.3 C), (1.702 V, 105.6 C), (1.458 V, -39.6 C).

lpflow_isobufsrc_4 round 3: largest disagreement 9.279 before, 1.152 after (7 targets still over 0.5). Points: (1.782 V, -38.8 C), (1.903 V, 33.3 C), (1.895 V, 46.0 C), (1.544 V, 121.7 C), (1.845 V, 29.0 C), (1.450 V, 108.8 C), (1.808 V, 21.3 C), (1.808 V, 35.4 C).

lpflow_isobufsrc_4 round 4: largest disagreement 1.152 before, 1.082 after (6 targets still over 0.5). Points: (1.605 V, 91.3 C), (1.561 V, 93.8 C), (1.655 V, 89.5 C), (1.427 V, -31.2 C), (1.515 V, 17.1 C), (1.540 V, -6.9 C), (1.568 V, 1.9 C), (1.518 V, -39.1 C).

lpflow_clkbufkapwr_8 round 1: largest disagreement 10.678 before, 2.253 after (8 targets still over 0.5). Points: (1.881 V, -38.9 C), (1.924 V, -30.5 C), (1.811 V, -39.9 C), (1.843 V, -30.3 C), (1.941 V, 0.5 C), (1.938 V, 13.5 C), (1.894 V, 2.5 C), (1.772 V, -33.9 C).

lpflow_clkbufkapwr_8 round 2: largest disagreement 2.253 before, 0.697 after (1 targets still over 0.5). Points: (1.949 V, 58.4 C), (1.903 V, 33.3 C), (1.914 V, 64.0 C), (1.777 V, 41.8 C), (1.908 V, 121.5 C), (1.895 V, 46.0 C), (1.837 V, 23.9 C), (1.724 V, 37.2 C).

lpflow_clkbufkapwr_8 round 3: largest disagreement 0.697 before, 1.339 after (2 targets still over 0.5). Points: (1.458 V, -39.6 C), (1.427 V, -31.2 C), (1.860 V, -15.2 C), (1.818 V, -16.4 C), (1.518 V, -39.1 C), (1.753 V, 5.0 C), (1.704 V, 3.3 C), (1.515 V, 17.1 C).

lpflow_clkbufkapwr_8 round 4: largest disagreement 1.339 before, 0.394 after (0 targets still over 0.5). Points: (1.408 V, 109.9 C), (1.450 V, 108.8 C), (1.702 V, 67.2 C), (1.873 V, 71.7 C), (1.756 V, 90.5 C), (1.718 V, 83.4 C), (1.566 V, 77.3 C), (1.840 V, 65.2 C).

lpflow_clkinvkapwr_2 round 1: largest disagreement 12.959 before, 1.365 after (8 targets still over 0.5). Points: (1.924 V, -30.5 C), (1.881 V, -38.9 C), (1.806 V, 106.1 C), (1.759 V, 96.7 C), (1.721 V, 124.7 C), (1.573 V, 123.1 C), (1.722 V, 102.3 C), (1.876 V, 113.4 C).

lpflow_clkinvkapwr_2 round 2: largest disagreement 1.365 before, 5.222 after (2 targets still over 0.5). Points: (1.941 V, 0.5 C), (1.546 V, 93.6 C), (1.938 V, 13.5 C), (1.592 V, 95.8 C), (1.485 V, 100.4 C), (1.908 V, 121.5 C), (1.879 V, 74.7 C), (1.894 V, 2.5 C).

lpflow_clkinvkapwr_2 round 3: largest disagreement 5.222 before, 0.849 after (1 targets still over 0.5). Points: (1.811 V, -39.9 C), (1.843 V, -30.3 C), (1.937 V, 54.9 C), (1.772 V, -33.9 C), (1.458 V, -39.6 C), (1.894 V, 57.5 C), (1.421 V, -30.1 C), (1.518 V, -39.1 C).

lpflow_clkinvkapwr_2 round 4: largest disagreement 0.849 before, 0.868 after (1 targets still over 0.5). Points: (1.408 V, 109.9 C), (1.515 V, 17.1 C), (1.540 V, -6.9 C), (1.568 V, 1.9 C), (1.588 V, -8.5 C), (1.486 V, 27.6 C), (1.467 V, 7.3 C), (1.491 V, -7.2 C).

lpflow_inputisolatch_1 round 1: largest disagreement 9.404 before, 1.004 after (16 targets still over 0.5). Points: (1.924 V, -30.5 C), (1.881 V, -38.9 C), (1.947 V, 10.9 C), (1.911 V, 4.1 C), (1.946 V, -7.9 C), (1.811 V, -39.9 C), (1.866 V, -0.8 C), (1.843 V, -30.3 C).

lpflow_inputisolatch_1 round 2: largest disagreement 1.004 before, 0.693 after (6 targets still over 0.5). Points: (1.458 V, -39.6 C), (1.518 V, -39.1 C), (1.949 V, 62.5 C), (1.426 V, 31.6 C), (1.404 V, 62.7 C), (1.908 V, 121.5 C), (1.466 V, 27.2 C), (1.448 V, 45.1 C).

lpflow_inputisolatch_1 round 3: largest disagreement 0.693 before, 1.142 after (7 targets still over 0.5). Points: (1.421 V, -30.1 C), (1.401 V, 103.9 C), (1.874 V, 59.3 C), (1.903 V, 33.3 C), (1.833 V, 59.8 C), (1.573 V, 123.1 C), (1.916 V, 54.5 C), (1.873 V, 71.7 C).

lpflow_inputisolatch_1 round 4: largest disagreement 1.142 before, 0.908 after (6 targets still over 0.5). Points: (1.673 V, 84.5 C), (1.621 V, 85.4 C), (1.938 V, 88.5 C), (1.766 V, 124.9 C), (1.718 V, 83.4 C), (1.571 V, 85.2 C), (1.721 V, 124.7 C), (1.693 V, 96.4 C).

## Models chosen

Each target's model is chosen by 5-fold cross-validation on the training points alone.

| model | timing targets | leakage rails |
|---|---|---|
| gp | 191 | 43 |
| ridge1 | 0 | 5 |
| ridge2 | 1 | 0 |
| ridge3 | 2 | 0 |
| ridge4 | 166 | 0 |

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
| lpflow_inputiso1p_1 | A-X/rise | none (-) | -28.153 ps at 1.4 V (spread 0.001); -7.920 ps at 1.675 V (spread 0.000); -2.795 ps at 1.95 V (spread 0.000) |  |  |  | pass |
| lpflow_inputiso1p_1 | A-X/fall | none (-) | -56.669 ps at 1.4 V (spread 0.016); -13.028 ps at 1.675 V (spread 0.006); -3.009 ps at 1.95 V (spread 0.004) |  |  |  | pass |
| lpflow_inputiso1p_1 | SLEEP-X/rise | none (-) | -27.362 ps at 1.4 V (spread 0.001); -7.274 ps at 1.675 V (spread 0.001); -2.309 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_inputiso1p_1 | SLEEP-X/fall | none (-) | -59.493 ps at 1.4 V (spread 0.022); -13.946 ps at 1.675 V (spread 0.011); -4.014 ps at 1.95 V (spread 0.005) |  |  |  | pass |
| lpflow_inputiso0n_1 | A-X/rise | none (-) | -26.119 ps at 1.4 V (spread 0.001); -5.704 ps at 1.675 V (spread 0.001); -0.738 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_inputiso0n_1 | A-X/fall | none (-) | -23.799 ps at 1.4 V (spread 0.020); -5.340 ps at 1.675 V (spread 0.005); -1.040 ps at 1.95 V (spread 0.000) |  |  |  | pass |
| lpflow_inputiso0n_1 | SLEEP_B-X/rise | none (-) | -26.175 ps at 1.4 V (spread 0.002); -5.855 ps at 1.675 V (spread 0.000); -1.232 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_inputiso0n_1 | SLEEP_B-X/fall | none (-) | -26.977 ps at 1.4 V (spread 0.021); -6.151 ps at 1.675 V (spread 0.001); -1.378 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_isobufsrc_4 | A-X/rise | none (-) | -29.347 ps at 1.4 V (spread 0.001); -6.450 ps at 1.675 V (spread 0.001); -0.895 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_isobufsrc_4 | A-X/fall | none (-) | -35.642 ps at 1.4 V (spread 0.006); -11.238 ps at 1.675 V (spread 0.001); -5.380 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_isobufsrc_4 | SLEEP-X/fall | none (+) | +1.076 ps at 1.4 V (spread 0.000); +1.321 ps at 1.675 V (spread 0.000); +1.643 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_isobufsrc_4 | SLEEP-X/rise | none (-) | -39.164 ps at 1.4 V (spread 0.005); -14.128 ps at 1.675 V (spread 0.001); -7.881 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_clkbufkapwr_8 | A-X/rise | 1.747 V (- to +) | -0.760 ps at 1.6971 V (spread 0.001); +0.206 ps at 1.7971 V (spread 0.004) | 1.7505 V | 1.7734 V | 101.0 mV | pass |
| lpflow_clkbufkapwr_8 | A-X/fall | none (-) | -30.777 ps at 1.4 V (spread 0.009); -9.741 ps at 1.675 V (spread 0.004); -4.745 ps at 1.95 V (spread 0.003) |  |  |  | pass |
| lpflow_clkinvkapwr_2 | A-Y/fall | none (+) | +1.294 ps at 1.4 V (spread 0.001); +1.750 ps at 1.675 V (spread 0.001); +2.450 ps at 1.95 V (spread 0.000) |  |  |  | pass |
| lpflow_clkinvkapwr_2 | A-Y/rise | none (-) | -19.685 ps at 1.4 V (spread 0.001); -8.632 ps at 1.675 V (spread 0.001); -6.202 ps at 1.95 V (spread 0.000) |  |  |  | pass |
| lpflow_inputisolatch_1 | D-Q/rise | 1.734 V (- to +) | -1.901 ps at 1.6837 V (spread 0.000); +0.274 ps at 1.7837 V (spread 0.000) | 1.7382 V | 1.7679 V | 105.2 mV | pass |
| lpflow_inputisolatch_1 | D-Q/fall | none (-) | -88.220 ps at 1.4 V (spread 0.003); -23.179 ps at 1.675 V (spread 0.001); -8.702 ps at 1.95 V (spread 0.001) |  |  |  | pass |
| lpflow_inputisolatch_1 | SLEEP_B-Q/rise | 1.833 V (- to +) | -1.418 ps at 1.7825 V (spread 0.001); +1.183 ps at 1.8825 V (spread 0.001) | 1.8324 V | 1.8315 V | 7.4 mV | pass |
| lpflow_inputisolatch_1 | SLEEP_B-Q/fall | none (-) | -71.630 ps at 1.4 V (spread 0.028); -13.647 ps at 1.675 V (spread 0.003); -1.086 ps at 1.95 V (spread 0.003) |  |  |  | pass |

Crossover at every sub-grid point (kit index_1 and index_2 positions), from the fitted models alone:

| cell | arc-edge | 1,1 | 1,4 | 1,7 | 4,1 | 4,4 | 4,7 | 7,1 | 7,4 | 7,7 |
|---|---|---|---|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | A-X/rise | 1.694 V (- to +) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) |
| lpflow_inputiso1p_1 | A-X/fall | none (-) | none (-) | 1.453 V (- to +) | none (-) | none (-) | 1.470 V (- to +) | none (-) | none (-) | none (-) |
| lpflow_inputiso1p_1 | SLEEP-X/rise | 1.629 V (- to +) | none (-) | none (-) | 1.881 V (- to +) | none (-) | none (-) | none (-) | none (-) | none (-) |
| lpflow_inputiso1p_1 | SLEEP-X/fall | none (-) | 1.947 V (- to +) | 1.460 V (- to +) | none (-) | none (-) | 1.472 V (- to +) | none (-) | none (-) | none (-) |
| lpflow_inputiso0n_1 | A-X/rise | 1.563 V (- to +) | 1.878 V (- to +) | none (-) | 1.773 V (- to +) | none (-) | none (-) | none (-) | none (-) | none (-) |
| lpflow_inputiso0n_1 | A-X/fall | none (-) | 1.751 V (- to +) | none (+) | none (-) | none (-) | none (+) | none (-) | none (-) | none (-) |
| lpflow_inputiso0n_1 | SLEEP_B-X/rise | 1.537 V (- to +) | 1.829 V (- to +) | none (-) | 1.809 V (- to +) | none (-) | none (-) | none (-) | none (-) | none (-) |
| lpflow_inputiso0n_1 | SLEEP_B-X/fall | none (-) | 1.807 V (- to +) | none (+) | none (-) | none (-) | none (+) | none (-) | none (-) | none (-) |
| lpflow_isobufsrc_4 | A-X/rise | 1.673 V (- to +) | none (-) | none (-) | 1.824 V (- to +) | none (-) | none (-) | none (-) | none (-) | none (-) |
| lpflow_isobufsrc_4 | A-X/fall | none (-) | none (-) | 1.538 V (- to +) | none (-) | none (-) | 1.606 V (- to +) | none (-) | none (-) | none (-) |
| lpflow_isobufsrc_4 | SLEEP-X/fall | none (+) | none (+) | none (+) | none (+) | none (+) | none (+) | 1.810 V (- to +) | 1.863 V (- to +) | 1.510 V (- to +) |
| lpflow_isobufsrc_4 | SLEEP-X/rise | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) |
| lpflow_clkbufkapwr_8 | A-X/rise | 1.531 V (- to +) | 1.600 V (- to +) | none (-) | 1.759 V (- to +) | 1.747 V (- to +) | none (-) | none (-) | none (-) | none (-) |
| lpflow_clkbufkapwr_8 | A-X/fall | none (-) | none (-) | none (+) | none (-) | none (-) | none (+) | none (-) | none (-) | none (-) |
| lpflow_clkinvkapwr_2 | A-Y/fall | none (+) | none (+) | none (+) | 1.786 V (- to +) | none (+) | none (+) | 1.719 V (- to +) | 1.833 V (- to +) | none (+) |
| lpflow_clkinvkapwr_2 | A-Y/rise | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) | none (-) |
| lpflow_inputisolatch_1 | D-Q/rise | 1.463 V (- to +) | 1.667 V (- to +) | none (-) | 1.581 V (- to +) | 1.734 V (- to +) | none (-) | none (-) | none (-) | none (-) |
| lpflow_inputisolatch_1 | D-Q/fall | none (-) | none (-) | 1.542 V (- to +) | none (-) | none (-) | 1.569 V (- to +) | none (-) | none (-) | none (-) |
| lpflow_inputisolatch_1 | SLEEP_B-Q/rise | 1.678 V (- to +) | 1.748 V (- to +) | none (-) | 1.770 V (- to +) | 1.833 V (- to +) | none (-) | none (-) | none (-) | none (-) |
| lpflow_inputisolatch_1 | SLEEP_B-Q/fall | none (-) | none (-) | 1.511 V (- to +) | none (-) | none (-) | 1.510 V (- to +) | none (-) | none (-) | 1.701 V (- to +) |

### Finer direct sweep

`sky130_fd_sc_hd__lpflow_clkbufkapwr_8/A-X/rise`: the difference was run directly at 21 supplies from 1.6505 to 1.8505 V. Its sign change lies at 1.7723 V, against the fit's 1.7505 V and a tolerance of 101.0 mV: pass.

## Histograms

delay (3600 held-out points, error / bound):

```
0 to 0.1    3500  ########################################
0.1 to 0.2    99  ##
0.2 to 0.3     1  #
0.3 to 0.4     0
0.4 to 0.5     0
0.5 to 0.6     0
0.6 to 0.7     0
0.7 to 0.8     0
0.8 to 0.9     0
0.9 to 1       0
> 1            0
```

slew (3600 held-out points, error / bound):

```
0 to 0.1    3447  ########################################
0.1 to 0.2   153  ##
0.2 to 0.3     0
0.3 to 0.4     0
0.4 to 0.5     0
0.5 to 0.6     0
0.6 to 0.7     0
0.7 to 0.8     0
0.8 to 0.9     0
0.9 to 1       0
> 1            0
```

leakage (440 held-out points, error / bound):

```
0 to 0.1    440  ########################################
0.1 to 0.2    0
0.2 to 0.3    0
0.3 to 0.4    0
0.4 to 0.5    0
0.5 to 0.6    0
0.6 to 0.7    0
0.7 to 0.8    0
0.8 to 0.9    0
0.9 to 1      0
> 1           0
```

## Gate

Made by `avers gate` on the same folder.

```
held-out gate: 382 written targets gated again at 20 points, 0 problems
pending list: 0 left-out targets, 0 problems
crossovers: 20 arc-edges scanned again, 3 crossovers at the sub-grid centre, 20 of 20 direct checks pass
finer direct sweep at sky130_fd_sc_hd__lpflow_clkbufkapwr_8/A-X/rise: 1.7723 V against the fit's 1.7505 V, tolerance 101.0 mV, pass
option temp against .temp, sky130_fd_sc_hd__lpflow_inputiso1p_1 A-X/rise delay at 1.4 V, 125 C: 232.3593 ps against 232.3593 ps, 0.000%
option temp against .temp, sky130_fd_sc_hd__lpflow_inputiso1p_1 A-X/rise slew at 1.4 V, 125 C: 160.8147 ps against 160.8147 ps, 0.000%
sky130_fd_sc_hd__lpflow_clkbufkapwr_8/A-X/rise/delay_4_4: sweep 152.1173 ps, avers lib cell_rise 152.1147 ps, 0.002%
sky130_fd_sc_hd__lpflow_clkbufkapwr_8/A-X/rise/slew_4_4: sweep 47.3641 ps, avers lib rise_transition 47.3612 ps, 0.006%
sky130_fd_sc_hd__lpflow_clkbufkapwr_8/A-X/fall/delay_4_4: sweep 182.5790 ps, avers lib cell_fall 182.5798 ps, 0.000%
sky130_fd_sc_hd__lpflow_clkbufkapwr_8/A-X/fall/slew_4_4: sweep 41.0962 ps, avers lib fall_transition 41.0830 ps, 0.032%
sky130_fd_sc_hd__lpflow_isobufsrc_4/A-X/rise/delay_4_4: sweep 173.5833 ps, avers lib cell_rise 173.5816 ps, 0.001%
sky130_fd_sc_hd__lpflow_isobufsrc_4/A-X/rise/slew_4_4: sweep 95.5138 ps, avers lib rise_transition 95.5112 ps, 0.003%
sky130_fd_sc_hd__lpflow_isobufsrc_4/A-X/fall/delay_4_4: sweep 190.4451 ps, avers lib cell_fall 190.4462 ps, 0.001%
sky130_fd_sc_hd__lpflow_isobufsrc_4/A-X/fall/slew_4_4: sweep 39.6009 ps, avers lib fall_transition 39.5885 ps, 0.031%
sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP-X/fall/delay_4_4: sweep 60.3964 ps, avers lib cell_fall 60.4022 ps, 0.010%
sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP-X/fall/slew_4_4: sweep 40.4823 ps, avers lib fall_transition 40.4721 ps, 0.025%
sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP-X/rise/delay_4_4: sweep 148.8578 ps, avers lib cell_rise 148.8507 ps, 0.005%
sky130_fd_sc_hd__lpflow_isobufsrc_4/SLEEP-X/rise/slew_4_4: sweep 95.9446 ps, avers lib rise_transition 95.9222 ps, 0.023%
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
the sweep in build/all/sweep/tt_1.4-1.95V_-40-125C_40s_seed7 passes its gate
```
