# sky130 pfet_01v8

Written by `muster-card check sky130` at commit 377f95f, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__pfet_01v8`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 81.4% at 0.42/0.15 um, sweep 3, Vgs -0.775 V, Vds -1.8 V, Vbs 1.125 V (bound 5%), and below threshold 1.12 decades at 5/0.25 um, sweep 3, Vgs -0.425 V, Vds -1.8 V, Vbs 1.125 V (bound 0.03 decades). The smallest channel current judged is 1.13e-13 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 64.7% at 0.7/0.2 um, sweep 3, Vgs -0.9 V, Vds -1.8 V, Vbs 0.9 V, and below threshold 0.613 decades at 0.7/0.2 um, sweep 3, Vgs -0.25 V, Vds -1.8 V, Vbs 0 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3517 | % | 62.1 | 6.5 |
| linear | training | 2738 | % | 59.9 | 5 |
| linear | tuning | 482 | % | 57.7 | 5.76 |
| saturation | heldout | 10945 | % | 81.4 | 5.74 |
| saturation | training | 7248 | % | 98.4 | 4.92 |
| saturation | tuning | 1277 | % | 64.7 | 7.94 |
| subthreshold | heldout | 4080 | decades | 1.12 | 0.11 |
| subthreshold | training | 3658 | decades | 1.18 | 0.0977 |
| subthreshold | tuning | 773 | decades | 0.613 | 0.124 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sky130/pfet_01v8-errors.png and build/reports/sky130/pfet_01v8-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 38676 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 1.33e-14 | 0.0001 | 0.55/2 um, sweep 3, Vgs -1.175 V, Vds -1.8 V, Vbs 1.125 V |
| current_below | 5.95e-13 | 0.001 | 5/0.5 um, sweep 3, Vgs -0.8 V, Vds -1.8 V, Vbs 1.8 V |
| vth | 4.44e-16 | 0.0001 | 0.42/0.15 um, sweep 4, Vgs -1 V, Vds -0.7 V, Vbs 1.8 V |
| vdsat | 8.1e-15 | 0.0001 | 0.42/2 um, sweep 1, Vgs -1.2 V, Vds -0.05 V, Vbs 1.35 V |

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
| L at W = 5 um | linear | 0.08 | percent | 0.58 | 17 |
| L at W = 5 um | subthreshold | 0.00918 | decades | 0.295 | 17 |
| L at W = 0.42 um | on | 0.796 | percent | 0.225 | 17 |
| L at W = 0.42 um | linear | 0.628 | percent | 0.225 | 17 |
| L at W = 0.42 um | subthreshold | 0.0164 | decades | 0.401 | 17 |
| W at L = 2 um | on | 0.231 | percent | 3.341 | 14 |
| W at L = 2 um | linear | 0.325 | percent | 2.007 | 14 |
| W at L = 2 um | subthreshold | 0.0268 | decades | 2.007 | 14 |
| W at L = 0.15 um | on | 0.597 | percent | 2.007 | 14 |
| W at L = 0.15 um | linear | 0.562 | percent | 2.007 | 14 |
| W at L = 0.15 um | subthreshold | 0.014 | decades | 2.007 | 14 |

## Design targets at the proof cells' sizes

No proof cell uses this family, so the table gives the same figures at its tuning sizes for comparison, and no target applies. On-current is at |Vgs| = |Vds| = Vdd and zero body bias, and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0.

| w_um | l_um | kit_on_uA | card_on_uA | on_error_pct | kit_cgg_fF | card_cgg_fF | cgg_error_pct |
|---|---|---|---|---|---|---|---|
| 0.7 | 0.2 | 85.53 | 85.74 | +0.25 | 1.217 | 1.223 | +0.48 |
| 1.8 | 0.4 | 100.95 | 97.29 | -3.62 | 5.804 | 5.754 | -0.85 |
| 0.75 | 0.8 | 23.07 | 21.65 | -6.16 | 4.684 | 4.696 | +0.27 |
| 3.5 | 1.5 | 47.67 | 47.70 | +0.05 | 40.235 | 39.557 | -1.69 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | 704 | 6.28 | 98.39 | 0.719 |
| 0.42 | 0.18 | minimum_width | training | 689 | 4.95 | 41.80 | 0.643 |
| 0.42 | 0.25 | minimum_width | training | 668 | 9.75 | 39.67 | 1.056 |
| 0.42 | 0.35 | minimum_width | training | 648 | 3.25 | 32.70 | 0.895 |
| 0.42 | 0.5 | minimum_width | training | 635 | 4.91 | 18.05 | 0.530 |
| 0.42 | 1 | minimum_width | training | 624 | 6.62 | 41.11 | 0.469 |
| 0.42 | 2 | width | training | 612 | 5.12 | 15.95 | 0.274 |
| 0.55 | 0.15 | minimum_length | training | 709 | 5.78 | 67.72 | 0.563 |
| 0.55 | 2 | width | training | 613 | 4.82 | 17.02 | 0.232 |
| 0.84 | 0.15 | minimum_length | training | 710 | 5.00 | 56.56 | 0.757 |
| 0.84 | 2 | width | training | 607 | 5.03 | 21.54 | 0.236 |
| 1.5 | 0.15 | minimum_length | training | 712 | 4.32 | 59.91 | 0.903 |
| 1.5 | 2 | width | training | 602 | 2.85 | 17.54 | 0.151 |
| 3 | 2 | width | training | 599 | 2.16 | 11.36 | 0.143 |
| 5 | 0.15 | length | training | 714 | 8.02 | 57.10 | 1.034 |
| 5 | 0.18 | length | training | 684 | 5.52 | 57.76 | 1.131 |
| 5 | 0.25 | length | training | 651 | 4.24 | 32.77 | 1.176 |
| 5 | 0.35 | length | training | 633 | 4.75 | 29.90 | 0.526 |
| 5 | 0.5 | length | training | 622 | 7.25 | 36.23 | 0.269 |
| 5 | 1 | length | training | 606 | 4.23 | 21.15 | 0.139 |
| 5 | 2 | large | training | 602 | 2.76 | 19.84 | 0.319 |
| 0.7 | 0.2 | tuning | tuning | 681 | 12.59 | 64.72 | 0.613 |
| 0.75 | 0.8 | tuning | tuning | 618 | 8.49 | 30.83 | 0.388 |
| 1.8 | 0.4 | tuning | tuning | 630 | 3.76 | 34.58 | 0.509 |
| 3.5 | 1.5 | tuning | tuning | 603 | 2.05 | 13.95 | 0.152 |
| 0.42 | 0.15 | corner | heldout | 426 | 6.15 | 81.37 | 0.602 |
| 0.42 | 0.18 | minimum_width | heldout | 419 | 4.50 | 21.84 | 0.471 |
| 0.42 | 0.25 | minimum_width | heldout | 411 | 9.75 | 64.08 | 0.863 |
| 0.42 | 0.35 | minimum_width | heldout | 405 | 3.28 | 20.57 | 0.768 |
| 0.42 | 0.5 | minimum_width | heldout | 399 | 5.00 | 10.02 | 0.475 |
| 0.42 | 1 | minimum_width | heldout | 394 | 6.81 | 33.93 | 0.458 |
| 0.42 | 2 | width | heldout | 390 | 4.11 | 14.69 | 0.221 |
| 0.45 | 0.25 | blind | heldout | 1079 | 13.65 | 74.95 | 1.092 |
| 0.47 | 0.3 | blind | heldout | 1061 | 7.38 | 45.96 | 1.091 |
| 0.5 | 0.7 | blind | heldout | 1020 | 6.71 | 14.42 | 0.441 |
| 0.55 | 0.15 | minimum_length | heldout | 427 | 5.45 | 68.71 | 0.337 |
| 0.55 | 2 | width | heldout | 391 | 4.43 | 16.17 | 0.212 |
| 0.6 | 0.18 | blind | heldout | 1112 | 8.98 | 60.18 | 0.666 |
| 0.7 | 0.2 | tuning | heldout | 416 | 12.91 | 61.55 | 0.387 |
| 0.75 | 0.8 | tuning | heldout | 391 | 8.99 | 31.98 | 0.381 |
| 0.84 | 0.15 | minimum_length | heldout | 428 | 4.19 | 46.98 | 0.650 |
| 0.84 | 2 | width | heldout | 387 | 5.53 | 22.78 | 0.199 |
| 1 | 0.7 | between | heldout | 1009 | 9.47 | 41.41 | 0.406 |
| 1.2 | 0.15 | blind | heldout | 1140 | 4.38 | 62.07 | 0.906 |
| 1.5 | 0.15 | minimum_length | heldout | 428 | 4.58 | 52.68 | 0.779 |
| 1.5 | 2 | width | heldout | 386 | 2.88 | 12.17 | 0.102 |
| 1.8 | 0.4 | tuning | heldout | 396 | 5.53 | 30.81 | 0.456 |
| 2 | 0.3 | between | heldout | 1047 | 3.51 | 27.72 | 0.501 |
| 3 | 1.2 | between | heldout | 993 | 3.21 | 21.74 | 0.241 |
| 3 | 2 | width | heldout | 385 | 1.91 | 7.97 | 0.153 |
| 3.5 | 1.5 | tuning | heldout | 387 | 1.73 | 9.38 | 0.126 |
| 5 | 0.15 | length | heldout | 429 | 8.13 | 51.70 | 0.903 |
| 5 | 0.18 | length | heldout | 418 | 5.47 | 49.66 | 1.103 |
| 5 | 0.25 | length | heldout | 406 | 3.51 | 24.96 | 1.121 |
| 5 | 0.35 | length | heldout | 398 | 4.95 | 23.76 | 0.467 |
| 5 | 0.5 | length | heldout | 392 | 7.88 | 30.92 | 0.250 |
| 5 | 1 | length | heldout | 388 | 4.98 | 16.58 | 0.141 |
| 5 | 2 | large | heldout | 384 | 2.77 | 14.48 | 0.267 |

The held-out sizes with the largest worst error above threshold are 0.42/0.15 um (81.4%), 0.45/0.25 um (74.9%), 0.55/0.15 um (68.7%).

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 8 | converged | 4.782e-05 | none | none |
| 1 threshold and body | 1 | 121 | 200 | converged | 0.001331 | 4.74 | 0.011 |
| 2 short channel | 1 | 1992 | 462 | converged | 0.1417 | 13.29 | 0.063 |
| 3 narrow width | 1 | 4684 | 202 | converged | 0.3781 | 147.82 | 0.750 |
| 4 output resistance | 1 | 9368 | 221 | converged | 0.1966 | 137.26 | 0.740 |
| 1 threshold and body | 2 | 121 | 160 | converged | 0.00469 | 10.43 | 0.032 |
| 2 short channel | 2 | 1992 | 210 | converged | 0.134 | 9.48 | 0.044 |
| 3 narrow width | 2 | 4684 | 132 | converged | 0.2232 | 20.66 | 0.113 |
| 4 output resistance | 2 | 9368 | 600 | stopped at its count | 0.1346 | 21.00 | 0.113 |
| 1 threshold and body | 3 | 121 | 110 | converged | 0.0017 | 4.61 | 0.012 |
| 2 short channel | 3 | 1992 | 210 | converged | 0.1345 | 8.05 | 0.045 |
| 3 narrow width | 3 | 4684 | 122 | converged | 0.2193 | 12.76 | 0.080 |
| 4 output resistance | 3 | 9368 | 365 | converged | 0.1262 | 14.61 | 0.080 |
| 4a joint pass, plain, keeps its end | 1 | 13640 | 6000 | stopped at its count | 0.1209 | 19.84 | 0.318 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 13640 | 6000 | stopped at its count | 0.2281 | 12.74 | 0.189 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 13640 | 6000 | stopped at its count | 0.2526 | 22.30 | 0.149 |
| 5 charge | 1 | 220 | 122 | converged | 0.1201 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. No proof cell uses this family, so no on-current target applies and the score alone ranks them. The tuning set is 2532 points of the sizes 0.7/0.2, 0.75/0.8, 1.8/0.4, 3.5/1.5 um at the training biases, evaluated with the Python model.

| joint pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|
| none (staged values) | 66.53 | 0.764 | 12.25 | | |
| plain least squares (kept) | 64.72 | 0.613 | 6.16 | 0.1209 | 0.8117 |
| Lp, p = 4 | 68.99 | 0.618 | 17.54 | 0.2281 | 1.57 |
| Lp, p = 8 | 49.30 | 0.641 | 16.08 | 0.2526 | 1.16 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| nlx | 1.74494e-09 | lower (0) |
| rdsw | 1929.17 | upper (2000) |
| xj | 3.97261e-07 | upper (4e-07) |
| k3 | -18.4234 | lower (-20) |
| dwg | -2e-08 | lower (-2e-08) |
| pdiblcb | 0.499705 | upper (0.5) |
| drout | 4.95393 | upper (5) |
| a2 | 0.2 | lower (0.2) |
| cgso | 4.5058e-27 | lower (0) |
| pbswg | 1.5 | upper (1.5) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 4.31137e-09 | m | 0 | 2.5e-09 to 6e-09 |
| vth0 | -1.05218 | V | 1 | -1.3 to -0.1 |
| k1 | 0.484754 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | 0.00478827 | - | 1 | -0.2 to 0.2 |
| u0 | 0.00925008 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | -6.22269e-10 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 7.71362e-19 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -5.34715e-11 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.241095 | V | 1 | -0.3 to 0 |
| nfactor | 1.60862 | - | 1 | 0.2 to 3 |
| lint | 1.75401e-08 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | 1.648 | - | 2 | 0 to 20 |
| dvt1 | 0.462283 | - | 2 | 0.05 to 2 |
| dvt2 | -0.0616264 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 1.74494e-09 | m | 2 | 0 to 5e-07 |
| eta0 | 1.71722 | - | 2 | 0 to 2 |
| etab | -0.989608 | 1/V | 2 | -1 to 0 |
| dsub | 1.85969 | - | 2 | 0 to 2 |
| cdsc | 0.00889672 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | 0.000746154 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 54182.1 | m/s | 2 | 30000 to 300000 |
| a0 | 1.40123 | - | 2 | 0 to 5 |
| ags | 0.46924 | 1/V | 2 | 0 to 2 |
| keta | -0.0350944 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 1929.17 | ohm um | 2 | 10 to 2000 |
| prwg | -0.0431885 | 1/V | 2 | -0.4 to 1 |
| prwb | -0.160528 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 2.20252e+17 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 3.97261e-07 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.00239857 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | 3.41363e-08 | m | 3 | -5e-08 to 8e-08 |
| k3 | -18.4234 | - | 3 | -20 to 200 |
| k3b | 2.61424 | 1/V | 3 | -10 to 10 |
| w0 | 1.01188e-07 | m | 3 | 1e-08 to 0.0001 |
| dwg | -2e-08 | m/V | 3 | -2e-08 to 2e-08 |
| dwb | 7.48371e-09 | m/V^0.5 | 3 | -2e-08 to 2e-08 |
| dvt0w | -3.08185 | - | 3 | -10 to 10 |
| dvt1w | 2.53527e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.167113 | 1/V | 3 | -0.5 to 0.5 |
| pclm | 1.8811 | - | 4 | 0.05 to 10 |
| pdiblc1 | 0.309095 | - | 4 | 0 to 2 |
| pdiblc2 | 0.00546952 | - | 4 | 0 to 0.1 |
| pdiblcb | 0.499705 | 1/V | 4 | -1 to 0.5 |
| drout | 4.95393 | - | 4 | 0 to 5 |
| pscbe1 | 7.90347e+09 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 1.70406e-09 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 0.507743 | - | 4 | 0 to 20 |
| a1 | 0.517685 | 1/V | 4 | 0 to 1 |
| a2 | 0.2 | - | 4 | 0.2 to 1 |
| cgso | 4.5058e-27 | F/m | 5 | 0 to 1e-09 |
| cgdo | 6.43686e-11 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | -1.05915e-08 | m | 5 | -2e-08 to 5e-08 |
| dwc | -8.31162e-09 | m | 5 | -5e-08 to 8e-08 |
| clc | 3.98467e-07 | m | 5 | 0 to 1e-06 |
| cle | 1.68801 | - | 5 | 0 to 2 |
| cgsl | 0 | F/m | 5 | 0 to 1e-09 |
| cgdl | 0 | F/m | 5 | 0 to 1e-09 |
| ckappa | 0.6 | V | 5 | 0.2 to 2 |
| cj | 0.001 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.4 | - | 5 | 0.1 to 0.9 |
| pb | 0.8 | V | 5 | 0.3 to 1.5 |
| cjsw | 2e-10 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.3 | - | 5 | 0.05 to 0.9 |
| pbsw | 0.8 | V | 5 | 0.3 to 1.5 |
| cjswg | 1.37812e-10 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.270162 | - | 5 | 0.05 to 0.9 |
| pbswg | 1.5 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |
