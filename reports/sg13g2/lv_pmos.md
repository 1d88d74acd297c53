# sg13g2 lv_pmos

Written by `muster-card check sg13g2` at commit 409269f with uncommitted changes, from the card that `muster-card fit sg13g2` wrote and the kit runs of `muster-card measure sg13g2`. The kit device is `sg13_lv_pmos`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 37.8% at 0.3/0.13 um, sweep 4, Vgs -0.7 V, Vds -1.175 V, Vbs 1.2 V (bound 5%), and below threshold 0.469 decades at 0.2/0.3 um, sweep 3, Vgs 0 V, Vds -1.2 V, Vbs 0 V (bound 0.03 decades). The smallest channel current judged is 5.04e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 19.3% at 1.12/0.13 um, sweep 3, Vgs -0.4 V, Vds -1.2 V, Vbs 0 V, and below threshold 0.284 decades at 0.84/0.13 um, sweep 1, Vgs -0.1 V, Vds -0.05 V, Vbs 1.2 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3618 | % | 28.5 | 3.73 |
| linear | training | 3028 | % | 30.7 | 4.14 |
| linear | tuning | 229 | % | 12 | 2.77 |
| saturation | heldout | 6571 | % | 37.8 | 3.83 |
| saturation | training | 5161 | % | 40.5 | 4.03 |
| saturation | tuning | 440 | % | 19.3 | 3.78 |
| subthreshold | heldout | 1867 | decades | 0.469 | 0.0535 |
| subthreshold | training | 1942 | decades | 0.516 | 0.0605 |
| subthreshold | tuning | 198 | decades | 0.284 | 0.0508 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sg13g2/lv_pmos-errors.png and build/reports/sg13g2/lv_pmos-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## The kit's own jumps across its bin edges

The kit's model for this device is not binned, so it has no jump to measure, and the bound below threshold is the floor of 5% in decades, rounded up.

## The kit's own smoothness

A dense size scan, run with the measure decks' library line, gives the kit's currents along four series with at least two sizes inside every bin. At each size with two others on each side, the trend is the cubic in 1/Leff through ln(I Leff) of its four nearest neighbours along a length series, or in 1/Weff through ln(I / Weff) along a width series, with the card's LINT and WINT. Each row is the largest departure from that local trend, so it shows the kit's own wiggles at the spacing of the scan, while a smooth roll-off of any shape leaves it near zero. A step at a bin edge shows as a share of its size, about a half where the sizes are evenly spaced. The on-current is at |Vgs| = |Vds| = Vdd, the linear current at |Vgs| = Vdd and |Vds| = 0.05 V, and the subthreshold current at |Vgs| = 0.2 V and the same Vds, all at zero body bias. The figures change no bound.

| series | current | figure | unit | where | sizes |
|---|---|---|---|---|---|
| L at W = 5 um | on | 0.146 | percent | 0.205 | 13 |
| L at W = 5 um | linear | 0.0471 | percent | 0.205 | 13 |
| L at W = 5 um | subthreshold | 0.00155 | decades | 0.205 | 13 |
| L at W = 0.15 um | on | 0.0658 | percent | 0.205 | 13 |
| L at W = 0.15 um | linear | 0.0533 | percent | 0.205 | 13 |
| L at W = 0.15 um | subthreshold | 0.00131 | decades | 0.205 | 13 |
| W at L = 2 um | on | 0.074 | percent | 0.269 | 13 |
| W at L = 2 um | linear | 0.0525 | percent | 0.269 | 13 |
| W at L = 2 um | subthreshold | 0.000207 | decades | 0.36 | 13 |
| W at L = 0.13 um | on | 0.233 | percent | 0.36 | 13 |
| W at L = 0.13 um | linear | 0.571 | percent | 0.269 | 13 |
| W at L = 0.13 um | subthreshold | 0.00603 | decades | 0.269 | 13 |

## Design targets at the proof cells' sizes

On-current is at |Vgs| = |Vds| = Vdd and zero body bias (target 2.5%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1.5%).

| w_um | l_um | kit_on_uA | card_on_uA | on_error_pct | kit_cgg_fF | card_cgg_fF | cgg_error_pct |
|---|---|---|---|---|---|---|---|
| 0.84 | 0.13 | 178.17 | 171.17 | -3.92 | 1.377 | 1.375 | -0.15 |
| 1.12 | 0.13 | 236.71 | 224.56 | -5.13 | 1.841 | 1.840 | -0.01 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | corner | training | 427 | 15.77 | 27.71 | 0.485 |
| 0.15 | 0.15 | minimum_width | training | 429 | 7.30 | 16.02 | 0.149 |
| 0.15 | 0.18 | minimum_width | training | 428 | 2.76 | 11.11 | 0.316 |
| 0.15 | 0.25 | minimum_width | training | 428 | 3.73 | 14.69 | 0.503 |
| 0.15 | 0.35 | minimum_width | training | 423 | 4.29 | 10.56 | 0.516 |
| 0.15 | 0.5 | minimum_width | training | 422 | 3.90 | 9.22 | 0.458 |
| 0.15 | 1 | minimum_width | training | 419 | 4.54 | 12.50 | 0.202 |
| 0.15 | 2 | width | training | 414 | 6.09 | 32.93 | 0.269 |
| 0.25 | 2 | width | training | 414 | 2.78 | 10.48 | 0.135 |
| 0.3 | 0.13 | minimum_length | training | 434 | 14.52 | 40.54 | 0.354 |
| 0.4 | 2 | width | training | 411 | 5.28 | 11.32 | 0.110 |
| 0.5 | 0.13 | minimum_length | training | 434 | 4.63 | 18.39 | 0.362 |
| 0.8 | 2 | width | training | 411 | 4.64 | 9.71 | 0.145 |
| 1 | 0.13 | minimum_length | training | 434 | 3.62 | 19.16 | 0.252 |
| 2 | 0.13 | minimum_length | training | 432 | 4.16 | 17.82 | 0.143 |
| 2 | 2 | width | training | 409 | 2.37 | 7.16 | 0.164 |
| 5 | 0.13 | length | training | 431 | 4.27 | 17.37 | 0.123 |
| 5 | 0.15 | length | training | 428 | 4.02 | 18.33 | 0.162 |
| 5 | 0.18 | length | training | 425 | 5.90 | 21.81 | 0.187 |
| 5 | 0.25 | length | training | 420 | 5.25 | 19.24 | 0.197 |
| 5 | 0.35 | length | training | 419 | 2.97 | 15.10 | 0.177 |
| 5 | 0.5 | length | training | 419 | 1.83 | 15.05 | 0.246 |
| 5 | 1 | length | training | 411 | 2.20 | 12.83 | 0.204 |
| 5 | 2 | large | training | 409 | 1.39 | 7.88 | 0.142 |
| 0.84 | 0.13 | cell | tuning | 434 | 3.53 | 18.47 | 0.284 |
| 1.12 | 0.13 | cell | tuning | 433 | 3.65 | 19.29 | 0.232 |
| 0.15 | 0.13 | corner | heldout | 237 | 15.85 | 26.74 | 0.430 |
| 0.15 | 0.15 | minimum_width | heldout | 238 | 7.61 | 16.36 | 0.149 |
| 0.15 | 0.18 | minimum_width | heldout | 238 | 3.30 | 12.77 | 0.238 |
| 0.15 | 0.25 | minimum_width | heldout | 238 | 3.37 | 17.13 | 0.431 |
| 0.15 | 0.35 | minimum_width | heldout | 235 | 4.19 | 11.35 | 0.448 |
| 0.15 | 0.5 | minimum_width | heldout | 235 | 3.66 | 8.01 | 0.402 |
| 0.15 | 1 | minimum_width | heldout | 234 | 3.74 | 10.39 | 0.137 |
| 0.15 | 2 | width | heldout | 232 | 5.67 | 24.80 | 0.245 |
| 0.2 | 0.3 | blind | heldout | 660 | 8.08 | 21.90 | 0.469 |
| 0.22 | 0.7 | blind | heldout | 654 | 1.68 | 17.78 | 0.358 |
| 0.25 | 2 | width | heldout | 232 | 2.75 | 9.81 | 0.124 |
| 0.3 | 0.13 | minimum_length | heldout | 239 | 14.52 | 37.82 | 0.252 |
| 0.3 | 0.45 | blind | heldout | 655 | 1.75 | 18.43 | 0.419 |
| 0.4 | 2 | width | heldout | 232 | 5.01 | 11.41 | 0.090 |
| 0.42 | 0.13 | blind | heldout | 673 | 7.66 | 23.61 | 0.375 |
| 0.5 | 0.13 | minimum_length | heldout | 239 | 5.67 | 17.60 | 0.258 |
| 0.6 | 0.16 | blind | heldout | 667 | 6.83 | 23.71 | 0.231 |
| 0.8 | 2 | width | heldout | 231 | 4.67 | 9.74 | 0.106 |
| 0.84 | 0.13 | cell | heldout | 239 | 3.39 | 17.51 | 0.173 |
| 1 | 0.13 | minimum_length | heldout | 239 | 2.68 | 18.39 | 0.140 |
| 1 | 0.7 | between | heldout | 653 | 4.10 | 13.52 | 0.243 |
| 1.12 | 0.13 | cell | heldout | 239 | 2.70 | 18.63 | 0.120 |
| 1.5 | 0.13 | blind | heldout | 671 | 3.55 | 18.81 | 0.183 |
| 2 | 0.13 | minimum_length | heldout | 239 | 3.29 | 17.62 | 0.067 |
| 2 | 0.3 | between | heldout | 654 | 3.31 | 19.26 | 0.191 |
| 2 | 2 | width | heldout | 231 | 2.75 | 7.13 | 0.119 |
| 3 | 1.2 | between | heldout | 643 | 2.30 | 10.37 | 0.166 |
| 5 | 0.13 | length | heldout | 239 | 3.63 | 17.43 | 0.124 |
| 5 | 0.15 | length | heldout | 238 | 3.82 | 17.25 | 0.152 |
| 5 | 0.18 | length | heldout | 236 | 6.18 | 23.56 | 0.186 |
| 5 | 0.25 | length | heldout | 235 | 5.29 | 21.82 | 0.151 |
| 5 | 0.35 | length | heldout | 234 | 2.54 | 15.10 | 0.120 |
| 5 | 0.5 | length | heldout | 234 | 1.58 | 14.79 | 0.200 |
| 5 | 1 | length | heldout | 232 | 1.62 | 10.63 | 0.174 |
| 5 | 2 | large | heldout | 231 | 1.48 | 7.59 | 0.099 |

The held-out sizes with the largest worst error above threshold are 0.3/0.13 um (37.8%), 0.15/0.13 um (26.7%), 0.15/2 um (24.8%).

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 14 | converged | 8.811e-05 | none | none |
| 1 threshold and body | 1 | 112 | 151 | converged | 0.01955 | 20.49 | 0.075 |
| 2 short channel | 1 | 1826 | 633 | converged | 0.05779 | 11.64 | 0.080 |
| 3 narrow width | 1 | 4142 | 223 | converged | 0.1174 | 11.96 | 0.145 |
| 4 output resistance | 1 | 6457 | 600 | stopped at its count | 0.09156 | 11.66 | 0.145 |
| 1 threshold and body | 2 | 112 | 80 | converged | 0.01983 | 16.43 | 0.077 |
| 2 short channel | 2 | 1826 | 337 | converged | 0.05647 | 11.80 | 0.070 |
| 3 narrow width | 2 | 4142 | 100 | converged | 0.1158 | 9.90 | 0.123 |
| 4 output resistance | 2 | 6457 | 352 | converged | 0.09002 | 10.12 | 0.123 |
| 1 threshold and body | 3 | 112 | 70 | converged | 0.01982 | 14.00 | 0.077 |
| 2 short channel | 3 | 1826 | 231 | converged | 0.05746 | 11.68 | 0.067 |
| 3 narrow width | 3 | 4142 | 70 | converged | 0.1143 | 9.67 | 0.115 |
| 4 output resistance | 3 | 6457 | 600 | stopped at its count | 0.08943 | 9.62 | 0.115 |
| 4a joint pass, plain, keeps its end | 1 | 10120 | 4181 | converged | 0.07736 | 7.88 | 0.142 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 10120 | 6000 | stopped at its count | 0.1102 | 12.97 | 0.069 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 10120 | 6000 | stopped at its count | 0.1268 | 11.93 | 0.069 |
| 5 charge | 1 | 152 | 240 | stopped at its count | 0.03306 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2.5% on-current target at every cell size, ranked by their score, and then the others by their on-current error. The tuning set is 867 points of the sizes 0.84/0.13, 1.12/0.13 um at the training biases, evaluated with the Python model.

