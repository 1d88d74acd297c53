# sky130 cells

Written by `python -m muster_card.cells.report sky130` at commit c713e1f with uncommitted changes, from signoff's report of the kit variant (build/signoff/sky130-kit/report.json) and the characterisation data under build/char/sky130.

## The characteriser against signoff

The kit variant uses the kit's own models, so its difference from signoff's own ngspice reruns is the characteriser's error alone. The design target is 1% of each figure. Rows ending in 'between' lie between grid points, so they also hold the interpolation.

| item | table_ps | ngspice_ps | error_pct | status |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_4/tt/delay/A-Y/fall | 27.66 | 27.65 | +0.036 | pass |
| sky130_fd_sc_hd__inv_4/tt/slew/A-Y/fall | 32.14 | 32.15 | -0.041 | pass |
| sky130_fd_sc_hd__inv_4/tt/delay/A-Y/fall/between | 497.44 | 501.77 | -0.864 | pass |
| sky130_fd_sc_hd__inv_4/tt/slew/A-Y/fall/between | 395.45 | 398.87 | -0.857 | pass |
| sky130_fd_sc_hd__inv_4/tt/delay/A-Y/rise | 238.88 | 239.26 | -0.159 | pass |
| sky130_fd_sc_hd__inv_4/tt/slew/A-Y/rise | 304.91 | 305.30 | -0.128 | pass |
| sky130_fd_sc_hd__inv_4/tt/delay/A-Y/rise/between | 204.93 | 205.42 | -0.237 | pass |
| sky130_fd_sc_hd__inv_4/tt/slew/A-Y/rise/between | 131.58 | 131.59 | -0.014 | pass |

Worst: 0.864% (sky130_fd_sc_hd__inv_4/tt/delay/A-Y/fall/between).

## The card variant against the kit variant

Not run: no cell has all its families released, so the card variant was not characterised.
## The fitted cards against the kit

The study puts the fitted card of every family into the cells, released or not, and runs the kit variant's own grid and midpoints. It writes no Liberty and no bound applies to it. It shows how far the cards' misses move each arc. Differences are study minus kit, in ps and in percent of the kit's figure. The worst share is the largest difference as a share of the arc bound (5% or 2 ps, whichever is larger), given for scale. The slowest-slew columns give the load at which the difference at the slowest input slew is largest.

### sky130_fd_sc_hd__inv_4

Cards:

| family | sha256 | state |
|---|---|---|
| nfet_01v8 | 3324671e08c08d2f | not released |
| pfet_01v8_hvt | e1bbcdbdde6a313f | not released |

| arc | quantity | points | worst_ps | worst_share | median_abs_ps | median_abs_pct | slowest_slew_ns | at_slowest_ps | at_slowest_pct | at_slowest_load_pf |
|---|---|---|---|---|---|---|---|---|---|---|
| A rise-Y fall | delay | 1365 | -13.21 | 1.30 | 0.83 | 1.10 | 1.5 | +3.08 | +0.42 | 0.318625 |
| A fall-Y rise | delay | 1365 | -17.88 | 0.34 | 0.68 | 0.47 | 1.5 | -8.40 | -0.48 | 0.56 |
| A rise-Y fall | transition | 1365 | -19.93 | 0.65 | 1.40 | 1.97 | 1.5 | -18.53 | -2.40 | 0.56 |
| A fall-Y rise | transition | 1365 | -24.66 | 1.20 | 1.50 | 1.35 | 1.5 | -24.15 | -1.62 | 0.56 |

Switching voltage of each arc, the input voltage at which the unloaded output crosses half the supply in a DC sweep:

| arc | kit_mV | study_mV | difference_mV |
|---|---|---|---|
| A-Y | 791.5 | 793.8 | +2.3 |

Leakage per input state, from the operating point of each state:

| state | kit_pW | study_pW | factor |
|---|---|---|---|
| !A | 0.9001 | 0.4866 | 0.541 |
| A | 10.91 | 0.0456 | 0.00418 |

