# sky130 cells

Written by `python -m muster_card.cells.report sky130` in a local run of commit f660f62, from signoff's report of the kit variant (build/signoff/sky130-kit/report.json) and the characterisation data under build/char/sky130.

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
| nfet_01v8 | 47048dab66f55cd5 | not released |
| pfet_01v8_hvt | e63e03fab77f074a | not released |

Points: 6 of the kit grid's 10 slews (0.01, 0.05313, 0.2024, 0.4665, 1.075, 1.5 ns) by 5 of its 9 loads (0.0005, 0.001234, 0.003046, 0.01855, 0.113 pF).

| arc | quantity | points | worst_ps | worst_share | median_abs_ps | median_abs_pct | slowest_slew_ns | at_slowest_ps | at_slowest_pct | at_slowest_load_pf |
|---|---|---|---|---|---|---|---|---|---|---|
| A fall-X fall | delay | 30 | -36.80 | 0.87 | 7.82 | 3.17 | 1.5 | -36.80 | -4.32 | 0.113 |
| A rise-X rise | delay | 30 | +21.99 | 1.24 | 3.43 | 1.76 | 1.5 | +14.00 | +1.24 | 0.113 |
| A fall-X fall | transition | 30 | -33.25 | 1.06 | 1.10 | 4.17 | 1.5 | -33.25 | -5.29 | 0.113 |
| A rise-X rise | transition | 30 | +21.46 | 0.76 | 1.62 | 1.80 | 1.5 | +21.35 | +1.42 | 0.113 |

Switching voltage of each arc, the input voltage at which the unloaded output crosses half the supply in a DC sweep:

| arc | kit_mV | study_mV | difference_mV |
|---|---|---|---|
| A-X | 803.4 | 806.2 | +2.8 |

Leakage per input state, from the operating point of each state:

| state | kit_pW | study_pW | factor |
|---|---|---|---|
| !A | 2.791 | 0.07158 | 0.0256 |
| A | 2.791 | 0.07158 | 0.0256 |

### sky130_fd_sc_hd__inv_4

Cards:

| family | sha256 | state |
|---|---|---|
| nfet_01v8 | 47048dab66f55cd5 | not released |
| pfet_01v8_hvt | e63e03fab77f074a | not released |

Points: 10 of the kit grid's 18 slews (0.01, 0.03809, 0.07047, 0.1225, 0.2024, 0.2823, 0.4665, 0.863, 1.288, 1.5 ns) by 11 of its 20 loads (0.0005, 0.001611, 0.003401, 0.008076, 0.01384, 0.02603, 0.04462, 0.08389, 0.1738, 0.3669, 0.56 pF).

| arc | quantity | points | worst_ps | worst_share | median_abs_ps | median_abs_pct | slowest_slew_ns | at_slowest_ps | at_slowest_pct | at_slowest_load_pf |
|---|---|---|---|---|---|---|---|---|---|---|
| A rise-Y fall | delay | 110 | -17.91 | 0.78 | 0.97 | 1.24 | 1.5 | +6.46 | +0.81 | 0.3669 |
| A fall-Y rise | delay | 110 | +15.96 | 0.53 | 2.75 | 1.38 | 1.5 | -11.71 | -2.01 | 0.044622 |
| A rise-Y fall | transition | 110 | -24.98 | 0.83 | 2.93 | 2.56 | 1.5 | -23.15 | -2.99 | 0.56 |
| A fall-Y rise | transition | 110 | -13.51 | 2.13 | 2.78 | 1.13 | 1.5 | -13.51 | -5.88 | 0.013845 |

Switching voltage of each arc, the input voltage at which the unloaded output crosses half the supply in a DC sweep:

| arc | kit_mV | study_mV | difference_mV |
|---|---|---|---|
| A-Y | 791.5 | 795.1 | +3.6 |

Leakage per input state, from the operating point of each state:

| state | kit_pW | study_pW | factor |
|---|---|---|---|
| !A | 0.9001 | 0.4683 | 0.52 |
| A | 10.91 | 0.06067 | 0.00556 |

### sky130_fd_sc_hd__mux2i_1

Cards:

| family | sha256 | state |
|---|---|---|
| nfet_01v8 | 47048dab66f55cd5 | not released |
| pfet_01v8_hvt | e63e03fab77f074a | not released |

Points: 6 of the kit grid's 11 slews (0.01, 0.05313, 0.1225, 0.2823, 0.6507, 1.5 ns) by 7 of its 13 loads (0.0005, 0.001134, 0.002572, 0.005835, 0.01324, 0.03002, 0.0681 pF).

| arc | quantity | points | worst_ps | worst_share | median_abs_ps | median_abs_pct | slowest_slew_ns | at_slowest_ps | at_slowest_pct | at_slowest_load_pf |
|---|---|---|---|---|---|---|---|---|---|---|
| A0 rise-Y fall when !A1&!S | delay | 42 | -5.47 | 2.29 | 0.82 | 0.45 | 1.5 | -5.47 | -11.44 | 0.0005 |
| A0 rise-Y fall when A1&!S | delay | 42 | +5.53 | 2.03 | 1.00 | 0.62 | 1.5 | +5.53 | +0.64 | 0.0681 |
| A0 fall-Y rise when !A1&!S | delay | 42 | +8.56 | 0.81 | 2.61 | 0.95 | 1.5 | -6.25 | -1.10 | 0.0058352 |
| A0 fall-Y rise when A1&!S | delay | 42 | +9.13 | 0.75 | 2.69 | 0.83 | 1.5 | +4.82 | +0.28 | 0.0681 |
| A1 rise-Y fall when !A0&S | delay | 42 | -6.24 | 2.61 | 1.07 | 1.26 | 1.5 | -6.24 | -13.04 | 0.0005 |
| A1 rise-Y fall when A0&S | delay | 42 | -4.77 | 2.38 | 0.83 | 1.01 | 1.5 | -4.77 | +37.24 | 0.0005 |
| A1 fall-Y rise when !A0&S | delay | 42 | -7.34 | 0.40 | 1.95 | 0.56 | 1.5 | -7.34 | -1.29 | 0.0058352 |
| A1 fall-Y rise when A0&S | delay | 42 | +6.87 | 0.27 | 1.75 | 0.62 | 1.5 | -6.18 | -1.01 | 0.0058352 |
| S fall-Y fall when A0&!A1 | delay | 42 | -22.40 | 1.13 | 5.97 | 3.88 | 1.5 | -22.40 | -4.00 | 0.030023 |
| S rise-Y fall when !A0&A1 | delay | 42 | -24.13 | 4.09 | 4.16 | 3.17 | 1.5 | -24.13 | -3.01 | 0.0681 |
| S fall-Y rise when !A0&A1 | delay | 42 | -30.53 | 1.12 | 4.35 | 0.91 | 1.5 | -30.53 | -3.95 | 0.013236 |
| S rise-Y rise when A0&!A1 | delay | 42 | -13.87 | 2.49 | 3.66 | 2.29 | 1.5 | -13.87 | -11.41 | 0.0011341 |
| A0 rise-Y fall when !A1&!S | transition | 42 | -5.23 | 0.39 | 0.43 | 0.40 | 1.5 | -5.23 | -1.51 | 0.013236 |
| A0 rise-Y fall when A1&!S | transition | 42 | -7.81 | 0.76 | 1.02 | 0.81 | 1.5 | -7.81 | -3.35 | 0.0025725 |
| A0 fall-Y rise when !A1&!S | transition | 42 | -22.02 | 1.68 | 1.90 | 1.20 | 1.5 | -22.02 | -8.38 | 0.0005 |
| A0 fall-Y rise when A1&!S | transition | 42 | -11.97 | 1.21 | 0.74 | 0.35 | 1.5 | -11.97 | -6.04 | 0.0005 |
| A1 rise-Y fall when !A0&S | transition | 42 | -5.00 | 0.38 | 0.42 | 0.40 | 1.5 | -5.00 | -1.44 | 0.013236 |
| A1 rise-Y fall when A0&S | transition | 42 | -7.89 | 0.77 | 0.99 | 0.65 | 1.5 | -7.89 | -3.78 | 0.0011341 |
| A1 fall-Y rise when !A0&S | transition | 42 | -22.08 | 1.68 | 1.88 | 1.13 | 1.5 | -22.08 | -8.40 | 0.0005 |
| A1 fall-Y rise when A0&S | transition | 42 | -12.17 | 1.23 | 0.83 | 0.36 | 1.5 | -12.17 | -6.14 | 0.0005 |
| S fall-Y fall when A0&!A1 | transition | 42 | -2.21 | 1.11 | 0.35 | 0.37 | 1.5 | -2.21 | -6.62 | 0.0005 |
| S rise-Y fall when !A0&A1 | transition | 42 | -6.14 | 0.50 | 0.77 | 0.71 | 1.5 | -6.14 | -2.12 | 0.013236 |
| S fall-Y rise when !A0&A1 | transition | 42 | -12.59 | 1.35 | 0.89 | 0.36 | 1.5 | -12.59 | -6.73 | 0.0005 |
| S rise-Y rise when A0&!A1 | transition | 42 | +4.98 | 0.46 | 0.79 | 0.36 | 1.5 | +4.64 | +0.32 | 0.0681 |

Switching voltage of each arc, the input voltage at which the unloaded output crosses half the supply in a DC sweep:

| arc | kit_mV | study_mV | difference_mV |
|---|---|---|---|
| A0-Y when !A1&!S | 785.3 | 787.9 | +2.6 |
| A0-Y when A1&!S | 785.3 | 787.9 | +2.6 |
| A1-Y when !A0&S | 785.3 | 787.9 | +2.6 |
| A1-Y when A0&S | 785.3 | 787.9 | +2.6 |
| S-Y when !A0&A1 | 787.9 | 792.9 | +4.9 |
| S-Y when A0&!A1 | 797.7 | 799.8 | +2.1 |

Leakage per input state, from the operating point of each state:

| state | kit_pW | study_pW | factor |
|---|---|---|---|
| !A0&!A1&!S | 0.5121 | 0.2459 | 0.48 |
| !A0&!A1&S | 3.015 | 0.144 | 0.0478 |
| !A0&A1&!S | 0.6669 | 0.3251 | 0.487 |
| !A0&A1&S | 5.634 | 0.04827 | 0.00857 |
| A0&!A1&!S | 3.132 | 0.1502 | 0.0479 |
| A0&!A1&S | 3.17 | 0.2232 | 0.0704 |
| A0&A1&!S | 5.679 | 0.1375 | 0.0242 |
| A0&A1&S | 8.181 | 0.03557 | 0.00435 |

### sky130_fd_sc_hd__nand2_1

Cards:

| family | sha256 | state |
|---|---|---|
| nfet_01v8 | 47048dab66f55cd5 | not released |
| pfet_01v8_hvt | e63e03fab77f074a | not released |

Points: 8 of the kit grid's 15 slews (0.01, 0.03809, 0.0878, 0.2024, 0.3744, 0.6507, 1.075, 1.5 ns) by 10 of its 18 loads (0.0005, 0.001274, 0.002261, 0.003247, 0.005762, 0.01148, 0.02109, 0.03742, 0.09538, 0.137 pF).

| arc | quantity | points | worst_ps | worst_share | median_abs_ps | median_abs_pct | slowest_slew_ns | at_slowest_ps | at_slowest_pct | at_slowest_load_pf |
|---|---|---|---|---|---|---|---|---|---|---|
| A rise-Y fall when B | delay | 80 | +7.31 | 0.85 | 0.88 | 0.59 | 1.5 | +7.31 | +0.57 | 0.137 |
| A fall-Y rise when B | delay | 80 | +15.42 | 0.47 | 2.96 | 1.23 | 1.5 | -11.43 | -1.93 | 0.0114806 |
| B rise-Y fall when A | delay | 80 | -21.88 | 3.36 | 4.25 | 2.56 | 1.5 | -21.88 | -2.28 | 0.095378 |
| B fall-Y rise when A | delay | 80 | +16.68 | 0.72 | 3.88 | 1.47 | 1.5 | -10.78 | -1.75 | 0.0114806 |
| A rise-Y fall when B | transition | 80 | -5.15 | 0.45 | 0.87 | 0.69 | 1.5 | -5.15 | -2.06 | 0.005762 |
| A fall-Y rise when B | transition | 80 | -13.16 | 1.61 | 2.97 | 1.14 | 1.5 | -13.16 | -5.65 | 0.0032475 |
| B rise-Y fall when A | transition | 80 | +8.75 | 0.58 | 1.26 | 1.03 | 1.5 | +8.75 | +0.83 | 0.137 |
| B fall-Y rise when A | transition | 80 | -14.09 | 1.70 | 2.66 | 0.71 | 1.5 | -14.09 | -6.59 | 0.0022609 |

Switching voltage of each arc, the input voltage at which the unloaded output crosses half the supply in a DC sweep:

| arc | kit_mV | study_mV | difference_mV |
|---|---|---|---|
| A-Y when B | 798.2 | 802.6 | +4.3 |
| B-Y when A | 794.3 | 797.6 | +3.4 |

Leakage per input state, from the operating point of each state:

| state | kit_pW | study_pW | factor |
|---|---|---|---|
| !A&!B | 0.06198 | 0.01175 | 0.19 |
| !A&B | 0.2249 | 0.1171 | 0.521 |
| A&!B | 0.2168 | 0.09094 | 0.42 |
| A&B | 5.456 | 0.03034 | 0.00556 |

### sky130_fd_sc_hd__nand3_2

Cards:

| family | sha256 | state |
|---|---|---|
| nfet_01v8 | 47048dab66f55cd5 | not released |
| pfet_01v8_hvt | e63e03fab77f074a | not released |

Points: 8 of the kit grid's 15 slews (0.01, 0.03809, 0.0878, 0.2024, 0.3744, 0.6507, 1.075, 1.5 ns) by 10 of its 18 loads (0.0005, 0.001194, 0.002086, 0.004067, 0.007832, 0.01697, 0.03307, 0.0637, 0.1817, 0.269 pF).

| arc | quantity | points | worst_ps | worst_share | median_abs_ps | median_abs_pct | slowest_slew_ns | at_slowest_ps | at_slowest_pct | at_slowest_load_pf |
|---|---|---|---|---|---|---|---|---|---|---|
| A rise-Y fall when B&C | delay | 80 | +14.15 | 1.42 | 1.41 | 0.96 | 1.5 | +14.15 | +0.92 | 0.269 |
| A fall-Y rise when B&C | delay | 80 | +16.08 | 0.70 | 2.19 | 1.30 | 1.5 | -10.29 | -1.93 | 0.0169662 |
| B rise-Y fall when A&C | delay | 80 | -18.01 | 3.24 | 5.46 | 2.64 | 1.5 | -18.01 | -2.88 | 0.063699 |
| B fall-Y rise when A&C | delay | 80 | +15.95 | 0.55 | 3.33 | 1.41 | 1.5 | -10.75 | -1.92 | 0.0169662 |
| C rise-Y fall when A&B | delay | 80 | -22.76 | 6.39 | 6.77 | 3.47 | 1.5 | -22.76 | -4.18 | 0.063699 |
| C fall-Y rise when A&B | delay | 80 | +15.95 | 0.49 | 3.40 | 1.40 | 1.5 | -10.94 | -1.88 | 0.0169662 |
| A rise-Y fall when B&C | transition | 80 | +20.74 | 0.87 | 1.72 | 1.50 | 1.5 | +17.61 | +1.23 | 0.269 |
| A fall-Y rise when B&C | transition | 80 | -12.85 | 1.60 | 3.09 | 1.40 | 1.5 | -12.85 | -6.12 | 0.0040666 |
| B rise-Y fall when A&C | transition | 80 | +21.77 | 0.92 | 1.97 | 1.59 | 1.5 | +21.77 | +1.53 | 0.269 |
| B fall-Y rise when A&C | transition | 80 | -13.77 | 1.62 | 2.30 | 0.90 | 1.5 | -13.77 | -6.36 | 0.0040666 |
| C rise-Y fall when A&B | transition | 80 | +25.14 | 1.00 | 2.46 | 1.95 | 1.5 | +25.14 | +1.78 | 0.269 |
| C fall-Y rise when A&B | transition | 80 | -12.82 | 1.40 | 2.10 | 0.84 | 1.5 | -12.82 | -5.75 | 0.0040666 |

Switching voltage of each arc, the input voltage at which the unloaded output crosses half the supply in a DC sweep:

| arc | kit_mV | study_mV | difference_mV |
|---|---|---|---|
| A-Y when B&C | 804.2 | 809.2 | +5.0 |
| B-Y when A&C | 800.7 | 804.8 | +4.1 |
| C-Y when A&B | 795.8 | 799.0 | +3.2 |

Leakage per input state, from the operating point of each state:

| state | kit_pW | study_pW | factor |
|---|---|---|---|
| !A&!B&!C | 0.1183 | 0.01533 | 0.13 |
| !A&!B&C | 0.124 | 0.02351 | 0.19 |
| !A&B&!C | 0.1619 | 0.02398 | 0.148 |
| !A&B&C | 0.4497 | 0.2341 | 0.521 |
| A&!B&!C | 0.2017 | 0.03432 | 0.17 |
| A&!B&C | 0.4336 | 0.1819 | 0.42 |
| A&B&!C | 0.5045 | 0.1861 | 0.369 |
| A&B&C | 16.37 | 0.09101 | 0.00556 |

### sky130_fd_sc_hd__o21ai_1

Cards:

| family | sha256 | state |
|---|---|---|
| nfet_01v8 | 47048dab66f55cd5 | not released |
| pfet_01v8_hvt | e63e03fab77f074a | not released |

Points: 8 of the kit grid's 14 slews (0.01, 0.03809, 0.0878, 0.2024, 0.4665, 0.8631, 1.288, 1.5 ns) by 9 of its 17 loads (0.0005, 0.0008182, 0.001498, 0.002583, 0.004226, 0.007737, 0.01334, 0.03032, 0.0689 pF).

| arc | quantity | points | worst_ps | worst_share | median_abs_ps | median_abs_pct | slowest_slew_ns | at_slowest_ps | at_slowest_pct | at_slowest_load_pf |
|---|---|---|---|---|---|---|---|---|---|---|
| A1 rise-Y fall when !A2&B1 | delay | 72 | -23.98 | 4.71 | 6.10 | 4.18 | 1.5 | -23.98 | -2.98 | 0.0689 |
| A1 fall-Y rise when !A2&B1 | delay | 72 | -30.42 | 1.12 | 6.27 | 1.51 | 1.5 | -30.42 | -3.94 | 0.013339 |
| A2 rise-Y fall when !A1&B1 | delay | 72 | -22.80 | 4.29 | 4.68 | 3.97 | 1.5 | -22.80 | -2.86 | 0.0689 |
| A2 fall-Y rise when !A1&B1 | delay | 72 | +9.19 | 0.81 | 2.62 | 0.81 | 1.5 | +4.90 | +0.28 | 0.0689 |
| B1 rise-Y fall when !A1&A2 | delay | 72 | +5.13 | 0.86 | 0.78 | 0.75 | 1.5 | +5.13 | +0.59 | 0.0689 |
| B1 rise-Y fall when A1&!A2 | delay | 72 | -6.30 | 3.15 | 1.26 | 1.81 | 1.5 | -6.30 | -19.29 | 0.0005 |
| B1 rise-Y fall when A1&A2 | delay | 72 | +4.61 | 1.22 | 0.93 | 1.11 | 1.5 | +4.61 | +0.59 | 0.0689 |
| B1 fall-Y rise when !A1&A2 | delay | 72 | +14.88 | 0.43 | 2.69 | 1.26 | 1.5 | -10.43 | -1.78 | 0.0077368 |
| B1 fall-Y rise when A1&!A2 | delay | 72 | +14.31 | 0.59 | 4.27 | 1.46 | 1.5 | -12.09 | -2.06 | 0.0077368 |
| B1 fall-Y rise when A1&A2 | delay | 72 | +14.87 | 0.40 | 2.59 | 1.25 | 1.5 | -10.39 | -1.78 | 0.0077368 |
| A1 rise-Y fall when !A2&B1 | transition | 72 | -6.01 | 0.48 | 0.85 | 1.02 | 1.5 | -6.01 | -2.09 | 0.013339 |
| A1 fall-Y rise when !A2&B1 | transition | 72 | -11.70 | 1.31 | 1.53 | 0.48 | 1.5 | -11.70 | -6.54 | 0.0005 |
| A2 rise-Y fall when !A1&B1 | transition | 72 | +6.59 | 0.55 | 1.00 | 1.14 | 1.5 | -5.67 | -1.98 | 0.013339 |
| A2 fall-Y rise when !A1&B1 | transition | 72 | -11.06 | 1.17 | 1.59 | 0.37 | 1.5 | -11.06 | -4.80 | 0.00149788 |
| B1 rise-Y fall when !A1&A2 | transition | 72 | -4.40 | 0.50 | 0.78 | 0.83 | 1.5 | -4.40 | -1.57 | 0.0077368 |
| B1 rise-Y fall when A1&!A2 | transition | 72 | -4.78 | 0.35 | 0.60 | 0.68 | 1.5 | -4.78 | -1.38 | 0.013339 |
| B1 rise-Y fall when A1&A2 | transition | 72 | -7.56 | 0.43 | 0.80 | 1.03 | 1.5 | -7.56 | -1.19 | 0.0689 |
| B1 fall-Y rise when !A1&A2 | transition | 72 | +14.80 | 1.26 | 3.64 | 2.05 | 1.5 | +14.78 | +1.36 | 0.0689 |
| B1 fall-Y rise when A1&!A2 | transition | 72 | -23.28 | 1.94 | 4.66 | 1.21 | 1.5 | -23.28 | -9.68 | 0.0005 |
| B1 fall-Y rise when A1&A2 | transition | 72 | +15.18 | 1.28 | 3.78 | 2.01 | 1.5 | +13.18 | +1.21 | 0.0689 |

Switching voltage of each arc, the input voltage at which the unloaded output crosses half the supply in a DC sweep:

| arc | kit_mV | study_mV | difference_mV |
|---|---|---|---|
| A1-Y when !A2&B1 | 787.9 | 792.9 | +4.9 |
| A2-Y when !A1&B1 | 781.6 | 783.4 | +1.8 |
| B1-Y when !A1&A2 | 786.4 | 789.0 | +2.6 |
| B1-Y when A1&!A2 | 786.4 | 789.0 | +2.6 |
| B1-Y when A1&A2 | 783.4 | 785.7 | +2.3 |

Leakage per input state, from the operating point of each state:

| state | kit_pW | study_pW | factor |
|---|---|---|---|
| !A1&!A2&!B1 | 0.08075 | 0.01869 | 0.231 |
| !A1&!A2&B1 | 0.3865 | 0.172 | 0.445 |
| !A1&A2&!B1 | 0.2253 | 0.1171 | 0.52 |
| !A1&A2&B1 | 5.35 | 0.03081 | 0.00576 |
| A1&!A2&!B1 | 0.2252 | 0.1171 | 0.52 |
| A1&!A2&B1 | 2.801 | 0.03357 | 0.012 |
| A1&A2&!B1 | 0.2251 | 0.1171 | 0.52 |
| A1&A2&B1 | 5.348 | 0.02087 | 0.0039 |
