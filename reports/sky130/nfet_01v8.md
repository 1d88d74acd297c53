# sky130 nfet_01v8

Written by `muster-card check sky130` at commit 409269f, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__nfet_01v8`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 88.6% at 5/0.25 um, sweep 3, Vgs 0.825 V, Vds 1.8 V, Vbs -1.125 V (bound 5%), and below threshold 0.814 decades at 0.42/0.18 um, sweep 3, Vgs 0.175 V, Vds 1.8 V, Vbs -0.225 V (bound 0.03 decades). The smallest channel current judged is 8.49e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 50.6% at 0.65/0.15 um, sweep 1, Vgs 0.9 V, Vds 0.05 V, Vbs -0.9 V, and below threshold 0.442 decades at 0.65/0.15 um, sweep 3, Vgs 0.2 V, Vds 1.8 V, Vbs -1.8 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 4465 | % | 63.9 | 4 |
| linear | training | 3729 | % | 72.2 | 3.48 |
| linear | tuning | 284 | % | 50.6 | 5.47 |
| saturation | heldout | 10329 | % | 88.6 | 7.36 |
| saturation | training | 7389 | % | 94.8 | 7.01 |
| saturation | tuning | 722 | % | 44.6 | 2.56 |
| subthreshold | heldout | 3673 | decades | 0.814 | 0.138 |
| subthreshold | training | 3296 | decades | 0.787 | 0.116 |
| subthreshold | tuning | 365 | decades | 0.442 | 0.071 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sky130/nfet_01v8-errors.png and build/reports/sky130/nfet_01v8-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## The kit's own jumps across its bin edges

The kit's binned model is not continuous, so no continuous card can follow it closer than half of each jump. Each row extrapolates two sizes on each side of a bin edge, 2 to 4 nm clear of it, to the edge at the same biases, and gives the largest jump in decades below threshold and in percent above it.

| edge | at | decades | percent |
|---|---|---|---|
| L = 0.18 um | W = 5 um | 0.0102 | 2.04 |
| L = 0.18 um | W = 0.52 um | 0.0007 | 0.03 |
| L = 0.25 um | W = 5 um | 0.0005 | 0.11 |
| L = 0.25 um | W = 0.52 um | 0.0002 | 0.02 |
| L = 0.5 um | W = 5 um | 0.0002 | 0.04 |
| L = 0.5 um | W = 0.52 um | 0.0000 | 0.00 |
| L = 1 um | W = 5 um | 0.0000 | 0.00 |
| L = 1 um | W = 0.52 um | 0.0000 | 0.00 |
| W = 0.55 um | L = 2 um | 0.0000 | 0.00 |
| W = 0.55 um | L = 0.15 um | 0.0000 | 0.01 |
| W = 1 um | L = 2 um | 0.0000 | 0.00 |
| W = 1 um | L = 0.15 um | 0.0000 | 0.00 |
| W = 3 um | L = 2 um | 0.0000 | 0.00 |
| W = 3 um | L = 0.15 um | 0.0000 | 0.00 |

## The kit's own smoothness

A dense size scan, run with the measure decks' library line, gives the kit's currents along four series with at least two sizes inside every bin. At each size with two others on each side, the trend is the cubic in 1/Leff through ln(I Leff) of its four nearest neighbours along a length series, or in 1/Weff through ln(I / Weff) along a width series, with the card's LINT and WINT. Each row is the largest departure from that local trend, so it shows the kit's own wiggles at the spacing of the scan, while a smooth roll-off of any shape leaves it near zero. A step at a bin edge shows as a share of its size, about a half where the sizes are evenly spaced. The on-current is at |Vgs| = |Vds| = Vdd, the linear current at |Vgs| = Vdd and |Vds| = 0.05 V, and the subthreshold current at |Vgs| = 0.3 V and the same Vds, all at zero body bias. The figures change no bound.

| series | current | figure | unit | where | sizes |
|---|---|---|---|---|---|
| L at W = 5 um | on | 0.557 | percent | 0.58 | 17 |
| L at W = 5 um | linear | 0.16 | percent | 0.225 | 17 |
| L at W = 5 um | subthreshold | 0.0199 | decades | 0.225 | 17 |
| L at W = 0.42 um | on | 0.77 | percent | 0.401 | 17 |
| L at W = 0.42 um | linear | 0.12 | percent | 0.225 | 17 |
| L at W = 0.42 um | subthreshold | 0.0147 | decades | 0.58 | 17 |
| W at L = 2 um | on | 0.384 | percent | 0.628 | 14 |
| W at L = 2 um | linear | 0.168 | percent | 1.21 | 14 |
| W at L = 2 um | subthreshold | 0.0075 | decades | 1.21 | 14 |
| W at L = 0.15 um | on | 0.338 | percent | 0.508 | 14 |
| W at L = 0.15 um | linear | 0.571 | percent | 0.508 | 14 |
| W at L = 0.15 um | subthreshold | 0.0135 | decades | 1.21 | 14 |

## Design targets at the proof cells' sizes

On-current is at |Vgs| = |Vds| = Vdd and zero body bias (target 2.5%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1.5%).

| w_um | l_um | kit_on_uA | card_on_uA | on_error_pct | kit_cgg_fF | card_cgg_fF | cgg_error_pct |
|---|---|---|---|---|---|---|---|
| 0.52 | 0.15 | 229.74 | 227.05 | -1.17 | 0.788 | 0.793 | +0.66 |
| 0.65 | 0.15 | 296.14 | 297.69 | +0.52 | 0.985 | 0.991 | +0.69 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | 677 | 12.94 | 37.37 | 0.406 |
| 0.42 | 0.18 | minimum_width | training | 668 | 5.84 | 27.28 | 0.787 |
| 0.42 | 0.25 | minimum_width | training | 688 | 17.02 | 42.93 | 0.478 |
| 0.42 | 0.35 | minimum_width | training | 685 | 5.91 | 14.43 | 0.284 |
| 0.42 | 0.5 | minimum_width | training | 681 | 3.71 | 81.73 | 0.248 |
| 0.42 | 1 | minimum_width | training | 681 | 3.26 | 38.40 | 0.162 |
| 0.42 | 2 | width | training | 679 | 4.40 | 39.45 | 0.290 |
| 0.55 | 0.15 | minimum_length | training | 684 | 3.19 | 45.99 | 0.390 |
| 0.55 | 2 | width | training | 676 | 7.99 | 50.77 | 0.257 |
| 0.84 | 0.15 | minimum_length | training | 691 | 4.02 | 63.78 | 0.489 |
| 0.84 | 2 | width | training | 676 | 10.20 | 30.80 | 0.274 |
| 1.5 | 0.15 | minimum_length | training | 699 | 2.97 | 38.04 | 0.317 |
| 1.5 | 2 | width | training | 679 | 8.55 | 12.78 | 0.219 |
| 3 | 2 | width | training | 685 | 4.57 | 9.65 | 0.135 |
| 5 | 0.15 | length | training | 711 | 6.61 | 32.98 | 0.480 |
| 5 | 0.18 | length | training | 700 | 3.45 | 50.81 | 0.300 |
| 5 | 0.25 | length | training | 691 | 6.65 | 94.83 | 0.295 |
| 5 | 0.35 | length | training | 693 | 3.83 | 35.86 | 0.188 |
| 5 | 0.5 | length | training | 692 | 3.53 | 38.10 | 0.269 |
| 5 | 1 | length | training | 689 | 3.65 | 13.85 | 0.261 |
| 5 | 2 | large | training | 689 | 3.35 | 14.60 | 0.082 |
| 0.52 | 0.15 | cell | tuning | 683 | 3.71 | 34.98 | 0.402 |
| 0.65 | 0.15 | cell | tuning | 688 | 3.08 | 50.62 | 0.442 |
| 0.42 | 0.15 | corner | heldout | 414 | 15.10 | 40.36 | 0.322 |
| 0.42 | 0.18 | minimum_width | heldout | 411 | 4.48 | 26.67 | 0.814 |
| 0.42 | 0.25 | minimum_width | heldout | 419 | 17.15 | 40.04 | 0.479 |
| 0.42 | 0.35 | minimum_width | heldout | 419 | 6.55 | 14.32 | 0.258 |
| 0.42 | 0.5 | minimum_width | heldout | 417 | 4.00 | 70.18 | 0.237 |
| 0.42 | 1 | minimum_width | heldout | 417 | 2.99 | 33.75 | 0.166 |
| 0.42 | 2 | width | heldout | 416 | 4.35 | 25.32 | 0.219 |
| 0.45 | 0.25 | blind | heldout | 1107 | 15.08 | 47.97 | 0.497 |
| 0.47 | 0.3 | blind | heldout | 1105 | 10.09 | 30.14 | 0.381 |
| 0.5 | 0.7 | blind | heldout | 1096 | 6.30 | 57.76 | 0.187 |
| 0.52 | 0.15 | cell | heldout | 416 | 3.66 | 35.53 | 0.346 |
| 0.55 | 0.15 | minimum_length | heldout | 418 | 2.76 | 46.23 | 0.345 |
| 0.55 | 2 | width | heldout | 416 | 8.30 | 35.46 | 0.242 |
| 0.6 | 0.18 | blind | heldout | 1105 | 4.88 | 45.05 | 0.347 |
| 0.65 | 0.15 | cell | heldout | 419 | 2.79 | 51.22 | 0.386 |
| 0.84 | 0.15 | minimum_length | heldout | 419 | 4.38 | 63.91 | 0.423 |
| 0.84 | 2 | width | heldout | 416 | 10.57 | 22.70 | 0.260 |
| 1 | 0.7 | between | heldout | 1096 | 11.15 | 51.80 | 0.421 |
| 1.2 | 0.15 | blind | heldout | 1117 | 4.03 | 54.11 | 0.403 |
| 1.5 | 0.15 | minimum_length | heldout | 423 | 2.59 | 38.08 | 0.243 |
| 1.5 | 2 | width | heldout | 416 | 8.81 | 13.66 | 0.204 |
| 2 | 0.3 | between | heldout | 1103 | 6.99 | 82.21 | 0.284 |
| 3 | 1.2 | between | heldout | 1105 | 3.10 | 12.26 | 0.310 |
| 3 | 2 | width | heldout | 420 | 4.69 | 9.49 | 0.131 |
| 5 | 0.15 | length | heldout | 427 | 7.79 | 34.36 | 0.477 |
| 5 | 0.18 | length | heldout | 424 | 3.42 | 50.06 | 0.288 |
| 5 | 0.25 | length | heldout | 422 | 6.12 | 88.60 | 0.286 |
| 5 | 0.35 | length | heldout | 422 | 3.62 | 29.78 | 0.178 |
| 5 | 0.5 | length | heldout | 422 | 3.07 | 29.95 | 0.236 |
| 5 | 1 | length | heldout | 420 | 2.91 | 14.61 | 0.253 |
| 5 | 2 | large | heldout | 420 | 3.47 | 14.51 | 0.076 |

The held-out sizes with the largest worst error above threshold are 5/0.25 um (88.6%), 2/0.3 um (82.2%), 0.42/0.5 um (70.2%).

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 11 | converged | 5.946e-05 | none | none |
| 1 threshold and body | 1 | 163 | 160 | converged | 0.001967 | 14.23 | 0.092 |
| 2 short channel | 1 | 2345 | 463 | converged | 0.07544 | 10.61 | 0.105 |
| 3 narrow width | 1 | 5189 | 172 | converged | 0.2301 | 33.31 | 0.212 |
| 4 output resistance | 1 | 9924 | 600 | stopped at its count | 0.1825 | 33.51 | 0.214 |
| 1 threshold and body | 2 | 163 | 70 | converged | 0.002342 | 17.17 | 0.114 |
| 2 short channel | 2 | 2345 | 400 | converged | 0.07345 | 11.03 | 0.104 |
| 3 narrow width | 2 | 5189 | 110 | converged | 0.2196 | 23.87 | 0.180 |
| 4 output resistance | 2 | 9924 | 600 | stopped at its count | 0.1947 | 23.83 | 0.180 |
| 1 threshold and body | 3 | 163 | 74 | converged | 0.002259 | 14.69 | 0.106 |
| 2 short channel | 3 | 2345 | 504 | converged | 0.07927 | 11.78 | 0.107 |
| 3 narrow width | 3 | 5189 | 90 | converged | 0.2159 | 17.26 | 0.173 |
| 4 output resistance | 3 | 9924 | 600 | stopped at its count | 0.1978 | 17.05 | 0.172 |
| 4a joint pass, plain, keeps its end | 1 | 14414 | 6000 | stopped at its count | 0.1456 | 15.60 | 0.183 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 14414 | 6000 | stopped at its count | 0.1767 | 14.60 | 0.076 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 14414 | 6000 | stopped at its count | 0.2444 | 19.69 | 0.137 |
| 5 charge | 1 | 300 | 141 | converged | 0.02031 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2.5% on-current target at every cell size, ranked by their score, and then the others by their on-current error. The tuning set is 1371 points of the sizes 0.52/0.15, 0.65/0.15 um at the training biases, evaluated with the Python model.

| joint pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|
| none (staged values) | 80.83 | 0.983 | 5.99 | | |
| plain least squares | 62.72 | 0.549 | 4.57 | 0.1456 | 1.141 |
| Lp, p = 4 (kept) | 50.62 | 0.438 | 1.17 | 0.1767 | 1.279 |
| Lp, p = 8 | 47.53 | 0.401 | 13.59 | 0.2444 | 1.134 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| eta0 | 2 | upper (2) |
| dsub | 2 | upper (2) |
| ags | 4.14359e-16 | lower (0) |
| prwg | -0.4 | lower (-0.4) |
| nch | 3e+18 | upper (3e+18) |
| xj | 2e-08 | lower (2e-08) |
| w0 | 1e-08 | lower (1e-08) |
| dwg | -2e-08 | lower (-2e-08) |
| dwb | 2e-08 | upper (2e-08) |
| pclm | 0.05 | lower (0.05) |
| pvag | 1.24115e-37 | lower (0) |
| a1 | 1 | upper (1) |
| a2 | 0.2 | lower (0.2) |
| clc | 3.1156e-09 | lower (0) |
| mjswg | 0.9 | upper (0.9) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 4.11782e-09 | m | 0 | 2.5e-09 to 6e-09 |
| vth0 | 0.565593 | V | 1 | 0.1 to 1.3 |
| k1 | 0.617432 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | -0.0544016 | - | 1 | -0.2 to 0.2 |
| u0 | 0.0256516 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | -1.23854e-09 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 1.92546e-18 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | 4.5241e-11 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.0621268 | V | 1 | -0.3 to 0 |
| nfactor | 0.772067 | - | 1 | 0.2 to 3 |
| lint | 3.43888e-08 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | 3.16938 | - | 2 | 0 to 20 |
| dvt1 | 0.72332 | - | 2 | 0.05 to 2 |
| dvt2 | -0.217523 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 7.0711e-08 | m | 2 | 0 to 5e-07 |
| eta0 | 2 | - | 2 | 0 to 2 |
| etab | -0.788625 | 1/V | 2 | -1 to 0 |
| dsub | 2 | - | 2 | 0 to 2 |
| cdsc | 0.0002157 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | 0.00138186 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 113222 | m/s | 2 | 30000 to 300000 |
| a0 | 0.267916 | - | 2 | 0 to 5 |
| ags | 4.14359e-16 | 1/V | 2 | 0 to 2 |
| keta | -0.0314279 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 806.562 | ohm um | 2 | 10 to 2000 |
| prwg | -0.4 | 1/V | 2 | -0.4 to 1 |
| prwb | -0.253107 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 3e+18 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 2e-08 | m | 2 | 2e-08 to 4e-07 |
| cdscb | -0.000246498 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | 4.91708e-08 | m | 3 | -5e-08 to 8e-08 |
| k3 | -1.80174 | - | 3 | -20 to 200 |
| k3b | 1.63109 | 1/V | 3 | -10 to 10 |
| w0 | 1e-08 | m | 3 | 1e-08 to 0.0001 |
| dwg | -2e-08 | m/V | 3 | -2e-08 to 2e-08 |
| dwb | 2e-08 | m/V^0.5 | 3 | -2e-08 to 2e-08 |
| dvt0w | -2.94696 | - | 3 | -10 to 10 |
| dvt1w | 2.1384e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.0409946 | 1/V | 3 | -0.5 to 0.5 |
| pclm | 0.05 | - | 4 | 0.05 to 10 |
| pdiblc1 | 0.0582143 | - | 4 | 0 to 2 |
| pdiblc2 | 0.00488682 | - | 4 | 0 to 0.1 |
| pdiblcb | -0.248582 | 1/V | 4 | -1 to 0.5 |
| drout | 0.206562 | - | 4 | 0 to 5 |
| pscbe1 | 6.28176e+09 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 7.27732e-08 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 1.24115e-37 | - | 4 | 0 to 20 |
| a1 | 1 | 1/V | 4 | 0 to 1 |
| a2 | 0.2 | - | 4 | 0.2 to 1 |
| cgso | 2.55366e-10 | F/m | 5 | 0 to 1e-09 |
| cgdo | 2.48195e-10 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | 9.88795e-09 | m | 5 | -2e-08 to 5e-08 |
| dwc | 5.397e-11 | m | 5 | -5e-08 to 8e-08 |
| clc | 3.1156e-09 | m | 5 | 0 to 1e-06 |
| cle | 0.157567 | - | 5 | 0 to 2 |
| cgsl | 0 | F/m | 5 | 0 to 1e-09 |
| cgdl | 0 | F/m | 5 | 0 to 1e-09 |
| ckappa | 0.6 | V | 5 | 0.2 to 2 |
| cj | 0.001 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.4 | - | 5 | 0.1 to 0.9 |
| pb | 0.8 | V | 5 | 0.3 to 1.5 |
| cjsw | 2e-10 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.3 | - | 5 | 0.05 to 0.9 |
| pbsw | 0.8 | V | 5 | 0.3 to 1.5 |
| cjswg | 2.02058e-10 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.9 | - | 5 | 0.05 to 0.9 |
| pbswg | 1.44329 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |
