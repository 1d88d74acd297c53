# sky130 nfet_01v8

Written by `muster-card check sky130` in a local run of commit c9df6e5, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__nfet_01v8`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 65.6% at 0.42/0.5 um, sweep 3, Vgs 0.625 V, Vds 1.8 V, Vbs -0.225 V (bound 5%), and below threshold 0.686 decades at 0.42/0.18 um, sweep 1, Vgs 0.375 V, Vds 0.05 V, Vbs -1.125 V (bound 0.03 decades). The smallest channel current judged is 8.49e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 22.9% at 0.52/0.15 um, sweep 4, Vgs 0.9 V, Vds 0.5 V, Vbs -1.8 V, and below threshold 0.305 decades at 0.52/0.15 um, sweep 3, Vgs 0.05 V, Vds 1.8 V, Vbs 0 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 4608 | % | 40.5 | 2.39 |
| linear | training | 3820 | % | 46 | 2.49 |
| linear | tuning | 322 | % | 14.1 | 1.73 |
| saturation | heldout | 10186 | % | 65.6 | 3.62 |
| saturation | training | 7298 | % | 68.3 | 2.95 |
| saturation | tuning | 684 | % | 22.9 | 4.29 |
| subthreshold | heldout | 3673 | decades | 0.686 | 0.0721 |
| subthreshold | training | 3296 | decades | 0.709 | 0.0623 |
| subthreshold | tuning | 365 | decades | 0.305 | 0.0596 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sky130/nfet_01v8-errors.png and build/reports/sky130/nfet_01v8-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 36332 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 1.73e-14 | 0.0001 | 0.5/0.7 um, sweep 3, Vgs 0.775 V, Vds 1.8 V, Vbs -1.125 V |
| current_below | 1.37e-12 | 0.001 | 0.84/0.15 um, sweep 3, Vgs 0.15 V, Vds 1.8 V, Vbs -0.9 V |
| vth | 1.11e-15 | 0.0001 | 0.5/0.7 um, sweep 1, Vgs 0.025 V, Vds 0.05 V, Vbs -0.225 V |
| vdsat | 5.55e-14 | 0.0001 | 5/2 um, sweep 1, Vgs 0.25 V, Vds 0.05 V, Vbs -1.35 V |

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
| L at W = 5 um | on | 0.555 | percent | 0.58 | 17 |
| L at W = 5 um | linear | 0.159 | percent | 0.225 | 17 |
| L at W = 5 um | subthreshold | 0.0199 | decades | 0.225 | 17 |
| L at W = 0.42 um | on | 0.76 | percent | 0.401 | 17 |
| L at W = 0.42 um | linear | 0.12 | percent | 0.225 | 17 |
| L at W = 0.42 um | subthreshold | 0.0148 | decades | 0.58 | 17 |
| W at L = 2 um | on | 0.39 | percent | 0.628 | 14 |
| W at L = 2 um | linear | 0.148 | percent | 1.21 | 14 |
| W at L = 2 um | subthreshold | 0.00673 | decades | 1.21 | 14 |
| W at L = 0.15 um | on | 0.345 | percent | 0.508 | 14 |
| W at L = 0.15 um | linear | 0.589 | percent | 0.508 | 14 |
| W at L = 0.15 um | subthreshold | 0.0127 | decades | 1.21 | 14 |

## Design targets at the proof cells' sizes

On-current is at |Vgs| = |Vds| = Vdd and zero body bias (sweep 3, target 2%), mid-swing current at |Vgs| = |Vds| = Vdd/2 = 0.9 V and zero body bias (sweep 2 of the training plan, target 2%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1%). The mid-swing current sets the delay at slow input slews.

| W/L (um) | kit on (uA) | card on (uA) | on error (%) | kit mid-swing (uA) | card mid-swing (uA) | mid-swing error (%) | kit Cgg (fF) | card Cgg (fF) | Cgg error (%) | outside its target |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.52/0.15 | 229.7 | 233 | +1.43 | 15.88 | 16.42 | +3.36 | 0.788 | 0.794 | +0.85 | mid-swing current |
| 0.65/0.15 | 296.1 | 298.4 | +0.77 | 20.8 | 22.1 | +6.21 | 0.985 | 0.993 | +0.80 | mid-swing current |

## Physical rules

The card keeps both. The mobility rule is judged at the four corners of the fitted range, over Eeff from the least to the greatest value that the sweeps reach at any size, and over the sweeps' body biases. The gds rule is judged on the dense grids of the invariant checks at a 5 by 5 log grid of sizes over the fitted range and at the cells' sizes. The least values are:

- the mobility denominator 1 + (UA + UC Vbseff) Eeff + UB Eeff^2 is 1.14819 (floor 0.5) at the lmin, wmax corner (5/0.15 um), Vbs -1.8 V (Vbseff -1.8 V), Eeff 2.784e+08 V/m (kept)
- the slope of the mobility denominator in Eeff, UA + UC Vbseff + 2 UB Eeff, is 1.47781e-09 (floor 0) at the lmax, wmax corner (5/2 um), Vbs -1.8 V (Vbseff -1.8 V), Eeff 2.784e+08 V/m (kept)
- gds 8.719e-20 S at 0.7802/2 um, Vds 1.8 V, Vgs 0 V, Vbs -1.8 V (kept)

## What the physical rules cost

Before the rules is the card with SHA-256 3324671e08c08d2f38d787519d2fa01625f1d748372fdec756f21fadcae7bccc, the one of the CI run of c713e1f, as a local run of commit 8621183 of `muster-card check` judged it (reports/sky130/rules-before.toml). After is this card. No bound moved.

| figure | before | after |
|---|---|---|
| held-out worst above threshold (%) | 61.51 | 65.56 |
| held-out median above threshold (%) | 3.73 | 3.17 |
| held-out worst below threshold (decades) | 0.698 | 0.686 |
| held-out median below threshold (decades) | 0.0650 | 0.0721 |
| tuning worst above threshold (%) | 17.96 | 22.90 |
| tuning worst below threshold (decades) | 0.289 | 0.305 |
| on-current error at 0.52/0.15 um (%) | +0.46 | +1.43 |
| mid-swing current error at 0.52/0.15 um (%) | +3.16 | +3.36 |
| Cgg error at 0.52/0.15 um (%) | +0.87 | +0.85 |
| on-current error at 0.65/0.15 um (%) | -0.26 | +0.77 |
| mid-swing current error at 0.65/0.15 um (%) | +5.52 | +6.21 |
| Cgg error at 0.65/0.15 um (%) | +0.84 | +0.80 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | 677 | 3.80 | 30.98 | 0.322 |
| 0.42 | 0.18 | minimum_width | training | 668 | 5.38 | 40.34 | 0.709 |
| 0.42 | 0.25 | minimum_width | training | 688 | 6.55 | 36.47 | 0.554 |
| 0.42 | 0.35 | minimum_width | training | 685 | 2.05 | 7.17 | 0.280 |
| 0.42 | 0.5 | minimum_width | training | 681 | 7.12 | 68.35 | 0.243 |
| 0.42 | 1 | minimum_width | training | 681 | 2.81 | 12.17 | 0.104 |
| 0.42 | 2 | width | training | 679 | 2.93 | 34.89 | 0.198 |
| 0.55 | 0.15 | minimum_length | training | 684 | 3.55 | 20.60 | 0.276 |
| 0.55 | 2 | width | training | 676 | 1.80 | 18.38 | 0.198 |
| 0.84 | 0.15 | minimum_length | training | 691 | 4.38 | 22.14 | 0.283 |
| 0.84 | 2 | width | training | 676 | 2.03 | 11.86 | 0.237 |
| 1.5 | 0.15 | minimum_length | training | 699 | 4.03 | 14.04 | 0.342 |
| 1.5 | 2 | width | training | 679 | 1.60 | 12.04 | 0.140 |
| 3 | 2 | width | training | 685 | 1.66 | 7.28 | 0.104 |
| 5 | 0.15 | length | training | 711 | 2.75 | 13.58 | 0.557 |
| 5 | 0.18 | length | training | 700 | 3.59 | 14.28 | 0.361 |
| 5 | 0.25 | length | training | 691 | 3.42 | 34.81 | 0.283 |
| 5 | 0.35 | length | training | 693 | 2.12 | 19.86 | 0.133 |
| 5 | 0.5 | length | training | 692 | 2.28 | 23.16 | 0.157 |
| 5 | 1 | length | training | 689 | 2.46 | 15.71 | 0.113 |
| 5 | 2 | large | training | 689 | 1.17 | 6.34 | 0.109 |
| 0.52 | 0.15 | cell | tuning | 683 | 3.12 | 22.90 | 0.305 |
| 0.65 | 0.15 | cell | tuning | 688 | 3.40 | 22.43 | 0.223 |
| 0.42 | 0.15 | corner | heldout | 414 | 3.86 | 13.96 | 0.225 |
| 0.42 | 0.18 | minimum_width | heldout | 411 | 6.18 | 40.51 | 0.686 |
| 0.42 | 0.25 | minimum_width | heldout | 419 | 6.81 | 34.58 | 0.524 |
| 0.42 | 0.35 | minimum_width | heldout | 419 | 2.14 | 6.74 | 0.247 |
| 0.42 | 0.5 | minimum_width | heldout | 417 | 8.01 | 65.56 | 0.230 |
| 0.42 | 1 | minimum_width | heldout | 417 | 2.27 | 12.01 | 0.098 |
| 0.42 | 2 | width | heldout | 416 | 3.04 | 32.06 | 0.180 |
| 0.45 | 0.25 | blind | heldout | 1107 | 6.71 | 43.36 | 0.560 |
| 0.47 | 0.3 | blind | heldout | 1105 | 4.50 | 31.04 | 0.389 |
| 0.5 | 0.7 | blind | heldout | 1096 | 3.62 | 37.31 | 0.172 |
| 0.52 | 0.15 | cell | heldout | 416 | 2.65 | 10.82 | 0.258 |
| 0.55 | 0.15 | minimum_length | heldout | 418 | 3.32 | 16.94 | 0.257 |
| 0.55 | 2 | width | heldout | 416 | 2.45 | 14.42 | 0.170 |
| 0.6 | 0.18 | blind | heldout | 1105 | 3.18 | 58.23 | 0.495 |
| 0.65 | 0.15 | cell | heldout | 419 | 3.12 | 14.40 | 0.206 |
| 0.84 | 0.15 | minimum_length | heldout | 419 | 4.92 | 23.23 | 0.118 |
| 0.84 | 2 | width | heldout | 416 | 1.55 | 11.07 | 0.227 |
| 1 | 0.7 | between | heldout | 1096 | 3.60 | 26.61 | 0.278 |
| 1.2 | 0.15 | blind | heldout | 1117 | 4.78 | 20.62 | 0.359 |
| 1.5 | 0.15 | minimum_length | heldout | 423 | 3.94 | 11.67 | 0.199 |
| 1.5 | 2 | width | heldout | 416 | 1.11 | 11.96 | 0.131 |
| 2 | 0.3 | between | heldout | 1103 | 3.04 | 29.62 | 0.126 |
| 3 | 1.2 | between | heldout | 1105 | 2.14 | 10.12 | 0.121 |
| 3 | 2 | width | heldout | 420 | 1.55 | 6.51 | 0.060 |
| 5 | 0.15 | length | heldout | 427 | 2.61 | 13.45 | 0.351 |
| 5 | 0.18 | length | heldout | 424 | 3.50 | 12.68 | 0.332 |
| 5 | 0.25 | length | heldout | 422 | 2.78 | 30.29 | 0.211 |
| 5 | 0.35 | length | heldout | 422 | 2.36 | 18.58 | 0.132 |
| 5 | 0.5 | length | heldout | 422 | 2.66 | 17.90 | 0.152 |
| 5 | 1 | length | heldout | 420 | 2.31 | 15.26 | 0.099 |
| 5 | 2 | large | heldout | 420 | 1.12 | 5.61 | 0.068 |

The held-out sizes with the largest worst error above threshold are 0.42/0.5 um (65.6%), 0.6/0.18 um (58.2%), 0.45/0.25 um (43.4%).

## Threshold error

The threshold is the gate voltage magnitude at which the current magnitude reaches 1e-7 A times W/L, interpolated in log of current, on sweep 1 (low drain bias) and sweep 3 (|Vds| = Vdd), the same criterion that classifies the regions. The kit's is read from its channel current and the card's from ngspice's terminal current on the card decks. The error is the card's threshold less the kit's, so a positive error is a card that turns on too late. Over every size, body bias and both bias plans, at low drain bias (|Vds| = 0.05 V) the median magnitude over 217 thresholds is 3.4 mV and the worst is -19.1 mV at 0.42/0.5 um and Vbs = 0 V, and at full drain bias (|Vds| = 1.8 V) the median magnitude over 217 thresholds is 4.1 mV and the worst is +37.8 mV at 0.6/0.18 um and Vbs = -1.8 V.

The table gives every size at zero and at full body bias of the training plan, each at low and at full drain bias, in mV. The biases are magnitudes.

| w_um | l_um | role | points | body 0 V, drain 0.05 V (mV) | body 0 V, drain 1.8 V (mV) | body 1.8 V, drain 0.05 V (mV) | body 1.8 V, drain 1.8 V (mV) |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | -2.9 | -2.0 | +4.3 | -13.0 |
| 0.42 | 0.18 | minimum_width | training | -17.1 | -3.1 | -16.0 | +2.4 |
| 0.42 | 0.25 | minimum_width | training | +15.3 | +21.1 | +7.1 | +15.5 |
| 0.42 | 0.35 | minimum_width | training | -0.1 | +0.1 | +1.1 | +1.4 |
| 0.42 | 0.5 | minimum_width | training | -19.1 | -26.0 | -12.8 | -18.8 |
| 0.42 | 1 | minimum_width | training | -7.0 | -3.1 | +0.3 | +2.9 |
| 0.42 | 2 | width | training | +0.4 | +20.0 | -0.2 | +18.5 |
| 0.45 | 0.25 | blind | heldout | +16.1 | +24.5 | +8.0 | +19.9 |
| 0.47 | 0.3 | blind | heldout | +9.2 | +15.2 | +6.5 | +13.6 |
| 0.5 | 0.7 | blind | heldout | -10.6 | -15.5 | -4.0 | -8.2 |
| 0.52 | 0.15 | cell | tuning | -4.8 | -1.6 | +5.7 | +3.0 |
| 0.55 | 0.15 | minimum_length | training | -7.4 | -3.9 | +3.1 | +5.7 |
| 0.55 | 2 | width | training | -4.7 | +3.1 | -7.8 | -1.1 |
| 0.6 | 0.18 | blind | heldout | +9.1 | +29.8 | +3.2 | +37.8 |
| 0.65 | 0.15 | cell | tuning | -5.6 | -2.3 | +5.6 | +7.7 |
| 0.84 | 0.15 | minimum_length | training | -9.3 | -7.0 | +0.3 | +0.9 |
| 0.84 | 2 | width | training | +0.5 | +5.8 | -3.6 | +1.7 |
| 1 | 0.7 | between | heldout | -4.8 | -7.3 | -2.6 | -4.5 |
| 1.2 | 0.15 | blind | heldout | -8.2 | -7.8 | -1.1 | -2.3 |
| 1.5 | 0.15 | minimum_length | training | -3.6 | -4.1 | +2.6 | +0.5 |
| 1.5 | 2 | width | training | +2.2 | +6.0 | -1.1 | +2.8 |
| 2 | 0.3 | between | heldout | +3.9 | -4.0 | -1.8 | -8.2 |
| 3 | 1.2 | between | heldout | -0.5 | -0.2 | +3.4 | +3.2 |
| 3 | 2 | width | training | -0.9 | +2.1 | -3.2 | -0.1 |
| 5 | 0.15 | length | training | +2.3 | +1.7 | -1.9 | -3.2 |
| 5 | 0.18 | length | training | +5.9 | +7.4 | -0.6 | +7.7 |
| 5 | 0.25 | length | training | +0.8 | -3.2 | -6.7 | -11.7 |
| 5 | 0.35 | length | training | +8.7 | +1.8 | +8.4 | +0.9 |
| 5 | 0.5 | length | training | -1.2 | -8.6 | +8.4 | +0.7 |
| 5 | 1 | length | training | -4.2 | -4.5 | +0.4 | -0.0 |
| 5 | 2 | large | training | -1.9 | +2.0 | -2.1 | +1.1 |

## The kit's own departure from a cubic in size

Along each series of training sizes, the kit's own threshold is fitted by the least-squares cubic in 1/Leff (lengths at one width) or 1/Weff (widths at one length), with the card's Leff and Weff, at every body bias and drain bias. Each row gives the residual of largest magnitude over the body biases of both plans, with the size and the body bias (a magnitude) where it stands. A card whose effective values are smooth in size cannot follow the kit's threshold closer than this, so the threshold error above is read beside it. The largest is +24.2 mV (lengths at W = 0.42 um, 0.42/0.5 um, |Vds| = 1.8 V, Vbs = 0 V).

| series | sizes | drain bias (V) | worst (mV) | at (um) | body bias (V) |
|---|---|---|---|---|---|
| lengths at W = 5 um | 7 | 0.05 | +8.7 | 5/0.25 | 1.8 |
| lengths at W = 5 um | 7 | 1.8 | +9.1 | 5/0.25 | 1.8 |
| lengths at W = 0.42 um | 7 | 0.05 | -19.0 | 0.42/0.25 | 0 |
| lengths at W = 0.42 um | 7 | 1.8 | +24.2 | 0.42/0.5 | 0 |
| widths at L = 2 um | 6 | 0.05 | +2.5 | 3/2 | 1.8 |
| widths at L = 2 um | 6 | 1.8 | +3.2 | 3/2 | 1.125 |
| widths at L = 0.15 um | 5 | 0.05 | +0.7 | 0.84/0.15 | 1.8 |
| widths at L = 0.15 um | 5 | 1.8 | +2.2 | 0.84/0.15 | 1.8 |

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 11 | converged | 5.946e-05 | none | none |
| 1 threshold and body | 1 | 163 | 131 | converged | 0.003233 | 14.11 | 0.092 |
| 2 short channel | 1 | 2345 | 525 | converged | 0.08122 | 8.94 | 0.101 |
| 3 narrow width | 1 | 5189 | 178 | converged | 0.224 | 34.38 | 0.219 |
| 4 output resistance | 1 | 9924 | 600 | stopped at its count | 0.1745 | 34.59 | 0.221 |
| 1 threshold and body | 2 | 163 | 74 | converged | 0.003553 | 18.11 | 0.119 |
| 2 short channel | 2 | 2345 | 421 | converged | 0.07707 | 11.34 | 0.108 |
| 3 narrow width | 2 | 5189 | 110 | converged | 0.2088 | 22.07 | 0.177 |
| 4 output resistance | 2 | 9924 | 180 | converged | 0.1857 | 22.11 | 0.177 |
| 1 threshold and body | 3 | 163 | 86 | converged | 0.003398 | 17.30 | 0.119 |
| 2 short channel | 3 | 2345 | 252 | converged | 0.08552 | 13.22 | 0.111 |
| 3 narrow width | 3 | 5189 | 99 | converged | 0.2056 | 16.03 | 0.170 |
| 4 output resistance | 3 | 9924 | 600 | stopped at its count | 0.1855 | 16.11 | 0.170 |
| 4a joint pass, plain, keeps its end | 1 | 14414 | 6000 | stopped at its count | 0.1423 | 14.24 | 0.196 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 14414 | 6000 | stopped at its count | 0.2412 | 23.33 | 0.243 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 14414 | 6000 | stopped at its count | 0.2507 | 19.13 | 0.155 |
| 4b geometry terms, plain, keeps its end | 1 | 14414 | 4736 | stopped at its count | 0.07853 | 6.34 | 0.112 |
| 4b geometry terms, Lp, p = 4, keeps its end | 1 | 14414 | 4430 | stopped at its count | 0.1248 | 7.00 | 0.073 |
| 5 charge | 1 | 300 | 120 | converged | 0.01203 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. Stage 4b then runs the same passes from the stage 4a card, on the geometry terms alone. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes of each stage are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2% on-current and the 2% mid-swing current targets at every cell size, ranked by their score, and then the others by the larger of the two figures over its target. The tuning set is 1371 points of the sizes 0.52/0.15, 0.65/0.15 um at the training biases, evaluated with the Python model.

| stage 4a pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 90.80 | 0.836 | 7.30 | 15.79 | | |
| plain least squares | 40.42 | 0.421 | 1.76 | 21.95 | 0.1423 | 1.062 |
| Lp, p = 4 | 56.79 | 0.532 | 16.14 | 10.50 | 0.2412 | 1.51 |
| Lp, p = 8 (kept) | 38.28 | 0.390 | 16.11 | 12.59 | 0.2507 | 1.054 |

| stage 4b pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 38.28 | 0.390 | 16.11 | 12.59 | | |
| plain least squares (kept) | 22.90 | 0.312 | 1.43 | 6.21 | 0.07853 | 0.5208 |
| Lp, p = 4 | 33.35 | 0.309 | 2.02 | 8.05 | 0.1248 | 0.9141 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below. A binned parameter is judged at the four corners of the fitted range.

| parameter | meaning | value | bound | physical? |
|---|---|---|---|---|
| uc | body-bias part of the mobility reduction | 2.99967e-10 | upper (3e-10) | Reverse body bias then lowers the mobility reduction by as much as the range allows. The mobility rule holds with it, so it is physical in sign. |
| etab | body-bias part of the DIBL coefficient | -0.991436 | lower (-1) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| dsub | length scale of DIBL | 1.9998 | upper (2) | DIBL then fades within half a characteristic length of the drain, as a halo implant makes it (the kit's DIBL is strong at 0.15 um and small by 0.5 um). Physical in kind, but the range's end and not the kit sets how fast. |
| cdsc | source and drain coupling into the subthreshold swing | 2.55884e-06 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| prwg | gate-bias part of the series resistance | -0.4 | lower (-0.4) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| xj | source and drain junction depth | 2.00305e-08 | lower (2e-08) | A 20 nm junction, with NCH near its upper end, shortens the characteristic lengths of the short-channel, DIBL and CLM terms. Neither is the process's own depth or doping, so the pair stands for the length scale that the form needs, and is not physical as such. |
| wint | channel width offset per side | -4.9989e-08 | lower (-5e-08) | A negative width offset makes the channel wider than drawn by 0.1 um. It stands for the kit's narrow-width currents and is not physical as a geometry. |
| k3b | body-bias part of the narrow-width shift | 9.98051 | upper (10) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| dwb | body-bias part of the width offset | -2e-08 | lower (-2e-08) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| wr | width exponent of the series resistance | 1.9995 | upper (2) | The series resistance then falls as 1/W^2, as the kit's own source and drain resistors (RSH times NRS, both falling with W) do. Physical as a stand-in for those resistors, not as a contact resistance per width. |
| pdiblc1 | first DIBL term of the output resistance | 0.0145713 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| pdiblcb | body-bias part of the DIBL output resistance | -1 | lower (-1) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| pvag | gate-bias part of the Early voltage | 20 | upper (20) | The gate voltage then raises the Early voltage twentyfold over Esat L. It stands for output-resistance effects that the form lacks, so it is not physical. |
| pbswg | built-in potential of the gate-edge sidewall junction | 1.5 | upper (1.5) | A built-in potential of 1.5 V lies above silicon's band gap, so it is not physical. It keeps the gate-edge capacitance flat with bias, as the kit's is. |
| vth0 at lmin, wmin | long-channel threshold at zero body bias | 0.100061 | lower (0.1) | VTH0's effective value is the long-channel threshold before the short-channel and narrow-width terms, so 0.1 V at a short corner is no device's threshold. The geometry terms use it with DVT0 and K3 to follow the kit's short devices, so it is not physical on its own. |
| vth0 at lmin, wmax | long-channel threshold at zero body bias | 0.100019 | lower (0.1) | VTH0's effective value is the long-channel threshold before the short-channel and narrow-width terms, so 0.1 V at a short corner is no device's threshold. The geometry terms use it with DVT0 and K3 to follow the kit's short devices, so it is not physical on its own. |
| ua at lmax, wmin | first-order mobility reduction by the vertical field | 5e-09 | upper (5e-09) | The strongest first-order mobility reduction the range allows. The mobility still falls with the field, so the value is physical in sign, while its size is the range's. |
| ub at lmin, wmax | second-order mobility reduction by the vertical field | 5e-18 | upper (5e-18) | The strongest second-order mobility reduction the range allows. Physical in sign, while its size is the range's. |
| ub at lmax, wmin | second-order mobility reduction by the vertical field | 1.78165e-21 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| eta0 at lmax, wmin | DIBL coefficient below threshold | 2e-09 | lower (0) | No DIBL at this corner. That is physical at a long corner. At a short one the drain's pull on the threshold is then carried by other terms, so it is not physical there. |
| eta0 at lmax, wmax | DIBL coefficient below threshold | 2 | upper (2) | At a long corner the DIBL length factor makes ETA0's effect vanishingly small, so the value means nothing there. At a short corner a coefficient of 2 stands for drain effects that the form lacks and is not physical. |
| pclm at lmin, wmin | channel length modulation | 10 | upper (10) | Channel length modulation at the range's end. At a long corner it stands for the kit's output conductance that the form puts elsewhere, so it is not physical there. |
| pclm at lmin, wmax | channel length modulation | 10 | upper (10) | Channel length modulation at the range's end. At a long corner it stands for the kit's output conductance that the form puts elsewhere, so it is not physical there. |
| pclm at lmax, wmin | channel length modulation | 10 | upper (10) | Channel length modulation at the range's end. At a long corner it stands for the kit's output conductance that the form puts elsewhere, so it is not physical there. |
| pclm at lmax, wmax | channel length modulation | 10 | upper (10) | Channel length modulation at the range's end. At a long corner it stands for the kit's output conductance that the form puts elsewhere, so it is not physical there. |
| pdiblc2 at lmin, wmin | second DIBL term of the output resistance | 0.1 | upper (0.1) | The DIBL output conductance at the range's end, which the short corners use for the kit's low output resistance. Physical in sign, while its size is the range's. |
| pdiblc2 at lmin, wmax | second DIBL term of the output resistance | 0.0999795 | upper (0.1) | The DIBL output conductance at the range's end, which the short corners use for the kit's low output resistance. Physical in sign, while its size is the range's. |
| a0 at lmin, wmin | length part of the bulk charge factor Abulk | 1.49246e-08 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| a0 at lmin, wmax | length part of the bulk charge factor Abulk | 5.02942e-09 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| dvt0 at lmin, wmin | short-channel threshold roll-off | 1.93401e-05 | lower (0) | No short-channel roll-off at this corner. That is physical at a long corner, and at a short one only where the kit shows no roll-off there (the threshold section gives the kit's threshold by size). |
| dvt0 at lmax, wmax | short-channel threshold roll-off | 2.00132e-08 | lower (0) | No short-channel roll-off at this corner. That is physical at a long corner, and at a short one only where the kit shows no roll-off there (the threshold section gives the kit's threshold by size). |
| k3 at lmin, wmin | narrow-width threshold shift | -19.9919 | lower (-20) | A negative K3 lowers the threshold of narrow devices, the inverse narrow-width effect of trench isolation. Physical in sign, with its size set by the range. |
| k3 at lmin, wmax | narrow-width threshold shift | 200 | upper (200) | A large K3 raises the threshold of narrow devices strongly. Its size is the range's, so it is physical in sign only. |
| k3 at lmax, wmin | narrow-width threshold shift | -19.999 | lower (-20) | A negative K3 lowers the threshold of narrow devices, the inverse narrow-width effect of trench isolation. Physical in sign, with its size set by the range. |
| k3 at lmax, wmax | narrow-width threshold shift | 199.999 | upper (200) | A large K3 raises the threshold of narrow devices strongly. Its size is the range's, so it is physical in sign only. |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 4.11782e-09 | m | 0 | 2.5e-09 to 6e-09 |
| vth0 | 0.50347 | V | 1 | 0.1 to 1.3 |
| k1 | 0.57489 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | -0.0386083 | - | 1 | -0.2 to 0.2 |
| u0 | 0.0521946 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | 1.00731e-09 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 1.1557e-18 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | 2.99967e-10 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.0706391 | V | 1 | -0.3 to 0 |
| nfactor | 0.843184 | - | 1 | 0.2 to 3 |
| lint | 3.36161e-08 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | -0.161836 | - | 2 | 0 to 20 |
| dvt1 | 0.592381 | - | 2 | 0.05 to 2 |
| dvt2 | -0.189622 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 2.69838e-07 | m | 2 | 0 to 5e-07 |
| eta0 | 2.24486 | - | 2 | 0 to 2 |
| etab | -0.991436 | 1/V | 2 | -1 to 0 |
| dsub | 1.9998 | - | 2 | 0 to 2 |
| cdsc | 2.55884e-06 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | 0.000676333 | F/(V m^2) | 2 | 0 to 0.002 |
| vsat | 83530 | m/s | 2 | 30000 to 300000 |
| a0 | 1.06173 | - | 2 | 0 to 5 |
| ags | 0.832842 | 1/V | 2 | 0 to 2 |
| keta | 0.0169107 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 474.227 | ohm um | 2 | 10 to 2000 |
| prwg | -0.4 | 1/V | 2 | -0.4 to 1 |
| prwb | 0.0949335 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 1.83834e+18 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 2.00305e-08 | m | 2 | 2e-08 to 4e-07 |
| cdscb | -0.000500237 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | -4.9989e-08 | m | 3 | -5e-08 to 8e-08 |
| k3 | 224.976 | - | 3 | -20 to 200 |
| k3b | 9.98051 | 1/V | 3 | -10 to 10 |
| w0 | 1.43113e-05 | m | 3 | 1e-08 to 0.0001 |
| dwg | -5.7849e-10 | m/V | 3 | -2e-08 to 2e-08 |
| dwb | -2e-08 | m/V^0.5 | 3 | -2e-08 to 2e-08 |
| dvt0w | -2.56606 | - | 3 | -10 to 10 |
| dvt1w | 1.25989e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.162729 | 1/V | 3 | -0.5 to 0.5 |
| wr | 1.9995 | - | 3 | 0.5 to 2 |
| pclm | 10 | - | 4 | 0.05 to 10 |
| pdiblc1 | 0.0145713 | - | 4 | 0 to 2 |
| pdiblc2 | 0.0104476 | - | 4 | 0 to 0.1 |
| pdiblcb | -1 | 1/V | 4 | -1 to 0.5 |
| drout | 0.0873651 | - | 4 | 0 to 5 |
| pscbe1 | 9.14707e+09 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 1.20204e-07 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 20 | - | 4 | 0 to 20 |
| a1 | 0.371679 | 1/V | 4 | 0 to 1 |
| a2 | 0.809901 | - | 4 | 0.2 to 1 |
| cgso | 2.53974e-10 | F/m | 5 | 0 to 1e-09 |
| cgdo | 2.48265e-10 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | 9.79634e-09 | m | 5 | -2e-08 to 5e-08 |
| dwc | -1.77469e-10 | m | 5 | -5e-08 to 8e-08 |
| clc | 3.46891e-08 | m | 5 | 0 to 1e-06 |
| cle | 0.359818 | - | 5 | 0 to 2 |
| cgsl | 0 | F/m | 5 | 0 to 1e-09 |
| cgdl | 0 | F/m | 5 | 0 to 1e-09 |
| ckappa | 0.6 | V | 5 | 0.2 to 2 |
| cj | 0.001 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.4 | - | 5 | 0.1 to 0.9 |
| pb | 0.8 | V | 5 | 0.3 to 1.5 |
| cjsw | 2e-10 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.3 | - | 5 | 0.05 to 0.9 |
| pbsw | 0.8 | V | 5 | 0.3 to 1.5 |
| cjswg | 2.01881e-10 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.861976 | - | 5 | 0.05 to 0.9 |
| pbswg | 1.5 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |

## Geometry terms

Stage 4b gives the binned parameters L, W and P terms with BINUNIT = 1 and one bin over the fitted range, so each effective value is p + lp/Leff + wp/Weff + pp/(Leff Weff), with Leff and Weff in um. The value is bilinear in 1/Leff and 1/Weff, so it takes its extremes at the four corners of the fitted range, given as W/L in um. A term's unit is the parameter's times um (um^2 for the P term). A parameter whose terms are all zero has the same value at every size.

| parameter | unit | value | L term | W term | P term | at 0.42/0.15 | at 5/0.15 | at 0.42/2 | at 5/2 |
|---|---|---|---|---|---|---|---|---|---|
| vth0 | V | 0.50347 | -0.033393 | 0.041731 | -0.003452 | 0.10006 | 0.10002 | 0.56301 | 0.49403 |
| k1 | V^0.5 | 0.57489 | -0.0018248 | -0.026104 | 0.01048 | 0.74616 | 0.57255 | 0.53417 | 0.56989 |
| k2 | - | -0.038608 | -0.0030615 | 0.0021575 | -0.0034557 | -0.15174 | -0.083361 | -0.039482 | -0.04012 |
| u0 | m^2/Vs | 0.052195 | -0.0014582 | 0.0095451 | -0.00041157 | 0.04337 | 0.035473 | 0.069387 | 0.05327 |
| ua | m/V | 1.0073e-09 | -1.4716e-10 | 2.1075e-09 | 1.5881e-11 | 3.6513e-09 | -3.1988e-10 | 5e-09 | 1.346e-09 |
| ub | (m/V)^2 | 1.1557e-18 | 3.6222e-19 | -6.0727e-19 | -1.7432e-19 | 3.1364e-19 | 5e-18 | 1.7816e-21 | 1.2064e-18 |
| vsat | m/s | 83530 | 3407 | 11432 | -1877.8 | 1.0305e+05 | 1.2249e+05 | 1.0541e+05 | 87344 |
| rdsw | ohm um | 474.23 | -11.043 | -83.033 | 8.2784 | 373.48 | 344.14 | 317.06 | 453.07 |
| nfactor | - | 0.84318 | 0.028758 | 0.13752 | -0.036374 | 0.60994 | 1.1314 | 1.0863 | 0.88134 |
| voff | V | -0.070639 | -0.0010847 | -0.011322 | -0.0012972 | -0.13566 | -0.089037 | -0.094266 | -0.073552 |
| eta0 | - | 2.2449 | -0.034393 | -1.1937 | 0.069033 | 1.1376 | 1.7588 | 2e-09 | 2 |
| pclm | - | 10 | 1.1776e-10 | 3.1395e-10 | -2.6038e-11 | 10 | 10 | 10 | 10 |
| pdiblc2 | - | 0.010448 | 0.0074102 | 0.00084416 | -6.8886e-05 | 0.1 | 0.099979 | 0.015836 | 0.01444 |
| keta | 1/V | 0.016911 | -0.0095875 | -0.0064797 | 0.0017988 | -0.069591 | -0.095934 | 0.0012786 | 0.010862 |
| a0 | - | 1.0617 | -0.087877 | -0.24414 | 0.020207 | 1.4925e-08 | 5.0294e-09 | 0.56685 | 0.97044 |
| dvt0 | - | -0.16184 | 0.10061 | 0.60946 | -0.09579 | 1.934e-05 | 0.94625 | 0.96698 | 2.0013e-08 |
| nlx | m | 2.6984e-07 | 2.7827e-09 | 6.957e-09 | -5.319e-09 | 1.9325e-07 | 2.9222e-07 | 2.7936e-07 | 2.721e-07 |
| k3 | - | 224.98 | 2.6047e-06 | -127.38 | 0.00031964 | -19.992 | 200 | -19.999 | 200 |

## Gummel symmetry

The drain is driven to +Vx and the source to -Vx in 2 mV steps from -0.1 to 0.1 V, with the body at zero and the gate fixed, and the current is Ix = (Id - Is)/2 from 0 V sources in drain and source. The card is run as a bare instance in Python and in ngspice, and the kit's device as the measure decks place it. The sizes are the narrowest width at the shortest length and the widest at the longest, each at the card's threshold plus 0.3 V and at the supply. The asymmetry is max |Ix(Vx) + Ix(-Vx)| over max |Ix| (limit 1e-09). Each jump is the largest bend (second difference) of the first or third difference of Ix whose stencil straddles Vx = 0, over the largest bend of the 3 stencils on each side (limit 2).

The card fails, its worst figure being jump of the third difference 1.62e+06 (limit 2) at 0.42/0.15 um and Vg = 1.800 V (card Python). The kit fails, its worst figure being jump of the third difference 1.25e+06 (limit 2) at 0.42/0.15 um and Vg = 1.800 V. The test is reported, pass or fail, and judges no release.

| W/L (um) | Vg (V) | model | asymmetry | jump, first difference | jump, third difference | result |
|---|---|---|---|---|---|---|
| 0.42/0.15 | 1.085 | card Python | 4.8e-16 | 88.3 | 6.74e+04 | fail |
| 0.42/0.15 | 1.085 | card ngspice | 7.7e-16 | 88.3 | 6.74e+04 | fail |
| 0.42/0.15 | 1.085 | kit | 1.5e-15 | 89.9 | 3.74e+04 | fail |
| 0.42/0.15 | 1.800 | card Python | 8.4e-16 | 357 | 1.62e+06 | fail |
| 0.42/0.15 | 1.800 | card ngspice | 1e-15 | 357 | 1.62e+06 | fail |
| 0.42/0.15 | 1.800 | kit | 1.7e-15 | 302 | 1.25e+06 | fail |
| 5/2 | 0.873 | card Python | 1.4e-15 | 20 | 2.78e+04 | fail |
| 5/2 | 0.873 | card ngspice | 1.4e-15 | 20 | 2.78e+04 | fail |
| 5/2 | 0.873 | kit | 4.1e-14 | 34.2 | 5.89e+04 | fail |
| 5/2 | 1.800 | card Python | 1.9e-15 | 435 | 5.53e+05 | fail |
| 5/2 | 1.800 | card ngspice | 2.1e-16 | 435 | 5.53e+05 | fail |
| 5/2 | 1.800 | kit | 1.3e-14 | 234 | 5.43e+05 | fail |

