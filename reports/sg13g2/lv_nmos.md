# sg13g2 lv_nmos

Written by `muster-card check sg13g2` at commit d9dcd53 with uncommitted changes, from the card that `muster-card fit sg13g2` wrote and the kit runs of `muster-card measure sg13g2`. The kit device is `sg13_lv_nmos`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 71.4% at 0.3/0.13 um, sweep 1, Vgs 0.675 V, Vds 0.05 V, Vbs -0.15 V (bound 5%), and below threshold 0.367 decades at 1/0.7 um, sweep 1, Vgs 0.25 V, Vds 0.05 V, Vbs -1.2 V (bound 0.03 decades). The smallest channel current judged is 1.9e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 63.9% at 0.55/0.13 um, sweep 1, Vgs 0.65 V, Vds 0.05 V, Vbs 0 V, and below threshold 0.168 decades at 0.74/0.13 um, sweep 3, Vgs 0.1 V, Vds 1.2 V, Vbs -1.2 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3580 | % | 71.4 | 9.06 |
| linear | training | 3095 | % | 73 | 9.34 |
| linear | tuning | 163 | % | 63.9 | 21.4 |
| saturation | heldout | 7135 | % | 63.8 | 11 |
| saturation | training | 5711 | % | 65.1 | 11.2 |
| saturation | tuning | 519 | % | 52.7 | 13 |
| subthreshold | heldout | 1612 | decades | 0.367 | 0.0971 |
| subthreshold | training | 1711 | decades | 0.308 | 0.096 |
| subthreshold | tuning | 189 | decades | 0.168 | 0.0674 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sg13g2/lv_nmos-errors.png and build/reports/sg13g2/lv_nmos-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 24150 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 1.03e-14 | 0.0001 | 0.15/0.25 um, sweep 1, Vgs 0.35 V, Vds 0.05 V, Vbs -0.3 V |
| current_below | 2.62e-13 | 0.001 | 2/0.13 um, sweep 3, Vgs 0.05 V, Vds 1.2 V, Vbs -0.9 V |
| vth | 1.33e-15 | 0.0001 | 5/2 um, sweep 3, Vgs 0 V, Vds 1.2 V, Vbs -0.3 V |
| vdsat | 7.33e-15 | 0.0001 | 0.8/2 um, sweep 3, Vgs 1.075 V, Vds 1.2 V, Vbs -0.15 V |

## The kit's own jumps across its bin edges

The kit's model for this device is not binned, so it has no jump to measure, and the bound below threshold is the floor of 5% in decades, rounded up.

## The kit's own smoothness

A dense size scan, run with the measure decks' library line, gives the kit's currents along four series with at least two sizes inside every bin. At each size with two others on each side, the trend is the cubic in 1/Leff through ln(I Leff) of its four nearest neighbours along a length series, or in 1/Weff through ln(I / Weff) along a width series, with the card's LINT and WINT. Each row is the largest departure from that local trend, so it shows the kit's own wiggles at the spacing of the scan, while a smooth roll-off of any shape leaves it near zero. A step at a bin edge shows as a share of its size, about a half where the sizes are evenly spaced. The on-current is at |Vgs| = |Vds| = Vdd, the linear current at |Vgs| = Vdd and |Vds| = 0.05 V, and the subthreshold current at |Vgs| = 0.1 V and the same Vds, all at zero body bias. The figures change no bound.

| series | current | figure | unit | where | sizes |
|---|---|---|---|---|---|
| L at W = 5 um | on | 0.181 | percent | 0.257 | 13 |
| L at W = 5 um | linear | 0.0322 | percent | 0.323 | 13 |
| L at W = 5 um | subthreshold | 0.00274 | decades | 0.205 | 13 |
| L at W = 0.15 um | on | 0.0957 | percent | 0.205 | 13 |
| L at W = 0.15 um | linear | 0.0358 | percent | 0.323 | 13 |
| L at W = 0.15 um | subthreshold | 0.00278 | decades | 0.205 | 13 |
| W at L = 2 um | on | 0.0577 | percent | 2.787 | 13 |
| W at L = 2 um | linear | 0.0304 | percent | 2.787 | 13 |
| W at L = 2 um | subthreshold | 0.00288 | decades | 2.787 | 13 |
| W at L = 0.13 um | on | 0.125 | percent | 0.269 | 13 |
| W at L = 0.13 um | linear | 0.54 | percent | 0.269 | 13 |
| W at L = 0.13 um | subthreshold | 0.00489 | decades | 0.269 | 13 |

## Design targets at the proof cells' sizes

On-current is at |Vgs| = |Vds| = Vdd and zero body bias (target 2.5%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1.5%).

