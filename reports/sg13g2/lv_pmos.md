# sg13g2 lv_pmos

Written by `muster-card check sg13g2` at commit d9dcd53 with uncommitted changes, from the card that `muster-card fit sg13g2` wrote and the kit runs of `muster-card measure sg13g2`. The kit device is `sg13_lv_pmos`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 37.9% at 0.3/0.13 um, sweep 4, Vgs -0.7 V, Vds -1.175 V, Vbs 1.2 V (bound 5%), and below threshold 0.47 decades at 0.2/0.3 um, sweep 3, Vgs 0 V, Vds -1.2 V, Vbs 0 V (bound 0.03 decades). The smallest channel current judged is 5.04e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 19.7% at 1.12/0.13 um, sweep 3, Vgs -0.4 V, Vds -1.2 V, Vbs 0 V, and below threshold 0.284 decades at 0.84/0.13 um, sweep 1, Vgs -0.1 V, Vds -0.05 V, Vbs 1.2 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3622 | % | 28.7 | 3.72 |
| linear | training | 3028 | % | 30.9 | 4.13 |
| linear | tuning | 230 | % | 11.8 | 2.89 |
| saturation | heldout | 6567 | % | 37.9 | 3.83 |
| saturation | training | 5161 | % | 40.6 | 4.03 |
| saturation | tuning | 439 | % | 19.7 | 3.84 |
| subthreshold | heldout | 1867 | decades | 0.47 | 0.0542 |
| subthreshold | training | 1942 | decades | 0.517 | 0.0605 |
| subthreshold | tuning | 198 | decades | 0.284 | 0.0516 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sg13g2/lv_pmos-errors.png and build/reports/sg13g2/lv_pmos-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 24150 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 1.42e-14 | 0.0001 | 5/2 um, sweep 1, Vgs -0.525 V, Vds -0.05 V, Vbs 0.75 V |
| current_below | 1.64e-13 | 0.001 | 0.15/0.18 um, sweep 1, Vgs 0 V, Vds -0.05 V, Vbs 0.6 V |
| vth | 5.55e-16 | 0.0001 | 0.6/0.16 um, sweep 4, Vgs -0.6 V, Vds -0.5 V, Vbs 1.2 V |
| vdsat | 1.37e-13 | 0.0001 | 0.4/2 um, sweep 1, Vgs -0.2 V, Vds -0.05 V, Vbs 1.2 V |

## The kit's own jumps across its bin edges

The kit's model for this device is not binned, so it has no jump to measure, and the bound below threshold is the floor of 5% in decades, rounded up.

## The kit's own smoothness

A dense size scan, run with the measure decks' library line, gives the kit's currents along four series with at least two sizes inside every bin. At each size with two others on each side, the trend is the cubic in 1/Leff through ln(I Leff) of its four nearest neighbours along a length series, or in 1/Weff through ln(I / Weff) along a width series, with the card's LINT and WINT. Each row is the largest departure from that local trend, so it shows the kit's own wiggles at the spacing of the scan, while a smooth roll-off of any shape leaves it near zero. A step at a bin edge shows as a share of its size, about a half where the sizes are evenly spaced. The on-current is at |Vgs| = |Vds| = Vdd, the linear current at |Vgs| = Vdd and |Vds| = 0.05 V, and the subthreshold current at |Vgs| = 0.2 V and the same Vds, all at zero body bias. The figures change no bound.

| series | current | figure | unit | where | sizes |
|---|---|---|---|---|---|
| L at W = 5 um | on | 0.146 | percent | 0.205 | 13 |
| L at W = 5 um | linear | 0.0473 | percent | 0.205 | 13 |
| L at W = 5 um | subthreshold | 0.00155 | decades | 0.205 | 13 |
| L at W = 0.15 um | on | 0.066 | percent | 0.205 | 13 |
| L at W = 0.15 um | linear | 0.0535 | percent | 0.205 | 13 |
| L at W = 0.15 um | subthreshold | 0.00133 | decades | 0.205 | 13 |
| W at L = 2 um | on | 0.074 | percent | 0.269 | 13 |
| W at L = 2 um | linear | 0.0525 | percent | 0.269 | 13 |
| W at L = 2 um | subthreshold | 0.000207 | decades | 0.36 | 13 |
| W at L = 0.13 um | on | 0.234 | percent | 0.36 | 13 |
| W at L = 0.13 um | linear | 0.572 | percent | 0.269 | 13 |
| W at L = 0.13 um | subthreshold | 0.00603 | decades | 0.269 | 13 |

## Design targets at the proof cells' sizes

On-current is at |Vgs| = |Vds| = Vdd and zero body bias (target 2.5%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1.5%).

| w_um | l_um | kit_on_uA | card_on_uA | on_error_pct | kit_cgg_fF | card_cgg_fF | cgg_error_pct |
|---|---|---|---|---|---|---|---|
| 0.84 | 0.13 | 178.17 | 170.92 | -4.07 | 1.377 | 1.375 | -0.15 |
| 1.12 | 0.13 | 236.71 | 224.20 | -5.29 | 1.841 | 1.841 | -0.00 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | corner | training | 427 | 15.69 | 27.57 | 0.487 |
| 0.15 | 0.15 | minimum_width | training | 429 | 7.28 | 15.97 | 0.149 |
| 0.15 | 0.18 | minimum_width | training | 428 | 2.73 | 11.21 | 0.314 |
| 0.15 | 0.25 | minimum_width | training | 428 | 3.71 | 14.74 | 0.503 |
| 0.15 | 0.35 | minimum_width | training | 423 | 4.24 | 10.58 | 0.517 |
| 0.15 | 0.5 | minimum_width | training | 422 | 3.86 | 9.20 | 0.460 |
| 0.15 | 1 | minimum_width | training | 419 | 4.49 | 12.07 | 0.205 |
| 0.15 | 2 | width | training | 414 | 6.10 | 32.56 | 0.267 |
| 0.25 | 2 | width | training | 414 | 2.76 | 10.37 | 0.135 |
| 0.3 | 0.13 | minimum_length | training | 434 | 14.56 | 40.64 | 0.354 |
| 0.4 | 2 | width | training | 411 | 5.24 | 11.17 | 0.111 |
| 0.5 | 0.13 | minimum_length | training | 434 | 4.62 | 18.62 | 0.362 |
| 0.8 | 2 | width | training | 411 | 4.62 | 9.70 | 0.146 |
| 1 | 0.13 | minimum_length | training | 434 | 3.70 | 19.59 | 0.253 |
| 2 | 0.13 | minimum_length | training | 432 | 4.20 | 18.16 | 0.143 |
| 2 | 2 | width | training | 409 | 2.35 | 7.17 | 0.164 |
| 5 | 0.13 | length | training | 431 | 4.31 | 17.29 | 0.124 |
| 5 | 0.15 | length | training | 428 | 4.05 | 18.50 | 0.163 |
| 5 | 0.18 | length | training | 425 | 5.92 | 21.87 | 0.186 |
| 5 | 0.25 | length | training | 420 | 5.31 | 19.29 | 0.196 |
| 5 | 0.35 | length | training | 419 | 2.99 | 14.85 | 0.174 |
| 5 | 0.5 | length | training | 419 | 1.84 | 14.81 | 0.244 |
| 5 | 1 | length | training | 411 | 2.20 | 12.72 | 0.203 |
| 5 | 2 | large | training | 409 | 1.39 | 7.81 | 0.142 |
| 0.84 | 0.13 | cell | tuning | 434 | 3.52 | 18.88 | 0.284 |
| 1.12 | 0.13 | cell | tuning | 433 | 3.73 | 19.72 | 0.233 |
| 0.15 | 0.13 | corner | heldout | 237 | 15.77 | 26.69 | 0.432 |
| 0.15 | 0.15 | minimum_width | heldout | 238 | 7.58 | 16.32 | 0.149 |
| 0.15 | 0.18 | minimum_width | heldout | 238 | 3.28 | 12.88 | 0.237 |
| 0.15 | 0.25 | minimum_width | heldout | 238 | 3.34 | 17.18 | 0.431 |
| 0.15 | 0.35 | minimum_width | heldout | 235 | 4.14 | 11.39 | 0.450 |
| 0.15 | 0.5 | minimum_width | heldout | 235 | 3.66 | 8.03 | 0.405 |
| 0.15 | 1 | minimum_width | heldout | 234 | 3.68 | 10.42 | 0.140 |
| 0.15 | 2 | width | heldout | 232 | 5.66 | 24.51 | 0.243 |
| 0.2 | 0.3 | blind | heldout | 660 | 8.04 | 21.94 | 0.470 |
| 0.22 | 0.7 | blind | heldout | 654 | 1.73 | 17.86 | 0.361 |
| 0.25 | 2 | width | heldout | 232 | 2.73 | 9.71 | 0.124 |
| 0.3 | 0.13 | minimum_length | heldout | 239 | 14.66 | 37.88 | 0.251 |
| 0.3 | 0.45 | blind | heldout | 655 | 1.79 | 18.46 | 0.421 |
| 0.4 | 2 | width | heldout | 232 | 4.99 | 11.25 | 0.091 |
| 0.42 | 0.13 | blind | heldout | 673 | 7.66 | 23.69 | 0.375 |
| 0.5 | 0.13 | minimum_length | heldout | 239 | 5.73 | 17.66 | 0.258 |
| 0.6 | 0.16 | blind | heldout | 667 | 6.76 | 23.85 | 0.232 |
| 0.8 | 2 | width | heldout | 231 | 4.63 | 9.72 | 0.108 |
| 0.84 | 0.13 | cell | heldout | 239 | 3.45 | 17.88 | 0.174 |
| 1 | 0.13 | minimum_length | heldout | 239 | 2.85 | 18.78 | 0.140 |
| 1 | 0.7 | between | heldout | 653 | 4.06 | 13.30 | 0.242 |
| 1.12 | 0.13 | cell | heldout | 239 | 2.71 | 19.02 | 0.121 |
| 1.5 | 0.13 | blind | heldout | 671 | 3.61 | 19.22 | 0.184 |
| 2 | 0.13 | minimum_length | heldout | 239 | 3.33 | 17.93 | 0.065 |
| 2 | 0.3 | between | heldout | 654 | 3.31 | 19.30 | 0.190 |
| 2 | 2 | width | heldout | 231 | 2.73 | 7.14 | 0.119 |
| 3 | 1.2 | between | heldout | 643 | 2.27 | 10.23 | 0.165 |
| 5 | 0.13 | length | heldout | 239 | 3.61 | 17.36 | 0.125 |
| 5 | 0.15 | length | heldout | 238 | 3.78 | 17.39 | 0.152 |
| 5 | 0.18 | length | heldout | 236 | 6.17 | 23.64 | 0.186 |
| 5 | 0.25 | length | heldout | 235 | 5.29 | 21.86 | 0.151 |
| 5 | 0.35 | length | heldout | 234 | 2.54 | 14.84 | 0.118 |
| 5 | 0.5 | length | heldout | 234 | 1.57 | 14.55 | 0.198 |
| 5 | 1 | length | heldout | 232 | 1.62 | 10.51 | 0.173 |
| 5 | 2 | large | heldout | 231 | 1.47 | 7.54 | 0.100 |

The held-out sizes with the largest worst error above threshold are 0.3/0.13 um (37.9%), 0.15/0.13 um (26.7%), 0.15/2 um (24.5%).

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 14 | converged | 8.811e-05 | none | none |
| 1 threshold and body | 1 | 112 | 151 | converged | 0.01955 | 20.49 | 0.075 |
| 2 short channel | 1 | 1826 | 634 | converged | 0.05779 | 11.64 | 0.080 |
| 3 narrow width | 1 | 4142 | 223 | converged | 0.1174 | 11.96 | 0.145 |
| 4 output resistance | 1 | 6457 | 600 | stopped at its count | 0.09156 | 11.66 | 0.145 |
| 1 threshold and body | 2 | 112 | 80 | converged | 0.01983 | 16.44 | 0.077 |
| 2 short channel | 2 | 1826 | 294 | converged | 0.05641 | 11.80 | 0.071 |
| 3 narrow width | 2 | 4142 | 100 | converged | 0.1158 | 9.88 | 0.123 |
| 4 output resistance | 2 | 6457 | 381 | converged | 0.09001 | 10.09 | 0.123 |
| 1 threshold and body | 3 | 112 | 70 | converged | 0.01982 | 14.00 | 0.077 |
| 2 short channel | 3 | 1826 | 231 | converged | 0.05746 | 11.67 | 0.067 |
| 3 narrow width | 3 | 4142 | 70 | converged | 0.1143 | 9.66 | 0.115 |
| 4 output resistance | 3 | 6457 | 600 | stopped at its count | 0.0894 | 9.64 | 0.115 |
| 4a joint pass, plain, keeps its end | 1 | 10120 | 6000 | stopped at its count | 0.07736 | 7.81 | 0.142 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 10120 | 6000 | stopped at its count | 0.1128 | 11.19 | 0.081 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 10120 | 6000 | stopped at its count | 0.1269 | 11.92 | 0.069 |
| 5 charge | 1 | 152 | 240 | stopped at its count | 0.03297 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2.5% on-current target at every cell size, ranked by their score, and then the others by their on-current error. The tuning set is 867 points of the sizes 0.84/0.13, 1.12/0.13 um at the training biases, evaluated with the Python model.

| joint pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|
| none (staged values) | 24.91 | 0.391 | 11.27 | | |
| plain least squares (kept) | 19.72 | 0.285 | 5.29 | 0.07736 | 0.3572 |
| Lp, p = 4 | 25.55 | 0.232 | 7.20 | 0.1128 | 0.4932 |
| Lp, p = 8 | 24.35 | 0.225 | 14.78 | 0.1269 | 0.4238 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| ub | 1.64178e-22 | lower (0) |
| vsat | 298813 | upper (300000) |
| rdsw | 10 | lower (10) |
| prwg | -0.4 | lower (-0.4) |
| prwb | -0.3 | lower (-0.3) |
| xj | 2e-08 | lower (2e-08) |
| k3 | -19.9956 | lower (-20) |
| k3b | 9.99787 | upper (10) |
| dvt1w | 100000 | lower (100000) |
| pdiblc1 | 0.000246957 | lower (0) |
| pdiblcb | 0.5 | upper (0.5) |
| pscbe2 | 0.00099516 | upper (0.001) |
| pvag | 1.27631e-34 | lower (0) |
| a2 | 0.2 | lower (0.2) |
| cle | 2 | upper (2) |
| cgsl | 3.28854e-15 | lower (0) |
| ckappa | 2 | upper (2) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 2.53604e-09 | m | 0 | 1.5e-09 to 6e-09 |
| vth0 | -0.33243 | V | 1 | -1.3 to -0.1 |
| k1 | 0.461426 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | -0.0362586 | - | 1 | -0.2 to 0.2 |
| u0 | 0.00741942 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | 2.62988e-10 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 1.64178e-22 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -1.83144e-10 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.0720122 | V | 1 | -0.3 to 0 |
| nfactor | 0.352094 | - | 1 | 0.2 to 3 |
| lint | -1.22957e-09 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | 0.486847 | - | 2 | 0 to 20 |
| dvt1 | 0.125318 | - | 2 | 0.05 to 2 |
| dvt2 | -0.0498198 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 9.30294e-08 | m | 2 | 0 to 5e-07 |
| eta0 | 0.968836 | - | 2 | 0 to 2 |
| etab | -0.950833 | 1/V | 2 | -1 to 0 |
| dsub | 0.71676 | - | 2 | 0 to 2 |
| cdsc | 0.0041685 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | -0.000449521 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 298813 | m/s | 2 | 30000 to 300000 |
| a0 | 2.22203 | - | 2 | 0 to 5 |
| ags | 0.65729 | 1/V | 2 | 0 to 2 |
| keta | 0.0295363 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 10 | ohm um | 2 | 10 to 2000 |
| prwg | -0.4 | 1/V | 2 | -0.4 to 1 |
| prwb | -0.3 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 2.41107e+18 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 2e-08 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.00147709 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | -2.70802e-08 | m | 3 | -5e-08 to 4e-08 |
| k3 | -19.9956 | - | 3 | -20 to 200 |
| k3b | 9.99787 | 1/V | 3 | -10 to 10 |
| w0 | 3.64439e-06 | m | 3 | 1e-08 to 0.0001 |
| dwg | -1.54357e-08 | m/V | 3 | -2e-08 to 1e-08 |
| dwb | -1.25195e-08 | m/V^0.5 | 3 | -2e-08 to 1e-08 |
| dvt0w | -0.106062 | - | 3 | -10 to 10 |
| dvt1w | 100000 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.194301 | 1/V | 3 | -0.5 to 0.5 |
| pclm | 2.12292 | - | 4 | 0.05 to 10 |
| pdiblc1 | 0.000246957 | - | 4 | 0 to 2 |
| pdiblc2 | 0.021395 | - | 4 | 0 to 0.1 |
| pdiblcb | 0.5 | 1/V | 4 | -1 to 0.5 |
| drout | 3.67174 | - | 4 | 0 to 5 |
| pscbe1 | 1.1001e+09 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 0.00099516 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 1.27631e-34 | - | 4 | 0 to 20 |
| a1 | 0.141154 | 1/V | 4 | 0 to 1 |
| a2 | 0.2 | - | 4 | 0.2 to 1 |
| cgso | 5.11934e-10 | F/m | 5 | 0 to 1e-09 |
| cgdo | 1.94184e-10 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | 4.03218e-08 | m | 5 | -2e-08 to 5e-08 |
| dwc | 6.42238e-09 | m | 5 | -5e-08 to 4e-08 |
| clc | 1.20725e-08 | m | 5 | 0 to 1e-06 |
| cle | 2 | - | 5 | 0 to 2 |
| cgsl | 3.28854e-15 | F/m | 5 | 0 to 1e-09 |
| cgdl | 3.44149e-10 | F/m | 5 | 0 to 1e-09 |
| ckappa | 2 | V | 5 | 0.2 to 2 |
| cj | 0.000733178 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.287614 | - | 5 | 0.1 to 0.9 |
| pb | 0.505644 | V | 5 | 0.3 to 1.5 |
| cjsw | 2.87324e-11 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.180605 | - | 5 | 0.05 to 0.9 |
| pbsw | 1.23395 | V | 5 | 0.3 to 1.5 |
| cjswg | 7.99215e-11 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.295514 | - | 5 | 0.05 to 0.9 |
| pbswg | 0.879565 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |
