# sg13g2 lv_nmos

Written by `muster-card check sg13g2` at commit c713e1f with uncommitted changes, from the card that `muster-card fit sg13g2` wrote and the kit runs of `muster-card measure sg13g2`. The kit device is `sg13_lv_nmos`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 40.1% at 0.6/0.16 um, sweep 3, Vgs 0.7 V, Vds 1.2 V, Vbs -1.2 V (bound 5%), and below threshold 0.286 decades at 0.6/0.16 um, sweep 1, Vgs 0.35 V, Vds 0.05 V, Vbs -1.2 V (bound 0.03 decades). The smallest channel current judged is 1.9e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 22.6% at 0.55/0.13 um, sweep 1, Vgs 0.85 V, Vds 0.05 V, Vbs -1.2 V, and below threshold 0.196 decades at 0.55/0.13 um, sweep 3, Vgs 0.1 V, Vds 1.2 V, Vbs -1.2 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3748 | % | 36.9 | 3.4 |
| linear | training | 3254 | % | 28.6 | 2.35 |
| linear | tuning | 187 | % | 22.6 | 7.64 |
| saturation | heldout | 6967 | % | 40.1 | 3.88 |
| saturation | training | 5552 | % | 28.1 | 2.81 |
| saturation | tuning | 495 | % | 20.3 | 5.32 |
| subthreshold | heldout | 1612 | decades | 0.286 | 0.0706 |
| subthreshold | training | 1711 | decades | 0.301 | 0.0686 |
| subthreshold | tuning | 189 | decades | 0.196 | 0.0525 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sg13g2/lv_nmos-errors.png and build/reports/sg13g2/lv_nmos-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 24150 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 1.24e-14 | 0.0001 | 0.4/2 um, sweep 3, Vgs 0.25 V, Vds 1.2 V, Vbs -0.6 V |
| current_below | 1.36e-13 | 0.001 | 0.42/0.13 um, sweep 1, Vgs 0.125 V, Vds 0.05 V, Vbs -0.75 V |
| vth | 1.67e-15 | 0.0001 | 0.4/2 um, sweep 3, Vgs 0 V, Vds 1.2 V, Vbs -0.3 V |
| vdsat | 1.09e-13 | 0.0001 | 5/2 um, sweep 3, Vgs 1.2 V, Vds 1.2 V, Vbs 0 V |

## The kit's own jumps across its bin edges

The kit's model for this device is not binned, so it has no jump to measure, and the bound below threshold is the floor of 5% in decades, rounded up.

## The kit's own smoothness

A dense size scan, run with the measure decks' library line, gives the kit's currents along four series with at least two sizes inside every bin. At each size with two others on each side, the trend is the cubic in 1/Leff through ln(I Leff) of its four nearest neighbours along a length series, or in 1/Weff through ln(I / Weff) along a width series, with the card's LINT and WINT. Each row is the largest departure from that local trend, so it shows the kit's own wiggles at the spacing of the scan, while a smooth roll-off of any shape leaves it near zero. A step at a bin edge shows as a share of its size, about a half where the sizes are evenly spaced. The on-current is at |Vgs| = |Vds| = Vdd, the linear current at |Vgs| = Vdd and |Vds| = 0.05 V, and the subthreshold current at |Vgs| = 0.1 V and the same Vds, all at zero body bias. The figures change no bound.

| series | current | figure | unit | where | sizes |
|---|---|---|---|---|---|
| L at W = 5 um | on | 0.181 | percent | 0.257 | 13 |
| L at W = 5 um | linear | 0.0323 | percent | 0.323 | 13 |
| L at W = 5 um | subthreshold | 0.00271 | decades | 0.205 | 13 |
| L at W = 0.15 um | on | 0.0964 | percent | 0.205 | 13 |
| L at W = 0.15 um | linear | 0.038 | percent | 0.205 | 13 |
| L at W = 0.15 um | subthreshold | 0.00271 | decades | 0.205 | 13 |
| W at L = 2 um | on | 0.0592 | percent | 2.787 | 13 |
| W at L = 2 um | linear | 0.0312 | percent | 2.787 | 13 |
| W at L = 2 um | subthreshold | 0.00295 | decades | 2.787 | 13 |
| W at L = 0.13 um | on | 0.0968 | percent | 0.269 | 13 |
| W at L = 0.13 um | linear | 0.423 | percent | 0.269 | 13 |
| W at L = 0.13 um | subthreshold | 0.00415 | decades | 0.269 | 13 |

## Design targets at the proof cells' sizes

On-current is at |Vgs| = |Vds| = Vdd and zero body bias (sweep 3, target 2%), mid-swing current at |Vgs| = |Vds| = Vdd/2 = 0.6 V and zero body bias (sweep 2 of the training plan, target 2%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1%). The mid-swing current sets the delay at slow input slews.

| W/L (um) | kit on (uA) | card on (uA) | on error (%) | kit mid-swing (uA) | card mid-swing (uA) | mid-swing error (%) | kit Cgg (fF) | card Cgg (fF) | Cgg error (%) | outside its target |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.55/0.13 | 211.6 | 216.3 | +2.23 | 8.974 | 8.888 | -0.96 | 1.107 | 1.065 | -3.74 | on-current, Cgg |
| 0.74/0.13 | 290 | 291.4 | +0.51 | 12.69 | 12.37 | -2.55 | 1.485 | 1.431 | -3.62 | mid-swing current, Cgg |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | corner | training | 433 | 6.87 | 28.13 | 0.301 |
| 0.15 | 0.15 | minimum_width | training | 434 | 5.18 | 23.84 | 0.253 |
| 0.15 | 0.18 | minimum_width | training | 435 | 3.64 | 20.67 | 0.196 |
| 0.15 | 0.25 | minimum_width | training | 437 | 3.09 | 14.03 | 0.163 |
| 0.15 | 0.35 | minimum_width | training | 438 | 2.15 | 11.41 | 0.174 |
| 0.15 | 0.5 | minimum_width | training | 440 | 1.68 | 11.32 | 0.184 |
| 0.15 | 1 | minimum_width | training | 440 | 1.82 | 10.46 | 0.150 |
| 0.15 | 2 | width | training | 440 | 2.27 | 17.91 | 0.126 |
| 0.25 | 2 | width | training | 440 | 1.58 | 13.49 | 0.110 |
| 0.3 | 0.13 | minimum_length | training | 434 | 8.81 | 28.59 | 0.226 |
| 0.4 | 2 | width | training | 440 | 1.35 | 10.56 | 0.113 |
| 0.5 | 0.13 | minimum_length | training | 434 | 7.40 | 23.80 | 0.198 |
| 0.8 | 2 | width | training | 440 | 1.58 | 10.50 | 0.150 |
| 1 | 0.13 | minimum_length | training | 436 | 4.18 | 16.60 | 0.161 |
| 2 | 0.13 | minimum_length | training | 436 | 4.39 | 12.84 | 0.224 |
| 2 | 2 | width | training | 440 | 1.38 | 11.15 | 0.160 |
| 5 | 0.13 | length | training | 438 | 6.59 | 14.18 | 0.244 |
| 5 | 0.15 | length | training | 438 | 4.14 | 14.67 | 0.232 |
| 5 | 0.18 | length | training | 440 | 3.11 | 14.90 | 0.183 |
| 5 | 0.25 | length | training | 440 | 2.37 | 14.68 | 0.211 |
| 5 | 0.35 | length | training | 441 | 2.33 | 15.60 | 0.215 |
| 5 | 0.5 | length | training | 441 | 2.19 | 14.60 | 0.173 |
| 5 | 1 | length | training | 441 | 1.67 | 13.85 | 0.163 |
| 5 | 2 | large | training | 441 | 1.77 | 12.55 | 0.132 |
| 0.55 | 0.13 | cell | tuning | 435 | 6.73 | 22.61 | 0.196 |
| 0.74 | 0.13 | cell | tuning | 436 | 4.71 | 18.88 | 0.162 |
| 0.15 | 0.13 | corner | heldout | 238 | 6.08 | 33.47 | 0.285 |
| 0.15 | 0.15 | minimum_width | heldout | 238 | 4.50 | 20.12 | 0.217 |
| 0.15 | 0.18 | minimum_width | heldout | 239 | 3.41 | 18.99 | 0.170 |
| 0.15 | 0.25 | minimum_width | heldout | 239 | 3.18 | 15.46 | 0.116 |
| 0.15 | 0.35 | minimum_width | heldout | 240 | 2.16 | 10.04 | 0.124 |
| 0.15 | 0.5 | minimum_width | heldout | 240 | 1.73 | 7.93 | 0.100 |
| 0.15 | 1 | minimum_width | heldout | 240 | 1.64 | 9.34 | 0.144 |
| 0.15 | 2 | width | heldout | 240 | 2.47 | 9.39 | 0.113 |
| 0.2 | 0.3 | blind | heldout | 677 | 10.07 | 25.84 | 0.149 |
| 0.22 | 0.7 | blind | heldout | 680 | 3.82 | 12.27 | 0.141 |
| 0.25 | 2 | width | heldout | 240 | 1.55 | 9.12 | 0.081 |
| 0.3 | 0.13 | minimum_length | heldout | 238 | 10.16 | 29.11 | 0.177 |
| 0.3 | 0.45 | blind | heldout | 680 | 7.90 | 20.62 | 0.170 |
| 0.4 | 2 | width | heldout | 240 | 1.56 | 8.86 | 0.086 |
| 0.42 | 0.13 | blind | heldout | 673 | 8.47 | 25.98 | 0.219 |
| 0.5 | 0.13 | minimum_length | heldout | 239 | 7.36 | 23.74 | 0.159 |
| 0.55 | 0.13 | cell | heldout | 239 | 6.71 | 22.46 | 0.146 |
| 0.6 | 0.16 | blind | heldout | 675 | 17.04 | 40.12 | 0.286 |
| 0.74 | 0.13 | cell | heldout | 239 | 4.75 | 18.45 | 0.108 |
| 0.8 | 2 | width | heldout | 240 | 1.25 | 7.86 | 0.101 |
| 1 | 0.13 | minimum_length | heldout | 239 | 3.45 | 15.81 | 0.137 |
| 1 | 0.7 | between | heldout | 680 | 3.31 | 24.97 | 0.222 |
| 1.5 | 0.13 | blind | heldout | 675 | 3.67 | 14.29 | 0.202 |
| 2 | 0.13 | minimum_length | heldout | 239 | 3.52 | 12.09 | 0.206 |
| 2 | 0.3 | between | heldout | 680 | 3.08 | 19.71 | 0.225 |
| 2 | 2 | width | heldout | 240 | 1.19 | 7.58 | 0.106 |
| 3 | 1.2 | between | heldout | 681 | 1.26 | 21.51 | 0.195 |
| 5 | 0.13 | length | heldout | 239 | 6.52 | 18.31 | 0.242 |
| 5 | 0.15 | length | heldout | 240 | 3.69 | 13.96 | 0.196 |
| 5 | 0.18 | length | heldout | 240 | 3.14 | 14.28 | 0.129 |
| 5 | 0.25 | length | heldout | 240 | 2.43 | 13.87 | 0.163 |
| 5 | 0.35 | length | heldout | 240 | 2.18 | 16.05 | 0.171 |
| 5 | 0.5 | length | heldout | 240 | 1.89 | 13.20 | 0.129 |
| 5 | 1 | length | heldout | 240 | 1.65 | 10.57 | 0.123 |
| 5 | 2 | large | heldout | 240 | 1.92 | 10.81 | 0.116 |

The held-out sizes with the largest worst error above threshold are 0.6/0.16 um (40.1%), 0.15/0.13 um (33.5%), 0.3/0.13 um (29.1%).

## Threshold error

The threshold is the gate voltage magnitude at which the current magnitude reaches 1e-7 A times W/L, interpolated in log of current, on sweep 1 (low drain bias) and sweep 3 (|Vds| = Vdd), the same criterion that classifies the regions. The kit's is read from its channel current and the card's from ngspice's terminal current on the card decks. The error is the card's threshold less the kit's, so a positive error is a card that turns on too late. Over every size, body bias and both bias plans, at low drain bias (|Vds| = 0.05 V) the median magnitude over 245 thresholds is 3.6 mV and the worst is +14.0 mV at 0.3/0.13 um and Vbs = -0.3 V, and at full drain bias (|Vds| = 1.2 V) the median magnitude over 245 thresholds is 2.3 mV and the worst is -13.8 mV at 0.15/0.13 um and Vbs = -0.3 V.

The table gives every size at zero and at full body bias of the training plan, each at low and at full drain bias, in mV. The biases are magnitudes.

| w_um | l_um | role | points | body 0 V, drain 0.05 V (mV) | body 0 V, drain 1.2 V (mV) | body 1.2 V, drain 0.05 V (mV) | body 1.2 V, drain 1.2 V (mV) |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | corner | training | +5.5 | -11.7 | +11.1 | -10.7 |
| 0.15 | 0.15 | minimum_width | training | +9.6 | -4.5 | +8.8 | -9.4 |
| 0.15 | 0.18 | minimum_width | training | +10.8 | -0.3 | +6.5 | -8.5 |
| 0.15 | 0.25 | minimum_width | training | +7.2 | +0.9 | +4.2 | -5.5 |
| 0.15 | 0.35 | minimum_width | training | +2.9 | +0.2 | +4.7 | -1.1 |
| 0.15 | 0.5 | minimum_width | training | -0.8 | -2.1 | +3.3 | +0.8 |
| 0.15 | 1 | minimum_width | training | -3.8 | -5.2 | +2.0 | +0.1 |
| 0.15 | 2 | width | training | -0.6 | -2.3 | +6.9 | +4.1 |
| 0.2 | 0.3 | blind | heldout | -0.9 | -3.1 | -4.0 | -6.1 |
| 0.22 | 0.7 | blind | heldout | -3.6 | -2.7 | -2.6 | +0.2 |
| 0.25 | 2 | width | training | +0.5 | -1.3 | +1.2 | +2.6 |
| 0.3 | 0.13 | minimum_length | training | +12.7 | +4.4 | +10.6 | +6.5 |
| 0.3 | 0.45 | blind | heldout | -3.2 | -1.2 | -5.5 | -1.6 |
| 0.4 | 2 | width | training | +0.6 | -1.4 | -2.1 | +1.0 |
| 0.42 | 0.13 | blind | heldout | +11.8 | +4.7 | +7.9 | +7.3 |
| 0.5 | 0.13 | minimum_length | training | +10.8 | +4.1 | +6.5 | +6.9 |
| 0.55 | 0.13 | cell | tuning | +10.3 | +3.6 | +5.8 | +6.3 |
| 0.6 | 0.16 | blind | heldout | -2.2 | -6.1 | -11.3 | -12.4 |
| 0.74 | 0.13 | cell | tuning | +8.7 | +1.9 | +3.7 | +4.5 |
| 0.8 | 2 | width | training | -0.1 | -2.5 | -5.0 | -0.9 |
| 1 | 0.13 | minimum_length | training | +7.2 | -0.0 | +2.1 | +3.1 |
| 1 | 0.7 | between | heldout | -4.7 | -3.3 | -11.3 | -2.8 |
| 1.5 | 0.13 | blind | heldout | +5.1 | -2.6 | +0.5 | +1.2 |
| 2 | 0.13 | minimum_length | training | +3.6 | -4.4 | -0.0 | +0.1 |
| 2 | 0.3 | between | heldout | -0.6 | -0.7 | -8.8 | -4.0 |
| 2 | 2 | width | training | -0.8 | -4.5 | -5.8 | -1.8 |
| 3 | 1.2 | between | heldout | -5.0 | -6.3 | -8.2 | -2.7 |
| 5 | 0.13 | length | training | +1.6 | -9.0 | +1.5 | -1.4 |
| 5 | 0.15 | length | training | +3.2 | -5.8 | -2.1 | -4.5 |
| 5 | 0.18 | length | training | +4.8 | -2.1 | -1.8 | -3.6 |
| 5 | 0.25 | length | training | +3.1 | -0.4 | -2.4 | -0.9 |
| 5 | 0.35 | length | training | -0.3 | -1.3 | -4.0 | -0.2 |
| 5 | 0.5 | length | training | -3.1 | -3.4 | -6.6 | -0.5 |
| 5 | 1 | length | training | -5.0 | -6.5 | -6.3 | -0.9 |
| 5 | 2 | large | training | -0.3 | -5.5 | -2.0 | +0.6 |

## The kit's own departure from a cubic in size

Along each series of training sizes, the kit's own threshold is fitted by the least-squares cubic in 1/Leff (lengths at one width) or 1/Weff (widths at one length), with the card's Leff and Weff, at every body bias and drain bias. Each row gives the residual of largest magnitude over the body biases of both plans, with the size and the body bias (a magnitude) where it stands. A card whose effective values are smooth in size cannot follow the kit's threshold closer than this, so the threshold error above is read beside it. The largest is +5.8 mV (widths at L = 2 um, 2/2 um, |Vds| = 0.05 V, Vbs = -1.2 V).

| series | sizes | drain bias (V) | worst (mV) | at (um) | body bias (V) |
|---|---|---|---|---|---|
| lengths at W = 5 um | 8 | 0.05 | +2.7 | 5/1 | 0.75 |
| lengths at W = 5 um | 8 | 1.2 | +1.8 | 5/1 | 0.15 |
| lengths at W = 0.15 um | 8 | 0.05 | +2.7 | 0.15/1 | 0.6 |
| lengths at W = 0.15 um | 8 | 1.2 | +2.3 | 0.15/1 | 0.3 |
| widths at L = 2 um | 6 | 0.05 | +5.8 | 2/2 | 1.2 |
| widths at L = 2 um | 6 | 1.2 | +5.3 | 2/2 | 0.9 |
| widths at L = 0.13 um | 6 | 0.05 | +5.1 | 2/0.13 | 1.2 |
| widths at L = 0.13 um | 6 | 1.2 | +4.5 | 2/0.13 | 1.2 |

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 14 | converged | 8.075e-05 | none | none |
| 1 threshold and body | 1 | 125 | 190 | converged | 0.0185 | 61.16 | 0.482 |
| 2 short channel | 1 | 1984 | 1000 | stopped at its count | 0.2123 | 36.32 | 0.416 |
| 3 narrow width | 1 | 4399 | 199 | converged | 0.272 | 41.74 | 0.364 |
| 4 output resistance | 1 | 6763 | 232 | converged | 0.1752 | 28.55 | 0.365 |
| 1 threshold and body | 2 | 125 | 120 | converged | 0.01862 | 41.61 | 0.301 |
| 2 short channel | 2 | 1984 | 824 | converged | 0.0994 | 14.33 | 0.122 |
| 3 narrow width | 2 | 4399 | 100 | converged | 0.1977 | 15.78 | 0.105 |
| 4 output resistance | 2 | 6763 | 166 | converged | 0.1612 | 18.33 | 0.099 |
| 1 threshold and body | 3 | 125 | 110 | converged | 0.01847 | 17.81 | 0.081 |
| 2 short channel | 3 | 1984 | 315 | converged | 0.09227 | 11.40 | 0.117 |
| 3 narrow width | 3 | 4399 | 124 | converged | 0.1943 | 13.86 | 0.094 |
| 4 output resistance | 3 | 6763 | 110 | converged | 0.1652 | 12.77 | 0.104 |
| 4a joint pass, plain, keeps its end | 1 | 10496 | 5404 | converged | 0.1156 | 20.59 | 0.291 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 10496 | 6000 | stopped at its count | 0.1525 | 14.72 | 0.135 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 10496 | 6000 | stopped at its count | 0.174 | 14.44 | 0.116 |
| 4b geometry terms, plain, keeps its end | 1 | 10496 | 3842 | converged | 0.05893 | 12.55 | 0.132 |
| 4b geometry terms, Lp, p = 4, keeps its end | 1 | 10496 | 4178 | stopped at its count | 0.07914 | 13.45 | 0.065 |
| 5 charge | 1 | 168 | 240 | stopped at its count | 0.1035 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. Stage 4b then runs the same passes from the stage 4a card, on the geometry terms alone. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes of each stage are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2% on-current and the 2% mid-swing current targets at every cell size, ranked by their score, and then the others by the larger of the two figures over its target. The tuning set is 867 points of the sizes 0.55/0.13, 0.74/0.13 um at the training biases, evaluated with the Python model.

| stage 4a pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 70.90 | 0.194 | 2.63 | 52.08 | | |
| plain least squares (kept) | 54.10 | 0.211 | 10.91 | 9.30 | 0.1156 | 0.6968 |
| Lp, p = 4 | 56.41 | 0.145 | 4.59 | 20.51 | 0.1525 | 0.7156 |
| Lp, p = 8 | 53.02 | 0.164 | 2.52 | 21.43 | 0.174 | 0.6517 |

| stage 4b pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 54.10 | 0.211 | 10.91 | 9.30 | | |
| plain least squares (kept) | 22.61 | 0.196 | 2.23 | 2.55 | 0.05893 | 0.4023 |
| Lp, p = 4 | 25.39 | 0.162 | 2.22 | 5.63 | 0.07914 | 0.4333 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| dvt2 | 0.1 | upper (0.1) |
| etab | -5.90022e-14 | upper (0) |
| dsub | 3.28476e-13 | lower (0) |
| prwg | -0.4 | lower (-0.4) |
| nch | 3e+18 | upper (3e+18) |
| xj | 2e-08 | lower (2e-08) |
| k3b | -10 | lower (-10) |
| dwg | 1e-08 | upper (1e-08) |
| dwb | 1e-08 | upper (1e-08) |
| dvt0w | 10 | upper (10) |
| pdiblcb | -1 | lower (-1) |
| pscbe1 | 1e+07 | lower (1e+07) |
| pvag | 20 | upper (20) |
| a2 | 0.2 | lower (0.2) |
| cgso | 4.50891e-18 | lower (0) |
| dlc | 5e-08 | upper (5e-08) |
| cle | 2 | upper (2) |
| vth0 at lmin, wmin | 0.1 | lower (0.1) |
| vth0 at lmin, wmax | 0.1 | lower (0.1) |
| ua at lmin, wmin | -2e-09 | lower (-2e-09) |
| ub at lmin, wmax | 5e-27 | lower (0) |
| rdsw at lmin, wmax | 10 | lower (10) |
| rdsw at lmax, wmax | 10 | lower (10) |
| nfactor at lmin, wmin | 0.2 | lower (0.2) |
| nfactor at lmin, wmax | 0.2 | lower (0.2) |
| nfactor at lmax, wmin | 0.2 | lower (0.2) |
| eta0 at lmin, wmin | 2e-09 | lower (0) |
| eta0 at lmin, wmax | 0.00294831 | lower (0) |
| eta0 at lmax, wmin | 0.00163404 | lower (0) |
| eta0 at lmax, wmax | 0.00770648 | lower (0) |
| pclm at lmax, wmin | 10 | upper (10) |
| pclm at lmax, wmax | 0.05 | lower (0.05) |
| pdiblc2 at lmin, wmin | 1e-10 | lower (0) |
| a0 at lmin, wmin | 5e-09 | lower (0) |
| a0 at lmin, wmax | 5e-09 | lower (0) |
| dvt0 at lmin, wmax | 2e-08 | lower (0) |
| dvt0 at lmax, wmax | 2e-08 | lower (0) |
| k3 at lmin, wmin | -20 | lower (-20) |
| k3 at lmin, wmax | 200 | upper (200) |
| k3 at lmax, wmin | -20 | lower (-20) |
| k3 at lmax, wmax | 200 | upper (200) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 2.46925e-09 | m | 0 | 1.5e-09 to 6e-09 |
| vth0 | 0.16621 | V | 1 | 0.1 to 1.3 |
| k1 | 0.433119 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | -0.0707301 | - | 1 | -0.2 to 0.2 |
| u0 | 0.0267931 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | -4.21147e-10 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 5.17259e-19 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -4.02657e-11 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.0777766 | V | 1 | -0.3 to 0 |
| nfactor | 0.256698 | - | 1 | 0.2 to 3 |
| lint | 1.60088e-08 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | -0.0567074 | - | 2 | 0 to 20 |
| dvt1 | 0.195292 | - | 2 | 0.05 to 2 |
| dvt2 | 0.1 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 2.20301e-07 | m | 2 | 0 to 5e-07 |
| eta0 | 0.0081917 | - | 2 | 0 to 2 |
| etab | -5.90022e-14 | 1/V | 2 | -1 to 0 |
| dsub | 3.28476e-13 | - | 2 | 0 to 2 |
| cdsc | 0.00499374 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | -0.000713482 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 160410 | m/s | 2 | 30000 to 300000 |
| a0 | 2.11465 | - | 2 | 0 to 5 |
| ags | 0.529795 | 1/V | 2 | 0 to 2 |
| keta | 0.027362 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 8.72153 | ohm um | 2 | 10 to 2000 |
| prwg | -0.4 | 1/V | 2 | -0.4 to 1 |
| prwb | 0.276672 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 3e+18 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 2e-08 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.000701336 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | -1.67345e-08 | m | 3 | -5e-08 to 4e-08 |
| k3 | 208.322 | - | 3 | -20 to 200 |
| k3b | -10 | 1/V | 3 | -10 to 10 |
| w0 | 7.00245e-06 | m | 3 | 1e-08 to 0.0001 |
| dwg | 1e-08 | m/V | 3 | -2e-08 to 1e-08 |
| dwb | 1e-08 | m/V^0.5 | 3 | -2e-08 to 1e-08 |
| dvt0w | 10 | - | 3 | -10 to 10 |
| dvt1w | 4.66002e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.27877 | 1/V | 3 | -0.5 to 0.5 |
| wr | 1.03107 | - | 3 | 0.5 to 2 |
| pclm | -0.560926 | - | 4 | 0.05 to 10 |
| pdiblc1 | 0.0509146 | - | 4 | 0 to 2 |
| pdiblc2 | 0.00270881 | - | 4 | 0 to 0.1 |
| pdiblcb | -1 | 1/V | 4 | -1 to 0.5 |
| drout | 0.161877 | - | 4 | 0 to 5 |
| pscbe1 | 1e+07 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 2.73807e-08 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 20 | - | 4 | 0 to 20 |
| a1 | 0.864612 | 1/V | 4 | 0 to 1 |
| a2 | 0.2 | - | 4 | 0.2 to 1 |
| cgso | 4.50891e-18 | F/m | 5 | 0 to 1e-09 |
| cgdo | 2.33028e-10 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | 5e-08 | m | 5 | -2e-08 to 5e-08 |
| dwc | -1.41248e-09 | m | 5 | -5e-08 to 4e-08 |
| clc | 8.39927e-08 | m | 5 | 0 to 1e-06 |
| cle | 2 | - | 5 | 0 to 2 |
| cgsl | 6.93057e-10 | F/m | 5 | 0 to 1e-09 |
| cgdl | 6.24406e-10 | F/m | 5 | 0 to 1e-09 |
| ckappa | 1.39766 | V | 5 | 0.2 to 2 |
| cj | 0.000828847 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.30763 | - | 5 | 0.1 to 0.9 |
| pb | 0.692554 | V | 5 | 0.3 to 1.5 |
| cjsw | 2.29218e-11 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.341232 | - | 5 | 0.05 to 0.9 |
| pbsw | 0.961435 | V | 5 | 0.3 to 1.5 |
| cjswg | 8.76147e-11 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.330166 | - | 5 | 0.05 to 0.9 |
| pbswg | 0.764564 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |

## Geometry terms

Stage 4b gives the binned parameters L, W and P terms with BINUNIT = 1 and one bin over the fitted range, so each effective value is p + lp/Leff + wp/Weff + pp/(Leff Weff), with Leff and Weff in um. The value is bilinear in 1/Leff and 1/Weff, so it takes its extremes at the four corners of the fitted range, given as W/L in um. A term's unit is the parameter's times um (um^2 for the P term). A parameter whose terms are all zero has the same value at every size.

| parameter | unit | value | L term | W term | P term | at 0.15/0.13 | at 5/0.13 | at 0.15/2 | at 5/2 |
|---|---|---|---|---|---|---|---|---|---|
| vth0 | V | 0.16621 | -0.0064874 | 0.006693 | -0.0006558 | 0.1 | 0.1 | 0.19758 | 0.16418 |
| k1 | V^0.5 | 0.43312 | -0.011737 | -0.038852 | 0.0090448 | 0.60471 | 0.32395 | 0.24044 | 0.42035 |
| k2 | - | -0.07073 | 0.0033048 | 0.016899 | -0.0033229 | -0.12974 | -0.040382 | 0.013855 | -0.066029 |
| u0 | m^2/Vs | 0.026793 | 0.00037294 | -0.00080067 | -0.00036449 | 0.0059596 | 0.029701 | 0.021609 | 0.026787 |
| ua | m/V | -4.2115e-10 | 1.7006e-10 | 3.1407e-11 | -6.2661e-11 | -2e-09 | 1.1937e-09 | -3.3709e-10 | -3.3482e-10 |
| ub | (m/V)^2 | 5.1726e-19 | -5.4399e-20 | -1.7829e-20 | 2.0456e-20 | 1.0028e-18 | 5e-27 | 4.4909e-19 | 4.8814e-19 |
| vsat | m/s | 1.6041e+05 | -7092.6 | -6543.5 | 792.6 | 96448 | 88330 | 1.2334e+05 | 1.5559e+05 |
| rdsw | ohm um | 8.7215 | -1.4036 | 6.4351 | 7.0647 | 422.46 | 10 | 62.65 | 10 |
| nfactor | - | 0.2567 | -0.0055554 | -0.010402 | 0.0010193 | 0.2 | 0.2 | 0.2 | 0.25191 |
| voff | V | -0.077777 | -0.0041063 | -0.00027942 | 0.0006303 | -0.086147 | -0.11846 | -0.07964 | -0.079855 |
| eta0 | - | 0.0081917 | -0.00050283 | -0.0011874 | 6.134e-05 | 2e-09 | 0.0029483 | 0.001634 | 0.0077065 |
| pclm | - | -0.56093 | 0.46155 | 1.9502 | -0.10949 | 8.6885 | 4.3151 | 10 | 0.05 |
| pdiblc2 | - | 0.0027088 | 0.0045669 | 0.0008176 | -0.0009667 | 1e-10 | 0.047521 | 0.0068084 | 0.0050943 |
| keta | 1/V | 0.027362 | 3.4975e-05 | -0.0035677 | 0.00072445 | 0.048572 | 0.028479 | 0.0099402 | 0.026744 |
| a0 | - | 2.1146 | -0.2072 | 0.28337 | -0.027765 | 5e-09 | 5e-09 | 3.477 | 2.0629 |
| dvt0 | - | -0.056707 | 0.00048251 | 0.28544 | -0.0024287 | 1.3689 | 2e-08 | 1.4926 | 2e-08 |
| nlx | m | 2.203e-07 | 1.3228e-08 | 3.7814e-08 | -5.5947e-09 | 2.5019e-07 | 3.5147e-07 | 4.1763e-07 | 2.3397e-07 |
| k3 | - | 208.32 | -9.0156e-10 | -41.89 | 4.538e-09 | -20 | 200 | -20 | 200 |
