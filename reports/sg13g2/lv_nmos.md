# sg13g2 lv_nmos

Written by `muster-card check sg13g2` at commit 409269f with uncommitted changes, from the card that `muster-card fit sg13g2` wrote and the kit runs of `muster-card measure sg13g2`. The kit device is `sg13_lv_nmos`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 68.3% at 0.3/0.13 um, sweep 1, Vgs 0.775 V, Vds 0.05 V, Vbs -0.75 V (bound 5%), and below threshold 0.312 decades at 0.15/2 um, sweep 1, Vgs 0.025 V, Vds 0.05 V, Vbs -0.75 V (bound 0.03 decades). The smallest channel current judged is 1.9e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 57.2% at 0.55/0.13 um, sweep 1, Vgs 0.8 V, Vds 0.05 V, Vbs -1.2 V, and below threshold 0.141 decades at 0.74/0.13 um, sweep 3, Vgs 0.1 V, Vds 1.2 V, Vbs -1.2 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3551 | % | 68.3 | 8.09 |
| linear | training | 3065 | % | 70 | 8.05 |
| linear | tuning | 158 | % | 57.2 | 20 |
| saturation | heldout | 7164 | % | 53.6 | 9.92 |
| saturation | training | 5741 | % | 58.1 | 9.94 |
| saturation | tuning | 524 | % | 46.3 | 13 |
| subthreshold | heldout | 1612 | decades | 0.312 | 0.0881 |
| subthreshold | training | 1711 | decades | 0.35 | 0.09 |
| subthreshold | tuning | 189 | decades | 0.141 | 0.0604 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sg13g2/lv_nmos-errors.png and build/reports/sg13g2/lv_nmos-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## The kit's own jumps across its bin edges

The kit's model for this device is not binned, so it has no jump to measure, and the bound below threshold is the floor of 5% in decades, rounded up.

## The kit's own smoothness

A dense size scan, run with the measure decks' library line, gives the kit's currents along four series with at least two sizes inside every bin. At each size with two others on each side, the trend is the cubic in 1/Leff through ln(I Leff) of its four nearest neighbours along a length series, or in 1/Weff through ln(I / Weff) along a width series, with the card's LINT and WINT. Each row is the largest departure from that local trend, so it shows the kit's own wiggles at the spacing of the scan, while a smooth roll-off of any shape leaves it near zero. A step at a bin edge shows as a share of its size, about a half where the sizes are evenly spaced. The on-current is at |Vgs| = |Vds| = Vdd, the linear current at |Vgs| = Vdd and |Vds| = 0.05 V, and the subthreshold current at |Vgs| = 0.1 V and the same Vds, all at zero body bias. The figures change no bound.

| series | current | figure | unit | where | sizes |
|---|---|---|---|---|---|
| L at W = 5 um | on | 0.182 | percent | 0.257 | 13 |
| L at W = 5 um | linear | 0.0327 | percent | 0.323 | 13 |
| L at W = 5 um | subthreshold | 0.00271 | decades | 0.205 | 13 |
| L at W = 0.15 um | on | 0.102 | percent | 0.205 | 13 |
| L at W = 0.15 um | linear | 0.0453 | percent | 0.205 | 13 |
| L at W = 0.15 um | subthreshold | 0.00262 | decades | 0.205 | 13 |
| W at L = 2 um | on | 0.0583 | percent | 2.787 | 13 |
| W at L = 2 um | linear | 0.0307 | percent | 2.787 | 13 |
| W at L = 2 um | subthreshold | 0.00291 | decades | 2.787 | 13 |
| W at L = 0.13 um | on | 0.112 | percent | 0.269 | 13 |
| W at L = 0.13 um | linear | 0.491 | percent | 0.269 | 13 |
| W at L = 0.13 um | subthreshold | 0.00459 | decades | 0.269 | 13 |

## Design targets at the proof cells' sizes

On-current is at |Vgs| = |Vds| = Vdd and zero body bias (target 2.5%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1.5%).

| w_um | l_um | kit_on_uA | card_on_uA | on_error_pct | kit_cgg_fF | card_cgg_fF | cgg_error_pct |
|---|---|---|---|---|---|---|---|
| 0.55 | 0.13 | 211.61 | 223.06 | +5.41 | 1.107 | 1.079 | -2.50 |
| 0.74 | 0.13 | 289.97 | 296.44 | +2.23 | 1.485 | 1.447 | -2.58 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | corner | training | 433 | 20.79 | 43.23 | 0.302 |
| 0.15 | 0.15 | minimum_width | training | 434 | 12.86 | 49.86 | 0.342 |
| 0.15 | 0.18 | minimum_width | training | 435 | 8.08 | 26.44 | 0.285 |
| 0.15 | 0.25 | minimum_width | training | 437 | 3.81 | 26.16 | 0.227 |
| 0.15 | 0.35 | minimum_width | training | 438 | 5.14 | 28.65 | 0.209 |
| 0.15 | 0.5 | minimum_width | training | 440 | 8.99 | 31.55 | 0.236 |
| 0.15 | 1 | minimum_width | training | 440 | 13.69 | 38.68 | 0.255 |
| 0.15 | 2 | width | training | 440 | 16.22 | 51.14 | 0.327 |
| 0.25 | 2 | width | training | 440 | 11.31 | 25.68 | 0.144 |
| 0.3 | 0.13 | minimum_length | training | 434 | 24.95 | 70.01 | 0.195 |
| 0.4 | 2 | width | training | 440 | 7.34 | 22.94 | 0.100 |
| 0.5 | 0.13 | minimum_length | training | 434 | 19.32 | 60.12 | 0.114 |
| 0.8 | 2 | width | training | 440 | 3.78 | 22.04 | 0.194 |
| 1 | 0.13 | minimum_length | training | 436 | 9.20 | 40.67 | 0.189 |
| 2 | 0.13 | minimum_length | training | 436 | 7.72 | 31.73 | 0.264 |
| 2 | 2 | width | training | 440 | 2.74 | 19.56 | 0.224 |
| 5 | 0.13 | length | training | 438 | 12.34 | 44.37 | 0.350 |
| 5 | 0.15 | length | training | 438 | 10.84 | 33.61 | 0.246 |
| 5 | 0.18 | length | training | 440 | 10.54 | 31.83 | 0.266 |
| 5 | 0.25 | length | training | 440 | 11.07 | 25.25 | 0.250 |
| 5 | 0.35 | length | training | 441 | 10.14 | 22.49 | 0.208 |
| 5 | 0.5 | length | training | 441 | 8.78 | 28.74 | 0.204 |
| 5 | 1 | length | training | 441 | 6.26 | 21.72 | 0.200 |
| 5 | 2 | large | training | 441 | 4.02 | 14.77 | 0.134 |
| 0.55 | 0.13 | cell | tuning | 435 | 17.36 | 57.16 | 0.107 |
| 0.74 | 0.13 | cell | tuning | 436 | 11.35 | 48.34 | 0.141 |
| 0.15 | 0.13 | corner | heldout | 238 | 21.23 | 42.22 | 0.272 |
| 0.15 | 0.15 | minimum_width | heldout | 238 | 12.76 | 27.98 | 0.279 |
| 0.15 | 0.18 | minimum_width | heldout | 239 | 7.50 | 23.45 | 0.216 |
| 0.15 | 0.25 | minimum_width | heldout | 239 | 3.26 | 26.32 | 0.160 |
| 0.15 | 0.35 | minimum_width | heldout | 240 | 5.03 | 27.65 | 0.192 |
| 0.15 | 0.5 | minimum_width | heldout | 240 | 8.97 | 32.17 | 0.218 |
| 0.15 | 1 | minimum_width | heldout | 240 | 13.84 | 37.60 | 0.237 |
| 0.15 | 2 | width | heldout | 240 | 16.11 | 50.96 | 0.312 |
| 0.2 | 0.3 | blind | heldout | 677 | 10.82 | 39.05 | 0.217 |
| 0.22 | 0.7 | blind | heldout | 680 | 11.04 | 31.08 | 0.191 |
| 0.25 | 2 | width | heldout | 240 | 11.01 | 25.16 | 0.125 |
| 0.3 | 0.13 | minimum_length | heldout | 238 | 26.97 | 68.28 | 0.192 |
| 0.3 | 0.45 | blind | heldout | 680 | 10.72 | 35.12 | 0.208 |
| 0.4 | 2 | width | heldout | 240 | 6.97 | 19.16 | 0.064 |
| 0.42 | 0.13 | blind | heldout | 673 | 23.30 | 65.11 | 0.132 |
| 0.5 | 0.13 | minimum_length | heldout | 239 | 20.09 | 59.16 | 0.115 |
| 0.55 | 0.13 | cell | heldout | 239 | 18.16 | 56.49 | 0.107 |
| 0.6 | 0.16 | blind | heldout | 675 | 15.42 | 62.35 | 0.267 |
| 0.74 | 0.13 | cell | heldout | 239 | 11.84 | 48.03 | 0.098 |
| 0.8 | 2 | width | heldout | 240 | 3.11 | 18.12 | 0.154 |
| 1 | 0.13 | minimum_length | heldout | 239 | 7.08 | 40.17 | 0.140 |
| 1 | 0.7 | between | heldout | 680 | 3.20 | 46.28 | 0.304 |
| 1.5 | 0.13 | blind | heldout | 675 | 6.99 | 32.11 | 0.237 |
| 2 | 0.13 | minimum_length | heldout | 239 | 7.26 | 26.51 | 0.203 |
| 2 | 0.3 | between | heldout | 680 | 8.04 | 48.46 | 0.279 |
| 2 | 2 | width | heldout | 240 | 2.75 | 16.16 | 0.188 |
| 3 | 1.2 | between | heldout | 681 | 4.00 | 31.88 | 0.256 |
| 5 | 0.13 | length | heldout | 239 | 12.91 | 40.50 | 0.272 |
| 5 | 0.15 | length | heldout | 240 | 9.26 | 31.48 | 0.234 |
| 5 | 0.18 | length | heldout | 240 | 9.74 | 31.27 | 0.250 |
| 5 | 0.25 | length | heldout | 240 | 10.60 | 24.34 | 0.238 |
| 5 | 0.35 | length | heldout | 240 | 9.72 | 20.68 | 0.167 |
| 5 | 0.5 | length | heldout | 240 | 8.22 | 26.15 | 0.183 |
| 5 | 1 | length | heldout | 240 | 5.65 | 14.59 | 0.182 |
| 5 | 2 | large | heldout | 240 | 3.77 | 14.08 | 0.113 |

