# sky130 cells

Written by `python -m muster_card.cells.report sky130` from signoff's report of the kit variant (build/signoff/sky130-kit/report.json) and the characterisation data under build/char/sky130.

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
