# sg13g2 lv_nmos

Written by `muster-card check sg13g2` in a local run of commit c9df6e5, from the card that `muster-card fit sg13g2` wrote and the kit runs of `muster-card measure sg13g2`. The kit device is `sg13_lv_nmos`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 39.2% at 0.6/0.16 um, sweep 3, Vgs 0.7 V, Vds 1.2 V, Vbs -1.2 V (bound 5%), and below threshold 0.228 decades at 0.15/0.13 um, sweep 3, Vgs 0.125 V, Vds 1.2 V, Vbs -0.75 V (bound 0.03 decades). The smallest channel current judged is 1.9e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 28.8% at 0.55/0.13 um, sweep 3, Vgs 0.75 V, Vds 1.2 V, Vbs -1.2 V, and below threshold 0.181 decades at 0.55/0.13 um, sweep 1, Vgs 0 V, Vds 0.05 V, Vbs 0 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3897 | % | 38.2 | 4.59 |
| linear | training | 3337 | % | 39.3 | 3.82 |
| linear | tuning | 198 | % | 28 | 8.89 |
| saturation | heldout | 6818 | % | 39.2 | 5.4 |
| saturation | training | 5469 | % | 36.3 | 4.4 |
| saturation | tuning | 484 | % | 28.8 | 7.2 |
| subthreshold | heldout | 1612 | decades | 0.228 | 0.0507 |
| subthreshold | training | 1711 | decades | 0.252 | 0.0477 |
| subthreshold | tuning | 189 | decades | 0.181 | 0.036 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sg13g2/lv_nmos-errors.png and build/reports/sg13g2/lv_nmos-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 24150 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 1.74e-14 | 0.0001 | 0.15/2 um, sweep 2, Vgs 1.2 V, Vds 0.95 V, Vbs 0 V |
| current_below | 8.04e-14 | 0.001 | 5/0.35 um, sweep 3, Vgs 0 V, Vds 1.2 V, Vbs -0.9 V |
| vth | 1.55e-15 | 0.0001 | 5/0.5 um, sweep 3, Vgs 0 V, Vds 1.2 V, Vbs -0.3 V |
| vdsat | 2.07e-13 | 0.0001 | 0.15/2 um, sweep 2, Vgs 1.2 V, Vds 1.1 V, Vbs 0 V |

## The kit's own jumps across its bin edges

The kit's model for this device is not binned, so it has no jump to measure, and the bound below threshold is the floor of 5% in decades, rounded up.

## The kit's own smoothness

A dense size scan, run with the measure decks' library line, gives the kit's currents along four series with at least two sizes inside every bin. At each size with two others on each side, the trend is the cubic in 1/Leff through ln(I Leff) of its four nearest neighbours along a length series, or in 1/Weff through ln(I / Weff) along a width series, with the card's LINT and WINT. Each row is the largest departure from that local trend, so it shows the kit's own wiggles at the spacing of the scan, while a smooth roll-off of any shape leaves it near zero. A step at a bin edge shows as a share of its size, about a half where the sizes are evenly spaced. The on-current is at |Vgs| = |Vds| = Vdd, the linear current at |Vgs| = Vdd and |Vds| = 0.05 V, and the subthreshold current at |Vgs| = 0.1 V and the same Vds, all at zero body bias. The figures change no bound.

| series | current | figure | unit | where | sizes |
|---|---|---|---|---|---|
| L at W = 5 um | on | 0.181 | percent | 0.257 | 13 |
| L at W = 5 um | linear | 0.0322 | percent | 0.323 | 13 |
| L at W = 5 um | subthreshold | 0.00273 | decades | 0.205 | 13 |
| L at W = 0.15 um | on | 0.096 | percent | 0.205 | 13 |
| L at W = 0.15 um | linear | 0.0368 | percent | 0.205 | 13 |
| L at W = 0.15 um | subthreshold | 0.00274 | decades | 0.205 | 13 |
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
| 0.55/0.13 | 211.6 | 221.6 | +4.72 | 8.974 | 9.235 | +2.91 | 1.107 | 1.065 | -3.76 | on-current, mid-swing current, Cgg |
| 0.74/0.13 | 290 | 294.4 | +1.53 | 12.69 | 12.76 | +0.55 | 1.485 | 1.431 | -3.61 | Cgg |

## Physical rules

The card keeps both. The mobility rule is judged at the four corners of the fitted range, over Eeff from the least to the greatest value that the sweeps reach at any size, and over the sweeps' body biases. The gds rule is judged on the dense grids of the invariant checks at a 5 by 5 log grid of sizes over the fitted range and at the cells' sizes. The least values are:

- the mobility denominator 1 + (UA + UC Vbseff) Eeff + UB Eeff^2 is 1.00002 (floor 0.5) at the lmin, wmin corner (0.15/0.13 um), Vbs 0 V (Vbseff 0 V), Eeff 1.541e+08 V/m (kept)
- the slope of the mobility denominator in Eeff, UA + UC Vbseff + 2 UB Eeff, is 1.00001e-13 (floor 0) at the lmin, wmin corner (0.15/0.13 um), Vbs 0 V (Vbseff 0 V), Eeff 1.541e+08 V/m (kept)
- gds 3.025e-14 S at 0.15/0.13 um, Vds 0.6 V, Vgs 0 V, Vbs -1.2 V (kept)

## What the physical rules cost

Before the rules is the card with SHA-256 a26177ba6f88f9d226c263546f666ea2d10f716fb2d5ab937df5821ba8078983, the one of the CI run of c713e1f, as a local run of commit 8621183 of `muster-card check` judged it (reports/sg13g2/rules-before.toml). After is this card. No bound moved.

| figure | before | after |
|---|---|---|
| held-out worst above threshold (%) | 40.12 | 39.15 |
| held-out median above threshold (%) | 3.69 | 5.08 |
| held-out worst below threshold (decades) | 0.286 | 0.228 |
| held-out median below threshold (decades) | 0.0706 | 0.0507 |
| tuning worst above threshold (%) | 22.61 | 28.77 |
| tuning worst below threshold (decades) | 0.196 | 0.181 |
| on-current error at 0.55/0.13 um (%) | +2.23 | +4.72 |
| mid-swing current error at 0.55/0.13 um (%) | -0.96 | +2.91 |
| Cgg error at 0.55/0.13 um (%) | -3.74 | -3.76 |
| on-current error at 0.74/0.13 um (%) | +0.51 | +1.53 |
| mid-swing current error at 0.74/0.13 um (%) | -2.55 | +0.55 |
| Cgg error at 0.74/0.13 um (%) | -3.62 | -3.61 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | corner | training | 433 | 11.59 | 30.49 | 0.233 |
| 0.15 | 0.15 | minimum_width | training | 434 | 4.61 | 26.37 | 0.209 |
| 0.15 | 0.18 | minimum_width | training | 435 | 3.91 | 23.67 | 0.157 |
| 0.15 | 0.25 | minimum_width | training | 437 | 5.14 | 21.19 | 0.140 |
| 0.15 | 0.35 | minimum_width | training | 438 | 3.56 | 18.07 | 0.126 |
| 0.15 | 0.5 | minimum_width | training | 440 | 3.07 | 17.35 | 0.110 |
| 0.15 | 1 | minimum_width | training | 440 | 3.51 | 15.84 | 0.124 |
| 0.15 | 2 | width | training | 440 | 5.41 | 22.04 | 0.118 |
| 0.25 | 2 | width | training | 440 | 2.40 | 12.46 | 0.074 |
| 0.3 | 0.13 | minimum_length | training | 434 | 13.81 | 39.30 | 0.252 |
| 0.4 | 2 | width | training | 440 | 1.68 | 10.45 | 0.111 |
| 0.5 | 0.13 | minimum_length | training | 434 | 10.65 | 30.13 | 0.196 |
| 0.8 | 2 | width | training | 440 | 1.91 | 13.78 | 0.134 |
| 1 | 0.13 | minimum_length | training | 436 | 4.18 | 20.53 | 0.112 |
| 2 | 0.13 | minimum_length | training | 436 | 6.53 | 19.69 | 0.135 |
| 2 | 2 | width | training | 440 | 1.90 | 13.78 | 0.128 |
| 5 | 0.13 | length | training | 438 | 11.68 | 22.97 | 0.178 |
| 5 | 0.15 | length | training | 438 | 7.73 | 14.18 | 0.149 |
| 5 | 0.18 | length | training | 440 | 5.29 | 14.00 | 0.139 |
| 5 | 0.25 | length | training | 440 | 3.80 | 12.68 | 0.177 |
| 5 | 0.35 | length | training | 441 | 3.57 | 12.22 | 0.152 |
| 5 | 0.5 | length | training | 441 | 3.47 | 16.54 | 0.145 |
| 5 | 1 | length | training | 441 | 3.00 | 14.18 | 0.133 |
| 5 | 2 | large | training | 441 | 2.77 | 13.60 | 0.066 |
| 0.55 | 0.13 | cell | tuning | 435 | 9.53 | 28.77 | 0.181 |
| 0.74 | 0.13 | cell | tuning | 436 | 5.56 | 24.73 | 0.138 |
| 0.15 | 0.13 | corner | heldout | 238 | 11.19 | 29.70 | 0.228 |
| 0.15 | 0.15 | minimum_width | heldout | 238 | 3.93 | 24.94 | 0.159 |
| 0.15 | 0.18 | minimum_width | heldout | 239 | 3.93 | 20.52 | 0.110 |
| 0.15 | 0.25 | minimum_width | heldout | 239 | 5.07 | 21.46 | 0.111 |
| 0.15 | 0.35 | minimum_width | heldout | 240 | 3.45 | 14.55 | 0.101 |
| 0.15 | 0.5 | minimum_width | heldout | 240 | 2.66 | 14.88 | 0.084 |
| 0.15 | 1 | minimum_width | heldout | 240 | 3.81 | 11.83 | 0.110 |
| 0.15 | 2 | width | heldout | 240 | 5.98 | 17.81 | 0.069 |
| 0.2 | 0.3 | blind | heldout | 677 | 11.44 | 33.16 | 0.143 |
| 0.22 | 0.7 | blind | heldout | 680 | 3.52 | 20.86 | 0.152 |
| 0.25 | 2 | width | heldout | 240 | 2.45 | 9.57 | 0.066 |
| 0.3 | 0.13 | minimum_length | heldout | 238 | 15.06 | 38.21 | 0.199 |
| 0.3 | 0.45 | blind | heldout | 680 | 8.54 | 31.04 | 0.186 |
| 0.4 | 2 | width | heldout | 240 | 1.85 | 10.25 | 0.085 |
| 0.42 | 0.13 | blind | heldout | 673 | 12.58 | 33.92 | 0.221 |
| 0.5 | 0.13 | minimum_length | heldout | 239 | 11.54 | 28.41 | 0.148 |
| 0.55 | 0.13 | cell | heldout | 239 | 10.33 | 26.93 | 0.135 |
| 0.6 | 0.16 | blind | heldout | 675 | 13.38 | 39.15 | 0.182 |
| 0.74 | 0.13 | cell | heldout | 239 | 6.44 | 23.28 | 0.094 |
| 0.8 | 2 | width | heldout | 240 | 1.85 | 12.88 | 0.095 |
| 1 | 0.13 | minimum_length | heldout | 239 | 3.58 | 19.50 | 0.065 |
| 1 | 0.7 | between | heldout | 680 | 3.19 | 35.18 | 0.226 |
| 1.5 | 0.13 | blind | heldout | 675 | 4.66 | 19.60 | 0.130 |
| 2 | 0.13 | minimum_length | heldout | 239 | 5.61 | 18.41 | 0.100 |
| 2 | 0.3 | between | heldout | 680 | 2.77 | 27.88 | 0.197 |
| 2 | 2 | width | heldout | 240 | 2.03 | 12.98 | 0.089 |
| 3 | 1.2 | between | heldout | 681 | 1.92 | 21.55 | 0.164 |
| 5 | 0.13 | length | heldout | 239 | 11.98 | 19.80 | 0.149 |
| 5 | 0.15 | length | heldout | 240 | 7.42 | 14.65 | 0.109 |
| 5 | 0.18 | length | heldout | 240 | 5.55 | 13.91 | 0.082 |
| 5 | 0.25 | length | heldout | 240 | 3.96 | 11.89 | 0.137 |
| 5 | 0.35 | length | heldout | 240 | 3.72 | 10.61 | 0.118 |
| 5 | 0.5 | length | heldout | 240 | 3.39 | 11.47 | 0.108 |
| 5 | 1 | length | heldout | 240 | 2.88 | 10.95 | 0.107 |
| 5 | 2 | large | heldout | 240 | 3.11 | 10.54 | 0.065 |

The held-out sizes with the largest worst error above threshold are 0.6/0.16 um (39.2%), 0.3/0.13 um (38.2%), 1/0.7 um (35.2%).

## Threshold error

The threshold is the gate voltage magnitude at which the current magnitude reaches 1e-7 A times W/L, interpolated in log of current, on sweep 1 (low drain bias) and sweep 3 (|Vds| = Vdd), the same criterion that classifies the regions. The kit's is read from its channel current and the card's from ngspice's terminal current on the card decks. The error is the card's threshold less the kit's, so a positive error is a card that turns on too late. Over every size, body bias and both bias plans, at low drain bias (|Vds| = 0.05 V) the median magnitude over 245 thresholds is 4.1 mV and the worst is +15.0 mV at 0.15/0.13 um and Vbs = -1.2 V, and at full drain bias (|Vds| = 1.2 V) the median magnitude over 245 thresholds is 2.0 mV and the worst is +10.0 mV at 0.3/0.13 um and Vbs = -0.75 V.

The table gives every size at zero and at full body bias of the training plan, each at low and at full drain bias, in mV. The biases are magnitudes.

| w_um | l_um | role | points | body 0 V, drain 0.05 V (mV) | body 0 V, drain 1.2 V (mV) | body 1.2 V, drain 0.05 V (mV) | body 1.2 V, drain 1.2 V (mV) |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | corner | training | +4.0 | -4.8 | +15.0 | -0.8 |
| 0.15 | 0.15 | minimum_width | training | +8.9 | +2.9 | +9.0 | -1.5 |
| 0.15 | 0.18 | minimum_width | training | +9.0 | +5.4 | +4.6 | -2.2 |
| 0.15 | 0.25 | minimum_width | training | +2.7 | +3.1 | -0.6 | -2.2 |
| 0.15 | 0.35 | minimum_width | training | -2.3 | +0.3 | -1.2 | -0.3 |
| 0.15 | 0.5 | minimum_width | training | -5.0 | -2.3 | -1.7 | +1.3 |
| 0.15 | 1 | minimum_width | training | -5.4 | -4.4 | +0.6 | +2.8 |
| 0.15 | 2 | width | training | -1.2 | -1.2 | +7.2 | +7.4 |
| 0.2 | 0.3 | blind | heldout | -2.8 | -0.1 | -7.1 | -2.8 |
| 0.22 | 0.7 | blind | heldout | -7.2 | -3.8 | -7.3 | -0.4 |
| 0.25 | 2 | width | training | -0.6 | -1.1 | -0.2 | +3.7 |
| 0.3 | 0.13 | minimum_length | training | +8.1 | +5.4 | +4.3 | +5.5 |
| 0.3 | 0.45 | blind | heldout | -6.6 | -1.9 | -9.9 | -2.2 |
| 0.4 | 2 | width | training | +0.6 | -0.4 | -3.3 | +2.0 |
| 0.42 | 0.13 | blind | heldout | +6.3 | +4.1 | +2.4 | +6.8 |
| 0.5 | 0.13 | minimum_length | training | +5.3 | +3.1 | +1.8 | +7.1 |
| 0.55 | 0.13 | cell | tuning | +4.8 | +2.6 | +1.6 | +6.9 |
| 0.6 | 0.16 | blind | heldout | +2.1 | +2.0 | -7.1 | -2.1 |
| 0.74 | 0.13 | cell | tuning | +3.7 | +1.0 | +1.2 | +6.5 |
| 0.8 | 2 | width | training | +2.0 | +0.2 | -5.1 | +0.6 |
| 1 | 0.13 | minimum_length | training | +3.1 | -0.5 | +1.1 | +6.4 |
| 1 | 0.7 | between | heldout | -4.6 | -2.2 | -13.3 | -3.2 |
| 1.5 | 0.13 | blind | heldout | +2.2 | -2.3 | +1.6 | +6.3 |
| 2 | 0.13 | minimum_length | training | +1.8 | -3.6 | +2.3 | +6.3 |
| 2 | 0.3 | between | heldout | -1.4 | +0.2 | -10.7 | -3.3 |
| 2 | 2 | width | training | +2.9 | -0.2 | -4.8 | +0.4 |
| 3 | 1.2 | between | heldout | -1.6 | -2.5 | -7.6 | -1.1 |
| 5 | 0.13 | length | training | +2.0 | -6.5 | +6.7 | +8.0 |
| 5 | 0.15 | length | training | +3.1 | -3.3 | +0.7 | +1.9 |
| 5 | 0.18 | length | training | +3.8 | -0.6 | -1.6 | +0.4 |
| 5 | 0.25 | length | training | +2.0 | +0.3 | -4.1 | +0.1 |
| 5 | 0.35 | length | training | -0.5 | -0.6 | -5.6 | -0.1 |
| 5 | 0.5 | length | training | -2.0 | -1.8 | -7.5 | -0.4 |
| 5 | 1 | length | training | -1.6 | -2.7 | -5.7 | +0.6 |
| 5 | 2 | large | training | +3.8 | -0.2 | -0.4 | +3.3 |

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
| 1 threshold and body | 1 | 125 | 237 | converged | 0.0219 | 60.23 | 0.469 |
| 2 short channel | 1 | 1984 | 569 | converged | 0.2093 | 35.66 | 0.413 |
| 3 narrow width | 1 | 4399 | 267 | converged | 0.27 | 40.14 | 0.366 |
| 4 output resistance | 1 | 6763 | 210 | converged | 0.1748 | 34.99 | 0.366 |
| 1 threshold and body | 2 | 125 | 123 | converged | 0.02173 | 47.43 | 0.354 |
| 2 short channel | 2 | 1984 | 972 | converged | 0.1 | 17.38 | 0.126 |
| 3 narrow width | 2 | 4399 | 331 | converged | 0.1956 | 18.64 | 0.118 |
| 4 output resistance | 2 | 6763 | 143 | converged | 0.1604 | 22.38 | 0.118 |
| 1 threshold and body | 3 | 125 | 134 | converged | 0.02174 | 18.70 | 0.078 |
| 2 short channel | 3 | 1984 | 315 | converged | 0.09031 | 13.83 | 0.119 |
| 3 narrow width | 3 | 4399 | 132 | converged | 0.1924 | 16.35 | 0.101 |
| 4 output resistance | 3 | 6763 | 198 | converged | 0.1623 | 16.20 | 0.103 |
| 4a joint pass, plain, keeps its end | 1 | 10496 | 4502 | converged | 0.1162 | 21.89 | 0.302 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 10496 | 6000 | stopped at its count | 0.1613 | 17.18 | 0.124 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 10496 | 6000 | stopped at its count | 0.1783 | 14.50 | 0.106 |
| 4b geometry terms, plain, keeps its end | 1 | 10496 | 3405 | converged | 0.06328 | 13.76 | 0.111 |
| 4b geometry terms, Lp, p = 4, keeps its end | 1 | 10496 | 4196 | stopped at its count | 0.08547 | 13.60 | 0.066 |
| 5 charge | 1 | 168 | 240 | stopped at its count | 0.1065 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. Stage 4b then runs the same passes from the stage 4a card, on the geometry terms alone. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes of each stage are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2% on-current and the 2% mid-swing current targets at every cell size, ranked by their score, and then the others by the larger of the two figures over its target. The tuning set is 867 points of the sizes 0.55/0.13, 0.74/0.13 um at the training biases, evaluated with the Python model.

| stage 4a pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 65.55 | 0.164 | 6.36 | 42.92 | | |
| plain least squares (kept) | 54.78 | 0.168 | 11.16 | 9.72 | 0.1162 | 0.6824 |
| Lp, p = 4 | 61.36 | 0.162 | 7.23 | 30.48 | 0.1613 | 0.6048 |
| Lp, p = 8 | 54.87 | 0.191 | 13.68 | 30.55 | 0.1783 | 0.5375 |

| stage 4b pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 54.78 | 0.168 | 11.16 | 9.72 | | |
| plain least squares | 25.16 | 0.210 | 4.98 | 1.87 | 0.06328 | 0.444 |
| Lp, p = 4 (kept) | 28.77 | 0.181 | 4.72 | 2.91 | 0.08547 | 0.4387 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below. A binned parameter is judged at the four corners of the fitted range.

| parameter | meaning | value | bound | physical? |
|---|---|---|---|---|
| dvt2 | body-bias part of the short-channel roll-off | 0.1 | upper (0.1) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| etab | body-bias part of the DIBL coefficient | -6.78411e-19 | upper (0) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| dsub | length scale of DIBL | 2.82584e-19 | lower (0) | With DSUB at zero the DIBL length factor no longer falls with length, so the DIBL of long devices rests on ETA0 alone. Not physical as a length scale. |
| cdscd | drain-bias part of the coupling into the swing | 1.15292e-29 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| prwg | gate-bias part of the series resistance | -0.4 | lower (-0.4) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| nch | channel doping | 3e+18 | upper (3e+18) | 3e18 cm^-3 is a halo's peak rather than a channel's mean doping. With XJ it sets the short-channel length scale, and it is not physical as the channel doping. |
| xj | source and drain junction depth | 2e-08 | lower (2e-08) | A 20 nm junction, with NCH near its upper end, shortens the characteristic lengths of the short-channel, DIBL and CLM terms. Neither is the process's own depth or doping, so the pair stands for the length scale that the form needs, and is not physical as such. |
| k3b | body-bias part of the narrow-width shift | -10 | lower (-10) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| dwg | gate-bias part of the width offset | 1e-08 | upper (1e-08) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| dwb | body-bias part of the width offset | 1e-08 | upper (1e-08) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| dvt0w | short-channel roll-off of narrow devices | 9.99997 | upper (10) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| pdiblcb | body-bias part of the DIBL output resistance | -1 | lower (-1) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| pscbe1 | exponent of the substrate-current body effect | 1e+07 | lower (1e+07) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| pvag | gate-bias part of the Early voltage | 19.9997 | upper (20) | The gate voltage then raises the Early voltage twentyfold over Esat L. It stands for output-resistance effects that the form lacks, so it is not physical. |
| a2 | second non-saturation factor | 0.2 | lower (0.2) | The non-saturation factor at the range's end, a fitting value for the kit's Vdsat and not a physical one. |
| cgso | gate-source overlap capacitance per width | 1.16403e-15 | lower (0) | No gate-source overlap capacitance. A real device has one, so the value is not physical, and the source side's charge is carried by the other charge terms. |
| dlc | channel length offset of the charge model | 5e-08 | upper (5e-08) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| cle | exponent of the short-channel capacitance | 2 | upper (2) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| ub at lmin, wmin | second-order mobility reduction by the vertical field | 5e-27 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| ub at lmin, wmax | second-order mobility reduction by the vertical field | 5e-27 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| ub at lmax, wmin | second-order mobility reduction by the vertical field | 5.00001e-27 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| ub at lmax, wmax | second-order mobility reduction by the vertical field | 5e-27 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| vsat at lmax, wmin | carrier saturation velocity | 300000 | upper (300000) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| rdsw at lmin, wmin | source and drain series resistance per width | 10 | lower (10) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| rdsw at lmin, wmax | source and drain series resistance per width | 10 | lower (10) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| rdsw at lmax, wmin | source and drain series resistance per width | 10 | lower (10) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| rdsw at lmax, wmax | source and drain series resistance per width | 10 | lower (10) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| nfactor at lmin, wmin | depletion part of the subthreshold swing | 0.2 | lower (0.2) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| nfactor at lmin, wmax | depletion part of the subthreshold swing | 0.2 | lower (0.2) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| eta0 at lmin, wmin | DIBL coefficient below threshold | 2e-09 | lower (0) | No DIBL at this corner. That is physical at a long corner. At a short one the drain's pull on the threshold is then carried by other terms, so it is not physical there. |
| eta0 at lmin, wmax | DIBL coefficient below threshold | 0.00143217 | lower (0) | No DIBL at this corner. That is physical at a long corner. At a short one the drain's pull on the threshold is then carried by other terms, so it is not physical there. |
| eta0 at lmax, wmin | DIBL coefficient below threshold | 0.00202078 | lower (0) | No DIBL at this corner. That is physical at a long corner. At a short one the drain's pull on the threshold is then carried by other terms, so it is not physical there. |
| eta0 at lmax, wmax | DIBL coefficient below threshold | 0.00748049 | lower (0) | No DIBL at this corner. That is physical at a long corner. At a short one the drain's pull on the threshold is then carried by other terms, so it is not physical there. |
| pdiblc2 at lmin, wmin | second DIBL term of the output resistance | 1e-10 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| a0 at lmin, wmax | length part of the bulk charge factor Abulk | 5e-09 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| dvt0 at lmin, wmin | short-channel threshold roll-off | 9.76643e-06 | lower (0) | No short-channel roll-off at this corner. That is physical at a long corner, and at a short one only where the kit shows no roll-off there (the threshold section gives the kit's threshold by size). |
| dvt0 at lmin, wmax | short-channel threshold roll-off | 6.87824e-06 | lower (0) | No short-channel roll-off at this corner. That is physical at a long corner, and at a short one only where the kit shows no roll-off there (the threshold section gives the kit's threshold by size). |
| dvt0 at lmax, wmax | short-channel threshold roll-off | 2e-08 | lower (0) | No short-channel roll-off at this corner. That is physical at a long corner, and at a short one only where the kit shows no roll-off there (the threshold section gives the kit's threshold by size). |
| k3 at lmin, wmax | narrow-width threshold shift | 199.773 | upper (200) | A large K3 raises the threshold of narrow devices strongly. Its size is the range's, so it is physical in sign only. |
| k3 at lmax, wmin | narrow-width threshold shift | -20 | lower (-20) | A negative K3 lowers the threshold of narrow devices, the inverse narrow-width effect of trench isolation. Physical in sign, with its size set by the range. |
| k3 at lmax, wmax | narrow-width threshold shift | 200 | upper (200) | A large K3 raises the threshold of narrow devices strongly. Its size is the range's, so it is physical in sign only. |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 2.46925e-09 | m | 0 | 1.5e-09 to 6e-09 |
| vth0 | 0.155153 | V | 1 | 0.1 to 1.3 |
| k1 | 0.304613 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | -0.0221588 | - | 1 | -0.2 to 0.2 |
| u0 | 0.0278319 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | -3.07822e-11 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 5e-27 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -4.11926e-11 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.057868 | V | 1 | -0.3 to 0 |
| nfactor | 0.399827 | - | 1 | 0.2 to 3 |
| lint | 1.54429e-08 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | -0.0282687 | - | 2 | 0 to 20 |
| dvt1 | 0.200037 | - | 2 | 0.05 to 2 |
| dvt2 | 0.1 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 2.41688e-07 | m | 2 | 0 to 5e-07 |
| eta0 | 0.00801564 | - | 2 | 0 to 2 |
| etab | -6.78411e-19 | 1/V | 2 | -1 to 0 |
| dsub | 2.82584e-19 | - | 2 | 0 to 2 |
| cdsc | 0.00478595 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | 1.15292e-29 | F/(V m^2) | 2 | 0 to 0.002 |
| vsat | 149409 | m/s | 2 | 30000 to 300000 |
| a0 | 3.19507 | - | 2 | 0 to 5 |
| ags | 0.52698 | 1/V | 2 | 0 to 2 |
| keta | 0.0505119 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 10 | ohm um | 2 | 10 to 2000 |
| prwg | -0.4 | 1/V | 2 | -0.4 to 1 |
| prwb | 0.270543 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 3e+18 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 2e-08 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.000684127 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | -1.67211e-08 | m | 3 | -5e-08 to 4e-08 |
| k3 | 208.74 | - | 3 | -20 to 200 |
| k3b | -10 | 1/V | 3 | -10 to 10 |
| w0 | 6.99714e-06 | m | 3 | 1e-08 to 0.0001 |
| dwg | 1e-08 | m/V | 3 | -2e-08 to 1e-08 |
| dwb | 1e-08 | m/V^0.5 | 3 | -2e-08 to 1e-08 |
| dvt0w | 9.99997 | - | 3 | -10 to 10 |
| dvt1w | 4.60476e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.277308 | 1/V | 3 | -0.5 to 0.5 |
| wr | 1.0312 | - | 3 | 0.5 to 2 |
| pclm | 0.116975 | - | 4 | 0.05 to 10 |
| pdiblc1 | 0.0436224 | - | 4 | 0 to 2 |
| pdiblc2 | 0.00224282 | - | 4 | 0 to 0.1 |
| pdiblcb | -1 | 1/V | 4 | -1 to 0.5 |
| drout | 0.154506 | - | 4 | 0 to 5 |
| pscbe1 | 1e+07 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 2.77662e-08 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 19.9997 | - | 4 | 0 to 20 |
| a1 | 0.812617 | 1/V | 4 | 0 to 1 |
| a2 | 0.2 | - | 4 | 0.2 to 1 |
| cgso | 1.16403e-15 | F/m | 5 | 0 to 1e-09 |
| cgdo | 2.31367e-10 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | 5e-08 | m | 5 | -2e-08 to 5e-08 |
| dwc | -1.10834e-09 | m | 5 | -5e-08 to 4e-08 |
| clc | 9.01328e-08 | m | 5 | 0 to 1e-06 |
| cle | 2 | - | 5 | 0 to 2 |
| cgsl | 6.83792e-10 | F/m | 5 | 0 to 1e-09 |
| cgdl | 6.33126e-10 | F/m | 5 | 0 to 1e-09 |
| ckappa | 1.38505 | V | 5 | 0.2 to 2 |
| cj | 0.000825822 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.306766 | - | 5 | 0.1 to 0.9 |
| pb | 0.690312 | V | 5 | 0.3 to 1.5 |
| cjsw | 2.28575e-11 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.339414 | - | 5 | 0.05 to 0.9 |
| pbsw | 0.959712 | V | 5 | 0.3 to 1.5 |
| cjswg | 8.87285e-11 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.329425 | - | 5 | 0.05 to 0.9 |
| pbswg | 0.757113 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |

## Geometry terms

Stage 4b gives the binned parameters L, W and P terms with BINUNIT = 1 and one bin over the fitted range, so each effective value is p + lp/Leff + wp/Weff + pp/(Leff Weff), with Leff and Weff in um. The value is bilinear in 1/Leff and 1/Weff, so it takes its extremes at the four corners of the fitted range, given as W/L in um. A term's unit is the parameter's times um (um^2 for the P term). A parameter whose terms are all zero has the same value at every size.

| parameter | unit | value | L term | W term | P term | at 0.15/0.13 | at 5/0.13 | at 0.15/2 | at 5/2 |
|---|---|---|---|---|---|---|---|---|---|
| vth0 | V | 0.15515 | 0.0033193 | 0.0077005 | 0.00021535 | 0.24246 | 0.1906 | 0.19941 | 0.15839 |
| k1 | V^0.5 | 0.30461 | 0.016555 | 0.0066533 | 0.0026114 | 0.65154 | 0.4782 | 0.35652 | 0.31461 |
| k2 | - | -0.022159 | -0.0070705 | -0.00069982 | -0.0011673 | -0.16151 | -0.095974 | -0.032796 | -0.026006 |
| u0 | m^2/Vs | 0.027832 | -0.00075417 | -0.0010818 | 4.4257e-05 | 0.016759 | 0.020097 | 0.021674 | 0.027238 |
| ua | m/V | -3.0782e-11 | 6.0811e-11 | 5.6651e-12 | -1.1155e-11 | 9.9999e-14 | 5.6152e-10 | 9.9999e-14 | 9.9999e-14 |
| ub | (m/V)^2 | 5e-27 | 5.5029e-35 | 2.7976e-33 | -2.7728e-34 | 5e-27 | 5e-27 | 5e-27 | 5e-27 |
| vsat | m/s | 1.4941e+05 | -5567.2 | 29336 | -2349.3 | 1.2395e+05 | 94359 | 3e+05 | 1.5217e+05 |
| rdsw | ohm um | 10 | 1.0518e-16 | 5.3416e-15 | -5.2943e-16 | 10 | 10 | 10 | 10 |
| nfactor | - | 0.39983 | -0.019806 | -0.026634 | 0.0026399 | 0.2 | 0.2 | 0.25188 | 0.38474 |
| voff | V | -0.057868 | -0.0050417 | -0.0022444 | 0.0010119 | -0.065316 | -0.10715 | -0.069862 | -0.060772 |
| eta0 | - | 0.0080156 | -0.00064715 | -0.0010801 | 8.0026e-05 | 2e-09 | 0.0014322 | 0.0020208 | 0.0074805 |
| pclm | - | 0.11697 | -0.016281 | 0.47954 | 0.021798 | 3.7658 | 0.091675 | 2.7832 | 0.20618 |
| pdiblc2 | - | 0.0022428 | 0.0067621 | 0.00060162 | -0.0013409 | 1e-10 | 0.0679 | 0.0052445 | 0.0056612 |
| keta | 1/V | 0.050512 | -0.0039745 | -0.0045816 | 0.00044867 | 0.010113 | 0.010401 | 0.02476 | 0.047628 |
| a0 | - | 3.1951 | -0.32067 | -0.1069 | 0.030717 | 1.0664 | 5e-09 | 2.5345 | 3.0141 |
| dvt0 | - | -0.028269 | 0.0028025 | 0.14229 | -0.014103 | 9.7664e-06 | 6.8782e-06 | 0.70976 | 2e-08 |
| nlx | m | 2.4169e-07 | -1.0169e-08 | -1.7358e-08 | 3.7736e-10 | 6.5219e-08 | 1.364e-07 | 1.4294e-07 | 2.3311e-07 |
| k3 | - | 208.74 | -0.82457 | -43.931 | 4.0312 | 182.65 | 199.77 | -20 | 200 |

## Gummel symmetry

The drain is driven to +Vx and the source to -Vx in 2 mV steps from -0.1 to 0.1 V, with the body at zero and the gate fixed, and the current is Ix = (Id - Is)/2 from 0 V sources in drain and source. The card is run as a bare instance in Python and in ngspice, and the kit's device as the measure decks place it. The sizes are the narrowest width at the shortest length and the widest at the longest, each at the card's threshold plus 0.3 V and at the supply. The asymmetry is max |Ix(Vx) + Ix(-Vx)| over max |Ix| (limit 1e-09). Each jump is the largest bend (second difference) of the first or third difference of Ix whose stencil straddles Vx = 0, over the largest bend of the 3 stencils on each side (limit 2).

The card fails, its worst figure being jump of the third difference 3.66e+06 (limit 2) at 0.15/0.13 um and Vg = 1.200 V (card Python). The kit fails, its worst figure being jump of the third difference 43.6 (limit 2) at 0.15/0.13 um and Vg = 0.759 V. The test is reported, pass or fail, and judges no release.

| W/L (um) | Vg (V) | model | asymmetry | jump, first difference | jump, third difference | result |
|---|---|---|---|---|---|---|
| 0.15/0.13 | 0.759 | card Python | 1.1e-15 | 42 | 2.79e+04 | fail |
| 0.15/0.13 | 0.759 | card ngspice | 8e-16 | 42 | 2.79e+04 | fail |
| 0.15/0.13 | 0.759 | kit | 1.7e-15 | 1.07 | 43.6 | fail |
| 0.15/0.13 | 1.200 | card Python | 6.7e-16 | 179 | 3.66e+06 | fail |
| 0.15/0.13 | 1.200 | card ngspice | 6.7e-16 | 179 | 3.66e+06 | fail |
| 0.15/0.13 | 1.200 | kit | 2.5e-15 | 1.02 | 5.72 | fail |
| 5/2 | 0.517 | card Python | 1.2e-16 | 5.87 | 3.48e+03 | fail |
| 5/2 | 0.517 | card ngspice | 5e-16 | 5.87 | 3.48e+03 | fail |
| 5/2 | 0.517 | kit | 2.5e-15 | 1.01 | 1.02 | pass |
| 5/2 | 1.200 | card Python | 2.2e-15 | 124 | 5.96e+04 | fail |
| 5/2 | 1.200 | card ngspice | 8.7e-16 | 124 | 5.96e+04 | fail |
| 5/2 | 1.200 | kit | 2.3e-15 | 1 | 1.12 | pass |

