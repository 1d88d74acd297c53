# sky130 nfet_01v8

Written by `muster-card check sky130` at commit d9dcd53, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__nfet_01v8`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 88.7% at 5/0.25 um, sweep 3, Vgs 0.825 V, Vds 1.8 V, Vbs -1.125 V (bound 5%), and below threshold 0.814 decades at 0.42/0.18 um, sweep 3, Vgs 0.175 V, Vds 1.8 V, Vbs -0.225 V (bound 0.03 decades). The smallest channel current judged is 8.49e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 50.5% at 0.65/0.15 um, sweep 1, Vgs 0.9 V, Vds 0.05 V, Vbs -0.9 V, and below threshold 0.442 decades at 0.65/0.15 um, sweep 3, Vgs 0.2 V, Vds 1.8 V, Vbs -1.8 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 4464 | % | 63.9 | 4 |
| linear | training | 3728 | % | 72.3 | 3.48 |
| linear | tuning | 284 | % | 50.5 | 5.46 |
| saturation | heldout | 10330 | % | 88.7 | 7.37 |
| saturation | training | 7390 | % | 94.9 | 7.01 |
| saturation | tuning | 722 | % | 44.5 | 2.54 |
| subthreshold | heldout | 3673 | decades | 0.814 | 0.138 |
| subthreshold | training | 3296 | decades | 0.786 | 0.116 |
| subthreshold | tuning | 365 | decades | 0.442 | 0.0708 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sky130/nfet_01v8-errors.png and build/reports/sky130/nfet_01v8-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 36332 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 9.55e-15 | 0.0001 | 2/0.3 um, sweep 3, Vgs 0.95 V, Vds 1.8 V, Vbs -1.8 V |
| current_below | 7.79e-14 | 0.001 | 3/2 um, sweep 3, Vgs 0.45 V, Vds 1.8 V, Vbs -1.8 V |
| vth | 3.33e-16 | 0.0001 | 5/0.15 um, sweep 3, Vgs 0.425 V, Vds 1.8 V, Vbs -0.225 V |
| vdsat | 6.55e-15 | 0.0001 | 0.42/2 um, sweep 1, Vgs 1.55 V, Vds 0.05 V, Vbs -1.35 V |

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
| L at W = 0.42 um | on | 0.771 | percent | 0.401 | 17 |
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
| 0.52 | 0.15 | 229.74 | 227.14 | -1.13 | 0.788 | 0.793 | +0.66 |
| 0.65 | 0.15 | 296.14 | 297.79 | +0.56 | 0.985 | 0.992 | +0.69 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | 677 | 12.92 | 37.29 | 0.406 |
| 0.42 | 0.18 | minimum_width | training | 668 | 5.87 | 27.22 | 0.786 |
| 0.42 | 0.25 | minimum_width | training | 688 | 17.04 | 42.95 | 0.478 |
| 0.42 | 0.35 | minimum_width | training | 685 | 5.92 | 14.49 | 0.284 |
| 0.42 | 0.5 | minimum_width | training | 681 | 3.72 | 81.80 | 0.248 |
| 0.42 | 1 | minimum_width | training | 681 | 3.29 | 38.44 | 0.163 |
| 0.42 | 2 | width | training | 679 | 4.41 | 39.44 | 0.291 |
| 0.55 | 0.15 | minimum_length | training | 684 | 3.20 | 45.94 | 0.390 |
| 0.55 | 2 | width | training | 676 | 7.96 | 50.77 | 0.257 |
| 0.84 | 0.15 | minimum_length | training | 691 | 3.98 | 63.73 | 0.489 |
| 0.84 | 2 | width | training | 676 | 10.19 | 30.77 | 0.274 |
| 1.5 | 0.15 | minimum_length | training | 699 | 2.94 | 38.08 | 0.318 |
| 1.5 | 2 | width | training | 679 | 8.57 | 12.67 | 0.219 |
| 3 | 2 | width | training | 685 | 4.53 | 9.62 | 0.135 |
| 5 | 0.15 | length | training | 711 | 6.61 | 33.10 | 0.480 |
| 5 | 0.18 | length | training | 700 | 3.44 | 50.81 | 0.300 |
| 5 | 0.25 | length | training | 691 | 6.66 | 94.92 | 0.295 |
| 5 | 0.35 | length | training | 693 | 3.82 | 35.75 | 0.187 |
| 5 | 0.5 | length | training | 692 | 3.57 | 38.02 | 0.269 |
| 5 | 1 | length | training | 689 | 3.67 | 13.85 | 0.261 |
| 5 | 2 | large | training | 689 | 3.38 | 14.61 | 0.082 |
| 0.52 | 0.15 | cell | tuning | 683 | 3.69 | 34.95 | 0.402 |
| 0.65 | 0.15 | cell | tuning | 688 | 3.05 | 50.55 | 0.442 |
| 0.42 | 0.15 | corner | heldout | 414 | 15.10 | 40.37 | 0.321 |
| 0.42 | 0.18 | minimum_width | heldout | 411 | 4.51 | 26.59 | 0.814 |
| 0.42 | 0.25 | minimum_width | heldout | 419 | 17.16 | 40.08 | 0.479 |
| 0.42 | 0.35 | minimum_width | heldout | 419 | 6.58 | 14.38 | 0.258 |
| 0.42 | 0.5 | minimum_width | heldout | 417 | 3.97 | 70.13 | 0.238 |
| 0.42 | 1 | minimum_width | heldout | 417 | 3.02 | 33.81 | 0.166 |
| 0.42 | 2 | width | heldout | 416 | 4.38 | 25.35 | 0.219 |
| 0.45 | 0.25 | blind | heldout | 1107 | 15.10 | 47.96 | 0.497 |
| 0.47 | 0.3 | blind | heldout | 1105 | 10.08 | 30.15 | 0.380 |
| 0.5 | 0.7 | blind | heldout | 1096 | 6.23 | 57.81 | 0.186 |
| 0.52 | 0.15 | cell | heldout | 416 | 3.65 | 35.50 | 0.346 |
| 0.55 | 0.15 | minimum_length | heldout | 418 | 2.79 | 46.19 | 0.344 |
| 0.55 | 2 | width | heldout | 416 | 8.29 | 35.47 | 0.242 |
| 0.6 | 0.18 | blind | heldout | 1105 | 4.89 | 45.08 | 0.347 |
| 0.65 | 0.15 | cell | heldout | 419 | 2.80 | 51.16 | 0.385 |
| 0.84 | 0.15 | minimum_length | heldout | 419 | 4.35 | 63.87 | 0.423 |
| 0.84 | 2 | width | heldout | 416 | 10.58 | 22.62 | 0.260 |
| 1 | 0.7 | between | heldout | 1096 | 11.13 | 51.83 | 0.421 |
| 1.2 | 0.15 | blind | heldout | 1117 | 3.97 | 54.14 | 0.403 |
| 1.5 | 0.15 | minimum_length | heldout | 423 | 2.60 | 38.09 | 0.243 |
| 1.5 | 2 | width | heldout | 416 | 8.79 | 13.58 | 0.204 |
| 2 | 0.3 | between | heldout | 1103 | 6.95 | 82.08 | 0.284 |
| 3 | 1.2 | between | heldout | 1105 | 3.11 | 12.39 | 0.310 |
| 3 | 2 | width | heldout | 420 | 4.62 | 9.51 | 0.132 |
| 5 | 0.15 | length | heldout | 427 | 7.80 | 34.43 | 0.476 |
| 5 | 0.18 | length | heldout | 424 | 3.47 | 50.03 | 0.288 |
| 5 | 0.25 | length | heldout | 422 | 6.11 | 88.70 | 0.286 |
| 5 | 0.35 | length | heldout | 422 | 3.65 | 29.71 | 0.178 |
| 5 | 0.5 | length | heldout | 422 | 3.06 | 30.08 | 0.236 |
| 5 | 1 | length | heldout | 420 | 2.90 | 14.74 | 0.253 |
| 5 | 2 | large | heldout | 420 | 3.49 | 14.52 | 0.076 |

The held-out sizes with the largest worst error above threshold are 5/0.25 um (88.7%), 2/0.3 um (82.1%), 0.42/0.5 um (70.1%).

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 11 | converged | 5.946e-05 | none | none |
| 1 threshold and body | 1 | 163 | 160 | converged | 0.001967 | 14.23 | 0.092 |
| 2 short channel | 1 | 2345 | 463 | converged | 0.07544 | 10.61 | 0.105 |
| 3 narrow width | 1 | 5189 | 172 | converged | 0.2301 | 33.31 | 0.212 |
| 4 output resistance | 1 | 9924 | 600 | stopped at its count | 0.1825 | 33.51 | 0.214 |
| 1 threshold and body | 2 | 163 | 70 | converged | 0.002341 | 17.83 | 0.118 |
| 2 short channel | 2 | 2345 | 400 | converged | 0.07374 | 11.42 | 0.106 |
| 3 narrow width | 2 | 5189 | 100 | converged | 0.2197 | 24.20 | 0.182 |
| 4 output resistance | 2 | 9924 | 369 | converged | 0.1947 | 24.30 | 0.182 |
| 1 threshold and body | 3 | 163 | 73 | converged | 0.002231 | 14.96 | 0.108 |
| 2 short channel | 3 | 2345 | 399 | converged | 0.07899 | 12.21 | 0.107 |
| 3 narrow width | 3 | 5189 | 90 | converged | 0.216 | 16.90 | 0.174 |
| 4 output resistance | 3 | 9924 | 600 | stopped at its count | 0.1974 | 16.66 | 0.173 |
| 4a joint pass, plain, keeps its end | 1 | 14414 | 6000 | stopped at its count | 0.1459 | 15.59 | 0.182 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 14414 | 6000 | stopped at its count | 0.1767 | 14.61 | 0.076 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 14414 | 6000 | stopped at its count | 0.2414 | 18.94 | 0.143 |
| 5 charge | 1 | 300 | 130 | converged | 0.02031 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2.5% on-current target at every cell size, ranked by their score, and then the others by their on-current error. The tuning set is 1371 points of the sizes 0.52/0.15, 0.65/0.15 um at the training biases, evaluated with the Python model.

| joint pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|
| none (staged values) | 82.64 | 0.975 | 6.10 | | |
| plain least squares | 62.63 | 0.544 | 4.73 | 0.1459 | 1.137 |
| Lp, p = 4 (kept) | 50.55 | 0.438 | 1.13 | 0.1767 | 1.278 |
| Lp, p = 8 | 41.18 | 0.394 | 15.18 | 0.2414 | 1.1 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| eta0 | 2 | upper (2) |
| dsub | 2 | upper (2) |
| ags | 4.81093e-14 | lower (0) |
| prwg | -0.4 | lower (-0.4) |
| nch | 2.99812e+18 | upper (3e+18) |
| xj | 2e-08 | lower (2e-08) |
| w0 | 1e-08 | lower (1e-08) |
| dwg | -2e-08 | lower (-2e-08) |
| dwb | 2e-08 | upper (2e-08) |
| pclm | 0.05 | lower (0.05) |
| pscbe1 | 9.9733e+09 | upper (1e+10) |
| pvag | 6.46819e-35 | lower (0) |
| a1 | 1 | upper (1) |
| a2 | 0.2 | lower (0.2) |
| clc | 3.06434e-09 | lower (0) |
| mjswg | 0.9 | upper (0.9) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 4.11782e-09 | m | 0 | 2.5e-09 to 6e-09 |
| vth0 | 0.565829 | V | 1 | 0.1 to 1.3 |
| k1 | 0.615918 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | -0.0540019 | - | 1 | -0.2 to 0.2 |
| u0 | 0.0263323 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | -1.16048e-09 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 1.86486e-18 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | 4.67597e-11 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.0620547 | V | 1 | -0.3 to 0 |
| nfactor | 0.772572 | - | 1 | 0.2 to 3 |
| lint | 3.43975e-08 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | 3.1748 | - | 2 | 0 to 20 |
| dvt1 | 0.725789 | - | 2 | 0.05 to 2 |
| dvt2 | -0.217693 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 7.07171e-08 | m | 2 | 0 to 5e-07 |
| eta0 | 2 | - | 2 | 0 to 2 |
| etab | -0.771059 | 1/V | 2 | -1 to 0 |
| dsub | 2 | - | 2 | 0 to 2 |
| cdsc | 0.000216583 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | 0.00139002 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 113068 | m/s | 2 | 30000 to 300000 |
| a0 | 0.265019 | - | 2 | 0 to 5 |
| ags | 4.81093e-14 | 1/V | 2 | 0 to 2 |
| keta | -0.0306904 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 805.348 | ohm um | 2 | 10 to 2000 |
| prwg | -0.4 | 1/V | 2 | -0.4 to 1 |
| prwb | -0.250493 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 2.99812e+18 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 2e-08 | m | 2 | 2e-08 to 4e-07 |
| cdscb | -0.000246733 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | 4.91551e-08 | m | 3 | -5e-08 to 8e-08 |
| k3 | -1.79968 | - | 3 | -20 to 200 |
| k3b | 1.63207 | 1/V | 3 | -10 to 10 |
| w0 | 1e-08 | m | 3 | 1e-08 to 0.0001 |
| dwg | -2e-08 | m/V | 3 | -2e-08 to 2e-08 |
| dwb | 2e-08 | m/V^0.5 | 3 | -2e-08 to 2e-08 |
| dvt0w | -2.93335 | - | 3 | -10 to 10 |
| dvt1w | 2.136e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.0405166 | 1/V | 3 | -0.5 to 0.5 |
| pclm | 0.05 | - | 4 | 0.05 to 10 |
| pdiblc1 | 0.0584215 | - | 4 | 0 to 2 |
| pdiblc2 | 0.00487622 | - | 4 | 0 to 0.1 |
| pdiblcb | -0.252209 | 1/V | 4 | -1 to 0.5 |
| drout | 0.207415 | - | 4 | 0 to 5 |
| pscbe1 | 9.9733e+09 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 1.87714e-09 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 6.46819e-35 | - | 4 | 0 to 20 |
| a1 | 1 | 1/V | 4 | 0 to 1 |
| a2 | 0.2 | - | 4 | 0.2 to 1 |
| cgso | 2.55391e-10 | F/m | 5 | 0 to 1e-09 |
| cgdo | 2.48195e-10 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | 9.88393e-09 | m | 5 | -2e-08 to 5e-08 |
| dwc | 4.96372e-11 | m | 5 | -5e-08 to 8e-08 |
| clc | 3.06434e-09 | m | 5 | 0 to 1e-06 |
| cle | 0.156495 | - | 5 | 0 to 2 |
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
| pbswg | 1.44333 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |
