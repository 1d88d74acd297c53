# sky130 pfet_01v8

Written by `muster-card check sky130` at commit 409269f, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__pfet_01v8`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 82.1% at 0.42/0.15 um, sweep 3, Vgs -0.775 V, Vds -1.8 V, Vbs 1.125 V (bound 5%), and below threshold 1.12 decades at 5/0.25 um, sweep 3, Vgs -0.425 V, Vds -1.8 V, Vbs 1.125 V (bound 0.03 decades). The smallest channel current judged is 1.13e-13 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 65.4% at 0.7/0.2 um, sweep 3, Vgs -0.9 V, Vds -1.8 V, Vbs 0.9 V, and below threshold 0.61 decades at 0.7/0.2 um, sweep 3, Vgs -0.25 V, Vds -1.8 V, Vbs 0 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3519 | % | 61.1 | 6.46 |
| linear | training | 2741 | % | 59.3 | 4.87 |
| linear | tuning | 483 | % | 57.6 | 5.65 |
| saturation | heldout | 10943 | % | 82.1 | 5.69 |
| saturation | training | 7245 | % | 98.5 | 4.87 |
| saturation | tuning | 1276 | % | 65.4 | 8.02 |
| subthreshold | heldout | 4080 | decades | 1.12 | 0.109 |
| subthreshold | training | 3658 | decades | 1.18 | 0.0978 |
| subthreshold | tuning | 773 | decades | 0.61 | 0.124 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sky130/pfet_01v8-errors.png and build/reports/sky130/pfet_01v8-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## The kit's own jumps across its bin edges

The kit's binned model is not continuous, so no continuous card can follow it closer than half of each jump. Each row extrapolates two sizes on each side of a bin edge, 2 to 4 nm clear of it, to the edge at the same biases, and gives the largest jump in decades below threshold and in percent above it.

| edge | at | decades | percent |
|---|---|---|---|
| L = 0.18 um | W = 5 um | 0.0045 | 0.49 |
| L = 0.18 um | W = 0.7 um | 0.0034 | 0.64 |
| L = 0.25 um | W = 5 um | 0.0007 | 0.05 |
| L = 0.25 um | W = 0.7 um | 0.0005 | 0.07 |
| L = 0.5 um | W = 5 um | 0.0000 | 0.00 |
| L = 0.5 um | W = 0.7 um | 0.0001 | 0.01 |
| L = 1 um | W = 5 um | 0.0000 | 0.00 |
| L = 1 um | W = 0.7 um | 0.0000 | 0.00 |
| W = 0.55 um | L = 2 um | 0.0000 | 0.00 |
| W = 0.55 um | L = 0.15 um | 0.0000 | 0.00 |
| W = 1 um | L = 2 um | 0.0000 | 0.00 |
| W = 1 um | L = 0.15 um | 0.0000 | 0.00 |
| W = 3 um | L = 2 um | 0.0000 | 0.00 |
| W = 3 um | L = 0.15 um | 0.0000 | 0.00 |

## The kit's own smoothness

A dense size scan, run with the measure decks' library line, gives the kit's currents along four series with at least two sizes inside every bin. At each size with two others on each side, the trend is the cubic in 1/Leff through ln(I Leff) of its four nearest neighbours along a length series, or in 1/Weff through ln(I / Weff) along a width series, with the card's LINT and WINT. Each row is the largest departure from that local trend, so it shows the kit's own wiggles at the spacing of the scan, while a smooth roll-off of any shape leaves it near zero. A step at a bin edge shows as a share of its size, about a half where the sizes are evenly spaced. The on-current is at |Vgs| = |Vds| = Vdd, the linear current at |Vgs| = Vdd and |Vds| = 0.05 V, and the subthreshold current at |Vgs| = 0.5 V and the same Vds, all at zero body bias. The figures change no bound.

| series | current | figure | unit | where | sizes |
|---|---|---|---|---|---|
| L at W = 5 um | on | 0.44 | percent | 0.801 | 17 |
| L at W = 5 um | linear | 0.0801 | percent | 0.58 | 17 |
| L at W = 5 um | subthreshold | 0.00923 | decades | 0.295 | 17 |
| L at W = 0.42 um | on | 0.796 | percent | 0.225 | 17 |
| L at W = 0.42 um | linear | 0.628 | percent | 0.225 | 17 |
| L at W = 0.42 um | subthreshold | 0.0163 | decades | 0.401 | 17 |
| W at L = 2 um | on | 0.231 | percent | 3.341 | 14 |
| W at L = 2 um | linear | 0.325 | percent | 2.007 | 14 |
| W at L = 2 um | subthreshold | 0.0267 | decades | 2.007 | 14 |
| W at L = 0.15 um | on | 0.597 | percent | 2.007 | 14 |
| W at L = 0.15 um | linear | 0.561 | percent | 2.007 | 14 |
| W at L = 0.15 um | subthreshold | 0.014 | decades | 2.007 | 14 |

## Design targets at the proof cells' sizes

No proof cell uses this family, so the table gives the same figures at its tuning sizes for comparison, and no target applies. On-current is at |Vgs| = |Vds| = Vdd and zero body bias, and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0.

| w_um | l_um | kit_on_uA | card_on_uA | on_error_pct | kit_cgg_fF | card_cgg_fF | cgg_error_pct |
|---|---|---|---|---|---|---|---|
| 0.7 | 0.2 | 85.53 | 85.85 | +0.37 | 1.217 | 1.225 | +0.67 |
| 1.8 | 0.4 | 100.95 | 97.47 | -3.45 | 5.804 | 5.760 | -0.75 |
| 0.75 | 0.8 | 23.07 | 21.70 | -5.92 | 4.684 | 4.700 | +0.34 |
| 3.5 | 1.5 | 47.67 | 47.80 | +0.27 | 40.235 | 39.575 | -1.64 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | 704 | 6.27 | 98.47 | 0.708 |
| 0.42 | 0.18 | minimum_width | training | 689 | 4.85 | 41.92 | 0.640 |
| 0.42 | 0.25 | minimum_width | training | 668 | 9.74 | 39.25 | 1.054 |
| 0.42 | 0.35 | minimum_width | training | 648 | 3.33 | 32.84 | 0.893 |
| 0.42 | 0.5 | minimum_width | training | 635 | 4.80 | 18.49 | 0.526 |
| 0.42 | 1 | minimum_width | training | 624 | 6.52 | 42.01 | 0.466 |
| 0.42 | 2 | width | training | 612 | 4.95 | 16.53 | 0.277 |
| 0.55 | 0.15 | minimum_length | training | 709 | 5.80 | 67.72 | 0.560 |
| 0.55 | 2 | width | training | 613 | 4.69 | 17.59 | 0.229 |
| 0.84 | 0.15 | minimum_length | training | 710 | 4.91 | 55.86 | 0.770 |
| 0.84 | 2 | width | training | 607 | 4.92 | 21.03 | 0.234 |
| 1.5 | 0.15 | minimum_length | training | 712 | 4.29 | 59.30 | 0.917 |
| 1.5 | 2 | width | training | 602 | 2.79 | 17.15 | 0.149 |
| 3 | 2 | width | training | 599 | 2.22 | 11.14 | 0.148 |
| 5 | 0.15 | length | training | 714 | 7.93 | 56.40 | 1.048 |
| 5 | 0.18 | length | training | 684 | 5.40 | 58.52 | 1.142 |
| 5 | 0.25 | length | training | 651 | 4.20 | 33.47 | 1.176 |
| 5 | 0.35 | length | training | 633 | 4.69 | 29.60 | 0.524 |
| 5 | 0.5 | length | training | 622 | 7.23 | 36.09 | 0.268 |
| 5 | 1 | length | training | 606 | 4.26 | 20.98 | 0.142 |
| 5 | 2 | large | training | 602 | 2.88 | 20.31 | 0.324 |
| 0.7 | 0.2 | tuning | tuning | 681 | 12.75 | 65.43 | 0.610 |
| 0.75 | 0.8 | tuning | tuning | 618 | 8.41 | 30.35 | 0.386 |
| 1.8 | 0.4 | tuning | tuning | 630 | 3.67 | 34.42 | 0.508 |
| 3.5 | 1.5 | tuning | tuning | 603 | 2.07 | 13.73 | 0.158 |
| 0.42 | 0.15 | corner | heldout | 426 | 6.16 | 82.09 | 0.592 |
| 0.42 | 0.18 | minimum_width | heldout | 419 | 4.40 | 21.38 | 0.467 |
| 0.42 | 0.25 | minimum_width | heldout | 411 | 9.84 | 63.92 | 0.862 |
| 0.42 | 0.35 | minimum_width | heldout | 405 | 3.29 | 20.78 | 0.767 |
| 0.42 | 0.5 | minimum_width | heldout | 399 | 5.03 | 9.86 | 0.473 |
| 0.42 | 1 | minimum_width | heldout | 394 | 6.73 | 34.61 | 0.455 |
| 0.42 | 2 | width | heldout | 390 | 4.02 | 15.05 | 0.223 |
| 0.45 | 0.25 | blind | heldout | 1079 | 13.73 | 74.94 | 1.090 |
| 0.47 | 0.3 | blind | heldout | 1061 | 7.51 | 45.75 | 1.089 |
| 0.5 | 0.7 | blind | heldout | 1020 | 6.55 | 14.06 | 0.436 |
| 0.55 | 0.15 | minimum_length | heldout | 427 | 5.47 | 68.93 | 0.339 |
| 0.55 | 2 | width | heldout | 391 | 4.37 | 16.74 | 0.209 |
| 0.6 | 0.18 | blind | heldout | 1112 | 9.12 | 59.55 | 0.660 |
| 0.7 | 0.2 | tuning | heldout | 416 | 13.26 | 62.49 | 0.383 |
| 0.75 | 0.8 | tuning | heldout | 391 | 8.98 | 31.69 | 0.380 |
| 0.84 | 0.15 | minimum_length | heldout | 428 | 4.23 | 46.09 | 0.662 |
| 0.84 | 2 | width | heldout | 387 | 5.46 | 22.40 | 0.197 |
| 1 | 0.7 | between | heldout | 1009 | 9.43 | 41.20 | 0.405 |
| 1.2 | 0.15 | blind | heldout | 1140 | 4.25 | 61.08 | 0.920 |
| 1.5 | 0.15 | minimum_length | heldout | 428 | 4.57 | 51.85 | 0.793 |
| 1.5 | 2 | width | heldout | 386 | 2.91 | 11.87 | 0.102 |
| 1.8 | 0.4 | tuning | heldout | 396 | 5.46 | 30.52 | 0.456 |
| 2 | 0.3 | between | heldout | 1047 | 3.46 | 27.45 | 0.501 |
| 3 | 1.2 | between | heldout | 993 | 3.21 | 21.55 | 0.240 |
| 3 | 2 | width | heldout | 385 | 1.95 | 8.38 | 0.157 |
| 3.5 | 1.5 | tuning | heldout | 387 | 1.74 | 9.09 | 0.130 |
| 5 | 0.15 | length | heldout | 429 | 7.99 | 50.76 | 0.917 |
| 5 | 0.18 | length | heldout | 418 | 5.37 | 50.61 | 1.111 |
| 5 | 0.25 | length | heldout | 406 | 3.54 | 25.42 | 1.122 |
| 5 | 0.35 | length | heldout | 398 | 4.88 | 23.52 | 0.466 |
| 5 | 0.5 | length | heldout | 392 | 7.89 | 30.79 | 0.250 |
| 5 | 1 | length | heldout | 388 | 4.91 | 16.44 | 0.147 |
| 5 | 2 | large | heldout | 384 | 2.80 | 14.79 | 0.271 |

The held-out sizes with the largest worst error above threshold are 0.42/0.15 um (82.1%), 0.45/0.25 um (74.9%), 0.55/0.15 um (68.9%).

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 8 | converged | 4.782e-05 | none | none |
| 1 threshold and body | 1 | 121 | 200 | converged | 0.001331 | 4.74 | 0.011 |
| 2 short channel | 1 | 1992 | 483 | converged | 0.1417 | 13.29 | 0.063 |
| 3 narrow width | 1 | 4684 | 202 | converged | 0.3781 | 147.82 | 0.750 |
| 4 output resistance | 1 | 9368 | 233 | converged | 0.1966 | 137.26 | 0.740 |
| 1 threshold and body | 2 | 121 | 160 | converged | 0.00469 | 10.43 | 0.032 |
| 2 short channel | 2 | 1992 | 210 | converged | 0.134 | 9.48 | 0.044 |
| 3 narrow width | 2 | 4684 | 132 | converged | 0.2232 | 20.66 | 0.113 |
| 4 output resistance | 2 | 9368 | 600 | stopped at its count | 0.1346 | 20.99 | 0.113 |
| 1 threshold and body | 3 | 121 | 114 | converged | 0.0017 | 4.61 | 0.012 |
| 2 short channel | 3 | 1992 | 210 | converged | 0.1345 | 8.06 | 0.045 |
| 3 narrow width | 3 | 4684 | 122 | converged | 0.2193 | 12.77 | 0.080 |
| 4 output resistance | 3 | 9368 | 337 | converged | 0.1262 | 14.62 | 0.080 |
| 4a joint pass, plain, keeps its end | 1 | 13640 | 6000 | stopped at its count | 0.1205 | 20.31 | 0.323 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 13640 | 6000 | stopped at its count | 0.2281 | 12.73 | 0.189 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 13640 | 6000 | stopped at its count | 0.2459 | 26.51 | 0.145 |
| 5 charge | 1 | 220 | 131 | converged | 0.1205 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. No proof cell uses this family, so no on-current target applies and the score alone ranks them. The tuning set is 2532 points of the sizes 0.7/0.2, 0.75/0.8, 1.8/0.4, 3.5/1.5 um at the training biases, evaluated with the Python model.

| joint pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|
| none (staged values) | 66.53 | 0.764 | 12.25 | | |
| plain least squares (kept) | 65.43 | 0.610 | 5.92 | 0.1205 | 0.8122 |
| Lp, p = 4 | 68.99 | 0.619 | 17.54 | 0.2281 | 1.57 |
| Lp, p = 8 | 46.98 | 0.630 | 19.26 | 0.2459 | 1.159 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| nlx | 1.63812e-09 | lower (0) |
| rdsw | 1934.88 | upper (2000) |
| xj | 3.97204e-07 | upper (4e-07) |
| k3 | -18.457 | lower (-20) |
| dwg | -2e-08 | lower (-2e-08) |
| pdiblcb | 0.499755 | upper (0.5) |
| a2 | 0.2 | lower (0.2) |
| cgso | 1.20908e-25 | lower (0) |
| pbswg | 1.5 | upper (1.5) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 4.31137e-09 | m | 0 | 2.5e-09 to 6e-09 |
| vth0 | -1.05166 | V | 1 | -1.3 to -0.1 |
| k1 | 0.487469 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | 0.00383199 | - | 1 | -0.2 to 0.2 |
| u0 | 0.00916565 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | -6.33404e-10 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 7.66609e-19 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -5.26684e-11 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.240657 | V | 1 | -0.3 to 0 |
| nfactor | 1.6216 | - | 1 | 0.2 to 3 |
| lint | 1.72075e-08 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | 1.66938 | - | 2 | 0 to 20 |
| dvt1 | 0.465239 | - | 2 | 0.05 to 2 |
| dvt2 | -0.0623652 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 1.63812e-09 | m | 2 | 0 to 5e-07 |
| eta0 | 1.71201 | - | 2 | 0 to 2 |
| etab | -0.988906 | 1/V | 2 | -1 to 0 |
| dsub | 1.85142 | - | 2 | 0 to 2 |
| cdsc | 0.00909912 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | 0.000749015 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 55533.8 | m/s | 2 | 30000 to 300000 |
| a0 | 1.43178 | - | 2 | 0 to 5 |
| ags | 0.49696 | 1/V | 2 | 0 to 2 |
| keta | -0.0334655 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 1934.88 | ohm um | 2 | 10 to 2000 |
| prwg | -0.0457413 | 1/V | 2 | -0.4 to 1 |
| prwb | -0.157765 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 2.19887e+17 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 3.97204e-07 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.00249358 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | 3.38711e-08 | m | 3 | -5e-08 to 8e-08 |
| k3 | -18.457 | - | 3 | -20 to 200 |
| k3b | 2.62871 | 1/V | 3 | -10 to 10 |
| w0 | 1.01281e-07 | m | 3 | 1e-08 to 0.0001 |
| dwg | -2e-08 | m/V | 3 | -2e-08 to 2e-08 |
| dwb | 7.56062e-09 | m/V^0.5 | 3 | -2e-08 to 2e-08 |
| dvt0w | -3.0509 | - | 3 | -10 to 10 |
| dvt1w | 2.5107e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.165616 | 1/V | 3 | -0.5 to 0.5 |
| pclm | 1.91596 | - | 4 | 0.05 to 10 |
| pdiblc1 | 0.565063 | - | 4 | 0 to 2 |
| pdiblc2 | 0.0055734 | - | 4 | 0 to 0.1 |
| pdiblcb | 0.499755 | 1/V | 4 | -1 to 0.5 |
| drout | 3.29682 | - | 4 | 0 to 5 |
| pscbe1 | 1.86316e+09 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 1.29667e-06 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 0.609536 | - | 4 | 0 to 20 |
| a1 | 0.506537 | 1/V | 4 | 0 to 1 |
| a2 | 0.2 | - | 4 | 0.2 to 1 |
| cgso | 1.20908e-25 | F/m | 5 | 0 to 1e-09 |
| cgdo | 6.42846e-11 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | -1.07794e-08 | m | 5 | -2e-08 to 5e-08 |
| dwc | -8.367e-09 | m | 5 | -5e-08 to 8e-08 |
| clc | 3.9216e-07 | m | 5 | 0 to 1e-06 |
| cle | 1.76224 | - | 5 | 0 to 2 |
| cgsl | 0 | F/m | 5 | 0 to 1e-09 |
| cgdl | 0 | F/m | 5 | 0 to 1e-09 |
| ckappa | 0.6 | V | 5 | 0.2 to 2 |
| cj | 0.001 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.4 | - | 5 | 0.1 to 0.9 |
| pb | 0.8 | V | 5 | 0.3 to 1.5 |
| cjsw | 2e-10 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.3 | - | 5 | 0.05 to 0.9 |
| pbsw | 0.8 | V | 5 | 0.3 to 1.5 |
| cjswg | 1.37852e-10 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.270315 | - | 5 | 0.05 to 0.9 |
| pbswg | 1.5 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |
