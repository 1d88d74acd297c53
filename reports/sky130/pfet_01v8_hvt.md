# sky130 pfet_01v8_hvt

Written by `muster-card check sky130` at commit d9dcd53, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__pfet_01v8_hvt`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 72.6% at 0.6/0.18 um, sweep 3, Vgs -1.05 V, Vds -1.8 V, Vbs 1.35 V (bound 5%), and below threshold 0.685 decades at 5/0.15 um, sweep 1, Vgs -0.225 V, Vds -0.05 V, Vbs 0.225 V (bound 0.03 decades). The smallest channel current judged is 8.64e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 47.6% at 1/0.15 um, sweep 1, Vgs -0.9 V, Vds -0.05 V, Vbs 0 V, and below threshold 0.596 decades at 1/0.15 um, sweep 1, Vgs -0.3 V, Vds -0.05 V, Vbs 0.45 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3194 | % | 41 | 4.59 |
| linear | training | 2453 | % | 38.4 | 4.19 |
| linear | tuning | 434 | % | 47.6 | 6.9 |
| saturation | heldout | 9915 | % | 72.6 | 6.48 |
| saturation | training | 6395 | % | 43.5 | 5.24 |
| saturation | tuning | 1078 | % | 38 | 6.57 |
| subthreshold | heldout | 4404 | decades | 0.685 | 0.116 |
| subthreshold | training | 4094 | decades | 0.771 | 0.091 |
| subthreshold | tuning | 454 | decades | 0.596 | 0.0691 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sky130/pfet_01v8_hvt-errors.png and build/reports/sky130/pfet_01v8_hvt-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 37504 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 1.61e-14 | 0.0001 | 1.5/2 um, sweep 1, Vgs -1.325 V, Vds -0.05 V, Vbs 1.125 V |
| current_below | 1.22e-12 | 0.001 | 1.5/2 um, sweep 3, Vgs -0.8 V, Vds -1.8 V, Vbs 1.35 V |
| vth | 5.55e-16 | 0.0001 | 0.42/0.15 um, sweep 2, Vgs -1 V, Vds -0.15 V, Vbs 0 V |
| vdsat | 3.24e-14 | 0.0001 | 3/2 um, sweep 4, Vgs -1.1 V, Vds -0.325 V, Vbs 1.8 V |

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
| 0.7 | 0.15 | 93.64 | 93.57 | -0.07 | 0.944 | 0.977 | +3.50 |
| 0.79 | 0.15 | 105.95 | 105.50 | -0.42 | 1.066 | 1.103 | +3.49 |
| 1 | 0.15 | 133.73 | 132.60 | -0.85 | 1.348 | 1.395 | +3.47 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | 649 | 6.59 | 43.49 | 0.487 |
| 0.42 | 0.18 | minimum_width | training | 643 | 3.42 | 30.67 | 0.494 |
| 0.42 | 0.25 | minimum_width | training | 632 | 5.80 | 21.38 | 0.572 |
| 0.42 | 0.35 | minimum_width | training | 619 | 5.22 | 19.92 | 0.627 |
| 0.42 | 0.5 | minimum_width | training | 610 | 4.34 | 12.16 | 0.763 |
| 0.42 | 1 | minimum_width | training | 597 | 4.43 | 26.45 | 0.324 |
| 0.42 | 2 | width | training | 588 | 2.16 | 10.40 | 0.378 |
| 0.55 | 0.15 | minimum_length | training | 658 | 9.22 | 24.96 | 0.526 |
| 0.55 | 2 | width | training | 588 | 2.49 | 10.63 | 0.198 |
| 0.84 | 0.15 | minimum_length | training | 655 | 6.04 | 38.38 | 0.503 |
| 0.84 | 2 | width | training | 585 | 3.83 | 27.82 | 0.336 |
| 1.5 | 0.15 | minimum_length | training | 654 | 4.09 | 38.43 | 0.633 |
| 1.5 | 2 | width | training | 583 | 3.35 | 23.76 | 0.301 |
| 3 | 2 | width | training | 582 | 3.21 | 19.39 | 0.240 |
| 5 | 0.15 | length | training | 657 | 5.64 | 30.27 | 0.771 |
| 5 | 0.18 | length | training | 648 | 9.84 | 33.85 | 0.448 |
| 5 | 0.25 | length | training | 623 | 6.67 | 24.91 | 0.595 |
| 5 | 0.35 | length | training | 606 | 7.06 | 22.70 | 0.395 |
| 5 | 0.5 | length | training | 596 | 9.53 | 22.91 | 0.266 |
| 5 | 1 | length | training | 589 | 5.40 | 20.76 | 0.203 |
| 5 | 2 | large | training | 580 | 3.11 | 14.09 | 0.149 |
| 0.7 | 0.15 | cell | tuning | 657 | 7.09 | 30.00 | 0.401 |
| 0.79 | 0.15 | cell | tuning | 655 | 6.32 | 35.11 | 0.452 |
| 1 | 0.15 | cell | tuning | 654 | 6.41 | 47.57 | 0.596 |
| 0.42 | 0.15 | corner | heldout | 404 | 6.71 | 34.04 | 0.390 |
| 0.42 | 0.18 | minimum_width | heldout | 401 | 2.83 | 29.94 | 0.413 |
| 0.42 | 0.25 | minimum_width | heldout | 397 | 4.81 | 21.28 | 0.438 |
| 0.42 | 0.35 | minimum_width | heldout | 391 | 5.90 | 20.39 | 0.457 |
| 0.42 | 0.5 | minimum_width | heldout | 389 | 5.34 | 14.77 | 0.607 |
| 0.42 | 1 | minimum_width | heldout | 384 | 3.84 | 22.13 | 0.258 |
| 0.42 | 2 | width | heldout | 381 | 2.05 | 7.08 | 0.274 |
| 0.45 | 0.25 | blind | heldout | 1026 | 4.56 | 32.70 | 0.486 |
| 0.47 | 0.3 | blind | heldout | 1014 | 5.15 | 34.62 | 0.524 |
| 0.5 | 0.7 | blind | heldout | 986 | 5.49 | 16.49 | 0.559 |
| 0.55 | 0.15 | minimum_length | heldout | 408 | 9.13 | 28.34 | 0.384 |
| 0.55 | 2 | width | heldout | 380 | 2.82 | 6.90 | 0.167 |
| 0.6 | 0.18 | blind | heldout | 1042 | 15.25 | 72.56 | 0.299 |
| 0.7 | 0.15 | cell | heldout | 408 | 7.65 | 27.47 | 0.377 |
| 0.79 | 0.15 | cell | heldout | 408 | 7.46 | 32.50 | 0.472 |
| 0.84 | 0.15 | minimum_length | heldout | 406 | 7.42 | 32.89 | 0.391 |
| 0.84 | 2 | width | heldout | 380 | 5.76 | 24.05 | 0.327 |
| 1 | 0.15 | cell | heldout | 405 | 6.52 | 40.99 | 0.508 |
| 1 | 0.7 | between | heldout | 977 | 10.33 | 34.98 | 0.534 |
| 1.2 | 0.15 | blind | heldout | 1059 | 5.01 | 40.71 | 0.613 |
| 1.5 | 0.15 | minimum_length | heldout | 405 | 4.59 | 38.33 | 0.533 |
| 1.5 | 2 | width | heldout | 380 | 4.27 | 21.27 | 0.310 |
| 2 | 0.3 | between | heldout | 1006 | 5.19 | 31.80 | 0.382 |
| 3 | 1.2 | between | heldout | 966 | 6.05 | 28.39 | 0.342 |
| 3 | 2 | width | heldout | 379 | 3.51 | 20.12 | 0.225 |
| 5 | 0.15 | length | heldout | 407 | 5.50 | 32.21 | 0.685 |
| 5 | 0.18 | length | heldout | 403 | 9.14 | 21.00 | 0.338 |
| 5 | 0.25 | length | heldout | 393 | 7.05 | 25.38 | 0.546 |
| 5 | 0.35 | length | heldout | 388 | 8.17 | 17.38 | 0.320 |
| 5 | 0.5 | length | heldout | 384 | 10.07 | 28.03 | 0.260 |
| 5 | 1 | length | heldout | 380 | 6.63 | 18.40 | 0.187 |
| 5 | 2 | large | heldout | 376 | 2.97 | 13.88 | 0.147 |

The held-out sizes with the largest worst error above threshold are 0.6/0.18 um (72.6%), 1/0.15 um (41.0%), 1.2/0.15 um (40.7%).

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 8 | converged | 7.211e-05 | none | none |
| 1 threshold and body | 1 | 110 | 210 | converged | 0.001676 | 5.45 | 0.021 |
| 2 short channel | 1 | 1779 | 441 | converged | 0.1056 | 13.40 | 0.072 |
| 3 narrow width | 1 | 4114 | 274 | converged | 0.4917 | 96.01 | 0.556 |
| 4 output resistance | 1 | 9100 | 600 | stopped at its count | 0.3448 | 115.32 | 0.592 |
| 1 threshold and body | 2 | 110 | 170 | converged | 0.004678 | 15.25 | 0.066 |
| 2 short channel | 2 | 1779 | 273 | converged | 0.1019 | 9.77 | 0.054 |
| 3 narrow width | 2 | 4114 | 235 | converged | 0.2051 | 40.94 | 0.285 |
| 4 output resistance | 2 | 9100 | 600 | stopped at its count | 0.1183 | 36.87 | 0.274 |
| 1 threshold and body | 3 | 110 | 140 | converged | 0.003278 | 8.00 | 0.029 |
| 2 short channel | 3 | 1779 | 315 | converged | 0.09677 | 10.86 | 0.064 |
| 3 narrow width | 3 | 4114 | 132 | converged | 0.1502 | 15.20 | 0.095 |
| 4 output resistance | 3 | 9100 | 286 | converged | 0.1095 | 14.94 | 0.094 |
| 4a joint pass, plain, keeps its end | 1 | 12936 | 6000 | stopped at its count | 0.09489 | 14.09 | 0.145 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 12936 | 6000 | stopped at its count | 0.1743 | 13.72 | 0.123 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 12936 | 6000 | stopped at its count | 0.17 | 12.57 | 0.106 |
| 5 charge | 1 | 220 | 124 | converged | 0.04144 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2.5% on-current target at every cell size, ranked by their score, and then the others by their on-current error. The tuning set is 1966 points of the sizes 0.7/0.15, 0.79/0.15, 1/0.15 um at the training biases, evaluated with the Python model.

| joint pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|
| none (staged values) | 58.53 | 0.619 | 5.79 | | |
| plain least squares (kept) | 47.57 | 0.596 | 0.85 | 0.09489 | 0.5319 |
| Lp, p = 4 | 70.44 | 0.430 | 4.04 | 0.1743 | 0.8709 |
| Lp, p = 8 | 55.28 | 0.359 | 10.46 | 0.17 | 0.596 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| nlx | 3.82878e-09 | lower (0) |
| xj | 3.99007e-07 | upper (4e-07) |
| dwg | -2e-08 | lower (-2e-08) |
| pdiblc1 | 1.1673e-10 | lower (0) |
| drout | 4.97947 | upper (5) |
| a1 | 0.00168177 | lower (0) |
| a2 | 0.204607 | lower (0.2) |
| clc | 1.58121e-13 | lower (0) |
| pbswg | 1.5 | upper (1.5) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 4.29856e-09 | m | 0 | 2.5e-09 to 6e-09 |
| vth0 | -1.10172 | V | 1 | -1.3 to -0.1 |
| k1 | 0.554268 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | -0.0116786 | - | 1 | -0.2 to 0.2 |
| u0 | 0.0121246 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | -6.95511e-11 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 5.69752e-19 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -9.45435e-11 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.211854 | V | 1 | -0.3 to 0 |
| nfactor | 1.18677 | - | 1 | 0.2 to 3 |
| lint | -8.92076e-09 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | 1.86848 | - | 2 | 0 to 20 |
| dvt1 | 0.380916 | - | 2 | 0.05 to 2 |
| dvt2 | -0.0395473 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 3.82878e-09 | m | 2 | 0 to 5e-07 |
| eta0 | 0.174302 | - | 2 | 0 to 2 |
| etab | -0.105589 | 1/V | 2 | -1 to 0 |
| dsub | 0.78586 | - | 2 | 0 to 2 |
| cdsc | 0.00510675 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | -0.000333847 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 293942 | m/s | 2 | 30000 to 300000 |
| a0 | 2.10347 | - | 2 | 0 to 5 |
| ags | 0.953155 | 1/V | 2 | 0 to 2 |
| keta | -0.0479187 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 1755.64 | ohm um | 2 | 10 to 2000 |
| prwg | 0.0102156 | 1/V | 2 | -0.4 to 1 |
| prwb | -0.0474494 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 2.15664e+17 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 3.99007e-07 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.00122879 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | 2.64554e-08 | m | 3 | -5e-08 to 8e-08 |
| k3 | -15.2254 | - | 3 | -20 to 200 |
| k3b | 1.8121 | 1/V | 3 | -10 to 10 |
| w0 | 6.91904e-08 | m | 3 | 1e-08 to 0.0001 |
| dwg | -2e-08 | m/V | 3 | -2e-08 to 2e-08 |
| dwb | -1.45803e-08 | m/V^0.5 | 3 | -2e-08 to 2e-08 |
| dvt0w | -3.52747 | - | 3 | -10 to 10 |
| dvt1w | 2.15787e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.09202 | 1/V | 3 | -0.5 to 0.5 |
| pclm | 0.98749 | - | 4 | 0.05 to 10 |
| pdiblc1 | 1.1673e-10 | - | 4 | 0 to 2 |
| pdiblc2 | 0.0189189 | - | 4 | 0 to 0.1 |
| pdiblcb | 0.391605 | 1/V | 4 | -1 to 0.5 |
| drout | 4.97947 | - | 4 | 0 to 5 |
| pscbe1 | 6.03974e+09 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 5.88737e-07 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 16.2345 | - | 4 | 0 to 20 |
| a1 | 0.00168177 | 1/V | 4 | 0 to 1 |
| a2 | 0.204607 | - | 4 | 0.2 to 1 |
| cgso | 1.85331e-10 | F/m | 5 | 0 to 1e-09 |
| cgdo | 7.47018e-11 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | -9.60813e-10 | m | 5 | -2e-08 to 5e-08 |
| dwc | -7.62761e-10 | m | 5 | -5e-08 to 8e-08 |
| clc | 1.58121e-13 | m | 5 | 0 to 1e-06 |
| cle | 1.96802 | - | 5 | 0 to 2 |
| cgsl | 0 | F/m | 5 | 0 to 1e-09 |
| cgdl | 0 | F/m | 5 | 0 to 1e-09 |
| ckappa | 0.6 | V | 5 | 0.2 to 2 |
| cj | 0.001 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.4 | - | 5 | 0.1 to 0.9 |
| pb | 0.8 | V | 5 | 0.3 to 1.5 |
| cjsw | 2e-10 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.3 | - | 5 | 0.05 to 0.9 |
| pbsw | 0.8 | V | 5 | 0.3 to 1.5 |
| cjswg | 1.53099e-10 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.120698 | - | 5 | 0.05 to 0.9 |
| pbswg | 1.5 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |
