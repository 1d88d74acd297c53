# sky130 pfet_01v8_hvt

Written by `muster-card check sky130` in a local run of commit c9df6e5, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__pfet_01v8_hvt`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 58.2% at 0.6/0.18 um, sweep 3, Vgs -1.1 V, Vds -1.8 V, Vbs 1.8 V (bound 5%), and below threshold 0.44 decades at 0.6/0.18 um, sweep 3, Vgs -0.6 V, Vds -1.8 V, Vbs 1.8 V (bound 0.03 decades). The smallest channel current judged is 8.64e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 28.4% at 1/0.15 um, sweep 2, Vgs -0.9 V, Vds -0.25 V, Vbs 0 V, and below threshold 0.37 decades at 1/0.15 um, sweep 3, Vgs -0.5 V, Vds -1.8 V, Vbs 1.8 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 2716 | % | 23.4 | 3.07 |
| linear | training | 2241 | % | 23.3 | 2.48 |
| linear | tuning | 388 | % | 25.6 | 2.66 |
| saturation | heldout | 7273 | % | 58.2 | 2.84 |
| saturation | training | 5036 | % | 28.3 | 2.37 |
| saturation | tuning | 895 | % | 28.4 | 2.95 |
| subthreshold | heldout | 4644 | decades | 0.44 | 0.0505 |
| subthreshold | training | 4117 | decades | 0.568 | 0.0429 |
| subthreshold | tuning | 467 | decades | 0.37 | 0.0604 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sky130/pfet_01v8_hvt-errors.png and build/reports/sky130/pfet_01v8_hvt-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 32832 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 1.57e-14 | 0.0001 | 0.42/2 um, sweep 1, Vgs -1.2 V, Vds -0.05 V, Vbs 0.9 V |
| current_below | 2.22e-13 | 0.001 | 0.55/2 um, sweep 3, Vgs -0.85 V, Vds -1.8 V, Vbs 1.8 V |
| vth | 7.77e-16 | 0.0001 | 2/0.3 um, sweep 3, Vgs -0.025 V, Vds -1.8 V, Vbs 1.125 V |
| vdsat | 5.76e-14 | 0.0001 | 0.42/2 um, sweep 4, Vgs -0.9 V, Vds -1 V, Vbs 1.8 V |

## The kit's own jumps across its bin edges

The kit's binned model is not continuous, so no continuous card can follow it closer than half of each jump. Each row extrapolates two sizes on each side of a bin edge, 2 to 4 nm clear of it, to the edge at the same biases, and gives the largest jump in decades below threshold and in percent above it.

| edge | at | decades | percent |
|---|---|---|---|
| L = 0.18 um | W = 5 um | 0.0105 | 2.27 |
| L = 0.18 um | W = 0.7 um | 0.0016 | 0.16 |
| L = 0.25 um | W = 5 um | 0.0004 | 0.05 |
| L = 0.25 um | W = 0.7 um | 0.0001 | 0.01 |
| L = 0.5 um | W = 5 um | 0.0000 | 0.00 |
| L = 0.5 um | W = 0.7 um | 0.0000 | 0.00 |
| L = 1 um | W = 5 um | 0.0000 | 0.00 |
| L = 1 um | W = 0.7 um | 0.0000 | 0.00 |
| W = 0.55 um | L = 2 um | 0.0000 | 0.00 |
| W = 0.55 um | L = 0.15 um | 0.0000 | 0.00 |
| W = 1 um | L = 2 um | 0.0000 | 0.00 |
| W = 1 um | L = 0.15 um | 0.0000 | 0.00 |
| W = 3 um | L = 2 um | 0.0000 | 0.00 |
| W = 3 um | L = 0.15 um | 0.0000 | 0.00 |

## The kit's own smoothness

A dense size scan, run with the measure decks' library line, gives the kit's currents along four series with at least two sizes inside every bin. At each size with two others on each side, the trend is the cubic in 1/Leff through ln(I Leff) of its four nearest neighbours along a length series, or in 1/Weff through ln(I / Weff) along a width series, with the card's LINT and WINT. Each row is the largest departure from that local trend, so it shows the kit's own wiggles at the spacing of the scan, while a smooth roll-off of any shape leaves it near zero. A step at a bin edge shows as a share of its size, about a half where the sizes are evenly spaced. The on-current is at |Vgs| = |Vds| = Vdd, the linear current at |Vgs| = Vdd and |Vds| = 0.05 V, and the subthreshold current at |Vgs| = 0.6 V and the same Vds, all at zero body bias. The figures change no bound.

| series | current | figure | unit | where | sizes |
|---|---|---|---|---|---|
| L at W = 5 um | on | 0.608 | percent | 0.2 | 17 |
| L at W = 5 um | linear | 0.102 | percent | 0.58 | 17 |
| L at W = 5 um | subthreshold | 0.00602 | decades | 0.34 | 17 |
| L at W = 0.42 um | on | 0.823 | percent | 0.58 | 17 |
| L at W = 0.42 um | linear | 0.324 | percent | 0.295 | 17 |
| L at W = 0.42 um | subthreshold | 0.0215 | decades | 0.295 | 17 |
| W at L = 2 um | on | 0.157 | percent | 2.007 | 14 |
| W at L = 2 um | linear | 0.08 | percent | 1.21 | 14 |
| W at L = 2 um | subthreshold | 0.0208 | decades | 2.007 | 14 |
| W at L = 0.15 um | on | 0.256 | percent | 2.007 | 14 |
| W at L = 0.15 um | linear | 0.261 | percent | 0.508 | 14 |
| W at L = 0.15 um | subthreshold | 0.00659 | decades | 1.21 | 14 |

## Design targets at the proof cells' sizes

On-current is at |Vgs| = |Vds| = Vdd and zero body bias (sweep 3, target 2%), mid-swing current at |Vgs| = |Vds| = Vdd/2 = 0.9 V and zero body bias (sweep 2 of the training plan, target 2%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1%). The mid-swing current sets the delay at slow input slews.

| W/L (um) | kit on (uA) | card on (uA) | on error (%) | kit mid-swing (uA) | card mid-swing (uA) | mid-swing error (%) | kit Cgg (fF) | card Cgg (fF) | Cgg error (%) | outside its target |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.7/0.15 | 93.64 | 90.29 | -3.57 | 1.877 | 1.978 | +5.36 | 0.944 | 0.975 | +3.25 | on-current, mid-swing current, Cgg |
| 0.79/0.15 | 105.9 | 102 | -3.70 | 1.997 | 2.157 | +8.04 | 1.066 | 1.101 | +3.30 | on-current, mid-swing current, Cgg |
| 1/0.15 | 133.7 | 129.3 | -3.33 | 2.201 | 2.484 | +12.86 | 1.348 | 1.393 | +3.36 | on-current, mid-swing current, Cgg |

## Physical rules

The card keeps both. The mobility rule is judged at the four corners of the fitted range, over Eeff from the least to the greatest value that the sweeps reach at any size, and over the sweeps' body biases. The gds rule is judged on the dense grids of the invariant checks at a 5 by 5 log grid of sizes over the fitted range and at the cells' sizes. The least values are:

- the mobility denominator 1 + (UA + UC Vbseff) Eeff + UB Eeff^2 is 0.936407 (floor 0.5) at the lmax, wmax corner (5/2 um), Vbs 0 V (Vbseff 0 V), Eeff 3.78e+08 V/m (kept)
- the slope of the mobility denominator in Eeff, UA + UC Vbseff + 2 UB Eeff, is 1.00001e-13 (floor 0) at the lmin, wmax corner (5/0.15 um), Vbs 0 V (Vbseff 0 V), Eeff 3.78e+08 V/m (kept)
- gds 1.273e-29 S at 5/2 um, Vds 1.8 V, Vgs 0 V, Vbs -1.8 V (kept)

## What the physical rules cost

Before the rules is the card with SHA-256 e1bbcdbdde6a313f53b43c380586974b4972da0bc26fabfad66d1b48db61d86e, the one of the CI run of c713e1f, as a local run of commit 8621183 of `muster-card check` judged it (reports/sky130/rules-before.toml). After is this card. No bound moved.

| figure | before | after |
|---|---|---|
| held-out worst above threshold (%) | 66.95 | 58.24 |
| held-out median above threshold (%) | 2.84 | 2.90 |
| held-out worst below threshold (decades) | 0.385 | 0.440 |
| held-out median below threshold (decades) | 0.0476 | 0.0505 |
| tuning worst above threshold (%) | 25.06 | 28.36 |
| tuning worst below threshold (decades) | 0.337 | 0.370 |
| on-current error at 0.7/0.15 um (%) | -1.70 | -3.57 |
| mid-swing current error at 0.7/0.15 um (%) | +6.79 | +5.36 |
| Cgg error at 0.7/0.15 um (%) | +2.38 | +3.25 |
| on-current error at 0.79/0.15 um (%) | -1.38 | -3.70 |
| mid-swing current error at 0.79/0.15 um (%) | +9.61 | +8.04 |
| Cgg error at 0.79/0.15 um (%) | +2.40 | +3.30 |
| on-current error at 1/0.15 um (%) | -0.17 | -3.33 |
| mid-swing current error at 1/0.15 um (%) | +14.73 | +12.86 |
| Cgg error at 1/0.15 um (%) | +2.43 | +3.36 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | 577 | 2.58 | 21.22 | 0.411 |
| 0.42 | 0.18 | minimum_width | training | 571 | 2.57 | 19.54 | 0.276 |
| 0.42 | 0.25 | minimum_width | training | 560 | 2.17 | 12.00 | 0.313 |
| 0.42 | 0.35 | minimum_width | training | 547 | 1.58 | 10.25 | 0.204 |
| 0.42 | 0.5 | minimum_width | training | 538 | 1.34 | 9.27 | 0.202 |
| 0.42 | 1 | minimum_width | training | 525 | 1.92 | 10.35 | 0.100 |
| 0.42 | 2 | width | training | 516 | 2.50 | 19.69 | 0.192 |
| 0.55 | 0.15 | minimum_length | training | 586 | 2.64 | 23.28 | 0.284 |
| 0.55 | 2 | width | training | 516 | 3.25 | 18.00 | 0.145 |
| 0.84 | 0.15 | minimum_length | training | 583 | 2.81 | 20.77 | 0.273 |
| 0.84 | 2 | width | training | 513 | 3.32 | 10.11 | 0.059 |
| 1.5 | 0.15 | minimum_length | training | 582 | 2.90 | 22.57 | 0.428 |
| 1.5 | 2 | width | training | 511 | 2.64 | 6.72 | 0.123 |
| 3 | 2 | width | training | 510 | 1.96 | 14.65 | 0.205 |
| 5 | 0.15 | length | training | 585 | 2.50 | 28.31 | 0.568 |
| 5 | 0.18 | length | training | 576 | 3.42 | 21.33 | 0.380 |
| 5 | 0.25 | length | training | 551 | 1.46 | 19.84 | 0.442 |
| 5 | 0.35 | length | training | 534 | 1.34 | 16.36 | 0.226 |
| 5 | 0.5 | length | training | 524 | 3.84 | 13.12 | 0.120 |
| 5 | 1 | length | training | 517 | 2.09 | 9.70 | 0.085 |
| 5 | 2 | large | training | 472 | 0.41 | 3.53 | 0.071 |
| 0.7 | 0.15 | cell | tuning | 585 | 3.03 | 17.36 | 0.263 |
| 0.79 | 0.15 | cell | tuning | 583 | 2.90 | 18.54 | 0.244 |
| 1 | 0.15 | cell | tuning | 582 | 2.66 | 28.36 | 0.370 |
| 0.42 | 0.15 | corner | heldout | 332 | 1.97 | 20.80 | 0.300 |
| 0.42 | 0.18 | minimum_width | heldout | 329 | 2.02 | 14.10 | 0.224 |
| 0.42 | 0.25 | minimum_width | heldout | 325 | 3.21 | 11.40 | 0.210 |
| 0.42 | 0.35 | minimum_width | heldout | 319 | 2.29 | 10.32 | 0.116 |
| 0.42 | 0.5 | minimum_width | heldout | 317 | 1.97 | 10.86 | 0.165 |
| 0.42 | 1 | minimum_width | heldout | 312 | 2.00 | 11.00 | 0.090 |
| 0.42 | 2 | width | heldout | 309 | 3.42 | 19.01 | 0.133 |
| 0.45 | 0.25 | blind | heldout | 882 | 2.43 | 21.92 | 0.270 |
| 0.47 | 0.3 | blind | heldout | 870 | 4.96 | 23.51 | 0.204 |
| 0.5 | 0.7 | blind | heldout | 842 | 1.58 | 10.28 | 0.056 |
| 0.55 | 0.15 | minimum_length | heldout | 336 | 2.43 | 18.05 | 0.209 |
| 0.55 | 2 | width | heldout | 308 | 2.80 | 15.84 | 0.127 |
| 0.6 | 0.18 | blind | heldout | 898 | 12.48 | 58.24 | 0.440 |
| 0.7 | 0.15 | cell | heldout | 336 | 3.03 | 18.21 | 0.203 |
| 0.79 | 0.15 | cell | heldout | 336 | 2.72 | 18.64 | 0.235 |
| 0.84 | 0.15 | minimum_length | heldout | 334 | 2.51 | 18.95 | 0.207 |
| 0.84 | 2 | width | heldout | 308 | 3.69 | 11.06 | 0.058 |
| 1 | 0.15 | cell | heldout | 333 | 2.48 | 20.28 | 0.286 |
| 1 | 0.7 | between | heldout | 833 | 1.14 | 10.38 | 0.086 |
| 1.2 | 0.15 | blind | heldout | 915 | 2.48 | 25.43 | 0.388 |
| 1.5 | 0.15 | minimum_length | heldout | 333 | 2.60 | 16.47 | 0.307 |
| 1.5 | 2 | width | heldout | 308 | 2.21 | 6.02 | 0.118 |
| 2 | 0.3 | between | heldout | 862 | 6.01 | 24.65 | 0.286 |
| 3 | 1.2 | between | heldout | 822 | 2.36 | 18.53 | 0.192 |
| 3 | 2 | width | heldout | 307 | 1.87 | 14.36 | 0.204 |
| 5 | 0.15 | length | heldout | 335 | 2.80 | 27.46 | 0.369 |
| 5 | 0.18 | length | heldout | 331 | 3.20 | 15.84 | 0.259 |
| 5 | 0.25 | length | heldout | 321 | 1.53 | 18.07 | 0.405 |
| 5 | 0.35 | length | heldout | 316 | 2.00 | 17.92 | 0.194 |
| 5 | 0.5 | length | heldout | 312 | 2.43 | 13.48 | 0.120 |
| 5 | 1 | length | heldout | 308 | 1.88 | 10.67 | 0.078 |
| 5 | 2 | large | heldout | 304 | 0.47 | 2.23 | 0.062 |

The held-out sizes with the largest worst error above threshold are 0.6/0.18 um (58.2%), 5/0.15 um (27.5%), 1.2/0.15 um (25.4%).

## Threshold error

The threshold is the gate voltage magnitude at which the current magnitude reaches 1e-7 A times W/L, interpolated in log of current, on sweep 1 (low drain bias) and sweep 3 (|Vds| = Vdd), the same criterion that classifies the regions. The kit's is read from its channel current and the card's from ngspice's terminal current on the card decks. The error is the card's threshold less the kit's, so a positive error is a card that turns on too late. Over every size, body bias and both bias plans, at low drain bias (|Vds| = 0.05 V) the median magnitude over 224 thresholds is 5.0 mV and the worst is +21.8 mV at 0.55/0.15 um and Vbs = 1.8 V, and at full drain bias (|Vds| = 1.8 V) the median magnitude over 224 thresholds is 5.7 mV and the worst is -28.7 mV at 0.6/0.18 um and Vbs = 1.8 V.

The table gives every size at zero and at full body bias of the training plan, each at low and at full drain bias, in mV. The biases are magnitudes.

| w_um | l_um | role | points | body 0 V, drain 0.05 V (mV) | body 0 V, drain 1.8 V (mV) | body 1.8 V, drain 0.05 V (mV) | body 1.8 V, drain 1.8 V (mV) |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | -3.7 | +8.7 | +12.3 | -13.1 |
| 0.42 | 0.18 | minimum_width | training | +0.8 | +5.4 | +8.4 | -12.1 |
| 0.42 | 0.25 | minimum_width | training | -2.9 | +4.4 | +3.3 | -0.6 |
| 0.42 | 0.35 | minimum_width | training | -2.7 | +2.7 | -2.9 | -4.5 |
| 0.42 | 0.5 | minimum_width | training | -6.0 | +0.3 | -1.3 | -1.3 |
| 0.42 | 1 | minimum_width | training | -6.3 | -5.8 | +2.7 | -2.0 |
| 0.42 | 2 | width | training | +11.2 | +12.8 | +4.2 | +0.0 |
| 0.45 | 0.25 | blind | heldout | -10.3 | +0.1 | -8.2 | -7.2 |
| 0.47 | 0.3 | blind | heldout | -8.5 | -0.4 | -13.5 | -11.2 |
| 0.5 | 0.7 | blind | heldout | -6.2 | -5.8 | +2.4 | -2.0 |
| 0.55 | 0.15 | minimum_length | training | -2.0 | +13.4 | +21.8 | +1.9 |
| 0.55 | 2 | width | training | -10.1 | -7.2 | -4.5 | -6.2 |
| 0.6 | 0.18 | blind | heldout | -15.6 | -12.9 | -10.6 | -28.7 |
| 0.7 | 0.15 | cell | tuning | -10.2 | +13.2 | +15.3 | +5.8 |
| 0.79 | 0.15 | cell | tuning | -13.5 | +12.3 | +10.0 | +4.5 |
| 0.84 | 0.15 | minimum_length | training | -14.9 | +11.7 | +7.2 | +3.3 |
| 0.84 | 2 | width | training | -6.6 | -4.9 | +0.4 | -1.1 |
| 1 | 0.15 | cell | tuning | -18.4 | +9.9 | -0.5 | -1.4 |
| 1 | 0.7 | between | heldout | -2.3 | -1.1 | +8.0 | +6.4 |
| 1.2 | 0.15 | blind | heldout | -16.3 | +10.2 | -0.3 | -2.6 |
| 1.5 | 0.15 | minimum_length | training | -15.0 | +10.4 | -1.4 | -5.5 |
| 1.5 | 2 | width | training | -4.0 | -1.8 | +4.9 | +4.2 |
| 2 | 0.3 | between | heldout | -2.6 | -1.4 | -6.1 | -12.1 |
| 3 | 1.2 | between | heldout | -2.1 | +0.2 | +11.0 | +11.7 |
| 3 | 2 | width | training | -0.8 | +1.1 | +10.2 | +8.9 |
| 5 | 0.15 | length | training | -9.6 | +9.1 | -6.1 | -14.8 |
| 5 | 0.18 | length | training | +1.3 | +15.8 | +17.5 | +8.4 |
| 5 | 0.25 | length | training | -2.5 | +1.0 | -3.3 | -10.0 |
| 5 | 0.35 | length | training | -8.6 | -8.9 | -2.7 | -6.5 |
| 5 | 0.5 | length | training | -5.8 | -4.1 | +6.4 | +5.3 |
| 5 | 1 | length | training | -3.4 | -1.2 | +4.5 | +4.3 |
| 5 | 2 | large | training | +1.3 | +1.3 | -2.6 | -2.1 |

## The kit's own departure from a cubic in size

Along each series of training sizes, the kit's own threshold is fitted by the least-squares cubic in 1/Leff (lengths at one width) or 1/Weff (widths at one length), with the card's Leff and Weff, at every body bias and drain bias. Each row gives the residual of largest magnitude over the body biases of both plans, with the size and the body bias (a magnitude) where it stands. A card whose effective values are smooth in size cannot follow the kit's threshold closer than this, so the threshold error above is read beside it. The largest is -16.7 mV (lengths at W = 5 um, 5/0.18 um, |Vds| = 1.8 V, Vbs = 1.8 V).

| series | sizes | drain bias (V) | worst (mV) | at (um) | body bias (V) |
|---|---|---|---|---|---|
| lengths at W = 5 um | 7 | 0.05 | -14.8 | 5/0.18 | 1.8 |
| lengths at W = 5 um | 7 | 1.8 | -16.7 | 5/0.18 | 1.8 |
| lengths at W = 0.42 um | 7 | 0.05 | +5.2 | 0.42/1 | 0.225 |
| lengths at W = 0.42 um | 7 | 1.8 | +6.2 | 0.42/1 | 0 |
| widths at L = 2 um | 6 | 0.05 | -6.3 | 3/2 | 1.8 |
| widths at L = 2 um | 6 | 1.8 | -4.9 | 3/2 | 1.35 |
| widths at L = 0.15 um | 5 | 0.05 | +1.8 | 0.84/0.15 | 0.9 |
| widths at L = 0.15 um | 5 | 1.8 | -1.6 | 0.84/0.15 | 1.8 |

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 8 | converged | 7.211e-05 | none | none |
| 1 threshold and body | 1 | 110 | 600 | stopped at its count | 0.002235 | 5.75 | 0.023 |
| 2 short channel | 1 | 1779 | 462 | converged | 0.106 | 13.02 | 0.071 |
| 3 narrow width | 1 | 4114 | 244 | converged | 0.4792 | 90.78 | 0.567 |
| 4 output resistance | 1 | 7552 | 600 | stopped at its count | 0.3126 | 91.82 | 0.568 |
| 1 threshold and body | 2 | 110 | 185 | converged | 0.004878 | 12.27 | 0.036 |
| 2 short channel | 2 | 1779 | 252 | converged | 0.1013 | 9.47 | 0.043 |
| 3 narrow width | 2 | 4114 | 224 | converged | 0.2427 | 44.51 | 0.290 |
| 4 output resistance | 2 | 7552 | 600 | stopped at its count | 0.1211 | 40.83 | 0.290 |
| 1 threshold and body | 3 | 110 | 125 | converged | 0.001876 | 5.84 | 0.017 |
| 2 short channel | 3 | 1779 | 210 | converged | 0.09951 | 7.22 | 0.046 |
| 3 narrow width | 3 | 4114 | 132 | converged | 0.1494 | 11.60 | 0.079 |
| 4 output resistance | 3 | 7552 | 157 | converged | 0.1045 | 11.52 | 0.082 |
| 4a joint pass, plain, keeps its end | 1 | 11388 | 6000 | stopped at its count | 0.09812 | 9.55 | 0.186 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 11388 | 6000 | stopped at its count | 0.1805 | 7.04 | 0.131 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 11388 | 6000 | stopped at its count | 0.1893 | 11.65 | 0.110 |
| 4b geometry terms, plain, keeps its end | 1 | 11388 | 1317 | converged | 0.05339 | 3.53 | 0.069 |
| 4b geometry terms, Lp, p = 4, keeps its end | 1 | 11388 | 2816 | converged | 0.09731 | 6.16 | 0.079 |
| 5 charge | 1 | 220 | 120 | converged | 0.04252 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. Stage 4b then runs the same passes from the stage 4a card, on the geometry terms alone. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes of each stage are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2% on-current and the 2% mid-swing current targets at every cell size, ranked by their score, and then the others by the larger of the two figures over its target. The tuning set is 1750 points of the sizes 0.7/0.15, 0.79/0.15, 1/0.15 um at the training biases, evaluated with the Python model.

| stage 4a pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 70.58 | 0.631 | 10.15 | 39.40 | | |
| plain least squares (kept) | 57.47 | 0.489 | 1.93 | 24.92 | 0.09812 | 0.5038 |
| Lp, p = 4 | 84.65 | 0.411 | 7.15 | 39.78 | 0.1805 | 0.8954 |
| Lp, p = 8 | 73.13 | 0.381 | 9.88 | 40.37 | 0.1893 | 0.6006 |

| stage 4b pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 57.47 | 0.489 | 1.93 | 24.92 | | |
| plain least squares (kept) | 28.36 | 0.370 | 3.70 | 12.86 | 0.05339 | 0.3921 |
| Lp, p = 4 | 38.68 | 0.284 | 3.01 | 23.90 | 0.09731 | 0.6206 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below. A binned parameter is judged at the four corners of the fitted range.

| parameter | meaning | value | bound | physical? |
|---|---|---|---|---|
| cdscd | drain-bias part of the coupling into the swing | 1.66782e-13 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| xj | source and drain junction depth | 3.99335e-07 | upper (4e-07) | A 0.4 um junction lengthens the characteristic lengths of the short-channel, DIBL and CLM terms, far deeper than the source and drain of a 0.15 um process, so it is not physical as a depth. |
| dwb | body-bias part of the width offset | 1.98169e-08 | upper (2e-08) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| pdiblc1 | first DIBL term of the output resistance | 1.73604e-10 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| a2 | second non-saturation factor | 0.200223 | lower (0.2) | The non-saturation factor at the range's end, a fitting value for the kit's Vdsat and not a physical one. |
| clc | length constant of the short-channel capacitance | 4.71223e-17 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| cle | exponent of the short-channel capacitance | 2 | upper (2) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| pbswg | built-in potential of the gate-edge sidewall junction | 1.5 | upper (1.5) | A built-in potential of 1.5 V lies above silicon's band gap, so it is not physical. It keeps the gate-edge capacitance flat with bias, as the kit's is. |
| ub at lmin, wmin | second-order mobility reduction by the vertical field | 5e-27 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| ub at lmin, wmax | second-order mobility reduction by the vertical field | 5e-27 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| ub at lmax, wmin | second-order mobility reduction by the vertical field | 5e-27 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| vsat at lmax, wmin | carrier saturation velocity | 300000 | upper (300000) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| vsat at lmax, wmax | carrier saturation velocity | 300000 | upper (300000) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| pdiblc2 at lmin, wmin | second DIBL term of the output resistance | 1e-10 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| pdiblc2 at lmin, wmax | second DIBL term of the output resistance | 1e-10 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| pdiblc2 at lmax, wmax | second DIBL term of the output resistance | 1e-10 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| nlx at lmax, wmin | lateral (halo) doping length, the reverse short-channel effect | 5e-16 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| k3 at lmin, wmin | narrow-width threshold shift | -19.9951 | lower (-20) | A negative K3 lowers the threshold of narrow devices, the inverse narrow-width effect of trench isolation. Physical in sign, with its size set by the range. |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 4.29856e-09 | m | 0 | 2.5e-09 to 6e-09 |
| vth0 | -1.14402 | V | 1 | -1.3 to -0.1 |
| k1 | 0.480557 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | 0.00962845 | - | 1 | -0.2 to 0.2 |
| u0 | 0.0096045 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | -7.07043e-10 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 1.07121e-18 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -7.4176e-11 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.207654 | V | 1 | -0.3 to 0 |
| nfactor | 1.20071 | - | 1 | 0.2 to 3 |
| lint | -1.69968e-08 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | -0.0329164 | - | 2 | 0 to 20 |
| dvt1 | 0.363585 | - | 2 | 0.05 to 2 |
| dvt2 | -0.0184433 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 2.15856e-07 | m | 2 | 0 to 5e-07 |
| eta0 | 1.00015 | - | 2 | 0 to 2 |
| etab | -0.0951151 | 1/V | 2 | -1 to 0 |
| dsub | 0.758991 | - | 2 | 0 to 2 |
| cdsc | 0.00436164 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | 1.66782e-13 | F/(V m^2) | 2 | 0 to 0.002 |
| vsat | 321316 | m/s | 2 | 30000 to 300000 |
| a0 | 1.55646 | - | 2 | 0 to 5 |
| ags | 0.710182 | 1/V | 2 | 0 to 2 |
| keta | -0.0420169 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 966.408 | ohm um | 2 | 10 to 2000 |
| prwg | 0.406882 | 1/V | 2 | -0.4 to 1 |
| prwb | -0.287317 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 2.12145e+17 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 3.99335e-07 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.00107916 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | -5.36998e-09 | m | 3 | -5e-08 to 8e-08 |
| k3 | -17.8021 | - | 3 | -20 to 200 |
| k3b | 2.32276 | 1/V | 3 | -10 to 10 |
| w0 | 1.57531e-08 | m | 3 | 1e-08 to 0.0001 |
| dwg | -1.85665e-08 | m/V | 3 | -2e-08 to 2e-08 |
| dwb | 1.98169e-08 | m/V^0.5 | 3 | -2e-08 to 2e-08 |
| dvt0w | -5.28216 | - | 3 | -10 to 10 |
| dvt1w | 1.94706e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.103657 | 1/V | 3 | -0.5 to 0.5 |
| wr | 1.32197 | - | 3 | 0.5 to 2 |
| pclm | 0.949278 | - | 4 | 0.05 to 10 |
| pdiblc1 | 1.73604e-10 | - | 4 | 0 to 2 |
| pdiblc2 | -0.000222618 | - | 4 | 0 to 0.1 |
| pdiblcb | -0.695607 | 1/V | 4 | -1 to 0.5 |
| drout | 4.68637 | - | 4 | 0 to 5 |
| pscbe1 | 9.34369e+08 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 7.93887e-09 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 0.630043 | - | 4 | 0 to 20 |
| a1 | 0.707331 | 1/V | 4 | 0 to 1 |
| a2 | 0.200223 | - | 4 | 0.2 to 1 |
| cgso | 1.82675e-10 | F/m | 5 | 0 to 1e-09 |
| cgdo | 7.46122e-11 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | -2.95997e-10 | m | 5 | -2e-08 to 5e-08 |
| dwc | -9.57647e-10 | m | 5 | -5e-08 to 8e-08 |
| clc | 4.71223e-17 | m | 5 | 0 to 1e-06 |
| cle | 2 | - | 5 | 0 to 2 |
| cgsl | 0 | F/m | 5 | 0 to 1e-09 |
| cgdl | 0 | F/m | 5 | 0 to 1e-09 |
| ckappa | 0.6 | V | 5 | 0.2 to 2 |
| cj | 0.001 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.4 | - | 5 | 0.1 to 0.9 |
| pb | 0.8 | V | 5 | 0.3 to 1.5 |
| cjsw | 2e-10 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.3 | - | 5 | 0.05 to 0.9 |
| pbsw | 0.8 | V | 5 | 0.3 to 1.5 |
| cjswg | 1.56115e-10 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.144723 | - | 5 | 0.05 to 0.9 |
| pbswg | 1.5 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |

## Geometry terms

Stage 4b gives the binned parameters L, W and P terms with BINUNIT = 1 and one bin over the fitted range, so each effective value is p + lp/Leff + wp/Weff + pp/(Leff Weff), with Leff and Weff in um. The value is bilinear in 1/Leff and 1/Weff, so it takes its extremes at the four corners of the fitted range, given as W/L in um. A term's unit is the parameter's times um (um^2 for the P term). A parameter whose terms are all zero has the same value at every size.

| parameter | unit | value | L term | W term | P term | at 0.42/0.15 | at 5/0.15 | at 0.42/2 | at 5/2 |
|---|---|---|---|---|---|---|---|---|---|
| vth0 | V | -1.144 | 0.11667 | 0.04211 | -0.050986 | -1.0555 | -0.55685 | -1.0471 | -1.0833 |
| k1 | V^0.5 | 0.48056 | 0.099323 | -0.023303 | -0.025339 | 0.64656 | 0.98824 | 0.44637 | 0.52225 |
| k2 | - | 0.0096284 | -0.029945 | 0.010026 | 0.008486 | -0.02277 | -0.14191 | 0.027868 | -0.0022602 |
| u0 | m^2/Vs | 0.0096045 | 6.0411e-05 | 0.002646 | -0.00053232 | 0.0093591 | 0.0098835 | 0.01517 | 0.01011 |
| ua | m/V | -7.0704e-10 | 1.3011e-10 | 7.6136e-10 | -1.4009e-10 | 9.9997e-14 | 9.9997e-14 | 9.646e-10 | -5.0487e-10 |
| ub | (m/V)^2 | 1.0712e-18 | -1.971e-19 | -4.6141e-19 | 8.4897e-20 | 5e-27 | 5e-27 | 5e-27 | 8.9056e-19 |
| vsat | m/s | 3.2132e+05 | -43356 | 115.27 | -234.45 | 82984 | 85443 | 3e+05 | 3e+05 |
| rdsw | ohm um | 966.41 | 96.393 | -301.66 | 32.596 | 1201.3 | 1465.5 | 350.66 | 956.79 |
| nfactor | - | 1.2007 | -0.11835 | 0.78844 | -0.13113 | 0.73339 | 0.57261 | 2.8233 | 1.287 |
| voff | V | -0.20765 | -0.0026652 | 0.013867 | -0.0051297 | -0.25467 | -0.22494 | -0.18263 | -0.2067 |
| eta0 | - | 1.0001 | -0.1235 | -0.31172 | 0.041912 | 0.13405 | 0.31216 | 0.26357 | 0.88133 |
| pclm | - | 0.94928 | 0.10818 | 0.077442 | -0.024324 | 1.4101 | 1.5263 | 1.1545 | 1.0155 |
| pdiblc2 | - | -0.00022262 | 4.096e-05 | 0.0011155 | -0.00020524 | 1e-10 | 1e-10 | 0.0021529 | 1e-10 |
| keta | 1/V | -0.042017 | 0.00028992 | -0.012816 | 0.0017086 | -0.048636 | -0.041146 | -0.069679 | -0.044264 |
| a0 | - | 1.5565 | -0.065235 | 0.12334 | 0.028544 | 1.8484 | 1.2575 | 1.8433 | 1.5518 |
| dvt0 | - | -0.032916 | 0.7389 | 0.61427 | -0.18448 | 3.0813 | 3.9055 | 1.5459 | 0.43485 |
| nlx | m | 2.1586e-07 | 3.7108e-08 | -9.7947e-08 | -5.8769e-09 | 1.1599e-07 | 3.9161e-07 | 5e-16 | 2.1398e-07 |
| k3 | - | -17.802 | 2.8876 | 5.8025 | -2.4852 | -19.995 | -3.6459 | -5.748 | -15.468 |

## Gummel symmetry

The drain is driven to +Vx and the source to -Vx in 2 mV steps from -0.1 to 0.1 V, with the body at zero and the gate fixed, and the current is Ix = (Id - Is)/2 from 0 V sources in drain and source. The card is run as a bare instance in Python and in ngspice, and the kit's device as the measure decks place it. The sizes are the narrowest width at the shortest length and the widest at the longest, each at the card's threshold plus 0.3 V and at the supply. The asymmetry is max |Ix(Vx) + Ix(-Vx)| over max |Ix| (limit 1e-09). Each jump is the largest bend (second difference) of the first or third difference of Ix whose stencil straddles Vx = 0, over the largest bend of the 3 stencils on each side (limit 2).

The card fails, its worst figure being jump of the third difference 9.96e+05 (limit 2) at 0.42/0.15 um and Vg = -1.800 V (card Python). The kit fails, its worst figure being jump of the third difference 6.86e+05 (limit 2) at 0.42/0.15 um and Vg = -1.800 V. The test is reported, pass or fail, and judges no release.

| W/L (um) | Vg (V) | model | asymmetry | jump, first difference | jump, third difference | result |
|---|---|---|---|---|---|---|
| 0.42/0.15 | -1.162 | card Python | 8e-16 | 7.09 | 2.74e+04 | fail |
| 0.42/0.15 | -1.162 | card ngspice | 8e-16 | 7.09 | 2.74e+04 | fail |
| 0.42/0.15 | -1.162 | kit | 2.6e-15 | 68.6 | 2.66e+05 | fail |
| 0.42/0.15 | -1.800 | card Python | 7.6e-16 | 2.54e+03 | 9.96e+05 | fail |
| 0.42/0.15 | -1.800 | card ngspice | 7.6e-16 | 2.54e+03 | 9.96e+05 | fail |
| 0.42/0.15 | -1.800 | kit | 1.5e-15 | 589 | 6.86e+05 | fail |
| 5/2 | -1.397 | card Python | 1.2e-15 | 28.4 | 5.73e+04 | fail |
| 5/2 | -1.397 | card ngspice | 7.2e-16 | 28.4 | 5.73e+04 | fail |
| 5/2 | -1.397 | kit | 4.6e-14 | 35.3 | 4.07e+04 | fail |
| 5/2 | -1.800 | card Python | 7.9e-16 | 43.3 | 2.57e+05 | fail |
| 5/2 | -1.800 | card ngspice | 5.2e-16 | 43.3 | 2.57e+05 | fail |
| 5/2 | -1.800 | kit | 2.5e-14 | 26.4 | 6.59e+04 | fail |