| w_um | l_um | kit_on_uA | card_on_uA | on_error_pct | kit_cgg_fF | card_cgg_fF | cgg_error_pct |
|---|---|---|---|---|---|---|---|
| 0.55 | 0.13 | 211.61 | 203.92 | -3.63 | 1.107 | 1.073 | -3.06 |
| 0.74 | 0.13 | 289.97 | 271.11 | -6.51 | 1.485 | 1.439 | -3.10 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | corner | training | 433 | 22.67 | 43.97 | 0.252 |
| 0.15 | 0.15 | minimum_width | training | 434 | 15.85 | 36.36 | 0.302 |
| 0.15 | 0.18 | minimum_width | training | 435 | 10.40 | 33.63 | 0.266 |
| 0.15 | 0.25 | minimum_width | training | 437 | 4.00 | 33.96 | 0.188 |
| 0.15 | 0.35 | minimum_width | training | 438 | 5.58 | 35.10 | 0.248 |
| 0.15 | 0.5 | minimum_width | training | 440 | 10.70 | 34.20 | 0.283 |
| 0.15 | 1 | minimum_width | training | 440 | 17.72 | 33.55 | 0.259 |
| 0.15 | 2 | width | training | 440 | 21.82 | 42.45 | 0.286 |
| 0.25 | 2 | width | training | 440 | 14.60 | 28.19 | 0.185 |
| 0.3 | 0.13 | minimum_length | training | 434 | 22.61 | 72.95 | 0.137 |
| 0.4 | 2 | width | training | 440 | 9.33 | 27.28 | 0.216 |
| 0.5 | 0.13 | minimum_length | training | 434 | 18.90 | 66.12 | 0.151 |
| 0.8 | 2 | width | training | 440 | 4.69 | 28.50 | 0.259 |
| 1 | 0.13 | minimum_length | training | 436 | 11.46 | 50.33 | 0.198 |
| 2 | 0.13 | minimum_length | training | 436 | 12.22 | 38.41 | 0.238 |
| 2 | 2 | width | training | 440 | 3.29 | 19.91 | 0.245 |
| 5 | 0.13 | length | training | 438 | 12.99 | 42.91 | 0.308 |
| 5 | 0.15 | length | training | 438 | 12.51 | 30.73 | 0.163 |
| 5 | 0.18 | length | training | 440 | 12.66 | 30.43 | 0.195 |
| 5 | 0.25 | length | training | 440 | 12.78 | 28.44 | 0.211 |
| 5 | 0.35 | length | training | 441 | 11.44 | 21.21 | 0.205 |
| 5 | 0.5 | length | training | 441 | 9.06 | 25.59 | 0.211 |
| 5 | 1 | length | training | 441 | 6.67 | 15.40 | 0.189 |
| 5 | 2 | large | training | 441 | 4.87 | 17.52 | 0.121 |
| 0.55 | 0.13 | cell | tuning | 435 | 16.92 | 63.88 | 0.154 |
| 0.74 | 0.13 | cell | tuning | 436 | 12.84 | 56.62 | 0.168 |
| 0.15 | 0.13 | corner | heldout | 238 | 22.55 | 43.77 | 0.248 |
| 0.15 | 0.15 | minimum_width | heldout | 238 | 14.51 | 35.91 | 0.246 |
| 0.15 | 0.18 | minimum_width | heldout | 239 | 9.02 | 30.90 | 0.204 |
| 0.15 | 0.25 | minimum_width | heldout | 239 | 3.70 | 33.31 | 0.172 |
| 0.15 | 0.35 | minimum_width | heldout | 240 | 5.19 | 34.44 | 0.229 |
| 0.15 | 0.5 | minimum_width | heldout | 240 | 10.60 | 34.59 | 0.260 |
| 0.15 | 1 | minimum_width | heldout | 240 | 17.94 | 32.66 | 0.234 |
| 0.15 | 2 | width | heldout | 240 | 21.25 | 42.29 | 0.265 |
| 0.2 | 0.3 | blind | heldout | 677 | 9.44 | 29.20 | 0.191 |
| 0.22 | 0.7 | blind | heldout | 680 | 13.36 | 35.06 | 0.258 |
| 0.25 | 2 | width | heldout | 240 | 14.55 | 24.26 | 0.135 |
| 0.3 | 0.13 | minimum_length | heldout | 238 | 30.36 | 71.36 | 0.136 |
| 0.3 | 0.45 | blind | heldout | 680 | 11.15 | 35.62 | 0.244 |
| 0.4 | 2 | width | heldout | 240 | 9.21 | 22.77 | 0.165 |
| 0.42 | 0.13 | blind | heldout | 673 | 22.43 | 69.72 | 0.147 |
| 0.5 | 0.13 | minimum_length | heldout | 239 | 24.63 | 64.81 | 0.151 |
| 0.55 | 0.13 | cell | heldout | 239 | 22.71 | 62.44 | 0.152 |
| 0.6 | 0.16 | blind | heldout | 675 | 13.92 | 62.04 | 0.295 |
| 0.74 | 0.13 | cell | heldout | 239 | 17.03 | 54.90 | 0.155 |
| 0.8 | 2 | width | heldout | 240 | 4.27 | 19.30 | 0.200 |
| 1 | 0.13 | minimum_length | heldout | 239 | 12.09 | 48.33 | 0.157 |
| 1 | 0.7 | between | heldout | 680 | 3.59 | 54.40 | 0.367 |
| 1.5 | 0.13 | blind | heldout | 675 | 11.18 | 43.16 | 0.223 |
| 2 | 0.13 | minimum_length | heldout | 239 | 10.04 | 36.22 | 0.147 |
| 2 | 0.3 | between | heldout | 680 | 8.98 | 54.29 | 0.345 |
| 2 | 2 | width | heldout | 240 | 3.18 | 15.69 | 0.194 |
| 3 | 1.2 | between | heldout | 681 | 4.90 | 28.95 | 0.259 |
| 5 | 0.13 | length | heldout | 239 | 10.77 | 38.34 | 0.206 |
| 5 | 0.15 | length | heldout | 240 | 11.48 | 29.27 | 0.160 |
| 5 | 0.18 | length | heldout | 240 | 12.00 | 30.38 | 0.179 |
| 5 | 0.25 | length | heldout | 240 | 11.16 | 27.67 | 0.180 |
| 5 | 0.35 | length | heldout | 240 | 11.04 | 21.62 | 0.174 |
| 5 | 0.5 | length | heldout | 240 | 9.25 | 21.54 | 0.178 |
| 5 | 1 | length | heldout | 240 | 6.40 | 10.83 | 0.160 |
| 5 | 2 | large | heldout | 240 | 5.00 | 16.15 | 0.090 |

The held-out sizes with the largest worst error above threshold are 0.3/0.13 um (71.4%), 0.42/0.13 um (69.7%), 0.5/0.13 um (64.8%).

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 14 | converged | 8.075e-05 | none | none |
| 1 threshold and body | 1 | 125 | 190 | converged | 0.0185 | 61.16 | 0.482 |
| 2 short channel | 1 | 1984 | 1000 | stopped at its count | 0.2123 | 36.32 | 0.416 |
| 3 narrow width | 1 | 4399 | 274 | converged | 0.2697 | 41.24 | 0.370 |
| 4 output resistance | 1 | 6763 | 198 | converged | 0.1787 | 35.94 | 0.371 |
| 1 threshold and body | 2 | 125 | 120 | converged | 0.01842 | 49.03 | 0.361 |
| 2 short channel | 2 | 1984 | 862 | converged | 0.1035 | 16.30 | 0.127 |
| 3 narrow width | 2 | 4399 | 115 | converged | 0.1994 | 18.41 | 0.120 |
| 4 output resistance | 2 | 6763 | 121 | converged | 0.1639 | 24.23 | 0.120 |
| 1 threshold and body | 3 | 125 | 110 | converged | 0.01831 | 19.01 | 0.090 |
| 2 short channel | 3 | 1984 | 441 | converged | 0.09237 | 13.64 | 0.109 |
| 3 narrow width | 3 | 4399 | 104 | converged | 0.1928 | 16.25 | 0.086 |
| 4 output resistance | 3 | 6763 | 154 | converged | 0.167 | 16.15 | 0.086 |
| 4a joint pass, plain, keeps its end | 1 | 10496 | 3825 | converged | 0.1157 | 20.51 | 0.290 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 10496 | 6000 | stopped at its count | 0.1614 | 17.52 | 0.121 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 10496 | 6000 | stopped at its count | 0.1815 | 15.74 | 0.105 |
| 5 charge | 1 | 168 | 240 | stopped at its count | 0.0876 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2.5% on-current target at every cell size, ranked by their score, and then the others by their on-current error. The tuning set is 867 points of the sizes 0.55/0.13, 0.74/0.13 um at the training biases, evaluated with the Python model.

| joint pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|
| none (staged values) | 68.87 | 0.145 | 2.96 | | |
| plain least squares | 54.72 | 0.207 | 11.36 | 0.1157 | 0.6987 |
| Lp, p = 4 (kept) | 63.88 | 0.168 | 6.51 | 0.1614 | 0.5917 |
| Lp, p = 8 | 55.32 | 0.188 | 13.97 | 0.1815 | 0.5202 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| ub | 5.35342e-21 | lower (0) |
| dvt0 | 2.03475e-12 | lower (0) |
| dvt2 | 0.1 | upper (0.1) |
| eta0 | 0.00508765 | lower (0) |
| etab | -0.000731247 | upper (0) |
| dsub | 0.00190522 | lower (0) |
| prwg | -0.4 | lower (-0.4) |
| prwb | 0.3 | upper (0.3) |
| nch | 2.97742e+18 | upper (3e+18) |
| xj | 2.00002e-08 | lower (2e-08) |
| k3 | 199.999 | upper (200) |
| dwg | 1e-08 | upper (1e-08) |
| dwb | 1e-08 | upper (1e-08) |
| pdiblcb | -0.999981 | lower (-1) |
| pscbe1 | 1e+07 | lower (1e+07) |
| a2 | 0.2 | lower (0.2) |
| cgso | 1.09277e-14 | lower (0) |
| cle | 2 | upper (2) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 2.46925e-09 | m | 0 | 1.5e-09 to 6e-09 |
| vth0 | 0.186064 | V | 1 | 0.1 to 1.3 |
| k1 | 0.394811 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | -0.0553363 | - | 1 | -0.2 to 0.2 |
| u0 | 0.0297793 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | 1.82286e-10 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 5.35342e-21 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -3.86027e-11 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.0869585 | V | 1 | -0.3 to 0 |
| nfactor | 0.270554 | - | 1 | 0.2 to 3 |
| lint | 1.47866e-08 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | 2.03475e-12 | - | 2 | 0 to 20 |
| dvt1 | 0.147184 | - | 2 | 0.05 to 2 |
| dvt2 | 0.1 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 1.79779e-07 | m | 2 | 0 to 5e-07 |
| eta0 | 0.00508765 | - | 2 | 0 to 2 |
| etab | -0.000731247 | 1/V | 2 | -1 to 0 |
| dsub | 0.00190522 | - | 2 | 0 to 2 |
| cdsc | 0.00340611 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | -0.000247222 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 63228.3 | m/s | 2 | 30000 to 300000 |
| a0 | 1.04674 | - | 2 | 0 to 5 |
| ags | 0.518823 | 1/V | 2 | 0 to 2 |
| keta | 0.0220701 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 469.886 | ohm um | 2 | 10 to 2000 |
| prwg | -0.4 | 1/V | 2 | -0.4 to 1 |
| prwb | 0.3 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 2.97742e+18 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 2.00002e-08 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.000555228 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | -2.66023e-08 | m | 3 | -5e-08 to 4e-08 |
| k3 | 199.999 | - | 3 | -20 to 200 |
| k3b | -9.49998 | 1/V | 3 | -10 to 10 |
| w0 | 9.24845e-06 | m | 3 | 1e-08 to 0.0001 |
| dwg | 1e-08 | m/V | 3 | -2e-08 to 1e-08 |
| dwb | 1e-08 | m/V^0.5 | 3 | -2e-08 to 1e-08 |
| dvt0w | -0.0853 | - | 3 | -10 to 10 |
| dvt1w | 207952 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | -0.199675 | 1/V | 3 | -0.5 to 0.5 |
| pclm | 0.973351 | - | 4 | 0.05 to 10 |
| pdiblc1 | 0.234635 | - | 4 | 0 to 2 |
| pdiblc2 | 0.0120397 | - | 4 | 0 to 0.1 |
| pdiblcb | -0.999981 | 1/V | 4 | -1 to 0.5 |
| drout | 0.613151 | - | 4 | 0 to 5 |
| pscbe1 | 1e+07 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 2.1834e-08 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 0.422891 | - | 4 | 0 to 20 |
| a1 | 0.945432 | 1/V | 4 | 0 to 1 |
| a2 | 0.2 | - | 4 | 0.2 to 1 |
| cgso | 1.09277e-14 | F/m | 5 | 0 to 1e-09 |
| cgdo | 2.30031e-10 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | 4.89899e-08 | m | 5 | -2e-08 to 5e-08 |
| dwc | -3.41287e-09 | m | 5 | -5e-08 to 4e-08 |
| clc | 2.12428e-08 | m | 5 | 0 to 1e-06 |
| cle | 2 | - | 5 | 0 to 2 |
| cgsl | 7.36575e-10 | F/m | 5 | 0 to 1e-09 |
| cgdl | 5.57018e-10 | F/m | 5 | 0 to 1e-09 |
| ckappa | 1.80664 | V | 5 | 0.2 to 2 |
| cj | 0.000809797 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.296939 | - | 5 | 0.1 to 0.9 |
| pb | 0.768864 | V | 5 | 0.3 to 1.5 |
| cjsw | 2.00878e-11 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.288205 | - | 5 | 0.05 to 0.9 |
| pbsw | 0.972634 | V | 5 | 0.3 to 1.5 |
| cjswg | 9.70432e-11 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.390594 | - | 5 | 0.05 to 0.9 |
| pbswg | 0.635306 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |
