# sky130 pfet_01v8

Written by `muster-card check sky130` at commit c713e1f, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__pfet_01v8`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 55.8% at 1.2/0.15 um, sweep 1, Vgs -0.825 V, Vds -0.05 V, Vbs 0.225 V (bound 5%), and below threshold 0.801 decades at 5/0.25 um, sweep 3, Vgs -0.425 V, Vds -1.8 V, Vbs 1.125 V (bound 0.03 decades). The smallest channel current judged is 1.13e-13 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 44.1% at 0.7/0.2 um, sweep 3, Vgs -0.9 V, Vds -1.8 V, Vbs 0.9 V, and below threshold 0.477 decades at 0.7/0.2 um, sweep 3, Vgs -0.25 V, Vds -1.8 V, Vbs 0 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3280 | % | 55.8 | 3.35 |
| linear | training | 2663 | % | 47.1 | 2.64 |
| linear | tuning | 463 | % | 31.1 | 2.75 |
| saturation | heldout | 8148 | % | 47.5 | 3.21 |
| saturation | training | 5501 | % | 46 | 2.52 |
| saturation | tuning | 924 | % | 44.1 | 3.06 |
| subthreshold | heldout | 4162 | decades | 0.801 | 0.0668 |
| subthreshold | training | 3968 | decades | 0.886 | 0.0573 |
| subthreshold | tuning | 857 | decades | 0.477 | 0.0408 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sky130/pfet_01v8-errors.png and build/reports/sky130/pfet_01v8-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 33858 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 1.37e-14 | 0.0001 | 1/0.7 um, sweep 3, Vgs -1.15 V, Vds -1.8 V, Vbs 0.9 V |
| current_below | 2.57e-13 | 0.001 | 3.5/1.5 um, sweep 1, Vgs -0.75 V, Vds -0.05 V, Vbs 0.9 V |
| vth | 6.66e-16 | 0.0001 | 0.42/0.35 um, sweep 1, Vgs 0 V, Vds -0.05 V, Vbs 0 V |
| vdsat | 3.91e-14 | 0.0001 | 1.5/2 um, sweep 4, Vgs -0.9 V, Vds -0.15 V, Vbs 1.8 V |

## The kit's own jumps across its bin edges

The kit's binned model is not continuous, so no continuous card can follow it closer than half of each jump. Each row extrapolates two sizes on each side of a bin edge, 2 to 4 nm clear of it, to the edge at the same biases, and gives the largest jump in decades below threshold and in percent above it.

| edge | at | decades | percent |
|---|---|---|---|
| L = 0.18 um | W = 5 um | 0.0045 | 0.49 |
| L = 0.18 um | W = 0.7 um | 0.0034 | 0.64 |
| L = 0.25 um | W = 5 um | 0.0007 | 0.05 |
| L = 0.25 um | W = 0.7 um | 0.0005 | 0.07 |
| L = 0.5 um | W = 5 um | 0.0000 | 0.00 |
| L = 0.5 um | W = 0.7 um | 0.0001 | 0.01 |
| L = 1 um | W = 5 um | 0.0000 | 0.00 |
| L = 1 um | W = 0.7 um | 0.0000 | 0.00 |
| W = 0.55 um | L = 2 um | 0.0000 | 0.00 |
| W = 0.55 um | L = 0.15 um | 0.0000 | 0.00 |
| W = 1 um | L = 2 um | 0.0000 | 0.00 |
| W = 1 um | L = 0.15 um | 0.0000 | 0.00 |
| W = 3 um | L = 2 um | 0.0000 | 0.00 |
| W = 3 um | L = 0.15 um | 0.0000 | 0.00 |

## The kit's own smoothness

A dense size scan, run with the measure decks' library line, gives the kit's currents along four series with at least two sizes inside every bin. At each size with two others on each side, the trend is the cubic in 1/Leff through ln(I Leff) of its four nearest neighbours along a length series, or in 1/Weff through ln(I / Weff) along a width series, with the card's LINT and WINT. Each row is the largest departure from that local trend, so it shows the kit's own wiggles at the spacing of the scan, while a smooth roll-off of any shape leaves it near zero. A step at a bin edge shows as a share of its size, about a half where the sizes are evenly spaced. The on-current is at |Vgs| = |Vds| = Vdd, the linear current at |Vgs| = Vdd and |Vds| = 0.05 V, and the subthreshold current at |Vgs| = 0.5 V and the same Vds, all at zero body bias. The figures change no bound.

| series | current | figure | unit | where | sizes |
|---|---|---|---|---|---|
| L at W = 5 um | on | 0.443 | percent | 0.801 | 17 |
| L at W = 5 um | linear | 0.08 | percent | 0.401 | 17 |
| L at W = 5 um | subthreshold | 0.00852 | decades | 0.295 | 17 |
| L at W = 0.42 um | on | 0.807 | percent | 0.225 | 17 |
| L at W = 0.42 um | linear | 0.632 | percent | 0.225 | 17 |
| L at W = 0.42 um | subthreshold | 0.0173 | decades | 0.401 | 17 |
| W at L = 2 um | on | 0.234 | percent | 3.341 | 14 |
| W at L = 2 um | linear | 0.349 | percent | 2.007 | 14 |
| W at L = 2 um | subthreshold | 0.0288 | decades | 2.007 | 14 |
| W at L = 0.15 um | on | 0.645 | percent | 2.007 | 14 |
| W at L = 0.15 um | linear | 0.604 | percent | 2.007 | 14 |
| W at L = 0.15 um | subthreshold | 0.0151 | decades | 2.007 | 14 |

## Design targets at the proof cells' sizes

No proof cell uses this family, so the table gives the same figures at its tuning sizes for comparison, and the targets are named beside them only. On-current is at |Vgs| = |Vds| = Vdd and zero body bias (sweep 3, target 2%), mid-swing current at |Vgs| = |Vds| = Vdd/2 = 0.9 V and zero body bias (sweep 2 of the training plan, target 2%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1%). The mid-swing current sets the delay at slow input slews.

| W/L (um) | kit on (uA) | card on (uA) | on error (%) | kit mid-swing (uA) | card mid-swing (uA) | mid-swing error (%) | kit Cgg (fF) | card Cgg (fF) | Cgg error (%) | outside its target |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.7/0.2 | 85.53 | 94.11 | +10.02 | 2.109 | 2.651 | +25.72 | 1.217 | 1.224 | +0.55 | on-current, mid-swing current |
| 1.8/0.4 | 100.9 | 104.6 | +3.61 | 0.3252 | 0.3145 | -3.30 | 5.804 | 5.771 | -0.55 | on-current, mid-swing current |
| 0.75/0.8 | 23.07 | 22.07 | -4.32 | 0.07255 | 0.07065 | -2.62 | 4.684 | 4.641 | -0.90 | on-current, mid-swing current |
| 3.5/1.5 | 47.67 | 46.66 | -2.13 | 0.03884 | 0.0359 | -7.57 | 40.235 | 39.377 | -2.13 | on-current, mid-swing current, Cgg |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | 632 | 3.32 | 34.30 | 0.502 |
| 0.42 | 0.18 | minimum_width | training | 617 | 2.61 | 31.15 | 0.432 |
| 0.42 | 0.25 | minimum_width | training | 596 | 7.04 | 25.87 | 0.574 |
| 0.42 | 0.35 | minimum_width | training | 576 | 2.01 | 13.37 | 0.404 |
| 0.42 | 0.5 | minimum_width | training | 563 | 3.44 | 12.78 | 0.260 |
| 0.42 | 1 | minimum_width | training | 552 | 1.60 | 18.99 | 0.127 |
| 0.42 | 2 | width | training | 540 | 2.52 | 16.88 | 0.561 |
| 0.55 | 0.15 | minimum_length | training | 637 | 4.05 | 29.33 | 0.562 |
| 0.55 | 2 | width | training | 541 | 2.44 | 20.74 | 0.201 |
| 0.84 | 0.15 | minimum_length | training | 638 | 4.56 | 47.07 | 0.609 |
| 0.84 | 2 | width | training | 535 | 2.19 | 9.18 | 0.122 |
| 1.5 | 0.15 | minimum_length | training | 640 | 4.23 | 46.05 | 0.649 |
| 1.5 | 2 | width | training | 530 | 0.85 | 9.99 | 0.071 |
| 3 | 2 | width | training | 527 | 1.44 | 9.27 | 0.099 |
| 5 | 0.15 | length | training | 642 | 3.97 | 34.52 | 0.592 |
| 5 | 0.18 | length | training | 612 | 4.02 | 19.45 | 0.580 |
| 5 | 0.25 | length | training | 579 | 2.24 | 12.01 | 0.886 |
| 5 | 0.35 | length | training | 561 | 1.60 | 11.72 | 0.397 |
| 5 | 0.5 | length | training | 550 | 1.61 | 11.41 | 0.161 |
| 5 | 1 | length | training | 534 | 1.54 | 6.71 | 0.134 |
| 5 | 2 | large | training | 530 | 0.69 | 2.45 | 0.026 |
| 0.7 | 0.2 | tuning | tuning | 609 | 9.14 | 44.11 | 0.477 |
| 0.75 | 0.8 | tuning | tuning | 546 | 3.17 | 8.98 | 0.110 |
| 1.8 | 0.4 | tuning | tuning | 558 | 2.70 | 11.21 | 0.309 |
| 3.5 | 1.5 | tuning | tuning | 531 | 1.36 | 5.61 | 0.093 |
| 0.42 | 0.15 | corner | heldout | 354 | 3.52 | 25.00 | 0.493 |
| 0.42 | 0.18 | minimum_width | heldout | 347 | 2.32 | 27.99 | 0.414 |
| 0.42 | 0.25 | minimum_width | heldout | 339 | 5.76 | 33.07 | 0.475 |
| 0.42 | 0.35 | minimum_width | heldout | 333 | 2.41 | 15.96 | 0.325 |
| 0.42 | 0.5 | minimum_width | heldout | 327 | 3.38 | 10.41 | 0.143 |
| 0.42 | 1 | minimum_width | heldout | 322 | 3.09 | 15.50 | 0.124 |
| 0.42 | 2 | width | heldout | 318 | 2.21 | 15.03 | 0.504 |
| 0.45 | 0.25 | blind | heldout | 935 | 9.08 | 38.24 | 0.651 |
| 0.47 | 0.3 | blind | heldout | 917 | 3.47 | 22.96 | 0.620 |
| 0.5 | 0.7 | blind | heldout | 876 | 3.69 | 8.00 | 0.161 |
| 0.55 | 0.15 | minimum_length | heldout | 355 | 4.31 | 24.89 | 0.386 |
| 0.55 | 2 | width | heldout | 319 | 2.65 | 18.50 | 0.200 |
| 0.6 | 0.18 | blind | heldout | 968 | 7.24 | 43.03 | 0.515 |
| 0.7 | 0.2 | tuning | heldout | 344 | 8.77 | 40.56 | 0.388 |
| 0.75 | 0.8 | tuning | heldout | 319 | 3.16 | 8.51 | 0.095 |
| 0.84 | 0.15 | minimum_length | heldout | 356 | 3.50 | 44.64 | 0.567 |
| 0.84 | 2 | width | heldout | 315 | 2.58 | 7.74 | 0.126 |
| 1 | 0.7 | between | heldout | 865 | 2.93 | 17.23 | 0.141 |
| 1.2 | 0.15 | blind | heldout | 996 | 4.19 | 55.80 | 0.654 |
| 1.5 | 0.15 | minimum_length | heldout | 356 | 3.31 | 40.10 | 0.560 |
| 1.5 | 2 | width | heldout | 314 | 1.30 | 10.73 | 0.059 |
| 1.8 | 0.4 | tuning | heldout | 324 | 2.77 | 12.86 | 0.306 |
| 2 | 0.3 | between | heldout | 903 | 3.04 | 14.92 | 0.432 |
| 3 | 1.2 | between | heldout | 849 | 1.72 | 7.80 | 0.150 |
| 3 | 2 | width | heldout | 313 | 1.29 | 9.30 | 0.058 |
| 3.5 | 1.5 | tuning | heldout | 315 | 1.09 | 5.85 | 0.060 |
| 5 | 0.15 | length | heldout | 357 | 4.08 | 35.55 | 0.552 |
| 5 | 0.18 | length | heldout | 346 | 4.34 | 22.05 | 0.572 |
| 5 | 0.25 | length | heldout | 334 | 2.67 | 13.09 | 0.801 |
| 5 | 0.35 | length | heldout | 326 | 1.34 | 6.22 | 0.329 |
| 5 | 0.5 | length | heldout | 320 | 1.80 | 11.50 | 0.141 |
| 5 | 1 | length | heldout | 316 | 1.96 | 7.44 | 0.134 |
| 5 | 2 | large | heldout | 312 | 0.67 | 2.36 | 0.018 |

The held-out sizes with the largest worst error above threshold are 1.2/0.15 um (55.8%), 0.84/0.15 um (44.6%), 0.6/0.18 um (43.0%).

## Threshold error

The threshold is the gate voltage magnitude at which the current magnitude reaches 1e-7 A times W/L, interpolated in log of current, on sweep 1 (low drain bias) and sweep 3 (|Vds| = Vdd), the same criterion that classifies the regions. The kit's is read from its channel current and the card's from ngspice's terminal current on the card decks. The error is the card's threshold less the kit's, so a positive error is a card that turns on too late. Over every size, body bias and both bias plans, at low drain bias (|Vds| = 0.05 V) the median magnitude over 231 thresholds is 5.9 mV and the worst is -42.4 mV at 1.2/0.15 um and Vbs = 0.45 V, and at full drain bias (|Vds| = 1.8 V) the median magnitude over 231 thresholds is 4.3 mV and the worst is +44.2 mV at 1.2/0.15 um and Vbs = 0 V.

The table gives every size at zero and at full body bias of the training plan, each at low and at full drain bias, in mV. The biases are magnitudes.

| w_um | l_um | role | points | body 0 V, drain 0.05 V (mV) | body 0 V, drain 1.8 V (mV) | body 1.8 V, drain 0.05 V (mV) | body 1.8 V, drain 1.8 V (mV) |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | -12.5 | +4.4 | +10.4 | -29.0 |
| 0.42 | 0.18 | minimum_width | training | -20.8 | -16.3 | -16.7 | +10.9 |
| 0.42 | 0.25 | minimum_width | training | -15.4 | -18.4 | -8.2 | -1.4 |
| 0.42 | 0.35 | minimum_width | training | -2.3 | -0.2 | +1.3 | -10.6 |
| 0.42 | 0.5 | minimum_width | training | +2.8 | +0.4 | +4.8 | -8.7 |
| 0.42 | 1 | minimum_width | training | -9.7 | -9.4 | -0.3 | -7.1 |
| 0.42 | 2 | width | training | +5.2 | +9.1 | +2.6 | +5.8 |
| 0.45 | 0.25 | blind | heldout | -20.5 | -20.0 | -11.8 | -4.5 |
| 0.47 | 0.3 | blind | heldout | -13.6 | -4.9 | -4.6 | -6.2 |
| 0.5 | 0.7 | blind | heldout | -1.4 | -2.6 | +4.0 | -4.5 |
| 0.55 | 0.15 | minimum_length | training | -18.9 | +19.6 | +11.8 | -22.0 |
| 0.55 | 2 | width | training | -9.9 | -8.8 | -0.5 | -1.5 |
| 0.6 | 0.18 | blind | heldout | -32.0 | -3.8 | -6.5 | -1.8 |
| 0.7 | 0.2 | tuning | tuning | -27.4 | -17.3 | -4.5 | -15.9 |
| 0.75 | 0.8 | tuning | tuning | +0.7 | -1.1 | +7.6 | +0.3 |
| 0.84 | 0.15 | minimum_length | training | -35.0 | +40.3 | +1.1 | -12.8 |
| 0.84 | 2 | width | training | -2.6 | -1.2 | +6.4 | +5.5 |
| 1 | 0.7 | between | heldout | +6.6 | +3.2 | +12.7 | +5.2 |
| 1.2 | 0.15 | blind | heldout | -38.4 | +44.2 | -0.3 | -8.2 |
| 1.5 | 0.15 | minimum_length | training | -37.5 | +41.7 | +3.3 | -4.3 |
| 1.5 | 2 | width | training | +1.9 | +3.4 | +6.4 | +6.5 |
| 1.8 | 0.4 | tuning | tuning | +4.8 | +1.4 | +7.3 | -1.5 |
| 2 | 0.3 | between | heldout | +3.2 | -0.9 | +5.3 | -5.0 |
| 3 | 1.2 | between | heldout | +4.7 | +4.2 | +5.9 | +2.4 |
| 3 | 2 | width | training | +4.0 | +5.7 | +4.9 | +5.5 |
| 3.5 | 1.5 | tuning | tuning | +3.0 | +3.9 | +3.3 | +2.1 |
| 5 | 0.15 | length | training | -30.5 | +15.3 | +11.7 | -16.4 |
| 5 | 0.18 | length | training | -16.8 | -8.0 | -4.2 | -1.6 |
| 5 | 0.25 | length | training | -0.4 | +3.9 | -3.1 | -7.9 |
| 5 | 0.35 | length | training | +0.4 | +1.5 | -2.7 | -6.8 |
| 5 | 0.5 | length | training | +6.5 | +4.5 | +5.9 | -1.8 |
| 5 | 1 | length | training | +4.1 | +4.1 | +1.4 | -0.7 |
| 5 | 2 | large | training | -0.7 | +0.4 | -0.4 | -0.9 |

## The kit's own departure from a cubic in size

Along each series of training sizes, the kit's own threshold is fitted by the least-squares cubic in 1/Leff (lengths at one width) or 1/Weff (widths at one length), with the card's Leff and Weff, at every body bias and drain bias. Each row gives the residual of largest magnitude over the body biases of both plans, with the size and the body bias (a magnitude) where it stands. A card whose effective values are smooth in size cannot follow the kit's threshold closer than this, so the threshold error above is read beside it. The largest is +10.4 mV (lengths at W = 0.42 um, 0.42/1 um, |Vds| = 1.8 V, Vbs = 0 V).

| series | sizes | drain bias (V) | worst (mV) | at (um) | body bias (V) |
|---|---|---|---|---|---|
| lengths at W = 5 um | 7 | 0.05 | -6.2 | 5/0.5 | 1.125 |
| lengths at W = 5 um | 7 | 1.8 | -8.0 | 5/0.25 | 0 |
| lengths at W = 0.42 um | 7 | 0.05 | +9.4 | 0.42/1 | 0 |
| lengths at W = 0.42 um | 7 | 1.8 | +10.4 | 0.42/1 | 0 |
| widths at L = 2 um | 6 | 0.05 | -1.8 | 3/2 | 0 |
| widths at L = 2 um | 6 | 1.8 | -2.5 | 3/2 | 1.8 |
| widths at L = 0.15 um | 5 | 0.05 | +0.6 | 1.5/0.15 | 0.9 |
| widths at L = 0.15 um | 5 | 1.8 | -2.2 | 1.5/0.15 | 1.35 |

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 8 | converged | 4.782e-05 | none | none |
| 1 threshold and body | 1 | 121 | 213 | converged | 0.001331 | 4.74 | 0.011 |
| 2 short channel | 1 | 1992 | 483 | converged | 0.1417 | 13.29 | 0.063 |
| 3 narrow width | 1 | 4684 | 233 | converged | 0.3762 | 148.73 | 0.753 |
| 4 output resistance | 1 | 7856 | 600 | stopped at its count | 0.1909 | 136.48 | 0.739 |
| 1 threshold and body | 2 | 121 | 170 | converged | 0.004713 | 10.31 | 0.032 |
| 2 short channel | 2 | 1992 | 231 | converged | 0.1327 | 9.62 | 0.044 |
| 3 narrow width | 2 | 4684 | 145 | converged | 0.2223 | 20.58 | 0.112 |
| 4 output resistance | 2 | 7856 | 600 | stopped at its count | 0.135 | 20.65 | 0.113 |
| 1 threshold and body | 3 | 121 | 130 | converged | 0.001707 | 4.47 | 0.017 |
| 2 short channel | 3 | 1992 | 210 | converged | 0.1325 | 6.42 | 0.042 |
| 3 narrow width | 3 | 4684 | 122 | converged | 0.2215 | 11.39 | 0.077 |
| 4 output resistance | 3 | 7856 | 205 | converged | 0.1302 | 11.37 | 0.078 |
| 4a joint pass, plain, keeps its end | 1 | 12128 | 6000 | stopped at its count | 0.1225 | 6.42 | 0.220 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 12128 | 6000 | stopped at its count | 0.2403 | 11.11 | 0.171 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 12128 | 6000 | stopped at its count | 0.2684 | 22.95 | 0.148 |
| 4b geometry terms, plain, keeps its end | 1 | 12128 | 2817 | converged | 0.07162 | 2.45 | 0.026 |
| 4b geometry terms, Lp, p = 4, keeps its end | 1 | 12128 | 4538 | stopped at its count | 0.141 | 11.90 | 0.055 |
| 5 charge | 1 | 220 | 117 | converged | 0.07589 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. Stage 4b then runs the same passes from the stage 4a card, on the geometry terms alone. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes of each stage are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. No proof cell uses this family, so no current target applies and the score alone ranks them. The tuning set is 2244 points of the sizes 0.7/0.2, 0.75/0.8, 1.8/0.4, 3.5/1.5 um at the training biases, evaluated with the Python model.

| stage 4a pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 58.63 | 0.777 | 13.66 | 34.54 | | |
| plain least squares | 57.01 | 0.650 | 5.68 | 36.82 | 0.1225 | 0.8572 |
| Lp, p = 4 (kept) | 66.09 | 0.629 | 18.56 | 40.53 | 0.2403 | 1.577 |
| Lp, p = 8 | 52.25 | 0.643 | 14.69 | 45.92 | 0.2684 | 1.171 |

| stage 4b pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 66.09 | 0.629 | 18.56 | 40.53 | | |
| plain least squares (kept) | 44.11 | 0.477 | 10.02 | 25.72 | 0.07162 | 0.6171 |
| Lp, p = 4 | 38.63 | 0.662 | 10.77 | 14.40 | 0.141 | 1.049 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| dsub | 1.99442 | upper (2) |
| dwg | -1.99737e-08 | lower (-2e-08) |
| pdiblc1 | 6.18244e-09 | lower (0) |
| a2 | 0.200008 | lower (0.2) |
| cgso | 3.69926e-21 | lower (0) |
| pbswg | 1.5 | upper (1.5) |
| vth0 at lmin, wmax | -0.1 | upper (-0.1) |
| k2 at lmin, wmin | -0.2 | lower (-0.2) |
| k2 at lmin, wmax | -0.2 | lower (-0.2) |
| ua at lmin, wmin | -2e-09 | lower (-2e-09) |
| ub at lmin, wmax | 5e-27 | lower (0) |
| vsat at lmax, wmax | 300000 | upper (300000) |
| rdsw at lmin, wmin | 2000 | upper (2000) |
| rdsw at lmax, wmin | 2000 | upper (2000) |
| voff at lmax, wmin | -0.29875 | lower (-0.3) |
| eta0 at lmin, wmax | 2 | upper (2) |
| eta0 at lmax, wmin | 2 | upper (2) |
| eta0 at lmax, wmax | 2e-09 | lower (0) |
| pclm at lmin, wmax | 10 | upper (10) |
| pclm at lmax, wmax | 0.05 | lower (0.05) |
| pdiblc2 at lmax, wmin | 1e-10 | lower (0) |
| pdiblc2 at lmax, wmax | 0.000555987 | lower (0) |
| dvt0 at lmax, wmax | 2e-08 | lower (0) |
| k3 at lmin, wmax | -20 | lower (-20) |
| k3 at lmax, wmax | -19.7903 | lower (-20) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 4.31137e-09 | m | 0 | 2.5e-09 to 6e-09 |
| vth0 | -1.0791 | V | 1 | -1.3 to -0.1 |
| k1 | 0.383893 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | 0.0394715 | - | 1 | -0.2 to 0.2 |
| u0 | 0.01167 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | -3.40888e-10 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 9.37744e-19 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -5.44136e-11 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.240386 | V | 1 | -0.3 to 0 |
| nfactor | 1.23546 | - | 1 | 0.2 to 3 |
| lint | 2.21646e-08 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | -0.159842 | - | 2 | 0 to 20 |
| dvt1 | 0.441306 | - | 2 | 0.05 to 2 |
| dvt2 | -0.0197157 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 4.00724e-07 | m | 2 | 0 to 5e-07 |
| eta0 | -0.24877 | - | 2 | 0 to 2 |
| etab | -0.901142 | 1/V | 2 | -1 to 0 |
| dsub | 1.99442 | - | 2 | 0 to 2 |
| cdsc | 0.00619561 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | 0.00100268 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 308353 | m/s | 2 | 30000 to 300000 |
| a0 | 1.06122 | - | 2 | 0 to 5 |
| ags | 0.170719 | 1/V | 2 | 0 to 2 |
| keta | -0.0129147 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 1311.89 | ohm um | 2 | 10 to 2000 |
| prwg | -0.26201 | 1/V | 2 | -0.4 to 1 |
| prwb | -0.246907 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 2.34741e+17 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 3.93275e-07 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.00104366 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | 7.11045e-08 | m | 3 | -5e-08 to 8e-08 |
| k3 | -20.494 | - | 3 | -20 to 200 |
| k3b | 1.44395 | 1/V | 3 | -10 to 10 |
| w0 | 9.91415e-08 | m | 3 | 1e-08 to 0.0001 |
| dwg | -1.99737e-08 | m/V | 3 | -2e-08 to 2e-08 |
| dwb | -1.56107e-09 | m/V^0.5 | 3 | -2e-08 to 2e-08 |
| dvt0w | -2.15821 | - | 3 | -10 to 10 |
| dvt1w | 3.0208e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.153477 | 1/V | 3 | -0.5 to 0.5 |
| wr | 0.882852 | - | 3 | 0.5 to 2 |
| pclm | -0.575695 | - | 4 | 0.05 to 10 |
| pdiblc1 | 6.18244e-09 | - | 4 | 0 to 2 |
| pdiblc2 | -0.00126778 | - | 4 | 0 to 0.1 |
| pdiblcb | -0.915108 | 1/V | 4 | -1 to 0.5 |
| drout | 4.94387 | - | 4 | 0 to 5 |
| pscbe1 | 9.39231e+08 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 1.01731e-06 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 0.232607 | - | 4 | 0 to 20 |
| a1 | 0.6375 | 1/V | 4 | 0 to 1 |
| a2 | 0.200008 | - | 4 | 0.2 to 1 |
| cgso | 3.69926e-21 | F/m | 5 | 0 to 1e-09 |
| cgdo | 6.50182e-11 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | -1.14708e-08 | m | 5 | -2e-08 to 5e-08 |
| dwc | -1.42087e-09 | m | 5 | -5e-08 to 8e-08 |
| clc | 5.6862e-07 | m | 5 | 0 to 1e-06 |
| cle | 1.47165 | - | 5 | 0 to 2 |
| cgsl | 0 | F/m | 5 | 0 to 1e-09 |
| cgdl | 0 | F/m | 5 | 0 to 1e-09 |
| ckappa | 0.6 | V | 5 | 0.2 to 2 |
| cj | 0.001 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.4 | - | 5 | 0.1 to 0.9 |
| pb | 0.8 | V | 5 | 0.3 to 1.5 |
| cjsw | 2e-10 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.3 | - | 5 | 0.05 to 0.9 |
| pbsw | 0.8 | V | 5 | 0.3 to 1.5 |
| cjswg | 1.32544e-10 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.249259 | - | 5 | 0.05 to 0.9 |
| pbswg | 1.5 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |

## Geometry terms

Stage 4b gives the binned parameters L, W and P terms with BINUNIT = 1 and one bin over the fitted range, so each effective value is p + lp/Leff + wp/Weff + pp/(Leff Weff), with Leff and Weff in um. The value is bilinear in 1/Leff and 1/Weff, so it takes its extremes at the four corners of the fitted range, given as W/L in um. A term's unit is the parameter's times um (um^2 for the P term). A parameter whose terms are all zero has the same value at every size.

| parameter | unit | value | L term | W term | P term | at 0.42/0.15 | at 5/0.15 | at 0.42/2 | at 5/2 |
|---|---|---|---|---|---|---|---|---|---|
| vth0 | V | -1.0791 | 0.10666 | 0.028681 | -0.018543 | -0.59824 | -0.1 | -0.95545 | -1.0206 |
| k1 | V^0.5 | 0.38389 | 0.064231 | 0.050626 | -0.0046011 | 1.0172 | 0.9932 | 0.59051 | 0.42667 |
| k2 | - | 0.039471 | -0.025305 | -0.017751 | 0.0018757 | -0.2 | -0.2 | -0.033915 | 0.023075 |
| u0 | m^2/Vs | 0.01167 | -0.00074821 | -0.0016901 | 0.0001621 | 0.0040274 | 0.0045572 | 0.0055017 | 0.010957 |
| ua | m/V | -3.4089e-10 | 4.4427e-11 | -4.2689e-10 | -1.5934e-11 | -2e-09 | -3.9375e-11 | -1.8842e-09 | -4.0772e-10 |
| ub | (m/V)^2 | 9.3774e-19 | -1.1065e-19 | 1.352e-19 | 4.187e-20 | 1.8037e-18 | 5e-27 | 1.4449e-18 | 9.134e-19 |
| vsat | m/s | 3.0835e+05 | -11666 | -12709 | 2166.6 | 2.2601e+05 | 1.9956e+05 | 2.6063e+05 | 3e+05 |
| rdsw | ohm um | 1311.9 | -101.37 | 191.15 | 28.161 | 2000 | 446.75 | 2000 | 1302.4 |
| nfactor | - | 1.2355 | 0.046976 | -0.22323 | 0.060712 | 2.9446 | 1.7523 | 0.56764 | 1.2199 |
| voff | V | -0.24039 | 0.0060345 | -0.017082 | 2.3165e-05 | -0.24398 | -0.18675 | -0.29875 | -0.24081 |
| eta0 | - | -0.24877 | 0.24928 | 0.65353 | -0.12565 | 0.18253 | 2 | 2 | 2e-09 |
| pclm | - | -0.5757 | 1.1653 | 0.27863 | -0.2613 | 2.5533 | 10 | 0.5422 | 0.05 |
| pdiblc2 | - | -0.0012678 | 0.0036326 | -0.00052894 | 0.00071406 | 0.05553 | 0.034391 | 1e-10 | 0.00055599 |
| keta | 1/V | -0.012915 | -0.0098811 | -0.0093195 | 0.0022044 | -0.064877 | -0.10405 | -0.047458 | -0.019654 |
| a0 | - | 1.0612 | 0.10803 | -0.016169 | 0.055213 | 3.9063 | 2.1878 | 1.1599 | 1.1189 |
| dvt0 | - | -0.15984 | 0.22257 | 0.23922 | -0.030527 | 1.7677 | 1.9362 | 0.75894 | 2e-08 |
| nlx | m | 4.0072e-07 | -6.7651e-09 | -9.3635e-08 | 1.7745e-09 | 6.0084e-08 | 3.2088e-07 | 6.3461e-08 | 3.7818e-07 |
| k3 | - | -20.494 | -0.090009 | 3.4764 | 0.32345 | 2.1875 | -20 | -7.43 | -19.79 |
