# sg13g2 lv_pmos

Written by `muster-card check sg13g2` in a local run of commit c9df6e5, from the card that `muster-card fit sg13g2` wrote and the kit runs of `muster-card measure sg13g2`. The kit device is `sg13_lv_pmos`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 25.4% at 0.2/0.3 um, sweep 4, Vgs -0.7 V, Vds -0.125 V, Vbs 1.2 V (bound 5%), and below threshold 0.522 decades at 0.42/0.13 um, sweep 1, Vgs -0.1 V, Vds -0.05 V, Vbs 1.2 V (bound 0.03 decades). The smallest channel current judged is 5.04e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 19.9% at 0.84/0.13 um, sweep 3, Vgs -0.4 V, Vds -1.2 V, Vbs 0 V, and below threshold 0.311 decades at 0.84/0.13 um, sweep 1, Vgs -0.1 V, Vds -0.05 V, Vbs 1.2 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3552 | % | 25.4 | 2.51 |
| linear | training | 2968 | % | 18.1 | 2.32 |
| linear | tuning | 225 | % | 7.44 | 2.06 |
| saturation | heldout | 6637 | % | 24.6 | 2.74 |
| saturation | training | 5221 | % | 21.9 | 2.54 |
| saturation | tuning | 444 | % | 19.9 | 2.91 |
| subthreshold | heldout | 1867 | decades | 0.522 | 0.0668 |
| subthreshold | training | 1942 | decades | 0.569 | 0.0682 |
| subthreshold | tuning | 198 | decades | 0.311 | 0.0519 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sg13g2/lv_pmos-errors.png and build/reports/sg13g2/lv_pmos-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 24150 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 1.14e-14 | 0.0001 | 1.5/0.13 um, sweep 3, Vgs -0.5 V, Vds -1.2 V, Vbs 0.6 V |
| current_below | 8.08e-13 | 0.001 | 5/0.18 um, sweep 3, Vgs 0 V, Vds -1.2 V, Vbs 1.2 V |
| vth | 1.33e-15 | 0.0001 | 5/0.25 um, sweep 1, Vgs 0 V, Vds -0.05 V, Vbs 0.3 V |
| vdsat | 4.6e-14 | 0.0001 | 5/2 um, sweep 1, Vgs -0.2 V, Vds -0.05 V, Vbs 0 V |

## The kit's own jumps across its bin edges

The kit's model for this device is not binned, so it has no jump to measure, and the bound below threshold is the floor of 5% in decades, rounded up.

## The kit's own smoothness

A dense size scan, run with the measure decks' library line, gives the kit's currents along four series with at least two sizes inside every bin. At each size with two others on each side, the trend is the cubic in 1/Leff through ln(I Leff) of its four nearest neighbours along a length series, or in 1/Weff through ln(I / Weff) along a width series, with the card's LINT and WINT. Each row is the largest departure from that local trend, so it shows the kit's own wiggles at the spacing of the scan, while a smooth roll-off of any shape leaves it near zero. A step at a bin edge shows as a share of its size, about a half where the sizes are evenly spaced. The on-current is at |Vgs| = |Vds| = Vdd, the linear current at |Vgs| = Vdd and |Vds| = 0.05 V, and the subthreshold current at |Vgs| = 0.2 V and the same Vds, all at zero body bias. The figures change no bound.

| series | current | figure | unit | where | sizes |
|---|---|---|---|---|---|
| L at W = 5 um | on | 0.136 | percent | 0.205 | 13 |
| L at W = 5 um | linear | 0.0432 | percent | 0.205 | 13 |
| L at W = 5 um | subthreshold | 0.00153 | decades | 0.205 | 13 |
| L at W = 0.15 um | on | 0.0631 | percent | 0.205 | 13 |
| L at W = 0.15 um | linear | 0.0501 | percent | 0.205 | 13 |
| L at W = 0.15 um | subthreshold | 0.00107 | decades | 0.205 | 13 |
| W at L = 2 um | on | 0.0739 | percent | 0.269 | 13 |
| W at L = 2 um | linear | 0.0525 | percent | 0.269 | 13 |
| W at L = 2 um | subthreshold | 0.000206 | decades | 0.36 | 13 |
| W at L = 0.13 um | on | 0.235 | percent | 0.36 | 13 |
| W at L = 0.13 um | linear | 0.575 | percent | 0.269 | 13 |
| W at L = 0.13 um | subthreshold | 0.00604 | decades | 0.269 | 13 |

## Design targets at the proof cells' sizes

On-current is at |Vgs| = |Vds| = Vdd and zero body bias (sweep 3, target 2%), mid-swing current at |Vgs| = |Vds| = Vdd/2 = 0.6 V and zero body bias (sweep 2 of the training plan, target 2%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1%). The mid-swing current sets the delay at slow input slews.

| W/L (um) | kit on (uA) | card on (uA) | on error (%) | kit mid-swing (uA) | card mid-swing (uA) | mid-swing error (%) | kit Cgg (fF) | card Cgg (fF) | Cgg error (%) | outside its target |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.84/0.13 | 178.2 | 170.9 | -4.09 | 10.47 | 10.15 | -3.08 | 1.377 | 1.377 | -0.03 | on-current, mid-swing current |
| 1.12/0.13 | 236.7 | 225 | -4.97 | 14.26 | 13.84 | -2.96 | 1.841 | 1.843 | +0.11 | on-current, mid-swing current |

## Physical rules

The card keeps both. The mobility rule is judged at the four corners of the fitted range, over Eeff from the least to the greatest value that the sweeps reach at any size, and over the sweeps' body biases. The gds rule is judged on the dense grids of the invariant checks at a 5 by 5 log grid of sizes over the fitted range and at the cells' sizes. The least values are:

- the mobility denominator 1 + (UA + UC Vbseff) Eeff + UB Eeff^2 is 0.988354 (floor 0.5) at the lmax, wmax corner (5/2 um), Vbs 0 V (Vbseff 0 V), Eeff 2.59e+08 V/m (kept)
- the slope of the mobility denominator in Eeff, UA + UC Vbseff + 2 UB Eeff, is 1e-13 (floor 0) at the lmin, wmin corner (0.15/0.13 um), Vbs 0 V (Vbseff 0 V), Eeff 2.59e+08 V/m (kept)
- gds 6.733e-19 S at 0.15/2 um, Vds 0.6 V, Vgs 0 V, Vbs -1.2 V (kept)

## What the physical rules cost

Before the rules is the card with SHA-256 0c8a6e331c690082917e64d4df45db5eb97425ccfc76c40b5d9d16f6ee225deb, the one of the CI run of c713e1f, as a local run of commit 8621183 of `muster-card check` judged it (reports/sg13g2/rules-before.toml). After is this card. No bound moved.

| figure | before | after |
|---|---|---|
| held-out worst above threshold (%) | 19.41 | 25.35 |
| held-out median above threshold (%) | 2.36 | 2.66 |
| held-out worst below threshold (decades) | 0.458 | 0.522 |
| held-out median below threshold (decades) | 0.0559 | 0.0668 |
| tuning worst above threshold (%) | 15.36 | 19.86 |
| tuning worst below threshold (decades) | 0.224 | 0.311 |
| on-current error at 0.84/0.13 um (%) | -4.86 | -4.09 |
| mid-swing current error at 0.84/0.13 um (%) | -3.70 | -3.08 |
| Cgg error at 0.84/0.13 um (%) | -0.74 | -0.03 |
| on-current error at 1.12/0.13 um (%) | -4.69 | -4.97 |
| mid-swing current error at 1.12/0.13 um (%) | -3.24 | -2.96 |
| Cgg error at 1.12/0.13 um (%) | -0.61 | +0.11 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | corner | training | 427 | 6.37 | 15.87 | 0.459 |
| 0.15 | 0.15 | minimum_width | training | 429 | 2.16 | 8.13 | 0.177 |
| 0.15 | 0.18 | minimum_width | training | 428 | 1.95 | 10.45 | 0.291 |
| 0.15 | 0.25 | minimum_width | training | 428 | 2.52 | 12.75 | 0.432 |
| 0.15 | 0.35 | minimum_width | training | 423 | 2.12 | 10.10 | 0.410 |
| 0.15 | 0.5 | minimum_width | training | 422 | 2.05 | 8.72 | 0.301 |
| 0.15 | 1 | minimum_width | training | 419 | 1.41 | 12.59 | 0.108 |
| 0.15 | 2 | width | training | 414 | 2.94 | 11.51 | 0.216 |
| 0.25 | 2 | width | training | 414 | 2.38 | 9.79 | 0.148 |
| 0.3 | 0.13 | minimum_length | training | 434 | 10.56 | 19.51 | 0.569 |
| 0.4 | 2 | width | training | 411 | 3.63 | 8.81 | 0.145 |
| 0.5 | 0.13 | minimum_length | training | 434 | 3.11 | 21.88 | 0.474 |
| 0.8 | 2 | width | training | 411 | 2.88 | 7.49 | 0.151 |
| 1 | 0.13 | minimum_length | training | 434 | 2.59 | 18.47 | 0.260 |
| 2 | 0.13 | minimum_length | training | 432 | 2.57 | 12.78 | 0.249 |
| 2 | 2 | width | training | 409 | 1.94 | 6.00 | 0.133 |
| 5 | 0.13 | length | training | 431 | 3.33 | 12.99 | 0.257 |
| 5 | 0.15 | length | training | 428 | 2.57 | 13.22 | 0.226 |
| 5 | 0.18 | length | training | 425 | 2.56 | 15.42 | 0.176 |
| 5 | 0.25 | length | training | 420 | 2.21 | 13.83 | 0.204 |
| 5 | 0.35 | length | training | 419 | 1.88 | 10.45 | 0.242 |
| 5 | 0.5 | length | training | 419 | 1.75 | 8.81 | 0.262 |
| 5 | 1 | length | training | 411 | 1.74 | 8.76 | 0.181 |
| 5 | 2 | large | training | 409 | 1.40 | 11.40 | 0.162 |
| 0.84 | 0.13 | cell | tuning | 434 | 2.54 | 19.86 | 0.311 |
| 1.12 | 0.13 | cell | tuning | 433 | 2.68 | 17.49 | 0.230 |
| 0.15 | 0.13 | corner | heldout | 237 | 7.01 | 14.63 | 0.433 |
| 0.15 | 0.15 | minimum_width | heldout | 238 | 1.84 | 6.40 | 0.172 |
| 0.15 | 0.18 | minimum_width | heldout | 238 | 2.35 | 10.93 | 0.197 |
| 0.15 | 0.25 | minimum_width | heldout | 238 | 2.40 | 13.18 | 0.346 |
| 0.15 | 0.35 | minimum_width | heldout | 235 | 2.39 | 10.42 | 0.340 |
| 0.15 | 0.5 | minimum_width | heldout | 235 | 2.03 | 8.31 | 0.251 |
| 0.15 | 1 | minimum_width | heldout | 234 | 1.15 | 12.17 | 0.098 |
| 0.15 | 2 | width | heldout | 232 | 2.68 | 10.97 | 0.215 |
| 0.2 | 0.3 | blind | heldout | 660 | 9.13 | 25.35 | 0.352 |
| 0.22 | 0.7 | blind | heldout | 654 | 1.41 | 7.03 | 0.159 |
| 0.25 | 2 | width | heldout | 232 | 2.28 | 9.79 | 0.143 |
| 0.3 | 0.13 | minimum_length | heldout | 239 | 10.92 | 19.54 | 0.474 |
| 0.3 | 0.45 | blind | heldout | 655 | 2.19 | 13.46 | 0.243 |
| 0.4 | 2 | width | heldout | 232 | 3.93 | 8.82 | 0.111 |
| 0.42 | 0.13 | blind | heldout | 673 | 5.27 | 21.35 | 0.522 |
| 0.5 | 0.13 | minimum_length | heldout | 239 | 3.56 | 17.94 | 0.389 |
| 0.6 | 0.16 | blind | heldout | 667 | 5.41 | 19.52 | 0.296 |
| 0.8 | 2 | width | heldout | 231 | 3.74 | 7.40 | 0.103 |
| 0.84 | 0.13 | cell | heldout | 239 | 1.86 | 16.13 | 0.229 |
| 1 | 0.13 | minimum_length | heldout | 239 | 1.89 | 14.80 | 0.178 |
| 1 | 0.7 | between | heldout | 653 | 2.51 | 12.79 | 0.198 |
| 1.12 | 0.13 | cell | heldout | 239 | 1.88 | 13.84 | 0.154 |
| 1.5 | 0.13 | blind | heldout | 671 | 2.58 | 14.90 | 0.222 |
| 2 | 0.13 | minimum_length | heldout | 239 | 2.53 | 9.35 | 0.227 |
| 2 | 0.3 | between | heldout | 654 | 2.40 | 18.16 | 0.215 |
| 2 | 2 | width | heldout | 231 | 1.96 | 6.97 | 0.097 |
| 3 | 1.2 | between | heldout | 643 | 1.77 | 9.14 | 0.136 |
| 5 | 0.13 | length | heldout | 239 | 2.68 | 10.19 | 0.251 |
| 5 | 0.15 | length | heldout | 238 | 2.27 | 10.84 | 0.220 |
| 5 | 0.18 | length | heldout | 236 | 2.48 | 14.31 | 0.166 |
| 5 | 0.25 | length | heldout | 235 | 2.20 | 13.44 | 0.140 |
| 5 | 0.35 | length | heldout | 234 | 1.81 | 10.90 | 0.198 |
| 5 | 0.5 | length | heldout | 234 | 1.64 | 8.22 | 0.214 |
| 5 | 1 | length | heldout | 232 | 1.25 | 6.70 | 0.175 |
| 5 | 2 | large | heldout | 231 | 1.33 | 11.47 | 0.157 |

The held-out sizes with the largest worst error above threshold are 0.2/0.3 um (25.4%), 0.42/0.13 um (21.3%), 0.3/0.13 um (19.5%).

## Threshold error

The threshold is the gate voltage magnitude at which the current magnitude reaches 1e-7 A times W/L, interpolated in log of current, on sweep 1 (low drain bias) and sweep 3 (|Vds| = Vdd), the same criterion that classifies the regions. The kit's is read from its channel current and the card's from ngspice's terminal current on the card decks. The error is the card's threshold less the kit's, so a positive error is a card that turns on too late. Over every size, body bias and both bias plans, at low drain bias (|Vds| = 0.05 V) the median magnitude over 245 thresholds is 2.2 mV and the worst is -10.8 mV at 0.2/0.3 um and Vbs = 1.2 V, and at full drain bias (|Vds| = 1.2 V) the median magnitude over 245 thresholds is 2.4 mV and the worst is +11.1 mV at 0.42/0.13 um and Vbs = 0 V.

The table gives every size at zero and at full body bias of the training plan, each at low and at full drain bias, in mV. The biases are magnitudes.

| w_um | l_um | role | points | body 0 V, drain 0.05 V (mV) | body 0 V, drain 1.2 V (mV) | body 1.2 V, drain 0.05 V (mV) | body 1.2 V, drain 1.2 V (mV) |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | corner | training | -2.0 | -1.3 | +5.5 | -2.4 |
| 0.15 | 0.15 | minimum_width | training | +0.6 | +1.3 | -0.9 | -0.5 |
| 0.15 | 0.18 | minimum_width | training | +2.9 | +2.6 | -4.6 | +0.8 |
| 0.15 | 0.25 | minimum_width | training | +5.1 | +2.9 | -5.5 | +0.4 |
| 0.15 | 0.35 | minimum_width | training | +4.7 | +3.1 | -3.2 | +0.8 |
| 0.15 | 0.5 | minimum_width | training | +4.3 | +3.4 | +0.3 | +2.4 |
| 0.15 | 1 | minimum_width | training | +1.9 | +2.5 | +2.7 | +4.6 |
| 0.15 | 2 | width | training | -1.1 | +0.5 | +3.1 | +4.9 |
| 0.2 | 0.3 | blind | heldout | -1.2 | -4.6 | -10.8 | -5.8 |
| 0.22 | 0.7 | blind | heldout | +1.8 | -1.6 | +0.1 | +0.5 |
| 0.25 | 2 | width | training | +2.3 | +0.0 | +3.2 | +3.4 |
| 0.3 | 0.13 | minimum_length | training | +3.1 | +9.2 | -0.7 | -1.7 |
| 0.3 | 0.45 | blind | heldout | +0.2 | -3.9 | -5.1 | -3.2 |
| 0.4 | 2 | width | training | +1.4 | -0.0 | +1.5 | +1.8 |
| 0.42 | 0.13 | blind | heldout | +6.3 | +11.1 | +1.0 | -0.6 |
| 0.5 | 0.13 | minimum_length | training | +7.1 | +11.1 | +1.3 | -0.7 |
| 0.6 | 0.16 | blind | heldout | +4.7 | +5.9 | -7.6 | -1.4 |
| 0.8 | 2 | width | training | -1.2 | -1.2 | -1.1 | -0.4 |
| 0.84 | 0.13 | cell | tuning | +6.9 | +9.4 | +0.6 | -2.5 |
| 1 | 0.13 | minimum_length | training | +6.2 | +8.4 | -0.0 | -3.5 |
| 1 | 0.7 | between | heldout | -5.1 | -7.0 | -4.2 | -3.9 |
| 1.12 | 0.13 | cell | tuning | +5.6 | +7.8 | -0.5 | -4.1 |
| 1.5 | 0.13 | blind | heldout | +4.0 | +6.1 | -1.6 | -5.5 |
| 2 | 0.13 | minimum_length | training | +2.6 | +4.8 | -2.3 | -6.5 |
| 2 | 0.3 | between | heldout | +0.7 | -1.3 | -7.9 | -2.1 |
| 2 | 2 | width | training | -2.6 | -1.6 | -1.5 | -0.5 |
| 3 | 1.2 | between | heldout | -3.9 | -4.1 | -1.1 | -0.2 |
| 5 | 0.13 | length | training | +2.8 | +4.6 | +0.0 | -4.7 |
| 5 | 0.15 | length | training | +5.2 | +5.3 | -2.6 | -1.0 |
| 5 | 0.18 | length | training | +7.0 | +6.6 | -3.1 | +3.5 |
| 5 | 0.25 | length | training | +6.7 | +4.8 | -2.7 | +4.6 |
| 5 | 0.35 | length | training | +2.7 | +0.7 | -1.4 | +3.3 |
| 5 | 0.5 | length | training | -0.4 | -2.4 | +0.1 | +2.2 |
| 5 | 1 | length | training | -2.7 | -3.5 | +1.0 | +1.9 |
| 5 | 2 | large | training | -1.0 | -0.2 | +1.1 | +2.5 |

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
| 1 threshold and body | 1 | 112 | 553 | converged | 0.01965 | 20.30 | 0.077 |
| 2 short channel | 1 | 1826 | 590 | converged | 0.05916 | 11.57 | 0.081 |
| 3 narrow width | 1 | 4142 | 800 | stopped at its count | 0.1182 | 11.81 | 0.145 |
| 4 output resistance | 1 | 6457 | 600 | stopped at its count | 0.09056 | 11.38 | 0.145 |
| 1 threshold and body | 2 | 112 | 172 | converged | 0.01993 | 16.11 | 0.079 |
| 2 short channel | 2 | 1826 | 294 | converged | 0.05834 | 11.48 | 0.070 |
| 3 narrow width | 2 | 4142 | 746 | converged | 0.1164 | 9.75 | 0.122 |
| 4 output resistance | 2 | 6457 | 312 | converged | 0.08977 | 10.01 | 0.122 |
| 1 threshold and body | 3 | 112 | 84 | converged | 0.01993 | 13.87 | 0.079 |
| 2 short channel | 3 | 1826 | 210 | converged | 0.0601 | 11.27 | 0.070 |
| 3 narrow width | 3 | 4142 | 779 | converged | 0.1168 | 9.46 | 0.114 |
| 4 output resistance | 3 | 6457 | 255 | converged | 0.08972 | 9.34 | 0.111 |
| 4a joint pass, plain, keeps its end | 1 | 10120 | 5210 | converged | 0.07747 | 7.52 | 0.137 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 10120 | 6000 | stopped at its count | 0.1138 | 12.81 | 0.088 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 10120 | 6000 | stopped at its count | 0.1293 | 12.21 | 0.072 |
| 4b geometry terms, plain, keeps its end | 1 | 10120 | 4430 | stopped at its count | 0.05642 | 11.40 | 0.162 |
| 4b geometry terms, Lp, p = 4, keeps its end | 1 | 10120 | 4718 | stopped at its count | 0.09343 | 9.55 | 0.077 |
| 5 charge | 1 | 152 | 240 | stopped at its count | 0.03213 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. Stage 4b then runs the same passes from the stage 4a card, on the geometry terms alone. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes of each stage are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2% on-current and the 2% mid-swing current targets at every cell size, ranked by their score, and then the others by the larger of the two figures over its target. The tuning set is 867 points of the sizes 0.84/0.13, 1.12/0.13 um at the training biases, evaluated with the Python model.

| stage 4a pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 20.46 | 0.436 | 12.15 | 5.84 | | |
| plain least squares (kept) | 22.09 | 0.345 | 4.50 | 4.02 | 0.07747 | 0.3731 |
| Lp, p = 4 | 28.65 | 0.237 | 9.21 | 13.47 | 0.1138 | 0.6104 |
| Lp, p = 8 | 25.52 | 0.223 | 18.47 | 11.50 | 0.1293 | 0.4326 |

| stage 4b pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 22.09 | 0.345 | 4.50 | 4.02 | | |
| plain least squares (kept) | 19.86 | 0.313 | 4.97 | 3.08 | 0.05642 | 0.3968 |
| Lp, p = 4 | 23.98 | 0.145 | 14.16 | 5.23 | 0.09343 | 0.5114 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below. A binned parameter is judged at the four corners of the fitted range.

| parameter | meaning | value | bound | physical? |
|---|---|---|---|---|
| etab | body-bias part of the DIBL coefficient | -0.999238 | lower (-1) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| cdscd | drain-bias part of the coupling into the swing | 2.28057e-37 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| prwg | gate-bias part of the series resistance | -0.4 | lower (-0.4) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| prwb | body-bias part of the series resistance | -0.3 | lower (-0.3) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| nch | channel doping | 3e+18 | upper (3e+18) | 3e18 cm^-3 is a halo's peak rather than a channel's mean doping. With XJ it sets the short-channel length scale, and it is not physical as the channel doping. |
| xj | source and drain junction depth | 2e-08 | lower (2e-08) | A 20 nm junction, with NCH near its upper end, shortens the characteristic lengths of the short-channel, DIBL and CLM terms. Neither is the process's own depth or doping, so the pair stands for the length scale that the form needs, and is not physical as such. |
| k3b | body-bias part of the narrow-width shift | 9.99986 | upper (10) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| dvt1w | length scale of the narrow-device roll-off | 100000 | lower (100000) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| wr | width exponent of the series resistance | 0.5 | lower (0.5) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| pdiblcb | body-bias part of the DIBL output resistance | 0.5 | upper (0.5) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| pscbe2 | coefficient of the substrate-current body effect | 0.000993949 | upper (0.001) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| pvag | gate-bias part of the Early voltage | 5.74546e-31 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| a2 | second non-saturation factor | 0.200037 | lower (0.2) | The non-saturation factor at the range's end, a fitting value for the kit's Vdsat and not a physical one. |
| clc | length constant of the short-channel capacitance | 2.90117e-09 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| cle | exponent of the short-channel capacitance | 1.99876 | upper (2) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| ckappa | voltage scale of the bias-dependent overlap | 2 | upper (2) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| vth0 at lmin, wmax | long-channel threshold at zero body bias | -0.1 | upper (-0.1) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| ub at lmin, wmin | second-order mobility reduction by the vertical field | 5e-27 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| ub at lmin, wmax | second-order mobility reduction by the vertical field | 5e-27 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| ub at lmax, wmin | second-order mobility reduction by the vertical field | 1.36246e-23 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| vsat at lmax, wmin | carrier saturation velocity | 30000 | lower (30000) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| vsat at lmax, wmax | carrier saturation velocity | 300000 | upper (300000) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| rdsw at lmin, wmax | source and drain series resistance per width | 10 | lower (10) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| rdsw at lmax, wmin | source and drain series resistance per width | 2000 | upper (2000) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| nfactor at lmin, wmin | depletion part of the subthreshold swing | 0.209768 | lower (0.2) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| nfactor at lmin, wmax | depletion part of the subthreshold swing | 0.2 | lower (0.2) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| eta0 at lmax, wmin | DIBL coefficient below threshold | 2e-09 | lower (0) | No DIBL at this corner. That is physical at a long corner. At a short one the drain's pull on the threshold is then carried by other terms, so it is not physical there. |
| pclm at lmax, wmin | channel length modulation | 0.05 | lower (0.05) | Channel length modulation nearly off. The output conductance then comes from DIBL and SCBE, which is physical for a long device. |
| pdiblc2 at lmin, wmax | second DIBL term of the output resistance | 0.1 | upper (0.1) | The DIBL output conductance at the range's end, which the short corners use for the kit's low output resistance. Physical in sign, while its size is the range's. |
| pdiblc2 at lmax, wmin | second DIBL term of the output resistance | 1e-10 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| dvt0 at lmin, wmin | short-channel threshold roll-off | 3.8354e-08 | lower (0) | No short-channel roll-off at this corner. That is physical at a long corner, and at a short one only where the kit shows no roll-off there (the threshold section gives the kit's threshold by size). |
| dvt0 at lmax, wmin | short-channel threshold roll-off | 2e-08 | lower (0) | No short-channel roll-off at this corner. That is physical at a long corner, and at a short one only where the kit shows no roll-off there (the threshold section gives the kit's threshold by size). |
| nlx at lmin, wmin | lateral (halo) doping length, the reverse short-channel effect | 5.00123e-16 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| k3 at lmin, wmin | narrow-width threshold shift | 200 | upper (200) | A large K3 raises the threshold of narrow devices strongly. Its size is the range's, so it is physical in sign only. |
| k3 at lmin, wmax | narrow-width threshold shift | -20 | lower (-20) | A negative K3 lowers the threshold of narrow devices, the inverse narrow-width effect of trench isolation. Physical in sign, with its size set by the range. |
| k3 at lmax, wmax | narrow-width threshold shift | -19.4647 | lower (-20) | A negative K3 lowers the threshold of narrow devices, the inverse narrow-width effect of trench isolation. Physical in sign, with its size set by the range. |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 2.53604e-09 | m | 0 | 1.5e-09 to 6e-09 |
| vth0 | -0.338562 | V | 1 | -1.3 to -0.1 |
| k1 | 0.578521 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | -0.0802971 | - | 1 | -0.2 to 0.2 |
| u0 | 0.00668682 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | -1.8479e-10 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 2.9053e-19 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -1.97086e-10 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.0618055 | V | 1 | -0.3 to 0 |
| nfactor | 0.278836 | - | 1 | 0.2 to 3 |
| lint | 7.50837e-10 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | 0.757805 | - | 2 | 0 to 20 |
| dvt1 | 0.12384 | - | 2 | 0.05 to 2 |
| dvt2 | -0.0488639 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 1.0481e-07 | m | 2 | 0 to 5e-07 |
| eta0 | 1.47067 | - | 2 | 0 to 2 |
| etab | -0.999238 | 1/V | 2 | -1 to 0 |
| dsub | 0.706215 | - | 2 | 0 to 2 |
| cdsc | 0.00396205 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | 2.28057e-37 | F/(V m^2) | 2 | 0 to 0.002 |
| vsat | 316742 | m/s | 2 | 30000 to 300000 |
| a0 | 2.03414 | - | 2 | 0 to 5 |
| ags | 0.579357 | 1/V | 2 | 0 to 2 |
| keta | 0.0176369 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 522.24 | ohm um | 2 | 10 to 2000 |
| prwg | -0.4 | 1/V | 2 | -0.4 to 1 |
| prwb | -0.3 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 3e+18 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 2e-08 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.00144286 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | -2.73e-08 | m | 3 | -5e-08 to 4e-08 |
| k3 | -24.2469 | - | 3 | -20 to 200 |
| k3b | 9.99986 | 1/V | 3 | -10 to 10 |
| w0 | 3.5459e-06 | m | 3 | 1e-08 to 0.0001 |
| dwg | -1.11716e-08 | m/V | 3 | -2e-08 to 1e-08 |
| dwb | -1.29281e-08 | m/V^0.5 | 3 | -2e-08 to 1e-08 |
| dvt0w | -0.11695 | - | 3 | -10 to 10 |
| dvt1w | 100000 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.174313 | 1/V | 3 | -0.5 to 0.5 |
| wr | 0.5 | - | 3 | 0.5 to 2 |
| pclm | 0.39548 | - | 4 | 0.05 to 10 |
| pdiblc1 | 0.409692 | - | 4 | 0 to 2 |
| pdiblc2 | 0.0182128 | - | 4 | 0 to 0.1 |
| pdiblcb | 0.5 | 1/V | 4 | -1 to 0.5 |
| drout | 3.93316 | - | 4 | 0 to 5 |
| pscbe1 | 1.1997e+09 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 0.000993949 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 5.74546e-31 | - | 4 | 0 to 20 |
| a1 | 0.269602 | 1/V | 4 | 0 to 1 |
| a2 | 0.200037 | - | 4 | 0.2 to 1 |
| cgso | 3.7306e-10 | F/m | 5 | 0 to 1e-09 |
| cgdo | 1.96832e-10 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | 4.05837e-08 | m | 5 | -2e-08 to 5e-08 |
| dwc | 6.07804e-09 | m | 5 | -5e-08 to 4e-08 |
| clc | 2.90117e-09 | m | 5 | 0 to 1e-06 |
| cle | 1.99876 | - | 5 | 0 to 2 |
| cgsl | 1.51258e-10 | F/m | 5 | 0 to 1e-09 |
| cgdl | 3.36984e-10 | F/m | 5 | 0 to 1e-09 |
| ckappa | 2 | V | 5 | 0.2 to 2 |
| cj | 0.000814313 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.274224 | - | 5 | 0.1 to 0.9 |
| pb | 0.565723 | V | 5 | 0.3 to 1.5 |
| cjsw | 3.13442e-11 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.155961 | - | 5 | 0.05 to 0.9 |
| pbsw | 1.11595 | V | 5 | 0.3 to 1.5 |
| cjswg | 4.97068e-11 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.399666 | - | 5 | 0.05 to 0.9 |
| pbswg | 0.632641 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |

## Geometry terms

Stage 4b gives the binned parameters L, W and P terms with BINUNIT = 1 and one bin over the fitted range, so each effective value is p + lp/Leff + wp/Weff + pp/(Leff Weff), with Leff and Weff in um. The value is bilinear in 1/Leff and 1/Weff, so it takes its extremes at the four corners of the fitted range, given as W/L in um. A term's unit is the parameter's times um (um^2 for the P term). A parameter whose terms are all zero has the same value at every size.

| parameter | unit | value | L term | W term | P term | at 0.15/0.13 | at 5/0.13 | at 0.15/2 | at 5/2 |
|---|---|---|---|---|---|---|---|---|---|
| vth0 | V | -0.33856 | 0.03164 | 0.012577 | -0.0065935 | -0.28166 | -0.1 | -0.27738 | -0.3209 |
| k1 | V^0.5 | 0.57852 | -0.010086 | -0.034654 | 0.0015851 | 0.39095 | 0.49561 | 0.40798 | 0.56678 |
| k2 | - | -0.080297 | 0.0075954 | 0.011733 | -0.0013736 | -0.016091 | -0.020982 | -0.022512 | -0.074311 |
| u0 | m^2/Vs | 0.0066868 | 0.0002289 | 0.00033458 | -4.4754e-05 | 0.0084012 | 0.0084655 | 0.0083272 | 0.0068631 |
| ua | m/V | -1.8479e-10 | 9.3463e-11 | 1.4536e-10 | -3.294e-11 | 9.9998e-14 | 5.206e-10 | 4.9187e-10 | -1.1253e-10 |
| ub | (m/V)^2 | 2.9053e-19 | -3.7333e-20 | -5.9439e-20 | 7.6379e-21 | 5e-27 | 5e-27 | 1.3625e-23 | 2.6085e-19 |
| vsat | m/s | 3.1674e+05 | -10695 | -60829 | 6509 | 1.8378e+05 | 2.315e+05 | 30000 | 3e+05 |
| rdsw | ohm um | 522.24 | -66.658 | 328.16 | -37.944 | 164.16 | 10 | 2000 | 550.05 |
| nfactor | - | 0.27884 | -0.010183 | 0.05155 | -0.0063564 | 0.20977 | 0.2 | 0.51015 | 0.28331 |
| voff | V | -0.061806 | -0.0054571 | -0.0013908 | 0.00063336 | -0.086981 | -0.10357 | -0.069785 | -0.064749 |
| eta0 | - | 1.4707 | -0.098998 | -0.30801 | 0.03446 | 0.50558 | 0.69237 | 2e-09 | 1.3636 |
| pclm | - | 0.39548 | 0.23252 | -0.15492 | 0.12078 | 6.0417 | 2.3603 | 0.05 | 0.49313 |
| pdiblc2 | - | 0.018213 | 0.010909 | -0.004097 | -0.0014911 | 0.026365 | 0.1 | 1e-10 | 0.022713 |
| keta | 1/V | 0.017637 | -0.003258 | 0.0044465 | 0.0013553 | 0.065566 | -0.0047508 | 0.041054 | 0.017021 |
| a0 | - | 2.0341 | -0.13229 | -0.1169 | 0.10507 | 4.4299 | 1.1433 | 1.6536 | 1.9552 |
| dvt0 | - | 0.7578 | 0.22299 | -0.15505 | -0.045623 | 3.8354e-08 | 2.3922 | 2e-08 | 0.83419 |
| nlx | m | 1.0481e-07 | 5.2354e-08 | -1.858e-08 | -1.108e-08 | 5.0012e-16 | 4.9151e-07 | 1.3097e-08 | 1.2623e-07 |
| k3 | - | -24.247 | -0.64685 | 24.358 | 2.898 | 200 | -20 | 101.57 | -19.465 |

## Gummel symmetry

The drain is driven to +Vx and the source to -Vx in 2 mV steps from -0.1 to 0.1 V, with the body at zero and the gate fixed, and the current is Ix = (Id - Is)/2 from 0 V sources in drain and source. The card is run as a bare instance in Python and in ngspice, and the kit's device as the measure decks place it. The sizes are the narrowest width at the shortest length and the widest at the longest, each at the card's threshold plus 0.3 V and at the supply. The asymmetry is max |Ix(Vx) + Ix(-Vx)| over max |Ix| (limit 1e-09). Each jump is the largest bend (second difference) of the first or third difference of Ix whose stencil straddles Vx = 0, over the largest bend of the 3 stencils on each side (limit 2).

The card fails, its worst figure being jump of the third difference 1e+06 (limit 2) at 0.15/0.13 um and Vg = -1.200 V (card Python). The kit fails, its worst figure being jump of the third difference 6.04 (limit 2) at 5/2 um and Vg = -1.200 V. The test is reported, pass or fail, and judges no release.

| W/L (um) | Vg (V) | model | asymmetry | jump, first difference | jump, third difference | result |
|---|---|---|---|---|---|---|
| 0.15/0.13 | -0.742 | card Python | 6.2e-16 | 38.4 | 1.24e+05 | fail |
| 0.15/0.13 | -0.742 | card ngspice | 7e-16 | 38.4 | 1.24e+05 | fail |
| 0.15/0.13 | -0.742 | kit | 1.4e-15 | 0.713 | 5.38 | fail |
| 0.15/0.13 | -1.200 | card Python | 5e-16 | 544 | 1e+06 | fail |
| 0.15/0.13 | -1.200 | card ngspice | 1e-15 | 544 | 1e+06 | fail |
| 0.15/0.13 | -1.200 | kit | 6.5e-16 | 0.835 | 5.48 | fail |
| 5/2 | -0.633 | card Python | 5.1e-16 | 4.02 | 3.48e+03 | fail |
| 5/2 | -0.633 | card ngspice | 5.1e-16 | 4.02 | 3.48e+03 | fail |
| 5/2 | -0.633 | kit | 3.8e-15 | 1.09 | 5.59 | fail |
| 5/2 | -1.200 | card Python | 8.8e-16 | 258 | 1.47e+05 | fail |
| 5/2 | -1.200 | card ngspice | 7e-16 | 258 | 1.47e+05 | fail |
| 5/2 | -1.200 | kit | 5.6e-16 | 0.612 | 6.04 | fail |

