# Sweep over supply and temperature

Made by `avers sweep cells.txt --vdd 1.4:1.95 --temp -40:125 --samples 40 --seed 7` at commit 9e87b6058e97.

The box is 1.4 to 1.95 V and -40 to 125 C at process tt. The fits saw 40 training points (seed 7); 10 held-out points of an independent hypercube gate them. The reference corner is tt_025C_1v80.

## Held-out errors

An error is a ratio to the bound: 5% or 2 ps for timing, 5% or 0.5 pA for a state's total leakage, whichever is larger. Above 1 is a miss.

| cell | quantity | targets | written | worst / bound | worst error | median / bound |
|---|---|---|---|---|---|---|
| lpflow_clkbufkapwr_8 | delay | 18 | 18 | 0.182 | 2.45 ps (0.91%) | 0.002 |
| lpflow_clkbufkapwr_8 | slew | 18 | 18 | 0.056 | 0.112 ps (0.49%) | 0.003 |
| lpflow_clkbufkapwr_8 | leakage | 2 | 2 | 0.255 | 0.386 pA (1.28%) | 0.005 |
| lpflow_clkinvkapwr_2 | delay | 18 | 18 | 0.175 | 8.23 ps (0.88%) | 0.003 |
| lpflow_clkinvkapwr_2 | slew | 18 | 18 | 0.146 | 10.1 ps (0.73%) | 0.002 |
| lpflow_clkinvkapwr_2 | leakage | 2 | 2 | 0.510 | 0.289 pA (2.55%) | 0.005 |
| lpflow_inputiso0n_1 | delay | 36 | 36 | 0.178 | 12 ps (0.89%) | 0.003 |
| lpflow_inputiso0n_1 | slew | 36 | 36 | 0.165 | 0.917 ps (0.82%) | 0.003 |
| lpflow_inputiso0n_1 | leakage | 4 | 4 | 0.132 | 0.0691 pA (0.66%) | 0.017 |
| lpflow_inputiso1p_1 | delay | 36 | 36 | 0.181 | 12.2 ps (0.90%) | 0.005 |
| lpflow_inputiso1p_1 | slew | 36 | 36 | 0.171 | 14.4 ps (0.85%) | 0.004 |
| lpflow_inputiso1p_1 | leakage | 4 | 4 | 0.307 | 0.154 pA (2.71%) | 0.014 |
| lpflow_inputisolatch_1 | delay | 36 | 36 | 0.164 | 10.6 ps (0.82%) | 0.005 |
| lpflow_inputisolatch_1 | slew | 36 | 36 | 0.206 | 0.973 ps (1.03%) | 0.005 |
| lpflow_inputisolatch_1 | leakage | 6 | 6 | 0.511 | 0.256 pA (2.75%) | 0.033 |
| lpflow_isobufsrc_4 | delay | 36 | 36 | 0.224 | 10.9 ps (1.12%) | 0.003 |
| lpflow_isobufsrc_4 | slew | 36 | 36 | 0.210 | 13.8 ps (1.05%) | 0.006 |
| lpflow_isobufsrc_4 | leakage | 4 | 4 | 0.311 | 0.235 pA (1.55%) | 0.021 |

## Models chosen

Each target's model is chosen by 5-fold cross-validation on the training points alone.

| model | timing targets | leakage rails |
|---|---|---|
| gp | 208 | 43 |
| ridge1 | 0 | 5 |
| ridge2 | 9 | 0 |
| ridge3 | 10 | 0 |
| ridge4 | 133 | 0 |

## Left out

Every target meets the bound at every held-out point, so every model is written.

## Temperature set in the loop

lpflow_inputiso1p_1 A-X/rise at 1.4 V and 125 C, run after a step at -40 C with its temperature set by `option temp`, against a separate ngspice process whose deck sets `.temp`:

| quantity | option temp | .temp | difference |
|---|---|---|---|
| delay | 232.3593 ps | 232.3593 ps | 0.0000% |
| slew | 160.8147 ps | 160.8147 ps | 0.0000% |

## Histograms

delay (1800 held-out points, error / bound):

```
0 to 0.1    1716  ########################################
0.1 to 0.2    80  ##
0.2 to 0.3     4  #
0.3 to 0.4     0
0.4 to 0.5     0
0.5 to 0.6     0
0.6 to 0.7     0
0.7 to 0.8     0
0.8 to 0.9     0
0.9 to 1       0
> 1            0
```

slew (1800 held-out points, error / bound):

```
0 to 0.1    1714  ########################################
0.1 to 0.2    83  ##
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
sky130_fd_sc_hd__lpflow_clkbufkapwr_8/A-X/fall/delay_4_4: sweep 182.5791 ps, avers lib cell_fall 182.5798 ps, 0.000%
sky130_fd_sc_hd__lpflow_clkbufkapwr_8/A-X/fall/slew_4_4: sweep 41.0966 ps, avers lib fall_transition 41.0830 ps, 0.033%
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