| joint pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|
| none (staged values) | 25.00 | 0.392 | 11.31 | | |
| plain least squares (kept) | 19.29 | 0.285 | 5.13 | 0.07736 | 0.3564 |
| Lp, p = 4 | 26.79 | 0.225 | 6.70 | 0.1102 | 0.494 |
| Lp, p = 8 | 24.21 | 0.225 | 14.68 | 0.1268 | 0.4236 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| ub | 8.54393e-24 | lower (0) |
| vsat | 298987 | upper (300000) |
| rdsw | 10 | lower (10) |
| prwg | -0.4 | lower (-0.4) |
| prwb | -0.3 | lower (-0.3) |
| nch | 2.871e+18 | upper (3e+18) |
| xj | 2e-08 | lower (2e-08) |
| k3 | -20 | lower (-20) |
| k3b | 9.99987 | upper (10) |
| dvt1w | 100000 | lower (100000) |
| pdiblc1 | 6.10447e-06 | lower (0) |
| pdiblcb | 0.5 | upper (0.5) |
| pscbe2 | 0.000999845 | upper (0.001) |
| pvag | 1.13253e-28 | lower (0) |
| a2 | 0.2 | lower (0.2) |
| cle | 2 | upper (2) |
| cgsl | 3.62423e-15 | lower (0) |
| ckappa | 2 | upper (2) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 2.53604e-09 | m | 0 | 1.5e-09 to 6e-09 |
| vth0 | -0.332392 | V | 1 | -1.3 to -0.1 |
| k1 | 0.466234 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | -0.0377184 | - | 1 | -0.2 to 0.2 |
| u0 | 0.00742497 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | 2.64848e-10 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 8.54393e-24 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -1.8402e-10 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.0695764 | V | 1 | -0.3 to 0 |
| nfactor | 0.324454 | - | 1 | 0.2 to 3 |
| lint | -1.12169e-09 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | 0.513438 | - | 2 | 0 to 20 |
| dvt1 | 0.12043 | - | 2 | 0.05 to 2 |
| dvt2 | -0.0527951 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 9.19992e-08 | m | 2 | 0 to 5e-07 |
| eta0 | 0.955118 | - | 2 | 0 to 2 |
| etab | -0.94314 | 1/V | 2 | -1 to 0 |
| dsub | 0.686556 | - | 2 | 0 to 2 |
| cdsc | 0.00414934 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | -0.000447247 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 298987 | m/s | 2 | 30000 to 300000 |
| a0 | 2.20818 | - | 2 | 0 to 5 |
| ags | 0.6565 | 1/V | 2 | 0 to 2 |
| keta | 0.0293272 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 10 | ohm um | 2 | 10 to 2000 |
| prwg | -0.4 | 1/V | 2 | -0.4 to 1 |
| prwb | -0.3 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 2.871e+18 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 2e-08 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.00146721 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | -2.69879e-08 | m | 3 | -5e-08 to 4e-08 |
| k3 | -20 | - | 3 | -20 to 200 |
| k3b | 9.99987 | 1/V | 3 | -10 to 10 |
| w0 | 3.69797e-06 | m | 3 | 1e-08 to 0.0001 |
| dwg | -1.54183e-08 | m/V | 3 | -2e-08 to 1e-08 |
| dwb | -1.28728e-08 | m/V^0.5 | 3 | -2e-08 to 1e-08 |
| dvt0w | -0.111076 | - | 3 | -10 to 10 |
| dvt1w | 100000 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.170582 | 1/V | 3 | -0.5 to 0.5 |
| pclm | 2.16734 | - | 4 | 0.05 to 10 |
| pdiblc1 | 6.10447e-06 | - | 4 | 0 to 2 |
| pdiblc2 | 0.0215972 | - | 4 | 0 to 0.1 |
| pdiblcb | 0.5 | 1/V | 4 | -1 to 0.5 |
| drout | 3.52488 | - | 4 | 0 to 5 |
| pscbe1 | 1.10336e+09 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 0.000999845 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 1.13253e-28 | - | 4 | 0 to 20 |
| a1 | 0.141608 | 1/V | 4 | 0 to 1 |
| a2 | 0.2 | - | 4 | 0.2 to 1 |
| cgso | 5.11887e-10 | F/m | 5 | 0 to 1e-09 |
| cgdo | 1.94233e-10 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | 4.03293e-08 | m | 5 | -2e-08 to 5e-08 |
| dwc | 6.43511e-09 | m | 5 | -5e-08 to 4e-08 |
| clc | 1.18605e-08 | m | 5 | 0 to 1e-06 |
| cle | 2 | - | 5 | 0 to 2 |
| cgsl | 3.62423e-15 | F/m | 5 | 0 to 1e-09 |
| cgdl | 3.44114e-10 | F/m | 5 | 0 to 1e-09 |
| ckappa | 2 | V | 5 | 0.2 to 2 |
| cj | 0.000741515 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.28454 | - | 5 | 0.1 to 0.9 |
| pb | 0.509503 | V | 5 | 0.3 to 1.5 |
| cjsw | 2.90173e-11 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.178495 | - | 5 | 0.05 to 0.9 |
| pbsw | 1.23447 | V | 5 | 0.3 to 1.5 |
| cjswg | 7.67998e-11 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.304063 | - | 5 | 0.05 to 0.9 |
| pbswg | 0.848198 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |
