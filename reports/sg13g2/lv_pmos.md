# sg13g2 lv_pmos

Written by `muster-card check sg13g2` at commit c713e1f with uncommitted changes, from the card that `muster-card fit sg13g2` wrote and the kit runs of `muster-card measure sg13g2`. The kit device is `sg13_lv_pmos`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 19.4% at 0.3/0.13 um, sweep 4, Vgs -0.7 V, Vds -1.175 V, Vbs 1.2 V (bound 5%), and below threshold 0.458 decades at 0.15/0.13 um, sweep 1, Vgs -0.025 V, Vds -0.05 V, Vbs 0.15 V (bound 0.03 decades). The smallest channel current judged is 5.04e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 15.4% at 0.84/0.13 um, sweep 3, Vgs -0.45 V, Vds -1.2 V, Vbs 0.3 V, and below threshold 0.224 decades at 0.84/0.13 um, sweep 1, Vgs -0.1 V, Vds -0.05 V, Vbs 1.2 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3487 | % | 19.1 | 2.24 |
| linear | training | 2918 | % | 18.6 | 2.22 |
| linear | tuning | 222 | % | 14.8 | 3.68 |
| saturation | heldout | 6702 | % | 19.4 | 2.42 |
| saturation | training | 5271 | % | 20.4 | 2.48 |
| saturation | tuning | 447 | % | 15.4 | 3.9 |
| subthreshold | heldout | 1867 | decades | 0.458 | 0.0559 |
| subthreshold | training | 1942 | decades | 0.49 | 0.0621 |
| subthreshold | tuning | 198 | decades | 0.224 | 0.0464 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sg13g2/lv_pmos-errors.png and build/reports/sg13g2/lv_pmos-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 24150 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 1.13e-14 | 0.0001 | 0.2/0.3 um, sweep 3, Vgs -0.425 V, Vds -1.2 V, Vbs 0.15 V |
| current_below | 2.13e-13 | 0.001 | 1/0.7 um, sweep 1, Vgs -0.025 V, Vds -0.05 V, Vbs 0.75 V |
| vth | 1.33e-15 | 0.0001 | 0.2/0.3 um, sweep 1, Vgs -0.025 V, Vds -0.05 V, Vbs 0.15 V |
| vdsat | 4.35e-14 | 0.0001 | 0.4/2 um, sweep 3, Vgs -0.025 V, Vds -1.2 V, Vbs 0.75 V |

## The kit's own jumps across its bin edges

The kit's model for this device is not binned, so it has no jump to measure, and the bound below threshold is the floor of 5% in decades, rounded up.

## The kit's own smoothness

A dense size scan, run with the measure decks' library line, gives the kit's currents along four series with at least two sizes inside every bin. At each size with two others on each side, the trend is the cubic in 1/Leff through ln(I Leff) of its four nearest neighbours along a length series, or in 1/Weff through ln(I / Weff) along a width series, with the card's LINT and WINT. Each row is the largest departure from that local trend, so it shows the kit's own wiggles at the spacing of the scan, while a smooth roll-off of any shape leaves it near zero. A step at a bin edge shows as a share of its size, about a half where the sizes are evenly spaced. The on-current is at |Vgs| = |Vds| = Vdd, the linear current at |Vgs| = Vdd and |Vds| = 0.05 V, and the subthreshold current at |Vgs| = 0.2 V and the same Vds, all at zero body bias. The figures change no bound.

| series | current | figure | unit | where | sizes |
|---|---|---|---|---|---|
| L at W = 5 um | on | 0.131 | percent | 0.205 | 13 |
| L at W = 5 um | linear | 0.0413 | percent | 0.205 | 13 |
| L at W = 5 um | subthreshold | 0.00152 | decades | 0.205 | 13 |
| L at W = 0.15 um | on | 0.0618 | percent | 0.205 | 13 |
| L at W = 0.15 um | linear | 0.0487 | percent | 0.205 | 13 |
| L at W = 0.15 um | subthreshold | 0.000944 | decades | 0.205 | 13 |
| W at L = 2 um | on | 0.074 | percent | 0.269 | 13 |
| W at L = 2 um | linear | 0.0525 | percent | 0.269 | 13 |
| W at L = 2 um | subthreshold | 0.000207 | decades | 0.36 | 13 |
| W at L = 0.13 um | on | 0.233 | percent | 0.36 | 13 |
| W at L = 0.13 um | linear | 0.568 | percent | 0.269 | 13 |
| W at L = 0.13 um | subthreshold | 0.00602 | decades | 0.269 | 13 |

## Design targets at the proof cells' sizes

On-current is at |Vgs| = |Vds| = Vdd and zero body bias (sweep 3, target 2%), mid-swing current at |Vgs| = |Vds| = Vdd/2 = 0.6 V and zero body bias (sweep 2 of the training plan, target 2%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1%). The mid-swing current sets the delay at slow input slews.

| W/L (um) | kit on (uA) | card on (uA) | on error (%) | kit mid-swing (uA) | card mid-swing (uA) | mid-swing error (%) | kit Cgg (fF) | card Cgg (fF) | Cgg error (%) | outside its target |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.84/0.13 | 178.2 | 169.5 | -4.86 | 10.47 | 10.08 | -3.70 | 1.377 | 1.367 | -0.74 | on-current, mid-swing current |
| 1.12/0.13 | 236.7 | 225.6 | -4.69 | 14.26 | 13.8 | -3.24 | 1.841 | 1.829 | -0.61 | on-current, mid-swing current |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | corner | training | 427 | 4.93 | 17.50 | 0.490 |
| 0.15 | 0.15 | minimum_width | training | 429 | 2.48 | 6.81 | 0.154 |
| 0.15 | 0.18 | minimum_width | training | 428 | 2.06 | 9.47 | 0.244 |
| 0.15 | 0.25 | minimum_width | training | 428 | 2.31 | 11.94 | 0.373 |
| 0.15 | 0.35 | minimum_width | training | 423 | 2.05 | 8.57 | 0.362 |
| 0.15 | 0.5 | minimum_width | training | 422 | 2.03 | 6.52 | 0.269 |
| 0.15 | 1 | minimum_width | training | 419 | 1.36 | 12.24 | 0.100 |
| 0.15 | 2 | width | training | 414 | 3.29 | 12.51 | 0.207 |
| 0.25 | 2 | width | training | 414 | 2.34 | 10.71 | 0.121 |
| 0.3 | 0.13 | minimum_length | training | 434 | 8.27 | 20.35 | 0.433 |
| 0.4 | 2 | width | training | 411 | 3.24 | 9.23 | 0.111 |
| 0.5 | 0.13 | minimum_length | training | 434 | 2.45 | 14.35 | 0.371 |
| 0.8 | 2 | width | training | 411 | 2.61 | 7.45 | 0.127 |
| 1 | 0.13 | minimum_length | training | 434 | 3.89 | 14.55 | 0.175 |
| 2 | 0.13 | minimum_length | training | 432 | 2.71 | 10.24 | 0.250 |
| 2 | 2 | width | training | 409 | 2.01 | 5.86 | 0.136 |
| 5 | 0.13 | length | training | 431 | 2.11 | 11.92 | 0.260 |
| 5 | 0.15 | length | training | 428 | 2.09 | 13.28 | 0.200 |
| 5 | 0.18 | length | training | 425 | 2.20 | 16.04 | 0.174 |
| 5 | 0.25 | length | training | 420 | 2.01 | 13.77 | 0.154 |
| 5 | 0.35 | length | training | 419 | 2.06 | 9.07 | 0.221 |
| 5 | 0.5 | length | training | 419 | 2.10 | 6.58 | 0.270 |
| 5 | 1 | length | training | 411 | 1.72 | 7.61 | 0.248 |
| 5 | 2 | large | training | 409 | 1.52 | 8.35 | 0.196 |
| 0.84 | 0.13 | cell | tuning | 434 | 3.89 | 15.36 | 0.224 |
| 1.12 | 0.13 | cell | tuning | 433 | 3.80 | 13.86 | 0.186 |
| 0.15 | 0.13 | corner | heldout | 237 | 4.76 | 14.47 | 0.458 |
| 0.15 | 0.15 | minimum_width | heldout | 238 | 1.89 | 6.23 | 0.145 |
| 0.15 | 0.18 | minimum_width | heldout | 238 | 2.35 | 9.54 | 0.187 |
| 0.15 | 0.25 | minimum_width | heldout | 238 | 2.38 | 11.85 | 0.300 |
| 0.15 | 0.35 | minimum_width | heldout | 235 | 2.34 | 9.91 | 0.298 |
| 0.15 | 0.5 | minimum_width | heldout | 235 | 1.89 | 6.87 | 0.219 |
| 0.15 | 1 | minimum_width | heldout | 234 | 1.13 | 9.79 | 0.097 |
| 0.15 | 2 | width | heldout | 232 | 2.99 | 9.48 | 0.206 |
| 0.2 | 0.3 | blind | heldout | 660 | 5.46 | 19.05 | 0.350 |
| 0.22 | 0.7 | blind | heldout | 654 | 1.59 | 6.82 | 0.175 |
| 0.25 | 2 | width | heldout | 232 | 2.29 | 9.60 | 0.116 |
| 0.3 | 0.13 | minimum_length | heldout | 239 | 8.00 | 19.41 | 0.393 |
| 0.3 | 0.45 | blind | heldout | 655 | 1.55 | 9.58 | 0.280 |
| 0.4 | 2 | width | heldout | 232 | 3.81 | 9.36 | 0.110 |
| 0.42 | 0.13 | blind | heldout | 673 | 2.36 | 12.07 | 0.410 |
| 0.5 | 0.13 | minimum_length | heldout | 239 | 2.67 | 12.70 | 0.353 |
| 0.6 | 0.16 | blind | heldout | 667 | 2.02 | 14.28 | 0.230 |
| 0.8 | 2 | width | heldout | 231 | 3.43 | 7.40 | 0.117 |
| 0.84 | 0.13 | cell | heldout | 239 | 3.00 | 13.36 | 0.214 |
| 1 | 0.13 | minimum_length | heldout | 239 | 3.02 | 12.40 | 0.166 |
| 1 | 0.7 | between | heldout | 653 | 2.71 | 9.66 | 0.180 |
| 1.12 | 0.13 | cell | heldout | 239 | 2.94 | 11.62 | 0.137 |
| 1.5 | 0.13 | blind | heldout | 671 | 3.12 | 11.90 | 0.222 |
| 2 | 0.13 | minimum_length | heldout | 239 | 2.60 | 8.02 | 0.148 |
| 2 | 0.3 | between | heldout | 654 | 1.85 | 15.46 | 0.194 |
| 2 | 2 | width | heldout | 231 | 1.89 | 7.00 | 0.101 |
| 3 | 1.2 | between | heldout | 643 | 1.72 | 6.90 | 0.198 |
| 5 | 0.13 | length | heldout | 239 | 1.66 | 9.81 | 0.166 |
| 5 | 0.15 | length | heldout | 238 | 1.89 | 11.95 | 0.136 |
| 5 | 0.18 | length | heldout | 236 | 2.01 | 15.50 | 0.108 |
| 5 | 0.25 | length | heldout | 235 | 1.84 | 13.71 | 0.091 |
| 5 | 0.35 | length | heldout | 234 | 2.19 | 10.14 | 0.173 |
| 5 | 0.5 | length | heldout | 234 | 1.93 | 8.04 | 0.226 |
| 5 | 1 | length | heldout | 232 | 1.66 | 5.61 | 0.212 |
| 5 | 2 | large | heldout | 231 | 1.29 | 7.71 | 0.161 |

The held-out sizes with the largest worst error above threshold are 0.3/0.13 um (19.4%), 0.2/0.3 um (19.1%), 5/0.18 um (15.5%).

## Threshold error

The threshold is the gate voltage magnitude at which the current magnitude reaches 1e-7 A times W/L, interpolated in log of current, on sweep 1 (low drain bias) and sweep 3 (|Vds| = Vdd), the same criterion that classifies the regions. The kit's is read from its channel current and the card's from ngspice's terminal current on the card decks. The error is the card's threshold less the kit's, so a positive error is a card that turns on too late. Over every size, body bias and both bias plans, at low drain bias (|Vds| = 0.05 V) the median magnitude over 245 thresholds is 2.4 mV and the worst is +9.6 mV at 0.84/0.13 um and Vbs = 0.3 V, and at full drain bias (|Vds| = 1.2 V) the median magnitude over 245 thresholds is 2.1 mV and the worst is -9.7 mV at 2/0.13 um and Vbs = 1.2 V.

The table gives every size at zero and at full body bias of the training plan, each at low and at full drain bias, in mV. The biases are magnitudes.

| w_um | l_um | role | points | body 0 V, drain 0.05 V (mV) | body 0 V, drain 1.2 V (mV) | body 1.2 V, drain 0.05 V (mV) | body 1.2 V, drain 1.2 V (mV) |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | corner | training | -1.2 | -2.2 | +6.3 | -0.5 |
| 0.15 | 0.15 | minimum_width | training | +1.3 | -1.5 | +0.5 | -1.5 |
| 0.15 | 0.18 | minimum_width | training | +3.0 | -0.5 | -3.4 | -1.1 |
| 0.15 | 0.25 | minimum_width | training | +4.1 | +0.3 | -4.9 | -0.9 |
| 0.15 | 0.35 | minimum_width | training | +3.4 | +0.9 | -3.0 | +0.1 |
| 0.15 | 0.5 | minimum_width | training | +3.2 | +1.8 | +0.5 | +2.0 |
| 0.15 | 1 | minimum_width | training | +2.1 | +2.4 | +3.7 | +5.3 |
| 0.15 | 2 | width | training | +0.3 | +1.6 | +5.1 | +6.7 |
| 0.2 | 0.3 | blind | heldout | +1.5 | -2.4 | -6.5 | -2.7 |
| 0.22 | 0.7 | blind | heldout | +3.7 | +1.7 | +1.5 | +2.4 |
| 0.25 | 2 | width | training | +3.7 | +2.8 | +4.5 | +5.7 |
| 0.3 | 0.13 | minimum_length | training | -2.7 | -0.8 | -4.5 | -7.0 |
| 0.3 | 0.45 | blind | heldout | +3.7 | +0.5 | -1.3 | +0.1 |
| 0.4 | 2 | width | training | +2.9 | +2.2 | +2.3 | +3.5 |
| 0.42 | 0.13 | blind | heldout | +2.6 | +3.2 | -0.8 | -4.4 |
| 0.5 | 0.13 | minimum_length | training | +4.1 | +4.1 | +0.2 | -4.0 |
| 0.6 | 0.16 | blind | heldout | +5.3 | +3.7 | -2.8 | +0.4 |
| 0.8 | 2 | width | training | +0.4 | +0.7 | -0.5 | +0.8 |
| 0.84 | 0.13 | cell | tuning | +4.8 | +3.6 | +0.3 | -5.4 |
| 1 | 0.13 | minimum_length | training | +4.1 | +2.8 | -0.3 | -6.3 |
| 1 | 0.7 | between | heldout | -0.9 | -2.2 | -3.6 | -2.9 |
| 1.12 | 0.13 | cell | tuning | +3.6 | +2.2 | -0.7 | -7.0 |
| 1.5 | 0.13 | blind | heldout | +1.8 | +0.6 | -2.0 | -8.6 |
| 2 | 0.13 | minimum_length | training | +0.4 | -0.7 | -2.9 | -9.7 |
| 2 | 0.3 | between | heldout | +0.9 | -1.8 | -6.4 | -1.3 |
| 2 | 2 | width | training | -0.9 | +0.2 | -1.1 | +0.5 |
| 3 | 1.2 | between | heldout | -0.0 | +0.3 | -0.6 | +1.0 |
| 5 | 0.13 | length | training | -0.0 | -0.7 | -1.3 | -8.2 |
| 5 | 0.15 | length | training | +1.9 | +0.4 | -2.6 | -2.4 |
| 5 | 0.18 | length | training | +3.3 | +1.8 | -2.5 | +2.9 |
| 5 | 0.25 | length | training | +4.2 | +1.5 | -2.1 | +4.3 |
| 5 | 0.35 | length | training | +2.9 | +0.3 | -1.6 | +2.7 |
| 5 | 0.5 | length | training | +2.2 | +0.2 | -0.4 | +1.8 |
| 5 | 1 | length | training | +1.5 | +1.4 | +1.6 | +2.8 |
| 5 | 2 | large | training | +0.8 | +2.1 | +1.5 | +3.5 |

## The kit's own departure from a cubic in size

Along each series of training sizes, the kit's own threshold is fitted by the least-squares cubic in 1/Leff (lengths at one width) or 1/Weff (widths at one length), with the card's Leff and Weff, at every body bias and drain bias. Each row gives the residual of largest magnitude over the body biases of both plans, with the size and the body bias (a magnitude) where it stands. A card whose effective values are smooth in size cannot follow the kit's threshold closer than this, so the threshold error above is read beside it. The largest is -1.4 mV (lengths at W = 5 um, 5/0.25 um, |Vds| = 0.05 V, Vbs = 0.9 V).

| series | sizes | drain bias (V) | worst (mV) | at (um) | body bias (V) |
|---|---|---|---|---|---|
| lengths at W = 5 um | 8 | 0.05 | -1.4 | 5/0.25 | 0.9 |
| lengths at W = 5 um | 8 | 1.2 | +0.6 | 5/0.15 | 1.2 |
| lengths at W = 0.15 um | 8 | 0.05 | -1.2 | 0.15/0.5 | 1.2 |
| lengths at W = 0.15 um | 8 | 1.2 | -0.6 | 0.15/1 | 0.6 |
| widths at L = 2 um | 6 | 0.05 | -0.8 | 2/2 | 0.9 |
| widths at L = 2 um | 6 | 1.2 | -0.6 | 2/2 | 0.3 |
| widths at L = 0.13 um | 6 | 0.05 | -0.3 | 0.5/0.13 | 0.3 |
| widths at L = 0.13 um | 6 | 1.2 | -0.4 | 0.5/0.13 | 0.9 |

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 14 | converged | 8.811e-05 | none | none |
| 1 threshold and body | 1 | 112 | 151 | converged | 0.01955 | 20.49 | 0.075 |
| 2 short channel | 1 | 1826 | 634 | converged | 0.05779 | 11.64 | 0.080 |
| 3 narrow width | 1 | 4142 | 800 | stopped at its count | 0.1174 | 11.96 | 0.145 |
| 4 output resistance | 1 | 6457 | 600 | stopped at its count | 0.09155 | 11.66 | 0.145 |
| 1 threshold and body | 2 | 112 | 80 | converged | 0.01983 | 16.39 | 0.077 |
| 2 short channel | 2 | 1826 | 337 | converged | 0.05627 | 11.72 | 0.070 |
| 3 narrow width | 2 | 4142 | 741 | converged | 0.116 | 9.86 | 0.122 |
| 4 output resistance | 2 | 6457 | 335 | converged | 0.09054 | 10.07 | 0.122 |
| 1 threshold and body | 3 | 112 | 70 | converged | 0.01982 | 14.00 | 0.077 |
| 2 short channel | 3 | 1826 | 231 | converged | 0.05738 | 11.62 | 0.067 |
| 3 narrow width | 3 | 4142 | 800 | stopped at its count | 0.1144 | 9.67 | 0.115 |
| 4 output resistance | 3 | 6457 | 600 | stopped at its count | 0.08948 | 9.61 | 0.115 |
| 4a joint pass, plain, keeps its end | 1 | 10120 | 5116 | converged | 0.07686 | 7.90 | 0.143 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 10120 | 6000 | stopped at its count | 0.1128 | 11.15 | 0.081 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 10120 | 6000 | stopped at its count | 0.1268 | 11.93 | 0.069 |
| 4b geometry terms, plain, keeps its end | 1 | 10120 | 1391 | converged | 0.05155 | 8.35 | 0.196 |
| 4b geometry terms, Lp, p = 4, keeps its end | 1 | 10120 | 4574 | stopped at its count | 0.08428 | 8.69 | 0.076 |
| 5 charge | 1 | 152 | 240 | stopped at its count | 0.03136 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. Stage 4b then runs the same passes from the stage 4a card, on the geometry terms alone. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes of each stage are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2% on-current and the 2% mid-swing current targets at every cell size, ranked by their score, and then the others by the larger of the two figures over its target. The tuning set is 867 points of the sizes 0.84/0.13, 1.12/0.13 um at the training biases, evaluated with the Python model.

| stage 4a pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 25.09 | 0.388 | 11.55 | 6.84 | | |
| plain least squares (kept) | 19.80 | 0.279 | 5.00 | 3.38 | 0.07686 | 0.365 |
| Lp, p = 4 | 25.67 | 0.232 | 7.29 | 13.86 | 0.1128 | 0.4936 |
| Lp, p = 8 | 24.40 | 0.225 | 14.71 | 10.99 | 0.1268 | 0.4239 |

| stage 4b pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 19.80 | 0.279 | 5.00 | 3.38 | | |
| plain least squares (kept) | 15.36 | 0.225 | 4.86 | 3.70 | 0.05155 | 0.4056 |
| Lp, p = 4 | 18.35 | 0.144 | 7.94 | 0.87 | 0.08428 | 0.4516 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| prwg | -0.4 | lower (-0.4) |
| prwb | -0.3 | lower (-0.3) |
| nch | 2.99942e+18 | upper (3e+18) |
| xj | 2e-08 | lower (2e-08) |
| k3b | 9.99995 | upper (10) |
| dvt1w | 100000 | lower (100000) |
| wr | 0.5 | lower (0.5) |
| pdiblc1 | 7.60573e-07 | lower (0) |
| pdiblcb | 0.499999 | upper (0.5) |
| pscbe2 | 0.000999827 | upper (0.001) |
| pvag | 9.88412e-35 | lower (0) |
| a2 | 0.2 | lower (0.2) |
| clc | 3.36618e-15 | lower (0) |
| cle | 2 | upper (2) |
| ckappa | 2 | upper (2) |
| vth0 at lmin, wmax | -0.1 | upper (-0.1) |
| ua at lmin, wmin | -2e-09 | lower (-2e-09) |
| ub at lmin, wmax | 5e-27 | lower (0) |
| vsat at lmax, wmin | 30000 | lower (30000) |
| rdsw at lmin, wmin | 2000 | upper (2000) |
| rdsw at lmin, wmax | 10 | lower (10) |
| rdsw at lmax, wmin | 2000 | upper (2000) |
| nfactor at lmin, wmin | 0.2 | lower (0.2) |
| nfactor at lmin, wmax | 0.217588 | lower (0.2) |
| pclm at lmax, wmin | 0.05 | lower (0.05) |
| pdiblc2 at lmin, wmax | 0.1 | upper (0.1) |
| pdiblc2 at lmax, wmin | 1e-10 | lower (0) |
| a0 at lmin, wmin | 5 | upper (5) |
| dvt0 at lmin, wmin | 2.00001e-08 | lower (0) |
| dvt0 at lmin, wmax | 0.0684731 | lower (0) |
| dvt0 at lmax, wmin | 2e-08 | lower (0) |
| dvt0 at lmax, wmax | 0.0617844 | lower (0) |
| nlx at lmin, wmin | 5e-16 | lower (0) |
| nlx at lmax, wmin | 3.84742e-09 | lower (0) |
| k3 at lmin, wmin | 200 | upper (200) |
| k3 at lmin, wmax | -20 | lower (-20) |
| k3 at lmax, wmax | -19.9965 | lower (-20) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 2.53604e-09 | m | 0 | 1.5e-09 to 6e-09 |
| vth0 | -0.334284 | V | 1 | -1.3 to -0.1 |
| k1 | 0.399877 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | -0.0068693 | - | 1 | -0.2 to 0.2 |
| u0 | 0.00719478 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | -5.11762e-11 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 2.8261e-19 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -2.0331e-10 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.0617372 | V | 1 | -0.3 to 0 |
| nfactor | 0.27844 | - | 1 | 0.2 to 3 |
| lint | 1.71362e-09 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | 0.0639065 | - | 2 | 0 to 20 |
| dvt1 | 0.123386 | - | 2 | 0.05 to 2 |
| dvt2 | -0.0465519 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 2.51524e-07 | m | 2 | 0 to 5e-07 |
| eta0 | 1.04681 | - | 2 | 0 to 2 |
| etab | -0.851986 | 1/V | 2 | -1 to 0 |
| dsub | 0.68648 | - | 2 | 0 to 2 |
| cdsc | 0.0041708 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | -0.000474113 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 272310 | m/s | 2 | 30000 to 300000 |
| a0 | 2.84867 | - | 2 | 0 to 5 |
| ags | 0.620969 | 1/V | 2 | 0 to 2 |
| keta | 0.0237606 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 702.646 | ohm um | 2 | 10 to 2000 |
| prwg | -0.4 | 1/V | 2 | -0.4 to 1 |
| prwb | -0.3 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 2.99942e+18 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 2e-08 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.00145688 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | -2.68078e-08 | m | 3 | -5e-08 to 4e-08 |
| k3 | -24.8042 | - | 3 | -20 to 200 |
| k3b | 9.99995 | 1/V | 3 | -10 to 10 |
| w0 | 3.52521e-06 | m | 3 | 1e-08 to 0.0001 |
| dwg | -1.21607e-08 | m/V | 3 | -2e-08 to 1e-08 |
| dwb | -1.2712e-08 | m/V^0.5 | 3 | -2e-08 to 1e-08 |
| dvt0w | -0.115688 | - | 3 | -10 to 10 |
| dvt1w | 100000 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.180223 | 1/V | 3 | -0.5 to 0.5 |
| wr | 0.5 | - | 3 | 0.5 to 2 |
| pclm | 4.23467 | - | 4 | 0.05 to 10 |
| pdiblc1 | 7.60573e-07 | - | 4 | 0 to 2 |
| pdiblc2 | 0.00158949 | - | 4 | 0 to 0.1 |
| pdiblcb | 0.499999 | 1/V | 4 | -1 to 0.5 |
| drout | 1.1285 | - | 4 | 0 to 5 |
| pscbe1 | 1.14153e+09 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 0.000999827 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 9.88412e-35 | - | 4 | 0 to 20 |
| a1 | 0.294447 | 1/V | 4 | 0 to 1 |
| a2 | 0.2 | - | 4 | 0.2 to 1 |
| cgso | 4.78537e-10 | F/m | 5 | 0 to 1e-09 |
| cgdo | 1.96421e-10 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | 4.05655e-08 | m | 5 | -2e-08 to 5e-08 |
| dwc | 6.10135e-09 | m | 5 | -5e-08 to 4e-08 |
| clc | 3.36618e-15 | m | 5 | 0 to 1e-06 |
| cle | 2 | - | 5 | 0 to 2 |
| cgsl | 2.67453e-11 | F/m | 5 | 0 to 1e-09 |
| cgdl | 3.37834e-10 | F/m | 5 | 0 to 1e-09 |
| ckappa | 2 | V | 5 | 0.2 to 2 |
| cj | 0.000856187 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.277641 | - | 5 | 0.1 to 0.9 |
| pb | 0.543323 | V | 5 | 0.3 to 1.5 |
| cjsw | 3.27379e-11 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.187006 | - | 5 | 0.05 to 0.9 |
| pbsw | 1.17439 | V | 5 | 0.3 to 1.5 |
| cjswg | 3.4037e-11 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.362721 | - | 5 | 0.05 to 0.9 |
| pbswg | 0.715703 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |

## Geometry terms

Stage 4b gives the binned parameters L, W and P terms with BINUNIT = 1 and one bin over the fitted range, so each effective value is p + lp/Leff + wp/Weff + pp/(Leff Weff), with Leff and Weff in um. The value is bilinear in 1/Leff and 1/Weff, so it takes its extremes at the four corners of the fitted range, given as W/L in um. A term's unit is the parameter's times um (um^2 for the P term). A parameter whose terms are all zero has the same value at every size.

| parameter | unit | value | L term | W term | P term | at 0.15/0.13 | at 5/0.13 | at 0.15/2 | at 5/2 |
|---|---|---|---|---|---|---|---|---|---|
| vth0 | V | -0.33428 | 0.030556 | 0.013879 | -0.0063158 | -0.26977 | -0.1 | -0.26635 | -0.31686 |
| k1 | V^0.5 | 0.39988 | 0.037111 | -0.017349 | 0.00093443 | 0.64413 | 0.69111 | 0.33556 | 0.41512 |
| k2 | - | -0.0068693 | -0.017335 | 0.0050189 | 0.00025771 | -0.10918 | -0.14243 | 0.0097309 | -0.014533 |
| u0 | m^2/Vs | 0.0071948 | -6.3904e-05 | -0.0001478 | -5.7138e-05 | 0.003747 | 0.0065713 | 0.0062964 | 0.0071279 |
| ua | m/V | -5.1176e-11 | 1.4147e-11 | -1.876e-11 | -5.0731e-11 | -2e-09 | -2.243e-11 | -2.6102e-10 | -5.2831e-11 |
| ub | (m/V)^2 | 2.8261e-19 | -4.2511e-20 | 1.5172e-20 | 3.2144e-20 | 1.2685e-18 | 5e-27 | 4.149e-19 | 2.6751e-19 |
| vsat | m/s | 2.7231e+05 | -5419 | -51064 | 4549.8 | 1.5525e+05 | 2.265e+05 | 30000 | 2.5994e+05 |
| rdsw | ohm um | 702.65 | -98.245 | 264.16 | 20.004 | 2000 | 10 | 2000 | 707.69 |
| nfactor | - | 0.27844 | -0.0076088 | 0.055354 | -0.0074787 | 0.2 | 0.21759 | 0.52809 | 0.28484 |
| voff | V | -0.061737 | -0.004733 | 0.00080016 | 0.00021788 | -0.086747 | -0.098632 | -0.059642 | -0.063928 |
| eta0 | - | 1.0468 | -0.045448 | -0.1275 | 0.0079764 | 0.37107 | 0.67499 | 0.4175 | 0.99961 |
| pclm | - | 4.2347 | -0.27052 | -0.95179 | 0.2542 | 7.2862 | 2.3065 | 0.05 | 3.936 |
| pdiblc2 | - | 0.0015895 | 0.01283 | -0.00073123 | -0.0017987 | 0.029574 | 0.1 | 1e-10 | 0.0076927 |
| keta | 1/V | 0.023761 | -0.0042561 | -0.00023186 | 0.0010526 | 0.029841 | -0.008265 | 0.023079 | 0.021687 |
| a0 | - | 2.8487 | -0.2421 | -0.16739 | 0.12593 | 5 | 1.0997 | 2.2151 | 2.7068 |
| dvt0 | - | 0.063907 | 0.00094187 | -0.013012 | -0.00019178 | 2e-08 | 0.068473 | 2e-08 | 0.061784 |
| nlx | m | 2.5152e-07 | -1.0462e-08 | -5.0378e-08 | 2.0244e-09 | 5e-16 | 1.6206e-07 | 3.8474e-09 | 2.3652e-07 |
| k3 | - | -24.804 | -0.56096 | 24.298 | 2.8325 | 200 | -20 | 101.21 | -19.997 |
