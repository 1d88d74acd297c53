# sky130 pfet_01v8

Written by `muster-card check sky130` at commit d9dcd53, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__pfet_01v8`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 82.2% at 0.42/0.15 um, sweep 3, Vgs -0.775 V, Vds -1.8 V, Vbs 1.125 V (bound 5%), and below threshold 1.13 decades at 5/0.25 um, sweep 3, Vgs -0.425 V, Vds -1.8 V, Vbs 1.125 V (bound 0.03 decades). The smallest channel current judged is 1.13e-13 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 62.3% at 0.7/0.2 um, sweep 3, Vgs -0.9 V, Vds -1.8 V, Vbs 0.9 V, and below threshold 0.62 decades at 0.7/0.2 um, sweep 3, Vgs -0.25 V, Vds -1.8 V, Vbs 0 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3488 | % | 64.7 | 6.61 |
| linear | training | 2716 | % | 62.3 | 5.16 |
| linear | tuning | 480 | % | 58.8 | 5.66 |
| saturation | heldout | 10974 | % | 82.2 | 5.79 |
| saturation | training | 7270 | % | 101 | 4.98 |
| saturation | tuning | 1279 | % | 62.3 | 7.79 |
| subthreshold | heldout | 4080 | decades | 1.13 | 0.111 |
| subthreshold | training | 3658 | decades | 1.18 | 0.0988 |
| subthreshold | tuning | 773 | decades | 0.62 | 0.122 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sky130/pfet_01v8-errors.png and build/reports/sky130/pfet_01v8-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 38676 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 1.69e-14 | 0.0001 | 5/1 um, sweep 3, Vgs -1.4 V, Vds -1.8 V, Vbs 1.8 V |
| current_below | 4.45e-13 | 0.001 | 0.5/0.7 um, sweep 3, Vgs -0.65 V, Vds -1.8 V, Vbs 1.35 V |
| vth | 8.88e-16 | 0.0001 | 0.42/0.15 um, sweep 3, Vgs -0.025 V, Vds -1.8 V, Vbs 0.225 V |
| vdsat | 8.55e-15 | 0.0001 | 1.5/2 um, sweep 3, Vgs -1.075 V, Vds -1.8 V, Vbs 0.225 V |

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
| L at W = 5 um | on | 0.441 | percent | 0.801 | 17 |
| L at W = 5 um | linear | 0.0797 | percent | 0.58 | 17 |
| L at W = 5 um | subthreshold | 0.0089 | decades | 0.295 | 17 |
| L at W = 0.42 um | on | 0.801 | percent | 0.225 | 17 |
| L at W = 0.42 um | linear | 0.63 | percent | 0.225 | 17 |
| L at W = 0.42 um | subthreshold | 0.0168 | decades | 0.401 | 17 |
| W at L = 2 um | on | 0.232 | percent | 3.341 | 14 |
| W at L = 2 um | linear | 0.325 | percent | 2.007 | 14 |
| W at L = 2 um | subthreshold | 0.0268 | decades | 2.007 | 14 |
| W at L = 0.15 um | on | 0.598 | percent | 2.007 | 14 |
| W at L = 0.15 um | linear | 0.562 | percent | 2.007 | 14 |
| W at L = 0.15 um | subthreshold | 0.0141 | decades | 2.007 | 14 |

## Design targets at the proof cells' sizes

No proof cell uses this family, so the table gives the same figures at its tuning sizes for comparison, and no target applies. On-current is at |Vgs| = |Vds| = Vdd and zero body bias, and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0.

| w_um | l_um | kit_on_uA | card_on_uA | on_error_pct | kit_cgg_fF | card_cgg_fF | cgg_error_pct |
|---|---|---|---|---|---|---|---|
| 0.7 | 0.2 | 85.53 | 85.35 | -0.21 | 1.217 | 1.224 | +0.58 |
| 1.8 | 0.4 | 100.95 | 97.00 | -3.90 | 5.804 | 5.757 | -0.81 |
| 0.75 | 0.8 | 23.07 | 21.56 | -6.52 | 4.684 | 4.697 | +0.29 |
| 3.5 | 1.5 | 47.67 | 47.59 | -0.17 | 40.235 | 39.557 | -1.68 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | 704 | 6.39 | 101.08 | 0.725 |
| 0.42 | 0.18 | minimum_width | training | 689 | 5.37 | 43.89 | 0.640 |
| 0.42 | 0.25 | minimum_width | training | 668 | 10.08 | 41.80 | 1.055 |
| 0.42 | 0.35 | minimum_width | training | 648 | 3.41 | 33.70 | 0.898 |
| 0.42 | 0.5 | minimum_width | training | 635 | 4.91 | 18.15 | 0.541 |
| 0.42 | 1 | minimum_width | training | 624 | 6.74 | 40.72 | 0.470 |
| 0.42 | 2 | width | training | 612 | 5.19 | 16.05 | 0.276 |
| 0.55 | 0.15 | minimum_length | training | 709 | 5.95 | 69.03 | 0.560 |
| 0.55 | 2 | width | training | 613 | 4.99 | 16.75 | 0.234 |
| 0.84 | 0.15 | minimum_length | training | 710 | 5.19 | 58.15 | 0.749 |
| 0.84 | 2 | width | training | 607 | 5.16 | 22.04 | 0.239 |
| 1.5 | 0.15 | minimum_length | training | 712 | 4.40 | 62.27 | 0.897 |
| 1.5 | 2 | width | training | 602 | 2.79 | 17.72 | 0.151 |
| 3 | 2 | width | training | 599 | 1.99 | 11.21 | 0.140 |
| 5 | 0.15 | length | training | 714 | 7.93 | 59.88 | 1.030 |
| 5 | 0.18 | length | training | 684 | 5.68 | 55.74 | 1.128 |
| 5 | 0.25 | length | training | 651 | 4.28 | 32.60 | 1.184 |
| 5 | 0.35 | length | training | 633 | 4.72 | 30.33 | 0.535 |
| 5 | 0.5 | length | training | 622 | 7.03 | 36.49 | 0.274 |
| 5 | 1 | length | training | 606 | 4.05 | 20.97 | 0.135 |
| 5 | 2 | large | training | 602 | 3.08 | 20.01 | 0.314 |
| 0.7 | 0.2 | tuning | tuning | 681 | 12.61 | 62.26 | 0.620 |
| 0.75 | 0.8 | tuning | tuning | 618 | 8.51 | 31.27 | 0.393 |
| 1.8 | 0.4 | tuning | tuning | 630 | 3.85 | 35.06 | 0.518 |
| 3.5 | 1.5 | tuning | tuning | 603 | 1.92 | 13.81 | 0.146 |
| 0.42 | 0.15 | corner | heldout | 426 | 6.18 | 82.20 | 0.609 |
| 0.42 | 0.18 | minimum_width | heldout | 419 | 4.79 | 22.34 | 0.468 |
| 0.42 | 0.25 | minimum_width | heldout | 411 | 10.32 | 66.77 | 0.859 |
| 0.42 | 0.35 | minimum_width | heldout | 405 | 3.54 | 21.34 | 0.769 |
| 0.42 | 0.5 | minimum_width | heldout | 399 | 5.03 | 10.27 | 0.482 |
| 0.42 | 1 | minimum_width | heldout | 394 | 6.89 | 33.84 | 0.458 |
| 0.42 | 2 | width | heldout | 390 | 4.22 | 14.99 | 0.226 |
| 0.45 | 0.25 | blind | heldout | 1079 | 13.89 | 77.08 | 1.094 |
| 0.47 | 0.3 | blind | heldout | 1061 | 7.54 | 47.00 | 1.096 |
| 0.5 | 0.7 | blind | heldout | 1020 | 6.78 | 14.88 | 0.452 |
| 0.55 | 0.15 | minimum_length | heldout | 427 | 5.58 | 69.12 | 0.341 |
| 0.55 | 2 | width | heldout | 391 | 4.51 | 15.96 | 0.214 |
| 0.6 | 0.18 | blind | heldout | 1112 | 8.68 | 61.87 | 0.671 |
| 0.7 | 0.2 | tuning | heldout | 416 | 12.77 | 58.76 | 0.393 |
| 0.75 | 0.8 | tuning | heldout | 391 | 8.93 | 32.36 | 0.386 |
| 0.84 | 0.15 | minimum_length | heldout | 428 | 4.50 | 48.87 | 0.643 |
| 0.84 | 2 | width | heldout | 387 | 5.56 | 23.18 | 0.201 |
| 1 | 0.7 | between | heldout | 1009 | 9.43 | 41.72 | 0.415 |
| 1.2 | 0.15 | blind | heldout | 1140 | 4.56 | 64.68 | 0.899 |
| 1.5 | 0.15 | minimum_length | heldout | 428 | 4.79 | 55.33 | 0.775 |
| 1.5 | 2 | width | heldout | 386 | 2.74 | 12.35 | 0.102 |
| 1.8 | 0.4 | tuning | heldout | 396 | 5.40 | 31.31 | 0.462 |
| 2 | 0.3 | between | heldout | 1047 | 3.53 | 28.23 | 0.507 |
| 3 | 1.2 | between | heldout | 993 | 3.07 | 21.69 | 0.239 |
| 3 | 2 | width | heldout | 385 | 1.91 | 8.09 | 0.151 |
| 3.5 | 1.5 | tuning | heldout | 387 | 1.58 | 9.37 | 0.123 |
| 5 | 0.15 | length | heldout | 429 | 7.92 | 54.81 | 0.901 |
| 5 | 0.18 | length | heldout | 418 | 5.80 | 47.31 | 1.103 |
| 5 | 0.25 | length | heldout | 406 | 3.47 | 24.56 | 1.126 |
| 5 | 0.35 | length | heldout | 398 | 4.81 | 24.05 | 0.473 |
| 5 | 0.5 | length | heldout | 392 | 7.65 | 31.10 | 0.252 |
| 5 | 1 | length | heldout | 388 | 4.73 | 16.50 | 0.135 |
| 5 | 2 | large | heldout | 384 | 3.14 | 14.86 | 0.266 |

The held-out sizes with the largest worst error above threshold are 0.42/0.15 um (82.2%), 0.45/0.25 um (77.1%), 0.55/0.15 um (69.1%).

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 8 | converged | 4.782e-05 | none | none |
| 1 threshold and body | 1 | 121 | 213 | converged | 0.001331 | 4.74 | 0.011 |
| 2 short channel | 1 | 1992 | 483 | converged | 0.1417 | 13.29 | 0.063 |
| 3 narrow width | 1 | 4684 | 202 | converged | 0.3781 | 147.82 | 0.750 |
| 4 output resistance | 1 | 9368 | 546 | converged | 0.1963 | 137.30 | 0.740 |
| 1 threshold and body | 2 | 121 | 160 | converged | 0.004672 | 10.29 | 0.032 |
| 2 short channel | 2 | 1992 | 210 | converged | 0.1338 | 9.58 | 0.045 |
| 3 narrow width | 2 | 4684 | 132 | converged | 0.2229 | 20.64 | 0.113 |
| 4 output resistance | 2 | 9368 | 307 | converged | 0.1272 | 22.60 | 0.115 |
| 1 threshold and body | 3 | 121 | 143 | converged | 0.001361 | 3.98 | 0.015 |
| 2 short channel | 3 | 1992 | 252 | converged | 0.1314 | 7.29 | 0.044 |
| 3 narrow width | 3 | 4684 | 100 | converged | 0.2168 | 13.24 | 0.079 |
| 4 output resistance | 3 | 9368 | 600 | stopped at its count | 0.1261 | 13.96 | 0.097 |
| 4a joint pass, plain, keeps its end | 1 | 13640 | 6000 | stopped at its count | 0.1222 | 20.01 | 0.313 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 13640 | 6000 | stopped at its count | 0.2285 | 12.69 | 0.190 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 13640 | 6000 | stopped at its count | 0.2504 | 24.20 | 0.154 |
| 5 charge | 1 | 220 | 120 | converged | 0.1203 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. No proof cell uses this family, so no on-current target applies and the score alone ranks them. The tuning set is 2532 points of the sizes 0.7/0.2, 0.75/0.8, 1.8/0.4, 3.5/1.5 um at the training biases, evaluated with the Python model.

| joint pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|
| none (staged values) | 58.88 | 0.797 | 12.11 | | |
| plain least squares (kept) | 62.26 | 0.620 | 6.52 | 0.1222 | 0.8173 |
| Lp, p = 4 | 70.12 | 0.620 | 17.65 | 0.2285 | 1.566 |
| Lp, p = 8 | 49.19 | 0.638 | 17.44 | 0.2504 | 1.162 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| nlx | 3.67593e-09 | lower (0) |
| rdsw | 1937.99 | upper (2000) |
| xj | 3.97157e-07 | upper (4e-07) |
| k3 | -18.2181 | lower (-20) |
| dwg | -2e-08 | lower (-2e-08) |
| pdiblcb | 0.485238 | upper (0.5) |
| drout | 4.97443 | upper (5) |
| a2 | 0.2 | lower (0.2) |
| cgso | 4.54492e-23 | lower (0) |
| pbswg | 1.5 | upper (1.5) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 4.31137e-09 | m | 0 | 2.5e-09 to 6e-09 |
| vth0 | -1.05233 | V | 1 | -1.3 to -0.1 |
| k1 | 0.481657 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | 0.00571669 | - | 1 | -0.2 to 0.2 |
| u0 | 0.00912643 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | -6.78484e-10 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 8.3267e-19 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -5.34138e-11 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.241611 | V | 1 | -0.3 to 0 |
| nfactor | 1.58465 | - | 1 | 0.2 to 3 |
| lint | 1.95719e-08 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | 1.58441 | - | 2 | 0 to 20 |
| dvt1 | 0.458157 | - | 2 | 0.05 to 2 |
| dvt2 | -0.0631239 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 3.67593e-09 | m | 2 | 0 to 5e-07 |
| eta0 | 1.66741 | - | 2 | 0 to 2 |
| etab | -0.987558 | 1/V | 2 | -1 to 0 |
| dsub | 1.91211 | - | 2 | 0 to 2 |
| cdsc | 0.00841289 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | 0.000739242 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 52379.4 | m/s | 2 | 30000 to 300000 |
| a0 | 1.35686 | - | 2 | 0 to 5 |
| ags | 0.426105 | 1/V | 2 | 0 to 2 |
| keta | -0.0357821 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 1937.99 | ohm um | 2 | 10 to 2000 |
| prwg | -0.00566918 | 1/V | 2 | -0.4 to 1 |
| prwb | -0.179935 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 2.21673e+17 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 3.97157e-07 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.00219774 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | 3.46156e-08 | m | 3 | -5e-08 to 8e-08 |
| k3 | -18.2181 | - | 3 | -20 to 200 |
| k3b | 2.55862 | 1/V | 3 | -10 to 10 |
| w0 | 9.72506e-08 | m | 3 | 1e-08 to 0.0001 |
| dwg | -2e-08 | m/V | 3 | -2e-08 to 2e-08 |
| dwb | 6.99422e-09 | m/V^0.5 | 3 | -2e-08 to 2e-08 |
| dvt0w | -3.03982 | - | 3 | -10 to 10 |
| dvt1w | 2.59779e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.170395 | 1/V | 3 | -0.5 to 0.5 |
| pclm | 1.80475 | - | 4 | 0.05 to 10 |
| pdiblc1 | 0.190935 | - | 4 | 0 to 2 |
| pdiblc2 | 0.00548824 | - | 4 | 0 to 0.1 |
| pdiblcb | 0.485238 | 1/V | 4 | -1 to 0.5 |
| drout | 4.97443 | - | 4 | 0 to 5 |
| pscbe1 | 1.36362e+09 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 1.1925e-06 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 0.247167 | - | 4 | 0 to 20 |
| a1 | 0.487837 | 1/V | 4 | 0 to 1 |
| a2 | 0.2 | - | 4 | 0.2 to 1 |
| cgso | 4.54492e-23 | F/m | 5 | 0 to 1e-09 |
| cgdo | 6.4324e-11 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | -1.07163e-08 | m | 5 | -2e-08 to 5e-08 |
| dwc | -8.35698e-09 | m | 5 | -5e-08 to 8e-08 |
| clc | 4.14005e-07 | m | 5 | 0 to 1e-06 |
| cle | 1.64063 | - | 5 | 0 to 2 |
| cgsl | 0 | F/m | 5 | 0 to 1e-09 |
| cgdl | 0 | F/m | 5 | 0 to 1e-09 |
| ckappa | 0.6 | V | 5 | 0.2 to 2 |
| cj | 0.001 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.4 | - | 5 | 0.1 to 0.9 |
| pb | 0.8 | V | 5 | 0.3 to 1.5 |
| cjsw | 2e-10 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.3 | - | 5 | 0.05 to 0.9 |
| pbsw | 0.8 | V | 5 | 0.3 to 1.5 |
| cjswg | 1.37741e-10 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.269886 | - | 5 | 0.05 to 0.9 |
| pbswg | 1.5 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |
