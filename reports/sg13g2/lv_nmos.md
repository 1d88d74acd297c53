# sg13g2 lv_nmos

Written by `muster-card check sg13g2` at commit 377f95f with uncommitted changes, from the card that `muster-card fit sg13g2` wrote and the kit runs of `muster-card measure sg13g2`. The kit device is `sg13_lv_nmos`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 68.4% at 0.3/0.13 um, sweep 1, Vgs 0.775 V, Vds 0.05 V, Vbs -0.75 V (bound 5%), and below threshold 0.308 decades at 0.15/2 um, sweep 1, Vgs 0.025 V, Vds 0.05 V, Vbs -0.75 V (bound 0.03 decades). The smallest channel current judged is 1.9e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 57.4% at 0.55/0.13 um, sweep 1, Vgs 0.8 V, Vds 0.05 V, Vbs -1.2 V, and below threshold 0.145 decades at 0.74/0.13 um, sweep 3, Vgs 0.1 V, Vds 1.2 V, Vbs -1.2 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3544 | % | 68.4 | 8.04 |
| linear | training | 3067 | % | 70.4 | 7.99 |
| linear | tuning | 158 | % | 57.4 | 20 |
| saturation | heldout | 7171 | % | 54.2 | 9.89 |
| saturation | training | 5739 | % | 58.6 | 9.94 |
| saturation | tuning | 524 | % | 46.8 | 12.6 |
| subthreshold | heldout | 1612 | decades | 0.308 | 0.0869 |
| subthreshold | training | 1711 | decades | 0.354 | 0.0898 |
| subthreshold | tuning | 189 | decades | 0.145 | 0.0625 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sg13g2/lv_nmos-errors.png and build/reports/sg13g2/lv_nmos-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 24150 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 6.88e-15 | 0.0001 | 0.74/0.13 um, sweep 3, Vgs 0.5 V, Vds 1.2 V, Vbs -1.2 V |
| current_below | 1.01e-13 | 0.001 | 0.15/0.35 um, sweep 3, Vgs 0 V, Vds 1.2 V, Vbs -0.6 V |
| vth | 5.55e-16 | 0.0001 | 0.22/0.7 um, sweep 1, Vgs 0 V, Vds 0.05 V, Vbs -1.2 V |
| vdsat | 4.66e-15 | 0.0001 | 0.8/2 um, sweep 1, Vgs 1.15 V, Vds 0.05 V, Vbs 0 V |

## The kit's own jumps across its bin edges

The kit's model for this device is not binned, so it has no jump to measure, and the bound below threshold is the floor of 5% in decades, rounded up.

## The kit's own smoothness

A dense size scan, run with the measure decks' library line, gives the kit's currents along four series with at least two sizes inside every bin. At each size with two others on each side, the trend is the cubic in 1/Leff through ln(I Leff) of its four nearest neighbours along a length series, or in 1/Weff through ln(I / Weff) along a width series, with the card's LINT and WINT. Each row is the largest departure from that local trend, so it shows the kit's own wiggles at the spacing of the scan, while a smooth roll-off of any shape leaves it near zero. A step at a bin edge shows as a share of its size, about a half where the sizes are evenly spaced. The on-current is at |Vgs| = |Vds| = Vdd, the linear current at |Vgs| = Vdd and |Vds| = 0.05 V, and the subthreshold current at |Vgs| = 0.1 V and the same Vds, all at zero body bias. The figures change no bound.

| series | current | figure | unit | where | sizes |
|---|---|---|---|---|---|
| L at W = 5 um | on | 0.182 | percent | 0.257 | 13 |
| L at W = 5 um | linear | 0.0327 | percent | 0.323 | 13 |
| L at W = 5 um | subthreshold | 0.0027 | decades | 0.205 | 13 |
| L at W = 0.15 um | on | 0.101 | percent | 0.205 | 13 |
| L at W = 0.15 um | linear | 0.0445 | percent | 0.205 | 13 |
| L at W = 0.15 um | subthreshold | 0.00262 | decades | 0.205 | 13 |
| W at L = 2 um | on | 0.0583 | percent | 2.787 | 13 |
| W at L = 2 um | linear | 0.0307 | percent | 2.787 | 13 |
| W at L = 2 um | subthreshold | 0.00291 | decades | 2.787 | 13 |
| W at L = 0.13 um | on | 0.112 | percent | 0.269 | 13 |
| W at L = 0.13 um | linear | 0.49 | percent | 0.269 | 13 |
| W at L = 0.13 um | subthreshold | 0.00458 | decades | 0.269 | 13 |

## Design targets at the proof cells' sizes

On-current is at |Vgs| = |Vds| = Vdd and zero body bias (target 2.5%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1.5%).

| w_um | l_um | kit_on_uA | card_on_uA | on_error_pct | kit_cgg_fF | card_cgg_fF | cgg_error_pct |
|---|---|---|---|---|---|---|---|
| 0.55 | 0.13 | 211.61 | 222.32 | +5.06 | 1.107 | 1.079 | -2.53 |
| 0.74 | 0.13 | 289.97 | 295.48 | +1.90 | 1.485 | 1.446 | -2.61 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | corner | training | 433 | 20.77 | 42.71 | 0.300 |
| 0.15 | 0.15 | minimum_width | training | 434 | 12.83 | 55.12 | 0.353 |
| 0.15 | 0.18 | minimum_width | training | 435 | 8.18 | 32.49 | 0.299 |
| 0.15 | 0.25 | minimum_width | training | 437 | 3.87 | 26.81 | 0.223 |
| 0.15 | 0.35 | minimum_width | training | 438 | 5.01 | 29.19 | 0.220 |
| 0.15 | 0.5 | minimum_width | training | 440 | 8.72 | 31.80 | 0.237 |
| 0.15 | 1 | minimum_width | training | 440 | 13.63 | 38.86 | 0.250 |
| 0.15 | 2 | width | training | 440 | 16.23 | 51.27 | 0.322 |
| 0.25 | 2 | width | training | 440 | 11.25 | 26.00 | 0.139 |
| 0.3 | 0.13 | minimum_length | training | 434 | 25.06 | 70.39 | 0.189 |
| 0.4 | 2 | width | training | 440 | 7.35 | 23.23 | 0.104 |
| 0.5 | 0.13 | minimum_length | training | 434 | 19.14 | 60.42 | 0.118 |
| 0.8 | 2 | width | training | 440 | 3.77 | 22.21 | 0.195 |
| 1 | 0.13 | minimum_length | training | 436 | 9.46 | 40.89 | 0.194 |
| 2 | 0.13 | minimum_length | training | 436 | 7.89 | 33.48 | 0.271 |
| 2 | 2 | width | training | 440 | 2.79 | 18.91 | 0.222 |
| 5 | 0.13 | length | training | 438 | 12.39 | 45.54 | 0.354 |
| 5 | 0.15 | length | training | 438 | 10.87 | 31.41 | 0.238 |
| 5 | 0.18 | length | training | 440 | 10.17 | 29.16 | 0.260 |
| 5 | 0.25 | length | training | 440 | 11.01 | 25.32 | 0.263 |
| 5 | 0.35 | length | training | 441 | 10.11 | 22.49 | 0.220 |
| 5 | 0.5 | length | training | 441 | 8.86 | 28.79 | 0.201 |
| 5 | 1 | length | training | 441 | 6.29 | 21.46 | 0.201 |
| 5 | 2 | large | training | 441 | 4.01 | 14.72 | 0.135 |
| 0.55 | 0.13 | cell | tuning | 435 | 17.08 | 57.44 | 0.111 |
| 0.74 | 0.13 | cell | tuning | 436 | 11.12 | 48.60 | 0.145 |
| 0.15 | 0.13 | corner | heldout | 238 | 21.29 | 41.76 | 0.269 |
| 0.15 | 0.15 | minimum_width | heldout | 238 | 12.79 | 29.82 | 0.289 |
| 0.15 | 0.18 | minimum_width | heldout | 239 | 7.47 | 26.90 | 0.226 |
| 0.15 | 0.25 | minimum_width | heldout | 239 | 3.35 | 26.94 | 0.162 |
| 0.15 | 0.35 | minimum_width | heldout | 240 | 4.90 | 28.09 | 0.202 |
| 0.15 | 0.5 | minimum_width | heldout | 240 | 8.81 | 32.52 | 0.220 |
| 0.15 | 1 | minimum_width | heldout | 240 | 13.72 | 37.83 | 0.234 |
| 0.15 | 2 | width | heldout | 240 | 16.11 | 51.05 | 0.308 |
| 0.2 | 0.3 | blind | heldout | 677 | 10.69 | 37.79 | 0.211 |
| 0.22 | 0.7 | blind | heldout | 680 | 11.00 | 31.43 | 0.191 |
| 0.25 | 2 | width | heldout | 240 | 10.97 | 25.42 | 0.127 |
| 0.3 | 0.13 | minimum_length | heldout | 238 | 27.37 | 68.40 | 0.184 |
| 0.3 | 0.45 | blind | heldout | 680 | 10.59 | 35.04 | 0.203 |
| 0.4 | 2 | width | heldout | 240 | 6.97 | 19.26 | 0.067 |
| 0.42 | 0.13 | blind | heldout | 673 | 23.26 | 65.45 | 0.134 |
| 0.5 | 0.13 | minimum_length | heldout | 239 | 20.14 | 59.37 | 0.119 |
| 0.55 | 0.13 | cell | heldout | 239 | 18.14 | 56.69 | 0.111 |
| 0.6 | 0.16 | blind | heldout | 675 | 17.51 | 62.42 | 0.261 |
| 0.74 | 0.13 | cell | heldout | 239 | 11.77 | 48.19 | 0.102 |
| 0.8 | 2 | width | heldout | 240 | 3.09 | 18.13 | 0.152 |
| 1 | 0.13 | minimum_length | heldout | 239 | 7.06 | 40.29 | 0.144 |
| 1 | 0.7 | between | heldout | 680 | 3.23 | 45.13 | 0.302 |
| 1.5 | 0.13 | blind | heldout | 675 | 7.10 | 32.29 | 0.243 |
| 2 | 0.13 | minimum_length | heldout | 239 | 7.30 | 28.56 | 0.208 |
| 2 | 0.3 | between | heldout | 680 | 8.09 | 47.22 | 0.270 |
| 2 | 2 | width | heldout | 240 | 2.73 | 15.33 | 0.184 |
| 3 | 1.2 | between | heldout | 681 | 3.98 | 31.14 | 0.254 |
| 5 | 0.13 | length | heldout | 239 | 12.87 | 41.80 | 0.274 |
| 5 | 0.15 | length | heldout | 240 | 9.30 | 29.76 | 0.225 |
| 5 | 0.18 | length | heldout | 240 | 9.52 | 28.79 | 0.245 |
| 5 | 0.25 | length | heldout | 240 | 10.56 | 24.57 | 0.251 |
| 5 | 0.35 | length | heldout | 240 | 9.68 | 20.30 | 0.179 |
| 5 | 0.5 | length | heldout | 240 | 8.32 | 25.90 | 0.180 |
| 5 | 1 | length | heldout | 240 | 5.61 | 14.50 | 0.181 |
| 5 | 2 | large | heldout | 240 | 3.76 | 14.07 | 0.113 |

The held-out sizes with the largest worst error above threshold are 0.3/0.13 um (68.4%), 0.42/0.13 um (65.4%), 0.6/0.16 um (62.4%).

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 14 | converged | 8.075e-05 | none | none |
| 1 threshold and body | 1 | 125 | 190 | converged | 0.0185 | 61.16 | 0.482 |
| 2 short channel | 1 | 1984 | 1000 | stopped at its count | 0.2121 | 36.46 | 0.409 |
| 3 narrow width | 1 | 4399 | 192 | converged | 0.2741 | 42.21 | 0.356 |
| 4 output resistance | 1 | 6763 | 221 | converged | 0.1744 | 29.06 | 0.356 |
| 1 threshold and body | 2 | 125 | 120 | converged | 0.01843 | 41.72 | 0.301 |
| 2 short channel | 2 | 1984 | 780 | converged | 0.1001 | 14.37 | 0.123 |
| 3 narrow width | 2 | 4399 | 81 | converged | 0.1981 | 15.80 | 0.105 |
| 4 output resistance | 2 | 6763 | 165 | converged | 0.16 | 18.85 | 0.100 |
| 1 threshold and body | 3 | 125 | 110 | converged | 0.01842 | 17.95 | 0.081 |
| 2 short channel | 3 | 1984 | 399 | converged | 0.09226 | 11.45 | 0.117 |
| 3 narrow width | 3 | 4399 | 103 | converged | 0.1938 | 13.89 | 0.094 |
| 4 output resistance | 3 | 6763 | 110 | converged | 0.1646 | 12.85 | 0.105 |
| 4a joint pass, plain, keeps its end | 1 | 10496 | 4072 | converged | 0.1157 | 20.51 | 0.290 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 10496 | 6000 | stopped at its count | 0.1529 | 14.72 | 0.135 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 10496 | 6000 | stopped at its count | 0.1849 | 13.97 | 0.121 |
| 5 charge | 1 | 168 | 240 | stopped at its count | 0.07242 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2.5% on-current target at every cell size, ranked by their score, and then the others by their on-current error. The tuning set is 867 points of the sizes 0.55/0.13, 0.74/0.13 um at the training biases, evaluated with the Python model.

| joint pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|
| none (staged values) | 70.20 | 0.193 | 2.28 | | |
| plain least squares | 54.72 | 0.207 | 11.36 | 0.1157 | 0.6987 |
| Lp, p = 4 (kept) | 57.44 | 0.145 | 5.06 | 0.1529 | 0.7189 |
| Lp, p = 8 | 55.90 | 0.178 | 16.80 | 0.1849 | 0.6572 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| ub | 4.05273e-23 | lower (0) |
| dvt0 | 0.00029995 | lower (0) |
| dvt2 | 0.0999999 | upper (0.1) |
| eta0 | 0.00224696 | lower (0) |
| etab | -0.00102926 | upper (0) |
| dsub | 2.45137e-07 | lower (0) |
| prwg | -0.4 | lower (-0.4) |
| nch | 2.99979e+18 | upper (3e+18) |
| xj | 2.21936e-08 | lower (2e-08) |
| k3b | -9.99997 | lower (-10) |
| dwg | 9.99998e-09 | upper (1e-08) |
| dwb | 1e-08 | upper (1e-08) |
| dvt0w | 10 | upper (10) |
| dvt2w | 0.5 | upper (0.5) |
| pdiblcb | -1 | lower (-1) |
| pscbe1 | 1e+07 | lower (1e+07) |
| a2 | 0.2 | lower (0.2) |
| cle | 1.99995 | upper (2) |
| ckappa | 1.98933 | upper (2) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 2.46925e-09 | m | 0 | 1.5e-09 to 6e-09 |
| vth0 | 0.183927 | V | 1 | 0.1 to 1.3 |
| k1 | 0.370462 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | -0.0458347 | - | 1 | -0.2 to 0.2 |
| u0 | 0.0276177 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | 3.12613e-12 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 4.05273e-23 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -5.28908e-11 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.0777393 | V | 1 | -0.3 to 0 |
| nfactor | 0.36699 | - | 1 | 0.2 to 3 |
| lint | 1.93025e-08 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | 0.00029995 | - | 2 | 0 to 20 |
| dvt1 | 0.22794 | - | 2 | 0.05 to 2 |
| dvt2 | 0.0999999 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 1.97229e-07 | m | 2 | 0 to 5e-07 |
| eta0 | 0.00224696 | - | 2 | 0 to 2 |
| etab | -0.00102926 | 1/V | 2 | -1 to 0 |
| dsub | 2.45137e-07 | - | 2 | 0 to 2 |
| cdsc | 0.00456122 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | -0.000750197 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 63496.6 | m/s | 2 | 30000 to 300000 |
| a0 | 1.1125 | - | 2 | 0 to 5 |
| ags | 0.302458 | 1/V | 2 | 0 to 2 |
| keta | 0.0209284 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 517.254 | ohm um | 2 | 10 to 2000 |
| prwg | -0.4 | 1/V | 2 | -0.4 to 1 |
| prwb | 0.293873 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 2.99979e+18 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 2.21936e-08 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.00037352 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | -2.25052e-08 | m | 3 | -5e-08 to 4e-08 |
| k3 | 114.701 | - | 3 | -20 to 200 |
| k3b | -9.99997 | 1/V | 3 | -10 to 10 |
| w0 | 5.32595e-06 | m | 3 | 1e-08 to 0.0001 |
| dwg | 9.99998e-09 | m/V | 3 | -2e-08 to 1e-08 |
| dwb | 1e-08 | m/V^0.5 | 3 | -2e-08 to 1e-08 |
| dvt0w | 10 | - | 3 | -10 to 10 |
| dvt1w | 6.25872e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.5 | 1/V | 3 | -0.5 to 0.5 |
| pclm | 9.0784 | - | 4 | 0.05 to 10 |
| pdiblc1 | 0.552465 | - | 4 | 0 to 2 |
| pdiblc2 | 0.0182786 | - | 4 | 0 to 0.1 |
| pdiblcb | -1 | 1/V | 4 | -1 to 0.5 |
| drout | 0.728397 | - | 4 | 0 to 5 |
| pscbe1 | 1e+07 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 4.33029e-08 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 18.0297 | - | 4 | 0 to 20 |
| a1 | 0.985862 | 1/V | 4 | 0 to 1 |
| a2 | 0.2 | - | 4 | 0.2 to 1 |
| cgso | 1.07193e-10 | F/m | 5 | 0 to 1e-09 |
| cgdo | 2.44395e-10 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | 4.66777e-08 | m | 5 | -2e-08 to 5e-08 |
| dwc | -3.88227e-09 | m | 5 | -5e-08 to 4e-08 |
| clc | 1.38831e-08 | m | 5 | 0 to 1e-06 |
| cle | 1.99995 | - | 5 | 0 to 2 |
| cgsl | 6.18412e-10 | F/m | 5 | 0 to 1e-09 |
| cgdl | 5.03818e-10 | F/m | 5 | 0 to 1e-09 |
| ckappa | 1.98933 | V | 5 | 0.2 to 2 |
| cj | 0.000773728 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.310072 | - | 5 | 0.1 to 0.9 |
| pb | 0.678582 | V | 5 | 0.3 to 1.5 |
| cjsw | 2.02088e-11 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.344027 | - | 5 | 0.05 to 0.9 |
| pbsw | 0.976815 | V | 5 | 0.3 to 1.5 |
| cjswg | 1.09092e-10 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.323494 | - | 5 | 0.05 to 0.9 |
| pbswg | 0.803754 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |
