# sky130 cells

Written by `python -m muster_card.cells.report sky130` at commit d47f259 with uncommitted changes, from signoff's report of the kit variant (build/signoff/sky130-kit/report.json) and the characterisation data under build/char/sky130.

## The characteriser against signoff

The kit variant uses the kit's own models, so its difference from signoff's own ngspice reruns is the characteriser's error alone. The design target is 1% of each figure. Signoff takes each delay and slew table at one grid point and at one point between grid points, which also holds the interpolation, and reruns every side state that the table's `when` allows. A delay is compared with the slowest rerun, as signoff judges it, and a slew with the nearest, because the report does not say which rerun is the slowest state's. An arc written per sense carries its condition after '@'.

| cell | arc | items | worst_grid_pct | worst_between_pct | worst_item | failed |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | A-X | 8 | -0.053 | -0.429 | slew/A-X/rise/between | 0 |
| sky130_fd_sc_hd__inv_4 | A-Y | 8 | -0.159 | -0.864 | delay/A-Y/fall/between | 0 |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | 8 | -0.324 | -1.271 | delay/A0-Y/fall/between | 0 |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | 8 | -0.199 | -0.513 | slew/A1-Y/fall/between | 0 |
| sky130_fd_sc_hd__mux2i_1 | S-Y@!A0&A1 | 8 | -0.087 | -0.629 | delay/S-Y@!A0&A1/fall/between | 0 |
| sky130_fd_sc_hd__mux2i_1 | S-Y@A0&!A1 | 8 | -0.037 | -0.219 | delay/S-Y@A0&!A1/fall/between | 0 |
| sky130_fd_sc_hd__nand2_1 | A-Y | 8 | -0.122 | -0.543 | slew/A-Y/rise/between | 0 |
| sky130_fd_sc_hd__nand2_1 | B-Y | 8 | -0.384 | -0.548 | delay/B-Y/rise/between | 0 |
| sky130_fd_sc_hd__nand3_2 | A-Y | 8 | -0.212 | -0.779 | delay/A-Y/fall/between | 0 |
| sky130_fd_sc_hd__nand3_2 | B-Y | 8 | -0.104 | -0.949 | slew/B-Y/rise/between | 0 |
| sky130_fd_sc_hd__nand3_2 | C-Y | 8 | -0.050 | -0.121 | slew/C-Y/fall/between | 0 |
| sky130_fd_sc_hd__o21ai_1 | A1-Y | 8 | -0.124 | -0.578 | delay/A1-Y/fall/between | 0 |
| sky130_fd_sc_hd__o21ai_1 | A2-Y | 8 | -0.023 | +0.405 | slew/A2-Y/fall/between | 0 |
| sky130_fd_sc_hd__o21ai_1 | B1-Y | 8 | -0.063 | -0.520 | delay/B1-Y/fall/between | 0 |

Worst: -1.271% (sky130_fd_sc_hd__mux2i_1/tt/delay/A0-Y/fall/between), over 112 items.

## The side states that set each table

A table holds, at each grid point, the delay of the slowest side state that the arc allows, and the transition and energy of that same state. The kit variant's states that set each table follow, with the number of grid points each set.

| cell | arc | sense | edge | states | set by (grid points) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | A-X | positive | fall | 1 | no side input (90) |
| sky130_fd_sc_hd__buf_1 | A-X | positive | rise | 1 | no side input (90) |
| sky130_fd_sc_hd__inv_4 | A-Y | negative | fall | 1 | no side input (360) |
| sky130_fd_sc_hd__inv_4 | A-Y | negative | rise | 1 | no side input (360) |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | negative | fall | 2 | !A1&!S (143) |
| sky130_fd_sc_hd__mux2i_1 | A0-Y | negative | rise | 2 | A1&!S (143) |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | negative | fall | 2 | !A0&S (143) |
| sky130_fd_sc_hd__mux2i_1 | A1-Y | negative | rise | 2 | A0&S (143) |
| sky130_fd_sc_hd__mux2i_1 | S-Y | negative | fall | 1 | !A0&A1 (143) |
| sky130_fd_sc_hd__mux2i_1 | S-Y | positive | fall | 1 | A0&!A1 (143) |
| sky130_fd_sc_hd__mux2i_1 | S-Y | negative | rise | 1 | !A0&A1 (143) |
| sky130_fd_sc_hd__mux2i_1 | S-Y | positive | rise | 1 | A0&!A1 (143) |
| sky130_fd_sc_hd__nand2_1 | A-Y | negative | fall | 1 | B (270) |
| sky130_fd_sc_hd__nand2_1 | A-Y | negative | rise | 1 | B (270) |
| sky130_fd_sc_hd__nand2_1 | B-Y | negative | fall | 1 | A (270) |
| sky130_fd_sc_hd__nand2_1 | B-Y | negative | rise | 1 | A (270) |
| sky130_fd_sc_hd__nand3_2 | A-Y | negative | fall | 1 | B&C (270) |
| sky130_fd_sc_hd__nand3_2 | A-Y | negative | rise | 1 | B&C (270) |
| sky130_fd_sc_hd__nand3_2 | B-Y | negative | fall | 1 | A&C (270) |
| sky130_fd_sc_hd__nand3_2 | B-Y | negative | rise | 1 | A&C (270) |
| sky130_fd_sc_hd__nand3_2 | C-Y | negative | fall | 1 | A&B (270) |
| sky130_fd_sc_hd__nand3_2 | C-Y | negative | rise | 1 | A&B (270) |
| sky130_fd_sc_hd__o21ai_1 | A1-Y | negative | fall | 1 | !A2&B1 (238) |
| sky130_fd_sc_hd__o21ai_1 | A1-Y | negative | rise | 1 | !A2&B1 (238) |
| sky130_fd_sc_hd__o21ai_1 | A2-Y | negative | fall | 1 | !A1&B1 (238) |
| sky130_fd_sc_hd__o21ai_1 | A2-Y | negative | rise | 1 | !A1&B1 (238) |
| sky130_fd_sc_hd__o21ai_1 | B1-Y | negative | fall | 3 | A1&!A2 (238) |
| sky130_fd_sc_hd__o21ai_1 | B1-Y | negative | rise | 3 | A1&!A2 (238) |

## The card variant against the kit variant

Not run: no cell has all its families released, so the card variant was not characterised.

## The fitted cards against the kit

The study puts the fitted card of every family into the cells, released or not, and runs every other slew and load of the kit variant's grid, the slowest slew and the heaviest load included, at grid points only. It writes no Liberty and no bound applies to it. It shows how far the cards' misses move each arc. Differences are study minus kit, in ps and in percent of the kit's figure. The worst share is the largest difference as a share of the arc bound (5% or 2 ps, whichever is larger), given for scale. The slowest-slew columns give the load at which the difference at the slowest input slew is largest.

### sky130_fd_sc_hd__buf_1

Cards:

| family | sha256 | state |
|---|---|---|
| nfet_01v8 | 3324671e08c08d2f | not released |
| pfet_01v8_hvt | e1bbcdbdde6a313f | not released |

Points: 6 of the kit grid's 10 slews (0.01, 0.05313, 0.2024, 0.4665, 1.075, 1.5 ns) by 5 of its 9 loads (0.0005, 0.001234, 0.003046, 0.01855, 0.113 pF).

| arc | quantity | points | worst_ps | worst_share | median_abs_ps | median_abs_pct | slowest_slew_ns | at_slowest_ps | at_slowest_pct | at_slowest_load_pf |
|---|---|---|---|---|---|---|---|---|---|---|
| A fall-X fall | delay | 30 | -25.73 | 0.70 | 4.41 | 1.95 | 1.5 | -25.73 | -3.02 | 0.113 |
| A rise-X rise | delay | 30 | -12.99 | 1.30 | 3.74 | 1.41 | 1.5 | -12.99 | -1.15 | 0.113 |
| A fall-X fall | transition | 30 | -28.17 | 1.24 | 0.80 | 3.25 | 1.5 | -27.13 | -4.32 | 0.113 |
| A rise-X rise | transition | 30 | -7.63 | 0.49 | 0.83 | 0.81 | 1.5 | -6.82 | -0.45 | 0.113 |

Switching voltage of each arc, the input voltage at which the unloaded output crosses half the supply in a DC sweep:

| arc | kit_mV | study_mV | difference_mV |
|---|---|---|---|
| A-X | 803.4 | 805.4 | +2.0 |

Leakage per input state, from the operating point of each state:

| state | kit_pW | study_pW | factor |
|---|---|---|---|
| !A | 2.791 | 0.06978 | 0.025 |
| A | 2.791 | 0.06978 | 0.025 |

### sky130_fd_sc_hd__inv_4

Cards:

| family | sha256 | state |
|---|---|---|
| nfet_01v8 | 3324671e08c08d2f | not released |
| pfet_01v8_hvt | e1bbcdbdde6a313f | not released |

Points: 10 of the kit grid's 18 slews (0.01, 0.03809, 0.07047, 0.1225, 0.2024, 0.2823, 0.4665, 0.863, 1.288, 1.5 ns) by 11 of its 20 loads (0.0005, 0.001611, 0.003401, 0.008076, 0.01384, 0.02603, 0.04462, 0.08389, 0.1738, 0.3669, 0.56 pF).

| arc | quantity | points | worst_ps | worst_share | median_abs_ps | median_abs_pct | slowest_slew_ns | at_slowest_ps | at_slowest_pct | at_slowest_load_pf |
|---|---|---|---|---|---|---|---|---|---|---|
| A rise-Y fall | delay | 110 | -13.21 | 1.15 | 0.99 | 1.22 | 1.5 | -2.75 | -2.35 | 0.026027 |
| A fall-Y rise | delay | 110 | -17.88 | 0.34 | 0.89 | 0.52 | 1.5 | -8.40 | -0.48 | 0.56 |
| A rise-Y fall | transition | 110 | -19.13 | 0.65 | 1.59 | 2.07 | 1.5 | -18.53 | -2.40 | 0.56 |
| A fall-Y rise | transition | 110 | -24.22 | 1.20 | 1.98 | 1.47 | 1.5 | -24.15 | -1.62 | 0.56 |

Switching voltage of each arc, the input voltage at which the unloaded output crosses half the supply in a DC sweep:

| arc | kit_mV | study_mV | difference_mV |
|---|---|---|---|
| A-Y | 791.5 | 793.8 | +2.3 |

Leakage per input state, from the operating point of each state:

| state | kit_pW | study_pW | factor |
|---|---|---|---|
| !A | 0.9001 | 0.4866 | 0.541 |
| A | 10.91 | 0.0456 | 0.00418 |

### sky130_fd_sc_hd__mux2i_1

Cards:

| family | sha256 | state |
|---|---|---|
| nfet_01v8 | 3324671e08c08d2f | not released |
| pfet_01v8_hvt | e1bbcdbdde6a313f | not released |

Points: 6 of the kit grid's 11 slews (0.01, 0.05313, 0.1225, 0.2823, 0.6507, 1.5 ns) by 7 of its 13 loads (0.0005, 0.001134, 0.002572, 0.005835, 0.01324, 0.03002, 0.0681 pF).

| arc | quantity | points | worst_ps | worst_share | median_abs_ps | median_abs_pct | slowest_slew_ns | at_slowest_ps | at_slowest_pct | at_slowest_load_pf |
|---|---|---|---|---|---|---|---|---|---|---|
| A0 rise-Y fall when !A1&!S | delay | 42 | -6.70 | 2.80 | 0.88 | 0.39 | 1.5 | -6.70 | -14.00 | 0.0005 |
| A0 rise-Y fall when A1&!S | delay | 42 | -5.30 | 2.65 | 0.94 | 0.48 | 1.5 | -5.30 | +41.46 | 0.0005 |
| A0 fall-Y rise when !A1&!S | delay | 42 | +9.76 | 0.77 | 2.17 | 0.69 | 1.5 | +9.76 | +0.57 | 0.0681 |
| A0 fall-Y rise when A1&!S | delay | 42 | +10.24 | 0.68 | 2.63 | 0.85 | 1.5 | +10.24 | +0.60 | 0.0681 |
| A1 rise-Y fall when !A0&S | delay | 42 | -7.52 | 3.14 | 1.06 | 1.53 | 1.5 | -7.52 | -15.72 | 0.0005 |
| A1 rise-Y fall when A0&S | delay | 42 | -6.06 | 3.03 | 0.83 | 1.27 | 1.5 | -6.06 | +47.33 | 0.0005 |
| A1 fall-Y rise when !A0&S | delay | 42 | +8.48 | 0.35 | 1.18 | 0.42 | 1.5 | +8.48 | +0.50 | 0.0681 |
| A1 fall-Y rise when A0&S | delay | 42 | +8.83 | 0.22 | 1.12 | 0.46 | 1.5 | +8.83 | +0.51 | 0.0681 |
| S fall-Y fall when A0&!A1 | delay | 42 | -15.41 | 1.19 | 4.30 | 3.21 | 1.5 | -15.41 | -3.62 | 0.0058352 |
| S rise-Y fall when !A0&A1 | delay | 42 | -23.66 | 3.95 | 3.92 | 3.10 | 1.5 | -23.66 | -2.95 | 0.0681 |
| S fall-Y rise when !A0&A1 | delay | 42 | -12.34 | 0.60 | 1.35 | 0.31 | 1.5 | -12.34 | -2.54 | 0.0025725 |
| S rise-Y rise when A0&!A1 | delay | 42 | -12.55 | 2.24 | 3.88 | 2.39 | 1.5 | -12.55 | -8.68 | 0.0025725 |
| A0 rise-Y fall when !A1&!S | transition | 42 | -4.93 | 0.25 | 0.42 | 0.46 | 1.5 | -4.93 | -1.02 | 0.030023 |
| A0 rise-Y fall when A1&!S | transition | 42 | -6.00 | 0.54 | 1.35 | 0.98 | 1.5 | -6.00 | -1.66 | 0.013236 |
| A0 fall-Y rise when !A1&!S | transition | 42 | -12.49 | 0.95 | 1.28 | 0.62 | 1.5 | -12.49 | -4.75 | 0.0005 |
| A0 fall-Y rise when A1&!S | transition | 42 | +7.49 | 0.63 | 0.60 | 0.40 | 1.5 | -6.27 | -3.16 | 0.0005 |
| A1 rise-Y fall when !A0&S | transition | 42 | -4.58 | 0.24 | 0.41 | 0.46 | 1.5 | -4.58 | -0.95 | 0.030023 |
| A1 rise-Y fall when A0&S | transition | 42 | -5.98 | 0.55 | 1.16 | 0.94 | 1.5 | -5.98 | -1.66 | 0.013236 |
| A1 fall-Y rise when !A0&S | transition | 42 | -12.63 | 0.96 | 1.21 | 0.55 | 1.5 | -12.63 | -4.81 | 0.0005 |
| A1 fall-Y rise when A0&S | transition | 42 | +7.44 | 0.66 | 0.70 | 0.40 | 1.5 | -6.52 | -3.29 | 0.0005 |
| S fall-Y fall when A0&!A1 | transition | 42 | +2.60 | 0.71 | 0.51 | 0.61 | 1.5 | +2.22 | +0.44 | 0.0681 |
| S rise-Y fall when !A0&A1 | transition | 42 | -6.28 | 0.43 | 0.97 | 0.80 | 1.5 | -6.28 | -2.17 | 0.013236 |
| S fall-Y rise when !A0&A1 | transition | 42 | +8.29 | 0.47 | 0.81 | 0.49 | 1.5 | +8.29 | +0.56 | 0.0681 |
| S rise-Y rise when A0&!A1 | transition | 42 | +7.15 | 0.36 | 0.68 | 0.49 | 1.5 | +7.12 | +0.49 | 0.0681 |

Switching voltage of each arc, the input voltage at which the unloaded output crosses half the supply in a DC sweep:

| arc | kit_mV | study_mV | difference_mV |
|---|---|---|---|
| A0-Y when !A1&!S | 785.3 | 787.2 | +1.9 |
| A0-Y when A1&!S | 785.3 | 787.2 | +1.9 |
| A1-Y when !A0&S | 785.3 | 787.2 | +1.9 |
| A1-Y when A0&S | 785.3 | 787.2 | +1.9 |
| S-Y when !A0&A1 | 787.9 | 791.1 | +3.1 |
| S-Y when A0&!A1 | 797.7 | 799.1 | +1.4 |

Leakage per input state, from the operating point of each state:

| state | kit_pW | study_pW | factor |
|---|---|---|---|
| !A0&!A1&!S | 0.5121 | 0.2558 | 0.5 |
| !A0&!A1&S | 3.015 | 0.1456 | 0.0483 |
| !A0&A1&!S | 0.6669 | 0.3385 | 0.508 |
| !A0&A1&S | 5.634 | 0.03831 | 0.0068 |
| A0&!A1&!S | 3.132 | 0.1486 | 0.0474 |
| A0&!A1&S | 3.17 | 0.2283 | 0.072 |
| A0&A1&!S | 5.679 | 0.1381 | 0.0243 |
| A0&A1&S | 8.181 | 0.02786 | 0.0034 |

### sky130_fd_sc_hd__nand2_1

Cards:

| family | sha256 | state |
|---|---|---|
| nfet_01v8 | 3324671e08c08d2f | not released |
| pfet_01v8_hvt | e1bbcdbdde6a313f | not released |

Points: 8 of the kit grid's 15 slews (0.01, 0.03809, 0.0878, 0.2024, 0.3744, 0.6507, 1.075, 1.5 ns) by 10 of its 18 loads (0.0005, 0.001274, 0.002261, 0.003247, 0.005762, 0.01148, 0.02109, 0.03742, 0.09538, 0.137 pF).

| arc | quantity | points | worst_ps | worst_share | median_abs_ps | median_abs_pct | slowest_slew_ns | at_slowest_ps | at_slowest_pct | at_slowest_load_pf |
|---|---|---|---|---|---|---|---|---|---|---|
| A rise-Y fall when B | delay | 80 | +4.13 | 0.97 | 1.21 | 0.65 | 1.5 | +4.13 | +0.32 | 0.137 |
| A fall-Y rise when B | delay | 80 | -17.71 | 0.35 | 0.89 | 0.39 | 1.5 | -8.12 | -0.47 | 0.137 |
| B rise-Y fall when A | delay | 80 | -21.70 | 3.35 | 3.91 | 2.49 | 1.5 | -21.70 | -2.26 | 0.095378 |
| B fall-Y rise when A | delay | 80 | -16.79 | 0.32 | 0.95 | 0.45 | 1.5 | -7.60 | -0.44 | 0.137 |
| A rise-Y fall when B | transition | 80 | +6.14 | 0.53 | 0.90 | 0.64 | 1.5 | -4.66 | -1.12 | 0.021093 |
| A fall-Y rise when B | transition | 80 | -23.40 | 0.82 | 2.03 | 1.26 | 1.5 | -23.40 | -1.60 | 0.137 |
| B rise-Y fall when A | transition | 80 | +8.77 | 0.52 | 1.22 | 0.91 | 1.5 | +8.77 | +0.84 | 0.137 |
| B fall-Y rise when A | transition | 80 | -24.49 | 0.94 | 3.15 | 1.64 | 1.5 | -24.38 | -1.66 | 0.137 |

Switching voltage of each arc, the input voltage at which the unloaded output crosses half the supply in a DC sweep:

| arc | kit_mV | study_mV | difference_mV |
|---|---|---|---|
| A-Y when B | 798.2 | 801.2 | +3.0 |
| B-Y when A | 794.3 | 796.4 | +2.2 |

Leakage per input state, from the operating point of each state:

| state | kit_pW | study_pW | factor |
|---|---|---|---|
| !A&!B | 0.06198 | 0.01255 | 0.202 |
| !A&B | 0.2249 | 0.1216 | 0.541 |
| A&!B | 0.2168 | 0.09522 | 0.439 |
| A&B | 5.456 | 0.0228 | 0.00418 |

### sky130_fd_sc_hd__nand3_2

Cards:

| family | sha256 | state |
|---|---|---|
| nfet_01v8 | 3324671e08c08d2f | not released |
| pfet_01v8_hvt | e1bbcdbdde6a313f | not released |

Points: 8 of the kit grid's 15 slews (0.01, 0.03809, 0.0878, 0.2024, 0.3744, 0.6507, 1.075, 1.5 ns) by 10 of its 18 loads (0.0005, 0.001194, 0.002086, 0.004067, 0.007832, 0.01697, 0.03307, 0.0637, 0.1817, 0.269 pF).

| arc | quantity | points | worst_ps | worst_share | median_abs_ps | median_abs_pct | slowest_slew_ns | at_slowest_ps | at_slowest_pct | at_slowest_load_pf |
|---|---|---|---|---|---|---|---|---|---|---|
| A rise-Y fall when B&C | delay | 80 | +10.91 | 0.76 | 1.44 | 0.84 | 1.5 | +9.30 | +0.60 | 0.269 |
| A fall-Y rise when B&C | delay | 80 | -16.66 | 0.54 | 1.32 | 0.80 | 1.5 | -7.18 | -0.42 | 0.269 |
| B rise-Y fall when A&C | delay | 80 | -17.35 | 3.22 | 5.37 | 2.54 | 1.5 | -17.35 | -2.77 | 0.063699 |
| B fall-Y rise when A&C | delay | 80 | -16.98 | 0.33 | 0.79 | 0.45 | 1.5 | -7.61 | -0.44 | 0.269 |
| C rise-Y fall when A&B | delay | 80 | -21.49 | 6.15 | 5.62 | 3.43 | 1.5 | -21.49 | -3.95 | 0.063699 |
| C fall-Y rise when A&B | delay | 80 | -17.23 | 0.34 | 0.80 | 0.36 | 1.5 | -7.88 | -0.46 | 0.269 |
| A rise-Y fall when B&C | transition | 80 | +18.47 | 0.81 | 1.82 | 1.49 | 1.5 | +15.87 | +1.11 | 0.269 |
| A fall-Y rise when B&C | transition | 80 | -23.31 | 0.80 | 1.86 | 1.27 | 1.5 | -23.31 | -1.62 | 0.269 |
| B rise-Y fall when A&C | transition | 80 | +19.06 | 0.79 | 1.89 | 1.47 | 1.5 | +19.06 | +1.34 | 0.269 |
| B fall-Y rise when A&C | transition | 80 | -24.33 | 0.88 | 2.89 | 1.49 | 1.5 | -24.23 | -1.67 | 0.269 |
| C rise-Y fall when A&B | transition | 80 | +22.50 | 0.99 | 2.73 | 1.86 | 1.5 | +22.50 | +1.59 | 0.269 |
| C fall-Y rise when A&B | transition | 80 | -24.96 | 0.70 | 3.02 | 1.43 | 1.5 | -24.64 | -1.70 | 0.269 |

Switching voltage of each arc, the input voltage at which the unloaded output crosses half the supply in a DC sweep:

| arc | kit_mV | study_mV | difference_mV |
|---|---|---|---|
| A-Y when B&C | 804.2 | 807.9 | +3.6 |
| B-Y when A&C | 800.7 | 803.6 | +2.9 |
| C-Y when A&B | 795.8 | 797.9 | +2.1 |

Leakage per input state, from the operating point of each state:

| state | kit_pW | study_pW | factor |
|---|---|---|---|
| !A&!B&!C | 0.1183 | 0.01617 | 0.137 |
| !A&!B&C | 0.124 | 0.0251 | 0.202 |
| !A&B&!C | 0.1619 | 0.02557 | 0.158 |
| !A&B&C | 0.4497 | 0.2433 | 0.541 |
| A&!B&!C | 0.2017 | 0.03581 | 0.178 |
| A&!B&C | 0.4336 | 0.1904 | 0.439 |
| A&B&!C | 0.5045 | 0.1944 | 0.385 |
| A&B&C | 16.37 | 0.0684 | 0.00418 |

### sky130_fd_sc_hd__o21ai_1

Cards:

| family | sha256 | state |
|---|---|---|
| nfet_01v8 | 3324671e08c08d2f | not released |
| pfet_01v8_hvt | e1bbcdbdde6a313f | not released |

Points: 8 of the kit grid's 14 slews (0.01, 0.03809, 0.0878, 0.2024, 0.4665, 0.8631, 1.288, 1.5 ns) by 9 of its 17 loads (0.0005, 0.0008182, 0.001498, 0.002583, 0.004226, 0.007737, 0.01334, 0.03032, 0.0689 pF).

| arc | quantity | points | worst_ps | worst_share | median_abs_ps | median_abs_pct | slowest_slew_ns | at_slowest_ps | at_slowest_pct | at_slowest_load_pf |
|---|---|---|---|---|---|---|---|---|---|---|
| A1 rise-Y fall when !A2&B1 | delay | 72 | -23.59 | 4.55 | 5.86 | 4.05 | 1.5 | -23.59 | -2.93 | 0.0689 |
| A1 fall-Y rise when !A2&B1 | delay | 72 | -12.22 | 0.60 | 2.27 | 0.36 | 1.5 | -12.22 | -2.53 | 0.0025826 |
| A2 rise-Y fall when !A1&B1 | delay | 72 | -22.56 | 3.95 | 4.28 | 3.83 | 1.5 | -22.56 | -2.83 | 0.0689 |
| A2 fall-Y rise when !A1&B1 | delay | 72 | +10.28 | 0.75 | 2.49 | 0.79 | 1.5 | +10.28 | +0.59 | 0.0689 |
| B1 rise-Y fall when !A1&A2 | delay | 72 | -4.24 | 1.67 | 1.05 | 1.02 | 1.5 | -4.24 | -4.00 | 0.004226 |
| B1 rise-Y fall when A1&!A2 | delay | 72 | -8.01 | 4.00 | 1.33 | 2.15 | 1.5 | -8.01 | -24.52 | 0.0005 |
| B1 rise-Y fall when A1&A2 | delay | 72 | -4.22 | 2.01 | 0.99 | 1.19 | 1.5 | -4.22 | -4.84 | 0.004226 |
| B1 fall-Y rise when !A1&A2 | delay | 72 | -1.89 | 0.23 | 0.28 | 0.17 | 1.5 | -1.80 | -0.31 | 0.0077368 |
| B1 fall-Y rise when A1&!A2 | delay | 72 | -3.83 | 0.29 | 1.25 | 0.62 | 1.5 | -3.83 | -0.81 | 0.004226 |
| B1 fall-Y rise when A1&A2 | delay | 72 | -1.95 | 0.21 | 0.29 | 0.18 | 1.5 | +1.81 | +0.63 | 0.0005 |
| A1 rise-Y fall when !A2&B1 | transition | 72 | -6.03 | 0.46 | 0.77 | 0.81 | 1.5 | -6.03 | -2.10 | 0.013339 |
| A1 fall-Y rise when !A2&B1 | transition | 72 | +8.79 | 0.43 | 0.94 | 0.51 | 1.5 | +8.79 | +0.59 | 0.0689 |
| A2 rise-Y fall when !A1&B1 | transition | 72 | +6.51 | 0.53 | 0.95 | 1.02 | 1.5 | -5.87 | -2.06 | 0.013339 |
| A2 fall-Y rise when !A1&B1 | transition | 72 | +7.73 | 0.58 | 0.63 | 0.39 | 1.5 | +5.83 | +0.39 | 0.0689 |
| B1 rise-Y fall when !A1&A2 | transition | 72 | -3.69 | 0.66 | 0.94 | 0.86 | 1.5 | -3.69 | -0.76 | 0.030316 |
| B1 rise-Y fall when A1&!A2 | transition | 72 | -4.01 | 0.27 | 0.57 | 0.60 | 1.5 | -4.01 | -0.82 | 0.030316 |
| B1 rise-Y fall when A1&A2 | transition | 72 | -7.56 | 0.61 | 0.91 | 0.78 | 1.5 | -7.56 | -1.19 | 0.0689 |
| B1 fall-Y rise when !A1&A2 | transition | 72 | -4.51 | 0.56 | 0.89 | 0.61 | 1.5 | -4.51 | -2.26 | 0.00149788 |
| B1 fall-Y rise when A1&!A2 | transition | 72 | -13.94 | 1.16 | 2.61 | 0.75 | 1.5 | -13.94 | -5.80 | 0.0005 |
| B1 fall-Y rise when A1&A2 | transition | 72 | -4.54 | 0.57 | 0.89 | 0.62 | 1.5 | -4.54 | -2.29 | 0.00149788 |

Switching voltage of each arc, the input voltage at which the unloaded output crosses half the supply in a DC sweep:

| arc | kit_mV | study_mV | difference_mV |
|---|---|---|---|
| A1-Y when !A2&B1 | 787.9 | 791.1 | +3.1 |
| A2-Y when !A1&B1 | 781.6 | 782.8 | +1.2 |
| B1-Y when !A1&A2 | 786.4 | 787.7 | +1.3 |
| B1-Y when A1&!A2 | 786.4 | 787.7 | +1.3 |
| B1-Y when A1&A2 | 783.4 | 784.4 | +1.0 |

Leakage per input state, from the operating point of each state:

| state | kit_pW | study_pW | factor |
|---|---|---|---|
| !A1&!A2&!B1 | 0.08075 | 0.0201 | 0.249 |
| !A1&!A2&B1 | 0.3865 | 0.1806 | 0.467 |
| !A1&A2&!B1 | 0.2253 | 0.1216 | 0.54 |
| !A1&A2&B1 | 5.35 | 0.02299 | 0.0043 |
| A1&!A2&!B1 | 0.2252 | 0.1216 | 0.54 |
| A1&!A2&B1 | 2.801 | 0.0271 | 0.00968 |
| A1&A2&!B1 | 0.2251 | 0.1216 | 0.541 |
| A1&A2&B1 | 5.348 | 0.01665 | 0.00311 |
