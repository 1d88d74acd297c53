# sky130 pfet_01v8_hvt

Written by `muster-card check sky130` at commit c713e1f, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__pfet_01v8_hvt`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 66.9% at 0.6/0.18 um, sweep 3, Vgs -1.1 V, Vds -1.8 V, Vbs 1.8 V (bound 5%), and below threshold 0.385 decades at 0.6/0.18 um, sweep 3, Vgs -0.6 V, Vds -1.8 V, Vbs 1.8 V (bound 0.03 decades). The smallest channel current judged is 8.64e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 25.1% at 1/0.15 um, sweep 2, Vgs -0.9 V, Vds -0.3 V, Vbs 0 V, and below threshold 0.337 decades at 1/0.15 um, sweep 1, Vgs -0.3 V, Vds -0.05 V, Vbs 0.45 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 2668 | % | 30 | 3.14 |
| linear | training | 2219 | % | 22.5 | 2.7 |
| linear | tuning | 382 | % | 16.7 | 2.05 |
| saturation | heldout | 7321 | % | 66.9 | 2.71 |
| saturation | training | 5058 | % | 28.3 | 2.16 |
| saturation | tuning | 901 | % | 25.1 | 2.63 |
| subthreshold | heldout | 4644 | decades | 0.385 | 0.0476 |
| subthreshold | training | 4117 | decades | 0.43 | 0.039 |
| subthreshold | tuning | 467 | decades | 0.337 | 0.061 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sky130/pfet_01v8_hvt-errors.png and build/reports/sky130/pfet_01v8_hvt-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 32832 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 1.87e-14 | 0.0001 | 3/2 um, sweep 1, Vgs -1.45 V, Vds -0.05 V, Vbs 1.8 V |
| current_below | 6.75e-13 | 0.001 | 0.5/0.7 um, sweep 3, Vgs -0.425 V, Vds -1.8 V, Vbs 0.225 V |
| vth | 1.11e-15 | 0.0001 | 1.5/0.15 um, sweep 3, Vgs 0 V, Vds -1.8 V, Vbs 1.8 V |
| vdsat | 6.18e-14 | 0.0001 | 5/2 um, sweep 1, Vgs -0.9 V, Vds -0.05 V, Vbs 1.8 V |

## The kit's own jumps across its bin edges

The kit's binned model is not continuous, so no continuous card can follow it closer than half of each jump. Each row extrapolates two sizes on each side of a bin edge, 2 to 4 nm clear of it, to the edge at the same biases, and gives the largest jump in decades below threshold and in percent above it.

| edge | at | decades | percent |
|---|---|---|---|
| L = 0.18 um | W = 5 um | 0.0105 | 2.27 |
| L = 0.18 um | W = 0.7 um | 0.0016 | 0.16 |
| L = 0.25 um | W = 5 um | 0.0004 | 0.05 |
| L = 0.25 um | W = 0.7 um | 0.0001 | 0.01 |
| L = 0.5 um | W = 5 um | 0.0000 | 0.00 |
| L = 0.5 um | W = 0.7 um | 0.0000 | 0.00 |
| L = 1 um | W = 5 um | 0.0000 | 0.00 |
| L = 1 um | W = 0.7 um | 0.0000 | 0.00 |
| W = 0.55 um | L = 2 um | 0.0000 | 0.00 |
| W = 0.55 um | L = 0.15 um | 0.0000 | 0.00 |
| W = 1 um | L = 2 um | 0.0000 | 0.00 |
| W = 1 um | L = 0.15 um | 0.0000 | 0.00 |
| W = 3 um | L = 2 um | 0.0000 | 0.00 |
| W = 3 um | L = 0.15 um | 0.0000 | 0.00 |

## The kit's own smoothness

A dense size scan, run with the measure decks' library line, gives the kit's currents along four series with at least two sizes inside every bin. At each size with two others on each side, the trend is the cubic in 1/Leff through ln(I Leff) of its four nearest neighbours along a length series, or in 1/Weff through ln(I / Weff) along a width series, with the card's LINT and WINT. Each row is the largest departure from that local trend, so it shows the kit's own wiggles at the spacing of the scan, while a smooth roll-off of any shape leaves it near zero. A step at a bin edge shows as a share of its size, about a half where the sizes are evenly spaced. The on-current is at |Vgs| = |Vds| = Vdd, the linear current at |Vgs| = Vdd and |Vds| = 0.05 V, and the subthreshold current at |Vgs| = 0.6 V and the same Vds, all at zero body bias. The figures change no bound.

| series | current | figure | unit | where | sizes |
|---|---|---|---|---|---|
| L at W = 5 um | on | 0.609 | percent | 0.2 | 17 |
| L at W = 5 um | linear | 0.102 | percent | 0.58 | 17 |
| L at W = 5 um | subthreshold | 0.006 | decades | 0.34 | 17 |
| L at W = 0.42 um | on | 0.823 | percent | 0.58 | 17 |
| L at W = 0.42 um | linear | 0.323 | percent | 0.295 | 17 |
| L at W = 0.42 um | subthreshold | 0.0215 | decades | 0.295 | 17 |
| W at L = 2 um | on | 0.157 | percent | 2.007 | 14 |
| W at L = 2 um | linear | 0.0799 | percent | 1.21 | 14 |
| W at L = 2 um | subthreshold | 0.0208 | decades | 2.007 | 14 |
| W at L = 0.15 um | on | 0.256 | percent | 2.007 | 14 |
| W at L = 0.15 um | linear | 0.261 | percent | 0.508 | 14 |
| W at L = 0.15 um | subthreshold | 0.00659 | decades | 1.21 | 14 |

## Design targets at the proof cells' sizes

On-current is at |Vgs| = |Vds| = Vdd and zero body bias (sweep 3, target 2%), mid-swing current at |Vgs| = |Vds| = Vdd/2 = 0.9 V and zero body bias (sweep 2 of the training plan, target 2%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1%). The mid-swing current sets the delay at slow input slews.

| W/L (um) | kit on (uA) | card on (uA) | on error (%) | kit mid-swing (uA) | card mid-swing (uA) | mid-swing error (%) | kit Cgg (fF) | card Cgg (fF) | Cgg error (%) | outside its target |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.7/0.15 | 93.64 | 92.04 | -1.70 | 1.877 | 2.005 | +6.79 | 0.944 | 0.967 | +2.37 | mid-swing current, Cgg |
| 0.79/0.15 | 105.9 | 104.5 | -1.38 | 1.997 | 2.189 | +9.61 | 1.066 | 1.091 | +2.40 | mid-swing current, Cgg |
| 1/0.15 | 133.7 | 133.5 | -0.17 | 2.201 | 2.526 | +14.73 | 1.348 | 1.381 | +2.43 | mid-swing current, Cgg |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | 577 | 2.31 | 19.12 | 0.321 |
| 0.42 | 0.18 | minimum_width | training | 571 | 1.88 | 18.99 | 0.241 |
| 0.42 | 0.25 | minimum_width | training | 560 | 1.90 | 8.92 | 0.304 |
| 0.42 | 0.35 | minimum_width | training | 547 | 1.38 | 9.73 | 0.206 |
| 0.42 | 0.5 | minimum_width | training | 538 | 1.15 | 10.61 | 0.212 |
| 0.42 | 1 | minimum_width | training | 525 | 1.78 | 10.66 | 0.105 |
| 0.42 | 2 | width | training | 516 | 3.88 | 20.71 | 0.214 |
| 0.55 | 0.15 | minimum_length | training | 586 | 2.37 | 22.48 | 0.224 |
| 0.55 | 2 | width | training | 516 | 3.13 | 16.28 | 0.154 |
| 0.84 | 0.15 | minimum_length | training | 583 | 2.14 | 18.11 | 0.320 |
| 0.84 | 2 | width | training | 513 | 3.65 | 10.28 | 0.061 |
| 1.5 | 0.15 | minimum_length | training | 582 | 2.99 | 18.96 | 0.344 |
| 1.5 | 2 | width | training | 511 | 3.13 | 7.36 | 0.120 |
| 3 | 2 | width | training | 510 | 1.72 | 14.75 | 0.201 |
| 5 | 0.15 | length | training | 585 | 5.14 | 28.26 | 0.430 |
| 5 | 0.18 | length | training | 576 | 2.90 | 17.37 | 0.356 |
| 5 | 0.25 | length | training | 551 | 2.14 | 14.56 | 0.242 |
| 5 | 0.35 | length | training | 534 | 2.30 | 14.02 | 0.187 |
| 5 | 0.5 | length | training | 524 | 4.13 | 11.95 | 0.125 |
| 5 | 1 | length | training | 517 | 2.45 | 10.86 | 0.086 |
| 5 | 2 | large | training | 472 | 0.90 | 3.59 | 0.084 |
| 0.7 | 0.15 | cell | tuning | 585 | 2.39 | 15.55 | 0.231 |
| 0.79 | 0.15 | cell | tuning | 583 | 2.61 | 15.68 | 0.289 |
| 1 | 0.15 | cell | tuning | 582 | 2.42 | 25.06 | 0.337 |
| 0.42 | 0.15 | corner | heldout | 332 | 2.16 | 18.65 | 0.278 |
| 0.42 | 0.18 | minimum_width | heldout | 329 | 1.45 | 10.54 | 0.184 |
| 0.42 | 0.25 | minimum_width | heldout | 325 | 2.44 | 9.12 | 0.218 |
| 0.42 | 0.35 | minimum_width | heldout | 319 | 1.62 | 9.40 | 0.133 |
| 0.42 | 0.5 | minimum_width | heldout | 317 | 1.38 | 12.79 | 0.162 |
| 0.42 | 1 | minimum_width | heldout | 312 | 2.61 | 12.05 | 0.096 |
| 0.42 | 2 | width | heldout | 309 | 4.65 | 23.40 | 0.152 |
| 0.45 | 0.25 | blind | heldout | 882 | 3.41 | 22.63 | 0.247 |
| 0.47 | 0.3 | blind | heldout | 870 | 5.76 | 26.20 | 0.199 |
| 0.5 | 0.7 | blind | heldout | 842 | 1.74 | 13.97 | 0.072 |
| 0.55 | 0.15 | minimum_length | heldout | 336 | 2.63 | 15.48 | 0.172 |
| 0.55 | 2 | width | heldout | 308 | 2.93 | 14.89 | 0.148 |
| 0.6 | 0.18 | blind | heldout | 898 | 14.68 | 66.95 | 0.385 |
| 0.7 | 0.15 | cell | heldout | 336 | 1.97 | 12.88 | 0.227 |
| 0.79 | 0.15 | cell | heldout | 336 | 1.88 | 10.71 | 0.286 |
| 0.84 | 0.15 | minimum_length | heldout | 334 | 1.98 | 9.23 | 0.232 |
| 0.84 | 2 | width | heldout | 308 | 3.57 | 12.07 | 0.060 |
| 1 | 0.15 | cell | heldout | 333 | 1.77 | 10.89 | 0.323 |
| 1 | 0.7 | between | heldout | 833 | 1.61 | 9.85 | 0.055 |
| 1.2 | 0.15 | blind | heldout | 915 | 2.40 | 22.13 | 0.314 |
| 1.5 | 0.15 | minimum_length | heldout | 333 | 2.09 | 14.91 | 0.294 |
| 1.5 | 2 | width | heldout | 308 | 2.85 | 6.76 | 0.119 |
| 2 | 0.3 | between | heldout | 862 | 8.38 | 28.83 | 0.228 |
| 3 | 1.2 | between | heldout | 822 | 2.17 | 18.12 | 0.178 |
| 3 | 2 | width | heldout | 307 | 1.59 | 14.35 | 0.204 |
| 5 | 0.15 | length | heldout | 335 | 2.25 | 27.48 | 0.268 |
| 5 | 0.18 | length | heldout | 331 | 2.71 | 15.43 | 0.207 |
| 5 | 0.25 | length | heldout | 321 | 3.03 | 14.39 | 0.220 |
| 5 | 0.35 | length | heldout | 316 | 2.61 | 16.94 | 0.159 |
| 5 | 0.5 | length | heldout | 312 | 3.56 | 11.74 | 0.121 |
| 5 | 1 | length | heldout | 308 | 2.05 | 11.17 | 0.077 |
| 5 | 2 | large | heldout | 304 | 0.61 | 2.52 | 0.076 |

The held-out sizes with the largest worst error above threshold are 0.6/0.18 um (66.9%), 2/0.3 um (28.8%), 5/0.15 um (27.5%).

## Threshold error

The threshold is the gate voltage magnitude at which the current magnitude reaches 1e-7 A times W/L, interpolated in log of current, on sweep 1 (low drain bias) and sweep 3 (|Vds| = Vdd), the same criterion that classifies the regions. The kit's is read from its channel current and the card's from ngspice's terminal current on the card decks. The error is the card's threshold less the kit's, so a positive error is a card that turns on too late. Over every size, body bias and both bias plans, at low drain bias (|Vds| = 0.05 V) the median magnitude over 224 thresholds is 5.1 mV and the worst is -23.9 mV at 0.6/0.18 um and Vbs = 0.225 V, and at full drain bias (|Vds| = 1.8 V) the median magnitude over 224 thresholds is 5.3 mV and the worst is -31.0 mV at 0.6/0.18 um and Vbs = 1.8 V.

The table gives every size at zero and at full body bias of the training plan, each at low and at full drain bias, in mV. The biases are magnitudes.

| w_um | l_um | role | points | body 0 V, drain 0.05 V (mV) | body 0 V, drain 1.8 V (mV) | body 1.8 V, drain 0.05 V (mV) | body 1.8 V, drain 1.8 V (mV) |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | -0.5 | +6.4 | +10.7 | -10.4 |
| 0.42 | 0.18 | minimum_width | training | +0.4 | +4.3 | +5.7 | -10.6 |
| 0.42 | 0.25 | minimum_width | training | -4.4 | +3.7 | +2.0 | -0.8 |
| 0.42 | 0.35 | minimum_width | training | -3.6 | +1.5 | -2.6 | -5.7 |
| 0.42 | 0.5 | minimum_width | training | -6.2 | -1.3 | -0.2 | -2.8 |
| 0.42 | 1 | minimum_width | training | -5.2 | -6.9 | +3.8 | -3.3 |
| 0.42 | 2 | width | training | +13.3 | +13.3 | +5.0 | -0.0 |
| 0.45 | 0.25 | blind | heldout | -13.9 | -2.3 | -10.8 | -8.5 |
| 0.47 | 0.3 | blind | heldout | -12.5 | -3.8 | -15.8 | -13.7 |
| 0.5 | 0.7 | blind | heldout | -7.5 | -8.7 | +1.9 | -4.9 |
| 0.55 | 0.15 | minimum_length | training | +2.6 | +10.4 | +21.0 | +2.5 |
| 0.55 | 2 | width | training | -9.1 | -7.6 | -3.2 | -5.9 |
| 0.6 | 0.18 | blind | heldout | -21.4 | -19.0 | -16.8 | -31.0 |
| 0.7 | 0.15 | cell | tuning | -5.2 | +9.7 | +14.7 | +5.2 |
| 0.79 | 0.15 | cell | tuning | -8.4 | +8.6 | +9.5 | +3.4 |
| 0.84 | 0.15 | minimum_length | training | -9.9 | +8.0 | +6.8 | +2.1 |
| 0.84 | 2 | width | training | -6.6 | -5.7 | +1.2 | -0.9 |
| 1 | 0.15 | cell | tuning | -13.3 | +6.2 | -0.8 | -3.0 |
| 1 | 0.7 | between | heldout | -4.1 | -3.2 | +5.2 | +2.2 |
| 1.2 | 0.15 | blind | heldout | -11.1 | +6.7 | -0.3 | -4.3 |
| 1.5 | 0.15 | minimum_length | training | -9.6 | +7.3 | -1.1 | -7.2 |
| 1.5 | 2 | width | training | -4.3 | -2.6 | +5.3 | +4.0 |
| 2 | 0.3 | between | heldout | -7.9 | -3.6 | -9.9 | -13.8 |
| 3 | 1.2 | between | heldout | -0.9 | +1.6 | +10.4 | +11.0 |
| 3 | 2 | width | training | -1.0 | +0.7 | +10.3 | +8.9 |
| 5 | 0.15 | length | training | -0.8 | +9.2 | -3.1 | -14.3 |
| 5 | 0.18 | length | training | -5.2 | +11.8 | +15.0 | +9.6 |
| 5 | 0.25 | length | training | -6.3 | +2.0 | -4.3 | -6.4 |
| 5 | 0.35 | length | training | -8.7 | -7.1 | -4.6 | -6.9 |
| 5 | 0.5 | length | training | -3.7 | -1.7 | +3.8 | +3.0 |
| 5 | 1 | length | training | -1.2 | +1.4 | +3.3 | +3.7 |
| 5 | 2 | large | training | +1.2 | +1.2 | -2.7 | -1.7 |

## The kit's own departure from a cubic in size

Along each series of training sizes, the kit's own threshold is fitted by the least-squares cubic in 1/Leff (lengths at one width) or 1/Weff (widths at one length), with the card's Leff and Weff, at every body bias and drain bias. Each row gives the residual of largest magnitude over the body biases of both plans, with the size and the body bias (a magnitude) where it stands. A card whose effective values are smooth in size cannot follow the kit's threshold closer than this, so the threshold error above is read beside it. The largest is -16.5 mV (lengths at W = 5 um, 5/0.18 um, |Vds| = 1.8 V, Vbs = 1.8 V).

| series | sizes | drain bias (V) | worst (mV) | at (um) | body bias (V) |
|---|---|---|---|---|---|
| lengths at W = 5 um | 7 | 0.05 | -14.7 | 5/0.18 | 1.8 |
| lengths at W = 5 um | 7 | 1.8 | -16.5 | 5/0.18 | 1.8 |
| lengths at W = 0.42 um | 7 | 0.05 | +5.3 | 0.42/1 | 0.225 |
| lengths at W = 0.42 um | 7 | 1.8 | +6.3 | 0.42/1 | 0 |
| widths at L = 2 um | 6 | 0.05 | -6.3 | 3/2 | 1.8 |
| widths at L = 2 um | 6 | 1.8 | -4.9 | 3/2 | 1.35 |
| widths at L = 0.15 um | 5 | 0.05 | +1.8 | 0.84/0.15 | 0.9 |
| widths at L = 0.15 um | 5 | 1.8 | -1.6 | 0.84/0.15 | 1.8 |

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 8 | converged | 7.211e-05 | none | none |
| 1 threshold and body | 1 | 110 | 210 | converged | 0.001676 | 5.45 | 0.021 |
| 2 short channel | 1 | 1779 | 441 | converged | 0.1056 | 13.40 | 0.072 |
| 3 narrow width | 1 | 4114 | 255 | converged | 0.4773 | 91.24 | 0.570 |
| 4 output resistance | 1 | 7552 | 206 | converged | 0.3132 | 92.33 | 0.570 |
| 1 threshold and body | 2 | 110 | 170 | converged | 0.004752 | 12.02 | 0.035 |
| 2 short channel | 2 | 1779 | 294 | converged | 0.1006 | 9.28 | 0.042 |
| 3 narrow width | 2 | 4114 | 200 | converged | 0.243 | 43.64 | 0.293 |
| 4 output resistance | 2 | 7552 | 600 | stopped at its count | 0.1216 | 39.89 | 0.293 |
| 1 threshold and body | 3 | 110 | 100 | converged | 0.001968 | 6.07 | 0.018 |
| 2 short channel | 3 | 1779 | 189 | converged | 0.09863 | 7.19 | 0.049 |
| 3 narrow width | 3 | 4114 | 121 | converged | 0.1476 | 11.68 | 0.084 |
| 4 output resistance | 3 | 7552 | 600 | stopped at its count | 0.1052 | 11.42 | 0.085 |
| 4a joint pass, plain, keeps its end | 1 | 11388 | 6000 | stopped at its count | 0.09739 | 9.87 | 0.190 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 11388 | 6000 | stopped at its count | 0.1792 | 7.26 | 0.130 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 11388 | 6000 | stopped at its count | 0.1853 | 13.16 | 0.114 |
| 4b geometry terms, plain, keeps its end | 1 | 11388 | 1507 | converged | 0.04932 | 3.59 | 0.081 |
| 4b geometry terms, Lp, p = 4, keeps its end | 1 | 11388 | 1408 | converged | 0.08973 | 5.60 | 0.076 |
| 5 charge | 1 | 204 | 120 | converged | 0.04508 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. Stage 4b then runs the same passes from the stage 4a card, on the geometry terms alone. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes of each stage are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2% on-current and the 2% mid-swing current targets at every cell size, ranked by their score, and then the others by the larger of the two figures over its target. The tuning set is 1750 points of the sizes 0.7/0.15, 0.79/0.15, 1/0.15 um at the training biases, evaluated with the Python model.

| stage 4a pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 62.29 | 0.603 | 10.47 | 37.20 | | |
| plain least squares (kept) | 54.06 | 0.536 | 1.42 | 24.13 | 0.09739 | 0.4776 |
| Lp, p = 4 | 77.22 | 0.439 | 8.06 | 38.17 | 0.1792 | 0.8996 |
| Lp, p = 8 | 67.61 | 0.376 | 8.56 | 37.95 | 0.1853 | 0.5913 |

| stage 4b pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 54.06 | 0.536 | 1.42 | 24.13 | | |
| plain least squares (kept) | 25.06 | 0.337 | 1.70 | 14.73 | 0.04932 | 0.2968 |
| Lp, p = 4 | 24.56 | 0.286 | 6.73 | 18.64 | 0.08973 | 0.4933 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| xj | 3.9916e-07 | upper (4e-07) |
| dwb | 1.98388e-08 | upper (2e-08) |
| pdiblc1 | 0.000246033 | lower (0) |
| pscbe2 | 0.000872104 | upper (0.001) |
| a2 | 0.200269 | lower (0.2) |
| clc | 1.14029e-19 | lower (0) |
| cle | 2 | upper (2) |
| pbswg | 1.5 | upper (1.5) |
| u0 at lmin, wmax | 0.00226129 | lower (0.002) |
| ua at lmin, wmin | -2e-09 | lower (-2e-09) |
| ua at lmin, wmax | -2e-09 | lower (-2e-09) |
| ub at lmax, wmax | 5e-27 | lower (0) |
| vsat at lmax, wmin | 300000 | upper (300000) |
| vsat at lmax, wmax | 300000 | upper (300000) |
| rdsw at lmin, wmax | 2000 | upper (2000) |
| pdiblc2 at lmin, wmin | 1e-10 | lower (0) |
| pdiblc2 at lmax, wmax | 1e-10 | lower (0) |
| dvt0 at lmax, wmax | 2e-08 | lower (0) |
| k3 at lmin, wmin | -19.7581 | lower (-20) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 4.29856e-09 | m | 0 | 2.5e-09 to 6e-09 |
| vth0 | -1.14096 | V | 1 | -1.3 to -0.1 |
| k1 | 0.465859 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | 0.0168583 | - | 1 | -0.2 to 0.2 |
| u0 | 0.02452 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | 2.63859e-09 | m/V | 1 | -2e-09 to 5e-09 |
| ub | -2.25314e-19 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -6.56211e-11 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.207427 | V | 1 | -0.3 to 0 |
| nfactor | 1.28439 | - | 1 | 0.2 to 3 |
| lint | -1.60705e-08 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | -0.406444 | - | 2 | 0 to 20 |
| dvt1 | 0.366574 | - | 2 | 0.05 to 2 |
| dvt2 | -0.0214938 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 1.83304e-07 | m | 2 | 0 to 5e-07 |
| eta0 | 0.342812 | - | 2 | 0 to 2 |
| etab | -0.0659202 | 1/V | 2 | -1 to 0 |
| dsub | 0.665601 | - | 2 | 0 to 2 |
| cdsc | 0.0046656 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | -0.000436209 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 322742 | m/s | 2 | 30000 to 300000 |
| a0 | 1.24434 | - | 2 | 0 to 5 |
| ags | 0.751042 | 1/V | 2 | 0 to 2 |
| keta | -0.0303695 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 124.456 | ohm um | 2 | 10 to 2000 |
| prwg | 0.392383 | 1/V | 2 | -0.4 to 1 |
| prwb | -0.282383 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 2.1347e+17 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 3.9916e-07 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.00110668 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | -6.08449e-09 | m | 3 | -5e-08 to 8e-08 |
| k3 | -16.8075 | - | 3 | -20 to 200 |
| k3b | 2.31025 | 1/V | 3 | -10 to 10 |
| w0 | 1.55991e-08 | m | 3 | 1e-08 to 0.0001 |
| dwg | -1.83683e-08 | m/V | 3 | -2e-08 to 2e-08 |
| dwb | 1.98388e-08 | m/V^0.5 | 3 | -2e-08 to 2e-08 |
| dvt0w | -5.22226 | - | 3 | -10 to 10 |
| dvt1w | 1.94993e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.102591 | 1/V | 3 | -0.5 to 0.5 |
| wr | 1.32986 | - | 3 | 0.5 to 2 |
| pclm | 0.435057 | - | 4 | 0.05 to 10 |
| pdiblc1 | 0.000246033 | - | 4 | 0 to 2 |
| pdiblc2 | -0.000827525 | - | 4 | 0 to 0.1 |
| pdiblcb | -0.682829 | 1/V | 4 | -1 to 0.5 |
| drout | 3.9628 | - | 4 | 0 to 5 |
| pscbe1 | 3.0917e+09 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 0.000872104 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 0.392534 | - | 4 | 0 to 20 |
| a1 | 0.75003 | 1/V | 4 | 0 to 1 |
| a2 | 0.200269 | - | 4 | 0.2 to 1 |
| cgso | 1.80367e-10 | F/m | 5 | 0 to 1e-09 |
| cgdo | 7.4644e-11 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | 3.58666e-10 | m | 5 | -2e-08 to 5e-08 |
| dwc | -3.93728e-10 | m | 5 | -5e-08 to 8e-08 |
| clc | 1.14029e-19 | m | 5 | 0 to 1e-06 |
| cle | 2 | - | 5 | 0 to 2 |
| cgsl | 0 | F/m | 5 | 0 to 1e-09 |
| cgdl | 0 | F/m | 5 | 0 to 1e-09 |
| ckappa | 0.6 | V | 5 | 0.2 to 2 |
| cj | 0.001 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.4 | - | 5 | 0.1 to 0.9 |
| pb | 0.8 | V | 5 | 0.3 to 1.5 |
| cjsw | 2e-10 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.3 | - | 5 | 0.05 to 0.9 |
| pbsw | 0.8 | V | 5 | 0.3 to 1.5 |
| cjswg | 1.56115e-10 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.144723 | - | 5 | 0.05 to 0.9 |
| pbswg | 1.5 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |

## Geometry terms

Stage 4b gives the binned parameters L, W and P terms with BINUNIT = 1 and one bin over the fitted range, so each effective value is p + lp/Leff + wp/Weff + pp/(Leff Weff), with Leff and Weff in um. The value is bilinear in 1/Leff and 1/Weff, so it takes its extremes at the four corners of the fitted range, given as W/L in um. A term's unit is the parameter's times um (um^2 for the P term). A parameter whose terms are all zero has the same value at every size.

| parameter | unit | value | L term | W term | P term | at 0.42/0.15 | at 5/0.15 | at 0.42/2 | at 5/2 |
|---|---|---|---|---|---|---|---|---|---|
| vth0 | V | -1.141 | 0.090177 | 0.038742 | -0.031602 | -0.95769 | -0.67275 | -1.0429 | -1.092 |
| k1 | V^0.5 | 0.46586 | 0.080979 | -0.0028342 | -0.0079497 | 0.8029 | 0.90118 | 0.4901 | 0.50436 |
| k2 | - | 0.016858 | -0.028613 | 0.0014637 | 0.0051137 | -0.071886 | -0.13434 | 0.011987 | 0.003572 |
| u0 | m^2/Vs | 0.02452 | -0.0040632 | -0.0072195 | 0.0013598 | 0.0027814 | 0.0022613 | 0.0073636 | 0.021214 |
| ua | m/V | 2.6386e-09 | -8.4488e-10 | -1.6133e-09 | 2.9384e-10 | -2e-09 | -2e-09 | -1.1756e-09 | 1.9298e-09 |
| ub | (m/V)^2 | -2.2531e-19 | 2.4165e-19 | 5.8473e-19 | -1.045e-19 | 1.1269e-18 | 1.1036e-18 | 1.1276e-18 | 5e-27 |
| vsat | m/s | 3.2274e+05 | -46215 | 216.83 | -440.64 | 63914 | 68571 | 3e+05 | 3e+05 |
| rdsw | ohm um | 124.46 | 346.07 | 544.25 | -121.45 | 1740.9 | 2000 | 1415.8 | 391.41 |
| nfactor | - | 1.2844 | -0.16931 | 0.7633 | -0.13598 | 0.39362 | 0.3582 | 2.8124 | 1.34 |
| voff | V | -0.20743 | -0.0022726 | 0.012206 | -0.005054 | -0.25587 | -0.223 | -0.18606 | -0.20661 |
| eta0 | - | 0.34281 | -0.018667 | -0.089445 | 0.0073091 | 0.12621 | 0.23049 | 0.13498 | 0.3165 |
| pclm | - | 0.43506 | 0.35028 | 0.021948 | -0.074198 | 1.4663 | 2.2813 | 0.57372 | 0.60452 |
| pdiblc2 | - | -0.00082753 | 0.00044137 | 0.0034282 | -0.00075002 | 1e-10 | 0.0014581 | 0.0064681 | 1e-10 |
| keta | 1/V | -0.030369 | 0.00077579 | -0.022816 | 0.0065674 | 0.0045278 | -0.023468 | -0.075304 | -0.033895 |
| a0 | - | 1.2443 | 0.099726 | 0.42725 | -0.064774 | 1.9576 | 1.8062 | 2.2083 | 1.3723 |
| dvt0 | - | -0.40644 | 0.52527 | 0.78315 | -0.084386 | 3.2175 | 2.5412 | 1.5681 | 2e-08 |
| nlx | m | 1.833e-07 | 1.3615e-08 | -5.5871e-08 | 1.3023e-09 | 1.4532e-07 | 2.4833e-07 | 6.2206e-08 | 1.7898e-07 |
| k3 | - | -16.808 | 0.027332 | 5.2743 | -1.2047 | -19.758 | -16.925 | -5.9616 | -15.86 |
