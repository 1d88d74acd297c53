# sky130 pfet_01v8_hvt

Written by `muster-card check sky130` at commit 377f95f, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__pfet_01v8_hvt`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 73.4% at 0.6/0.18 um, sweep 3, Vgs -1.05 V, Vds -1.8 V, Vbs 1.35 V (bound 5%), and below threshold 0.683 decades at 5/0.15 um, sweep 1, Vgs -0.225 V, Vds -0.05 V, Vbs 0.225 V (bound 0.03 decades). The smallest channel current judged is 8.64e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 47.6% at 1/0.15 um, sweep 1, Vgs -0.9 V, Vds -0.05 V, Vbs 0 V, and below threshold 0.596 decades at 1/0.15 um, sweep 1, Vgs -0.3 V, Vds -0.05 V, Vbs 0.45 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3195 | % | 41 | 4.62 |
| linear | training | 2454 | % | 38.5 | 4.2 |
| linear | tuning | 434 | % | 47.6 | 6.97 |
| saturation | heldout | 9914 | % | 73.4 | 6.51 |
| saturation | training | 6394 | % | 44.6 | 5.28 |
| saturation | tuning | 1078 | % | 38.1 | 6.58 |
| subthreshold | heldout | 4404 | decades | 0.683 | 0.116 |
| subthreshold | training | 4094 | decades | 0.775 | 0.0911 |
| subthreshold | tuning | 454 | decades | 0.596 | 0.0675 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sky130/pfet_01v8_hvt-errors.png and build/reports/sky130/pfet_01v8_hvt-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 37504 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 1.58e-14 | 0.0001 | 3/2 um, sweep 3, Vgs -1.325 V, Vds -1.8 V, Vbs 1.125 V |
| current_below | 1.35e-12 | 0.001 | 0.42/2 um, sweep 1, Vgs -0.75 V, Vds -0.05 V, Vbs 1.8 V |
| vth | 4.44e-16 | 0.0001 | 0.6/0.18 um, sweep 4, Vgs -1 V, Vds -1.25 V, Vbs 1.8 V |
| vdsat | 3.22e-14 | 0.0001 | 1.5/2 um, sweep 4, Vgs -1 V, Vds -0.1 V, Vbs 1.8 V |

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
| L at W = 5 um | on | 0.613 | percent | 0.2 | 17 |
| L at W = 5 um | linear | 0.101 | percent | 0.58 | 17 |
| L at W = 5 um | subthreshold | 0.00587 | decades | 0.34 | 17 |
| L at W = 0.42 um | on | 0.823 | percent | 0.58 | 17 |
| L at W = 0.42 um | linear | 0.319 | percent | 0.295 | 17 |
| L at W = 0.42 um | subthreshold | 0.0216 | decades | 0.295 | 17 |
| W at L = 2 um | on | 0.161 | percent | 2.007 | 14 |
| W at L = 2 um | linear | 0.0826 | percent | 1.21 | 14 |
| W at L = 2 um | subthreshold | 0.0221 | decades | 2.007 | 14 |
| W at L = 0.15 um | on | 0.273 | percent | 2.007 | 14 |
| W at L = 0.15 um | linear | 0.266 | percent | 2.007 | 14 |
| W at L = 0.15 um | subthreshold | 0.00656 | decades | 1.21 | 14 |

## Design targets at the proof cells' sizes

On-current is at |Vgs| = |Vds| = Vdd and zero body bias (target 2.5%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1.5%).

| w_um | l_um | kit_on_uA | card_on_uA | on_error_pct | kit_cgg_fF | card_cgg_fF | cgg_error_pct |
|---|---|---|---|---|---|---|---|
| 0.7 | 0.15 | 93.64 | 93.64 | -0.00 | 0.944 | 0.977 | +3.49 |
| 0.79 | 0.15 | 105.95 | 105.57 | -0.35 | 1.066 | 1.103 | +3.48 |
| 1 | 0.15 | 133.73 | 132.70 | -0.78 | 1.348 | 1.395 | +3.46 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | 649 | 6.62 | 44.57 | 0.480 |
| 0.42 | 0.18 | minimum_width | training | 643 | 3.43 | 31.53 | 0.495 |
| 0.42 | 0.25 | minimum_width | training | 632 | 5.78 | 21.75 | 0.573 |
| 0.42 | 0.35 | minimum_width | training | 619 | 5.21 | 20.37 | 0.627 |
| 0.42 | 0.5 | minimum_width | training | 610 | 4.38 | 12.55 | 0.763 |
| 0.42 | 1 | minimum_width | training | 597 | 4.48 | 26.34 | 0.325 |
| 0.42 | 2 | width | training | 588 | 2.28 | 10.44 | 0.380 |
| 0.55 | 0.15 | minimum_length | training | 658 | 9.29 | 25.02 | 0.520 |
| 0.55 | 2 | width | training | 588 | 2.52 | 10.32 | 0.200 |
| 0.84 | 0.15 | minimum_length | training | 655 | 6.12 | 38.46 | 0.507 |
| 0.84 | 2 | width | training | 585 | 3.91 | 27.63 | 0.337 |
| 1.5 | 0.15 | minimum_length | training | 654 | 4.10 | 38.49 | 0.633 |
| 1.5 | 2 | width | training | 583 | 3.35 | 23.70 | 0.302 |
| 3 | 2 | width | training | 582 | 3.17 | 19.29 | 0.240 |
| 5 | 0.15 | length | training | 657 | 5.57 | 30.34 | 0.775 |
| 5 | 0.18 | length | training | 648 | 9.76 | 33.72 | 0.451 |
| 5 | 0.25 | length | training | 623 | 6.69 | 24.99 | 0.604 |
| 5 | 0.35 | length | training | 606 | 7.06 | 22.94 | 0.399 |
| 5 | 0.5 | length | training | 596 | 9.60 | 22.87 | 0.267 |
| 5 | 1 | length | training | 589 | 5.52 | 20.70 | 0.204 |
| 5 | 2 | large | training | 580 | 3.10 | 13.80 | 0.146 |
| 0.7 | 0.15 | cell | tuning | 657 | 7.26 | 30.06 | 0.394 |
| 0.79 | 0.15 | cell | tuning | 655 | 6.52 | 35.19 | 0.457 |
| 1 | 0.15 | cell | tuning | 654 | 6.46 | 47.64 | 0.596 |
| 0.42 | 0.15 | corner | heldout | 404 | 6.78 | 34.82 | 0.388 |
| 0.42 | 0.18 | minimum_width | heldout | 401 | 2.84 | 30.79 | 0.414 |
| 0.42 | 0.25 | minimum_width | heldout | 397 | 4.84 | 21.75 | 0.438 |
| 0.42 | 0.35 | minimum_width | heldout | 391 | 5.93 | 20.82 | 0.457 |
| 0.42 | 0.5 | minimum_width | heldout | 389 | 5.44 | 15.37 | 0.607 |
| 0.42 | 1 | minimum_width | heldout | 384 | 3.94 | 22.12 | 0.259 |
| 0.42 | 2 | width | heldout | 381 | 2.15 | 7.13 | 0.275 |
| 0.45 | 0.25 | blind | heldout | 1026 | 4.62 | 33.09 | 0.487 |
| 0.47 | 0.3 | blind | heldout | 1014 | 5.22 | 35.00 | 0.525 |
| 0.5 | 0.7 | blind | heldout | 986 | 5.43 | 16.46 | 0.560 |
| 0.55 | 0.15 | minimum_length | heldout | 408 | 9.15 | 28.15 | 0.381 |
| 0.55 | 2 | width | heldout | 380 | 2.79 | 6.66 | 0.169 |
| 0.6 | 0.18 | blind | heldout | 1042 | 15.36 | 73.40 | 0.304 |
| 0.7 | 0.15 | cell | heldout | 408 | 7.74 | 27.53 | 0.375 |
| 0.79 | 0.15 | cell | heldout | 408 | 7.53 | 32.56 | 0.470 |
| 0.84 | 0.15 | minimum_length | heldout | 406 | 7.35 | 32.94 | 0.390 |
| 0.84 | 2 | width | heldout | 380 | 5.75 | 23.99 | 0.328 |
| 1 | 0.15 | cell | heldout | 405 | 6.56 | 41.04 | 0.506 |
| 1 | 0.7 | between | heldout | 977 | 10.34 | 34.77 | 0.536 |
| 1.2 | 0.15 | blind | heldout | 1059 | 5.00 | 40.78 | 0.613 |
| 1.5 | 0.15 | minimum_length | heldout | 405 | 4.57 | 38.37 | 0.532 |
| 1.5 | 2 | width | heldout | 380 | 4.29 | 21.25 | 0.312 |
| 2 | 0.3 | between | heldout | 1006 | 5.25 | 32.11 | 0.388 |
| 3 | 1.2 | between | heldout | 966 | 6.14 | 28.33 | 0.343 |
| 3 | 2 | width | heldout | 379 | 3.49 | 19.97 | 0.227 |
| 5 | 0.15 | length | heldout | 407 | 5.48 | 32.26 | 0.683 |
| 5 | 0.18 | length | heldout | 403 | 9.12 | 20.83 | 0.343 |
| 5 | 0.25 | length | heldout | 393 | 7.08 | 25.72 | 0.549 |
| 5 | 0.35 | length | heldout | 388 | 8.26 | 17.37 | 0.321 |
| 5 | 0.5 | length | heldout | 384 | 10.10 | 28.04 | 0.261 |
| 5 | 1 | length | heldout | 380 | 6.61 | 18.49 | 0.188 |
| 5 | 2 | large | heldout | 376 | 2.97 | 13.58 | 0.144 |

The held-out sizes with the largest worst error above threshold are 0.6/0.18 um (73.4%), 1/0.15 um (41.0%), 1.2/0.15 um (40.8%).

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 8 | converged | 7.211e-05 | none | none |
| 1 threshold and body | 1 | 110 | 200 | converged | 0.001676 | 5.45 | 0.021 |
| 2 short channel | 1 | 1779 | 441 | converged | 0.1056 | 13.40 | 0.072 |
| 3 narrow width | 1 | 4114 | 285 | converged | 0.4917 | 96.01 | 0.556 |
| 4 output resistance | 1 | 9100 | 600 | stopped at its count | 0.3448 | 115.31 | 0.592 |
| 1 threshold and body | 2 | 110 | 170 | converged | 0.004678 | 15.25 | 0.066 |
| 2 short channel | 2 | 1779 | 273 | converged | 0.1019 | 9.77 | 0.054 |
| 3 narrow width | 2 | 4114 | 235 | converged | 0.2051 | 40.95 | 0.285 |
| 4 output resistance | 2 | 9100 | 600 | stopped at its count | 0.1183 | 36.88 | 0.274 |
| 1 threshold and body | 3 | 110 | 140 | converged | 0.003278 | 8.00 | 0.029 |
| 2 short channel | 3 | 1779 | 315 | converged | 0.09677 | 10.86 | 0.064 |
| 3 narrow width | 3 | 4114 | 132 | converged | 0.1502 | 15.20 | 0.095 |
| 4 output resistance | 3 | 9100 | 286 | converged | 0.1095 | 14.94 | 0.094 |
| 4a joint pass, plain, keeps its end | 1 | 12936 | 6000 | stopped at its count | 0.09496 | 13.80 | 0.142 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 12936 | 6000 | stopped at its count | 0.1743 | 13.72 | 0.123 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 12936 | 6000 | stopped at its count | 0.1688 | 12.44 | 0.106 |
| 5 charge | 1 | 220 | 120 | converged | 0.04169 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2.5% on-current target at every cell size, ranked by their score, and then the others by their on-current error. The tuning set is 1966 points of the sizes 0.7/0.15, 0.79/0.15, 1/0.15 um at the training biases, evaluated with the Python model.

| joint pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|
| none (staged values) | 58.53 | 0.619 | 5.79 | | |
| plain least squares (kept) | 47.64 | 0.596 | 0.78 | 0.09496 | 0.5352 |
| Lp, p = 4 | 70.44 | 0.430 | 4.04 | 0.1743 | 0.8709 |
| Lp, p = 8 | 54.81 | 0.359 | 11.00 | 0.1688 | 0.5992 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| nlx | 3.39819e-09 | lower (0) |
| xj | 3.99022e-07 | upper (4e-07) |
| dwg | -2e-08 | lower (-2e-08) |
| pdiblc1 | 1.18061e-10 | lower (0) |
| drout | 4.99998 | upper (5) |
| a1 | 0.00221727 | lower (0) |
| a2 | 0.204471 | lower (0.2) |
| clc | 4.03783e-15 | lower (0) |
| cle | 2 | upper (2) |
| pbswg | 1.5 | upper (1.5) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 4.29856e-09 | m | 0 | 2.5e-09 to 6e-09 |
| vth0 | -1.10182 | V | 1 | -1.3 to -0.1 |
| k1 | 0.55404 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | -0.0116629 | - | 1 | -0.2 to 0.2 |
| u0 | 0.0121424 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | -6.61457e-11 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 5.71291e-19 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -9.47446e-11 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.211729 | V | 1 | -0.3 to 0 |
| nfactor | 1.18482 | - | 1 | 0.2 to 3 |
| lint | -8.87425e-09 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | 1.86363 | - | 2 | 0 to 20 |
| dvt1 | 0.380959 | - | 2 | 0.05 to 2 |
| dvt2 | -0.0393848 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 3.39819e-09 | m | 2 | 0 to 5e-07 |
| eta0 | 0.175278 | - | 2 | 0 to 2 |
| etab | -0.104979 | 1/V | 2 | -1 to 0 |
| dsub | 0.784882 | - | 2 | 0 to 2 |
| cdsc | 0.00509666 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | -0.000314177 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 294439 | m/s | 2 | 30000 to 300000 |
| a0 | 2.108 | - | 2 | 0 to 5 |
| ags | 0.962425 | 1/V | 2 | 0 to 2 |
| keta | -0.0489781 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 1754.48 | ohm um | 2 | 10 to 2000 |
| prwg | 0.00609231 | 1/V | 2 | -0.4 to 1 |
| prwb | -0.051709 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 2.16034e+17 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 3.99022e-07 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.00119749 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | 2.662e-08 | m | 3 | -5e-08 to 8e-08 |
| k3 | -15.2152 | - | 3 | -20 to 200 |
| k3b | 1.81117 | 1/V | 3 | -10 to 10 |
| w0 | 6.88492e-08 | m | 3 | 1e-08 to 0.0001 |
| dwg | -2e-08 | m/V | 3 | -2e-08 to 2e-08 |
| dwb | -1.48255e-08 | m/V^0.5 | 3 | -2e-08 to 2e-08 |
| dvt0w | -3.52444 | - | 3 | -10 to 10 |
| dvt1w | 2.15899e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.0916699 | 1/V | 3 | -0.5 to 0.5 |
| pclm | 0.974897 | - | 4 | 0.05 to 10 |
| pdiblc1 | 1.18061e-10 | - | 4 | 0 to 2 |
| pdiblc2 | 0.0186835 | - | 4 | 0 to 0.1 |
| pdiblcb | 0.390177 | 1/V | 4 | -1 to 0.5 |
| drout | 4.99998 | - | 4 | 0 to 5 |
| pscbe1 | 6.66635e+09 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 7.32554e-05 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 16.2806 | - | 4 | 0 to 20 |
| a1 | 0.00221727 | 1/V | 4 | 0 to 1 |
| a2 | 0.204471 | - | 4 | 0.2 to 1 |
| cgso | 1.85637e-10 | F/m | 5 | 0 to 1e-09 |
| cgdo | 7.47146e-11 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | -9.30595e-10 | m | 5 | -2e-08 to 5e-08 |
| dwc | -7.60261e-10 | m | 5 | -5e-08 to 8e-08 |
| clc | 4.03783e-15 | m | 5 | 0 to 1e-06 |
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
| cjswg | 1.5308e-10 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.120546 | - | 5 | 0.05 to 0.9 |
| pbswg | 1.5 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |
