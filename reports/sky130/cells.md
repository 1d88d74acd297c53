# sky130 cells

Written by `python -m muster_card.cells.report sky130` at commit d9dcd53 with uncommitted changes, from signoff's report of the kit variant (build/signoff/sky130-kit/report.json) and the characterisation data under build/char/sky130.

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
| nfet_01v8 | ad0c93c61256d50a | not released |
| pfet_01v8_hvt | cdf9e0f0a466fcdb | not released |

| arc | quantity | points | worst_ps | worst_share | median_abs_ps | median_abs_pct | slowest_slew_ns | at_slowest_ps | at_slowest_pct | at_slowest_load_pf |
|---|---|---|---|---|---|---|---|---|---|---|
| A rise-Y fall | delay | 1365 | -14.48 | 6.08 | 1.78 | 1.96 | 1.5 | -14.48 | -9.06 | 0.035325 |
| A fall-Y rise | delay | 1365 | -52.96 | 0.95 | 6.14 | 3.55 | 1.5 | -52.96 | -3.04 | 0.56 |
| A rise-Y fall | transition | 1365 | +12.51 | 1.04 | 1.47 | 1.93 | 1.5 | +12.51 | +2.46 | 0.222075 |
| A fall-Y rise | transition | 1365 | -128.83 | 2.27 | 10.27 | 7.90 | 1.5 | -125.68 | -8.43 | 0.56 |

Switching voltage of each arc, the input voltage at which the unloaded output crosses half the supply in a DC sweep:

| arc | kit_mV | study_mV | difference_mV |
|---|---|---|---|
| A-Y | 791.5 | 793.0 | +1.5 |

Leakage per input state, from the operating point of each state:

| state | kit_pW | study_pW | factor |
|---|---|---|---|
| !A | 0.9001 | 1.397 | 1.55 |
| A | 10.91 | 0.128 | 0.0117 |