The held-out sizes with the largest worst error above threshold are 0.3/0.13 um (68.3%), 0.42/0.13 um (65.1%), 0.6/0.16 um (62.4%).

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
| 2 short channel | 2 | 1984 | 1000 | stopped at its count | 0.1001 | 14.37 | 0.123 |
| 3 narrow width | 2 | 4399 | 81 | converged | 0.1981 | 15.80 | 0.105 |
| 4 output resistance | 2 | 6763 | 165 | converged | 0.16 | 18.85 | 0.100 |
| 1 threshold and body | 3 | 125 | 110 | converged | 0.01842 | 17.95 | 0.081 |
| 2 short channel | 3 | 1984 | 399 | converged | 0.09226 | 11.45 | 0.117 |
| 3 narrow width | 3 | 4399 | 103 | converged | 0.1938 | 13.89 | 0.094 |
| 4 output resistance | 3 | 6763 | 110 | converged | 0.1646 | 12.85 | 0.105 |
| 4a joint pass, plain, keeps its end | 1 | 10496 | 4363 | converged | 0.1157 | 20.51 | 0.290 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 10496 | 6000 | stopped at its count | 0.1528 | 14.77 | 0.134 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 10496 | 6000 | stopped at its count | 0.1849 | 13.97 | 0.121 |
| 5 charge | 1 | 168 | 240 | stopped at its count | 0.07151 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2.5% on-current target at every cell size, ranked by their score, and then the others by their on-current error. The tuning set is 867 points of the sizes 0.55/0.13, 0.74/0.13 um at the training biases, evaluated with the Python model.

| joint pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|
| none (staged values) | 70.20 | 0.193 | 2.28 | | |
| plain least squares | 54.72 | 0.207 | 11.36 | 0.1157 | 0.6987 |
| Lp, p = 4 (kept) | 57.16 | 0.141 | 5.41 | 0.1528 | 0.7161 |
| Lp, p = 8 | 55.90 | 0.178 | 16.80 | 0.1849 | 0.6572 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| ub | 7.55136e-37 | lower (0) |
| dvt0 | 1.09913e-33 | lower (0) |
| dvt2 | 0.1 | upper (0.1) |
| eta0 | 0.00212374 | lower (0) |
| etab | -0.00103221 | upper (0) |
| dsub | 2.34437e-25 | lower (0) |
| prwg | -0.4 | lower (-0.4) |
| prwb | 0.3 | upper (0.3) |
| nch | 3e+18 | upper (3e+18) |
| xj | 2.14495e-08 | lower (2e-08) |
| k3b | -10 | lower (-10) |
| dwg | 1e-08 | upper (1e-08) |
| dwb | 1e-08 | upper (1e-08) |
| dvt0w | 10 | upper (10) |
| dvt2w | 0.5 | upper (0.5) |
| pclm | 10 | upper (10) |
| pdiblc1 | 1.99996 | upper (2) |
| pdiblcb | -1 | lower (-1) |
| pscbe1 | 1e+07 | lower (1e+07) |
| pvag | 20 | upper (20) |
| a1 | 1 | upper (1) |
| a2 | 0.2 | lower (0.2) |
| cgso | 9.22593e-15 | lower (0) |
| cle | 1.99999 | upper (2) |
| ckappa | 1.99824 | upper (2) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 2.46925e-09 | m | 0 | 1.5e-09 to 6e-09 |
| vth0 | 0.186647 | V | 1 | 0.1 to 1.3 |
| k1 | 0.363758 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | -0.04337 | - | 1 | -0.2 to 0.2 |
| u0 | 0.0277424 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | 1.48699e-11 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 7.55136e-37 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -4.75816e-11 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.0779335 | V | 1 | -0.3 to 0 |
| nfactor | 0.360276 | - | 1 | 0.2 to 3 |
| lint | 1.98067e-08 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | 1.09913e-33 | - | 2 | 0 to 20 |
| dvt1 | 0.211441 | - | 2 | 0.05 to 2 |
| dvt2 | 0.1 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 2.00703e-07 | m | 2 | 0 to 5e-07 |
| eta0 | 0.00212374 | - | 2 | 0 to 2 |
| etab | -0.00103221 | 1/V | 2 | -1 to 0 |
| dsub | 2.34437e-25 | - | 2 | 0 to 2 |
| cdsc | 0.00414542 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | -0.000703291 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 63876.8 | m/s | 2 | 30000 to 300000 |
| a0 | 1.1523 | - | 2 | 0 to 5 |
| ags | 0.331039 | 1/V | 2 | 0 to 2 |
| keta | 0.0223052 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 523.242 | ohm um | 2 | 10 to 2000 |
| prwg | -0.4 | 1/V | 2 | -0.4 to 1 |
| prwb | 0.3 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 3e+18 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 2.14495e-08 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.000312319 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | -2.25883e-08 | m | 3 | -5e-08 to 4e-08 |
| k3 | 99.6337 | - | 3 | -20 to 200 |
| k3b | -10 | 1/V | 3 | -10 to 10 |
| w0 | 4.85982e-06 | m | 3 | 1e-08 to 0.0001 |
| dwg | 1e-08 | m/V | 3 | -2e-08 to 1e-08 |
| dwb | 1e-08 | m/V^0.5 | 3 | -2e-08 to 1e-08 |
| dvt0w | 10 | - | 3 | -10 to 10 |
| dvt1w | 6.31197e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.5 | 1/V | 3 | -0.5 to 0.5 |
| pclm | 10 | - | 4 | 0.05 to 10 |
| pdiblc1 | 1.99996 | - | 4 | 0 to 2 |
| pdiblc2 | 0.0192314 | - | 4 | 0 to 0.1 |
| pdiblcb | -1 | 1/V | 4 | -1 to 0.5 |
| drout | 1.04124 | - | 4 | 0 to 5 |
| pscbe1 | 1e+07 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 4.30252e-08 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 20 | - | 4 | 0 to 20 |
| a1 | 1 | 1/V | 4 | 0 to 1 |
| a2 | 0.2 | - | 4 | 0.2 to 1 |
| cgso | 9.22593e-15 | F/m | 5 | 0 to 1e-09 |
| cgdo | 2.45484e-10 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | 4.65042e-08 | m | 5 | -2e-08 to 5e-08 |
| dwc | -3.9106e-09 | m | 5 | -5e-08 to 4e-08 |
| clc | 1.36921e-08 | m | 5 | 0 to 1e-06 |
| cle | 1.99999 | - | 5 | 0 to 2 |
| cgsl | 7.24093e-10 | F/m | 5 | 0 to 1e-09 |
| cgdl | 5.00492e-10 | F/m | 5 | 0 to 1e-09 |
| ckappa | 1.99824 | V | 5 | 0.2 to 2 |
| cj | 0.00081027 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.291232 | - | 5 | 0.1 to 0.9 |
| pb | 0.747565 | V | 5 | 0.3 to 1.5 |
| cjsw | 2.11461e-11 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.308316 | - | 5 | 0.05 to 0.9 |
| pbsw | 1.00405 | V | 5 | 0.3 to 1.5 |
| cjswg | 9.57256e-11 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.402573 | - | 5 | 0.05 to 0.9 |
| pbswg | 0.670084 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |
