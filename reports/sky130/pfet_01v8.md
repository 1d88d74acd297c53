# sky130 pfet_01v8

Written by `muster-card check sky130` in a local run of commit c9df6e5, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__pfet_01v8`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 48% at 1.2/0.15 um, sweep 3, Vgs -0.55 V, Vds -1.8 V, Vbs 0 V (bound 5%), and below threshold 0.744 decades at 5/0.25 um, sweep 3, Vgs -0.425 V, Vds -1.8 V, Vbs 1.125 V (bound 0.03 decades). The smallest channel current judged is 1.13e-13 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 46.2% at 0.7/0.2 um, sweep 3, Vgs -0.9 V, Vds -1.8 V, Vbs 0.9 V, and below threshold 0.452 decades at 0.7/0.2 um, sweep 3, Vgs -0.25 V, Vds -1.8 V, Vbs 0 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3325 | % | 44.6 | 3.28 |
| linear | training | 2692 | % | 37.4 | 2.08 |
| linear | tuning | 470 | % | 36.1 | 3.09 |
| saturation | heldout | 8103 | % | 48 | 3.44 |
| saturation | training | 5472 | % | 52.7 | 2.48 |
| saturation | tuning | 917 | % | 46.2 | 3.99 |
| subthreshold | heldout | 4162 | decades | 0.744 | 0.0556 |
| subthreshold | training | 3968 | decades | 0.807 | 0.0477 |
| subthreshold | tuning | 857 | decades | 0.452 | 0.0344 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sky130/pfet_01v8-errors.png and build/reports/sky130/pfet_01v8-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 33858 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 1.64e-14 | 0.0001 | 0.55/0.15 um, sweep 4, Vgs -0.9 V, Vds -0.55 V, Vbs 1.8 V |
| current_below | 3.02e-12 | 0.001 | 0.42/0.35 um, sweep 1, Vgs -0.25 V, Vds -0.05 V, Vbs 0.45 V |
| vth | 1.44e-15 | 0.0001 | 0.55/0.15 um, sweep 3, Vgs 0 V, Vds -1.8 V, Vbs 1.8 V |
| vdsat | 5.28e-14 | 0.0001 | 3/2 um, sweep 1, Vgs -0.25 V, Vds -0.05 V, Vbs 1.8 V |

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
| L at W = 5 um | on | 0.441 | percent | 0.801 | 17 |
| L at W = 5 um | linear | 0.0797 | percent | 0.58 | 17 |
| L at W = 5 um | subthreshold | 0.00892 | decades | 0.295 | 17 |
| L at W = 0.42 um | on | 0.801 | percent | 0.225 | 17 |
| L at W = 0.42 um | linear | 0.63 | percent | 0.225 | 17 |
| L at W = 0.42 um | subthreshold | 0.0167 | decades | 0.401 | 17 |
| W at L = 2 um | on | 0.232 | percent | 3.341 | 14 |
| W at L = 2 um | linear | 0.33 | percent | 2.007 | 14 |
| W at L = 2 um | subthreshold | 0.0272 | decades | 2.007 | 14 |
| W at L = 0.15 um | on | 0.607 | percent | 2.007 | 14 |
| W at L = 0.15 um | linear | 0.57 | percent | 2.007 | 14 |
| W at L = 0.15 um | subthreshold | 0.0142 | decades | 2.007 | 14 |

## Design targets at the proof cells' sizes

No proof cell uses this family, so the table gives the same figures at its tuning sizes for comparison, and the targets are named beside them only. On-current is at |Vgs| = |Vds| = Vdd and zero body bias (sweep 3, target 2%), mid-swing current at |Vgs| = |Vds| = Vdd/2 = 0.9 V and zero body bias (sweep 2 of the training plan, target 2%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1%). The mid-swing current sets the delay at slow input slews.

| W/L (um) | kit on (uA) | card on (uA) | on error (%) | kit mid-swing (uA) | card mid-swing (uA) | mid-swing error (%) | kit Cgg (fF) | card Cgg (fF) | Cgg error (%) | outside its target |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.7/0.2 | 85.53 | 90.77 | +6.12 | 2.109 | 2.631 | +24.77 | 1.217 | 1.219 | +0.18 | on-current, mid-swing current |
| 1.8/0.4 | 100.9 | 105.4 | +4.38 | 0.3252 | 0.3157 | -2.93 | 5.804 | 5.760 | -0.74 | on-current, mid-swing current |
| 0.75/0.8 | 23.07 | 23.11 | +0.20 | 0.07255 | 0.07124 | -1.81 | 4.684 | 4.641 | -0.92 | none |
| 3.5/1.5 | 47.67 | 46.89 | -1.64 | 0.03884 | 0.03689 | -5.02 | 40.235 | 39.398 | -2.08 | mid-swing current, Cgg |

## Physical rules

The card keeps both. The mobility rule is judged at the four corners of the fitted range, over Eeff from the least to the greatest value that the sweeps reach at any size, and over the sweeps' body biases. The gds rule is judged on the dense grids of the invariant checks at a 5 by 5 log grid of sizes over the fitted range and at the cells' sizes. The least values are:

- the mobility denominator 1 + (UA + UC Vbseff) Eeff + UB Eeff^2 is 1.00003 (floor 0.5) at the lmin, wmax corner (5/0.15 um), Vbs 0 V (Vbseff 0 V), Eeff 3.205e+08 V/m (kept)
- the slope of the mobility denominator in Eeff, UA + UC Vbseff + 2 UB Eeff, is 1.00001e-13 (floor 0) at the lmax, wmin corner (0.42/2 um), Vbs 0 V (Vbseff 0 V), Eeff 3.205e+08 V/m (kept)
- gds 6.852e-27 S at 2.692/2 um, Vds 1.8 V, Vgs 0 V, Vbs -1.8 V (kept)

## What the physical rules cost

Before the rules is the card with SHA-256 46ac1b20bf72e55fef4fd08e53a14ae492f062857cfe2ddc6862c330b5e68f04, the one of the CI run of c713e1f, as a local run of commit 8621183 of `muster-card check` judged it (reports/sky130/rules-before.toml). After is this card. No bound moved.

| figure | before | after |
|---|---|---|
| held-out worst above threshold (%) | 55.80 | 47.96 |
| held-out median above threshold (%) | 3.24 | 3.40 |
| held-out worst below threshold (decades) | 0.801 | 0.744 |
| held-out median below threshold (decades) | 0.0668 | 0.0556 |
| tuning worst above threshold (%) | 44.11 | 46.20 |
| tuning worst below threshold (decades) | 0.477 | 0.452 |
| on-current error at 0.7/0.2 um (%) | +10.02 | +6.12 |
| mid-swing current error at 0.7/0.2 um (%) | +25.72 | +24.77 |
| Cgg error at 0.7/0.2 um (%) | +0.55 | +0.18 |
| on-current error at 1.8/0.4 um (%) | +3.61 | +4.38 |
| mid-swing current error at 1.8/0.4 um (%) | -3.30 | -2.93 |
| Cgg error at 1.8/0.4 um (%) | -0.55 | -0.74 |
| on-current error at 0.75/0.8 um (%) | -4.32 | +0.20 |
| mid-swing current error at 0.75/0.8 um (%) | -2.62 | -1.81 |
| Cgg error at 0.75/0.8 um (%) | -0.90 | -0.92 |
| on-current error at 3.5/1.5 um (%) | -2.13 | -1.64 |
| mid-swing current error at 3.5/1.5 um (%) | -7.57 | -5.02 |
| Cgg error at 3.5/1.5 um (%) | -2.13 | -2.08 |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | 632 | 4.10 | 52.70 | 0.578 |
| 0.42 | 0.18 | minimum_width | training | 617 | 2.90 | 32.78 | 0.529 |
| 0.42 | 0.25 | minimum_width | training | 596 | 7.72 | 20.79 | 0.579 |
| 0.42 | 0.35 | minimum_width | training | 576 | 1.33 | 8.12 | 0.435 |
| 0.42 | 0.5 | minimum_width | training | 563 | 2.94 | 10.43 | 0.160 |
| 0.42 | 1 | minimum_width | training | 552 | 1.89 | 19.72 | 0.153 |
| 0.42 | 2 | width | training | 540 | 0.99 | 16.50 | 0.516 |
| 0.55 | 0.15 | minimum_length | training | 637 | 3.51 | 46.64 | 0.647 |
| 0.55 | 2 | width | training | 541 | 0.87 | 12.16 | 0.133 |
| 0.84 | 0.15 | minimum_length | training | 638 | 4.55 | 45.54 | 0.657 |
| 0.84 | 2 | width | training | 535 | 1.12 | 9.20 | 0.078 |
| 1.5 | 0.15 | minimum_length | training | 640 | 4.31 | 45.86 | 0.729 |
| 1.5 | 2 | width | training | 530 | 0.62 | 8.83 | 0.059 |
| 3 | 2 | width | training | 527 | 0.98 | 7.86 | 0.095 |
| 5 | 0.15 | length | training | 642 | 4.94 | 51.48 | 0.618 |
| 5 | 0.18 | length | training | 612 | 3.63 | 19.71 | 0.646 |
| 5 | 0.25 | length | training | 579 | 1.37 | 12.12 | 0.807 |
| 5 | 0.35 | length | training | 561 | 2.46 | 6.83 | 0.346 |
| 5 | 0.5 | length | training | 550 | 1.42 | 11.46 | 0.147 |
| 5 | 1 | length | training | 534 | 1.26 | 3.88 | 0.126 |
| 5 | 2 | large | training | 530 | 0.71 | 2.23 | 0.022 |
| 0.7 | 0.2 | tuning | tuning | 609 | 12.22 | 46.20 | 0.452 |
| 0.75 | 0.8 | tuning | tuning | 546 | 1.97 | 7.63 | 0.092 |
| 1.8 | 0.4 | tuning | tuning | 558 | 4.62 | 9.20 | 0.253 |
| 3.5 | 1.5 | tuning | tuning | 531 | 1.08 | 2.85 | 0.084 |
| 0.42 | 0.15 | corner | heldout | 354 | 3.34 | 25.82 | 0.550 |
| 0.42 | 0.18 | minimum_width | heldout | 347 | 3.19 | 27.55 | 0.525 |
| 0.42 | 0.25 | minimum_width | heldout | 339 | 6.91 | 25.86 | 0.480 |
| 0.42 | 0.35 | minimum_width | heldout | 333 | 1.30 | 9.81 | 0.370 |
| 0.42 | 0.5 | minimum_width | heldout | 327 | 2.62 | 10.57 | 0.108 |
| 0.42 | 1 | minimum_width | heldout | 322 | 2.17 | 16.62 | 0.135 |
| 0.42 | 2 | width | heldout | 318 | 1.14 | 13.74 | 0.483 |
| 0.45 | 0.25 | blind | heldout | 935 | 12.00 | 39.40 | 0.651 |
| 0.47 | 0.3 | blind | heldout | 917 | 8.21 | 30.75 | 0.646 |
| 0.5 | 0.7 | blind | heldout | 876 | 1.41 | 8.28 | 0.095 |
| 0.55 | 0.15 | minimum_length | heldout | 355 | 3.93 | 26.16 | 0.429 |
| 0.55 | 2 | width | heldout | 319 | 1.73 | 11.58 | 0.131 |
| 0.6 | 0.18 | blind | heldout | 968 | 7.89 | 42.90 | 0.519 |
| 0.7 | 0.2 | tuning | heldout | 344 | 13.24 | 44.47 | 0.323 |
| 0.75 | 0.8 | tuning | heldout | 319 | 2.14 | 7.50 | 0.081 |
| 0.84 | 0.15 | minimum_length | heldout | 356 | 4.34 | 34.76 | 0.586 |
| 0.84 | 2 | width | heldout | 315 | 1.48 | 7.86 | 0.077 |
| 1 | 0.7 | between | heldout | 865 | 2.42 | 14.60 | 0.123 |
| 1.2 | 0.15 | blind | heldout | 996 | 4.82 | 47.96 | 0.718 |
| 1.5 | 0.15 | minimum_length | heldout | 356 | 4.35 | 34.61 | 0.570 |
| 1.5 | 2 | width | heldout | 314 | 1.22 | 10.12 | 0.048 |
| 1.8 | 0.4 | tuning | heldout | 324 | 4.96 | 8.63 | 0.238 |
| 2 | 0.3 | between | heldout | 903 | 4.35 | 10.03 | 0.351 |
| 3 | 1.2 | between | heldout | 849 | 1.34 | 7.02 | 0.132 |
| 3 | 2 | width | heldout | 313 | 1.22 | 7.89 | 0.055 |
| 3.5 | 1.5 | tuning | heldout | 315 | 0.84 | 4.74 | 0.060 |
| 5 | 0.15 | length | heldout | 357 | 4.97 | 29.55 | 0.538 |
| 5 | 0.18 | length | heldout | 346 | 3.28 | 19.91 | 0.651 |
| 5 | 0.25 | length | heldout | 334 | 2.59 | 13.22 | 0.744 |
| 5 | 0.35 | length | heldout | 326 | 1.81 | 6.17 | 0.287 |
| 5 | 0.5 | length | heldout | 320 | 1.85 | 11.76 | 0.120 |
| 5 | 1 | length | heldout | 316 | 1.46 | 5.93 | 0.124 |
| 5 | 2 | large | heldout | 312 | 0.58 | 1.86 | 0.021 |

The held-out sizes with the largest worst error above threshold are 1.2/0.15 um (48.0%), 0.7/0.2 um (44.5%), 0.6/0.18 um (42.9%).

## Threshold error

The threshold is the gate voltage magnitude at which the current magnitude reaches 1e-7 A times W/L, interpolated in log of current, on sweep 1 (low drain bias) and sweep 3 (|Vds| = Vdd), the same criterion that classifies the regions. The kit's is read from its channel current and the card's from ngspice's terminal current on the card decks. The error is the card's threshold less the kit's, so a positive error is a card that turns on too late. Over every size, body bias and both bias plans, at low drain bias (|Vds| = 0.05 V) the median magnitude over 231 thresholds is 5.3 mV and the worst is -35.8 mV at 0.6/0.18 um and Vbs = 0.225 V, and at full drain bias (|Vds| = 1.8 V) the median magnitude over 231 thresholds is 4.1 mV and the worst is +45.4 mV at 1.2/0.15 um and Vbs = 0 V.

The table gives every size at zero and at full body bias of the training plan, each at low and at full drain bias, in mV. The biases are magnitudes.

| w_um | l_um | role | points | body 0 V, drain 0.05 V (mV) | body 0 V, drain 1.8 V (mV) | body 1.8 V, drain 0.05 V (mV) | body 1.8 V, drain 1.8 V (mV) |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | -7.7 | -1.3 | +15.1 | -40.5 |
| 0.42 | 0.18 | minimum_width | training | -15.3 | -14.0 | -17.1 | +12.7 |
| 0.42 | 0.25 | minimum_width | training | -12.6 | -16.3 | -13.3 | +5.3 |
| 0.42 | 0.35 | minimum_width | training | -0.3 | -0.9 | -2.2 | -5.8 |
| 0.42 | 0.5 | minimum_width | training | +4.6 | -1.2 | +4.9 | -4.3 |
| 0.42 | 1 | minimum_width | training | -7.9 | -10.5 | +1.1 | -4.1 |
| 0.42 | 2 | width | training | +7.5 | +11.0 | +3.0 | +7.0 |
| 0.45 | 0.25 | blind | heldout | -21.0 | -19.8 | -20.1 | -1.9 |
| 0.47 | 0.3 | blind | heldout | -15.3 | -6.5 | -13.3 | -5.3 |
| 0.5 | 0.7 | blind | heldout | -0.3 | -4.1 | +3.0 | -2.3 |
| 0.55 | 0.15 | minimum_length | training | -13.5 | +19.6 | +17.4 | -32.6 |
| 0.55 | 2 | width | training | -5.5 | -4.7 | +0.4 | +0.4 |
| 0.6 | 0.18 | blind | heldout | -32.8 | -5.1 | -11.4 | -9.2 |
| 0.7 | 0.2 | tuning | tuning | -30.5 | -19.1 | -12.5 | -21.1 |
| 0.75 | 0.8 | tuning | tuning | +0.6 | -3.0 | +5.4 | +0.8 |
| 0.84 | 0.15 | minimum_length | training | -28.2 | +42.8 | +8.8 | -21.6 |
| 0.84 | 2 | width | training | +0.4 | +1.0 | +5.9 | +5.9 |
| 1 | 0.7 | between | heldout | +4.8 | +0.2 | +9.8 | +5.2 |
| 1.2 | 0.15 | blind | heldout | -32.6 | +45.4 | +8.2 | -18.2 |
| 1.5 | 0.15 | minimum_length | training | -31.7 | +42.3 | +11.4 | -14.9 |
| 1.5 | 2 | width | training | +2.5 | +3.2 | +5.0 | +5.7 |
| 1.8 | 0.4 | tuning | tuning | +0.9 | -0.3 | +3.8 | +1.4 |
| 2 | 0.3 | between | heldout | -0.4 | -0.2 | +2.2 | -0.1 |
| 3 | 1.2 | between | heldout | +3.5 | +1.5 | +4.2 | +2.0 |
| 3 | 2 | width | training | +3.7 | +4.5 | +3.5 | +4.7 |
| 3.5 | 1.5 | tuning | tuning | +2.2 | +1.6 | +1.9 | +1.4 |
| 5 | 0.15 | length | training | -25.2 | +13.9 | +20.8 | -29.0 |
| 5 | 0.18 | length | training | -16.9 | -10.0 | -0.6 | -7.0 |
| 5 | 0.25 | length | training | -2.6 | +6.4 | -2.5 | -0.6 |
| 5 | 0.35 | length | training | -2.2 | +2.5 | -2.9 | +0.4 |
| 5 | 0.5 | length | training | +4.2 | +2.6 | +5.3 | +2.2 |
| 5 | 1 | length | training | +2.6 | +1.0 | +0.4 | -0.3 |
| 5 | 2 | large | training | -1.2 | -1.0 | -1.5 | -1.5 |

## The kit's own departure from a cubic in size

Along each series of training sizes, the kit's own threshold is fitted by the least-squares cubic in 1/Leff (lengths at one width) or 1/Weff (widths at one length), with the card's Leff and Weff, at every body bias and drain bias. Each row gives the residual of largest magnitude over the body biases of both plans, with the size and the body bias (a magnitude) where it stands. A card whose effective values are smooth in size cannot follow the kit's threshold closer than this, so the threshold error above is read beside it. The largest is +10.3 mV (lengths at W = 0.42 um, 0.42/1 um, |Vds| = 1.8 V, Vbs = 0 V).

| series | sizes | drain bias (V) | worst (mV) | at (um) | body bias (V) |
|---|---|---|---|---|---|
| lengths at W = 5 um | 7 | 0.05 | -6.2 | 5/0.5 | 1.125 |
| lengths at W = 5 um | 7 | 1.8 | -8.5 | 5/0.25 | 0 |
| lengths at W = 0.42 um | 7 | 0.05 | +9.4 | 0.42/1 | 0 |
| lengths at W = 0.42 um | 7 | 1.8 | +10.3 | 0.42/1 | 0 |
| widths at L = 2 um | 6 | 0.05 | -1.6 | 3/2 | 0 |
| widths at L = 2 um | 6 | 1.8 | -2.2 | 3/2 | 1.8 |
| widths at L = 0.15 um | 5 | 0.05 | -0.7 | 0.84/0.15 | 0 |
| widths at L = 0.15 um | 5 | 1.8 | +1.2 | 0.84/0.15 | 1.35 |

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 8 | converged | 4.782e-05 | none | none |
| 1 threshold and body | 1 | 121 | 579 | converged | 0.001869 | 4.94 | 0.011 |
| 2 short channel | 1 | 1992 | 483 | converged | 0.1421 | 13.09 | 0.063 |
| 3 narrow width | 1 | 4684 | 255 | converged | 0.3794 | 148.47 | 0.754 |
| 4 output resistance | 1 | 7856 | 600 | stopped at its count | 0.1916 | 136.34 | 0.740 |
| 1 threshold and body | 2 | 121 | 113 | converged | 0.004753 | 10.47 | 0.033 |
| 2 short channel | 2 | 1992 | 252 | converged | 0.1324 | 9.59 | 0.044 |
| 3 narrow width | 2 | 4684 | 145 | converged | 0.2217 | 20.69 | 0.111 |
| 4 output resistance | 2 | 7856 | 600 | stopped at its count | 0.135 | 22.64 | 0.117 |
| 1 threshold and body | 3 | 121 | 82 | converged | 0.001918 | 4.46 | 0.011 |
| 2 short channel | 3 | 1992 | 231 | converged | 0.1335 | 6.98 | 0.036 |
| 3 narrow width | 3 | 4684 | 122 | converged | 0.2227 | 12.44 | 0.074 |
| 4 output resistance | 3 | 7856 | 600 | stopped at its count | 0.1353 | 16.54 | 0.092 |
| 4a joint pass, plain, keeps its end | 1 | 12128 | 6000 | stopped at its count | 0.1245 | 10.95 | 0.232 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 12128 | 6000 | stopped at its count | 0.243 | 11.80 | 0.181 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 12128 | 6000 | stopped at its count | 0.2815 | 22.67 | 0.166 |
| 4b geometry terms, plain, keeps its end | 1 | 12128 | 3509 | converged | 0.0728 | 2.23 | 0.022 |
| 4b geometry terms, Lp, p = 4, keeps its end | 1 | 12128 | 4700 | stopped at its count | 0.1482 | 10.72 | 0.050 |
| 5 charge | 1 | 220 | 108 | converged | 0.06577 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. Stage 4b then runs the same passes from the stage 4a card, on the geometry terms alone. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes of each stage are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. No proof cell uses this family, so no current target applies and the score alone ranks them. The tuning set is 2244 points of the sizes 0.7/0.2, 0.75/0.8, 1.8/0.4, 3.5/1.5 um at the training biases, evaluated with the Python model.

| stage 4a pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 61.33 | 0.787 | 14.67 | 35.67 | | |
| plain least squares (kept) | 66.51 | 0.642 | 6.49 | 40.15 | 0.1245 | 0.8263 |
| Lp, p = 4 | 70.25 | 0.653 | 19.22 | 39.82 | 0.243 | 1.523 |
| Lp, p = 8 | 59.12 | 0.671 | 17.67 | 43.85 | 0.2815 | 1.169 |

| stage 4b pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 66.51 | 0.642 | 6.49 | 40.15 | | |
| plain least squares (kept) | 46.20 | 0.452 | 6.12 | 24.77 | 0.0728 | 0.6137 |
| Lp, p = 4 | 28.72 | 0.506 | 5.99 | 17.16 | 0.1482 | 1.02 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below. A binned parameter is judged at the four corners of the fitted range.

| parameter | meaning | value | bound | physical? |
|---|---|---|---|---|
| xj | source and drain junction depth | 3.99123e-07 | upper (4e-07) | A 0.4 um junction lengthens the characteristic lengths of the short-channel, DIBL and CLM terms, far deeper than the source and drain of a 0.15 um process, so it is not physical as a depth. |
| dwg | gate-bias part of the width offset | -2e-08 | lower (-2e-08) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| pdiblc1 | first DIBL term of the output resistance | 0.0111867 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| a2 | second non-saturation factor | 0.998481 | upper (1) | A2 of 1 switches the non-saturation effect off, which is physical. |
| cgso | gate-source overlap capacitance per width | 1.75027e-20 | lower (0) | No gate-source overlap capacitance. A real device has one, so the value is not physical, and the source side's charge is carried by the other charge terms. |
| pbswg | built-in potential of the gate-edge sidewall junction | 1.5 | upper (1.5) | A built-in potential of 1.5 V lies above silicon's band gap, so it is not physical. It keeps the gate-edge capacitance flat with bias, as the kit's is. |
| vth0 at lmin, wmax | long-channel threshold at zero body bias | -0.100001 | upper (-0.1) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| k2 at lmin, wmin | second-order body effect | -0.2 | lower (-0.2) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| k2 at lmin, wmax | second-order body effect | -0.2 | lower (-0.2) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| ub at lmin, wmin | second-order mobility reduction by the vertical field | 5e-27 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| ub at lmin, wmax | second-order mobility reduction by the vertical field | 5e-27 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| ub at lmax, wmin | second-order mobility reduction by the vertical field | 5e-27 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| ub at lmax, wmax | second-order mobility reduction by the vertical field | 5e-27 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| rdsw at lmax, wmin | source and drain series resistance per width | 2000 | upper (2000) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| rdsw at lmax, wmax | source and drain series resistance per width | 2000 | upper (2000) | The value is the end of the range in the parameter table, not one the kit sets, so it is only as physical as that range. |
| eta0 at lmin, wmax | DIBL coefficient below threshold | 2 | upper (2) | At a long corner the DIBL length factor makes ETA0's effect vanishingly small, so the value means nothing there. At a short corner a coefficient of 2 stands for drain effects that the form lacks and is not physical. |
| eta0 at lmax, wmin | DIBL coefficient below threshold | 2 | upper (2) | At a long corner the DIBL length factor makes ETA0's effect vanishingly small, so the value means nothing there. At a short corner a coefficient of 2 stands for drain effects that the form lacks and is not physical. |
| pdiblc2 at lmin, wmin | second DIBL term of the output resistance | 0.1 | upper (0.1) | The DIBL output conductance at the range's end, which the short corners use for the kit's low output resistance. Physical in sign, while its size is the range's. |
| pdiblc2 at lmin, wmax | second DIBL term of the output resistance | 0.1 | upper (0.1) | The DIBL output conductance at the range's end, which the short corners use for the kit's low output resistance. Physical in sign, while its size is the range's. |
| pdiblc2 at lmax, wmin | second DIBL term of the output resistance | 1e-10 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| a0 at lmin, wmin | length part of the bulk charge factor Abulk | 5e-09 | lower (0) | At or next to zero this effect is all but off here, which a device may lack, and the kit's data gave the fit no use for it. |
| dvt0 at lmax, wmax | short-channel threshold roll-off | 2e-08 | lower (0) | No short-channel roll-off at this corner. That is physical at a long corner, and at a short one only where the kit shows no roll-off there (the threshold section gives the kit's threshold by size). |
| k3 at lmin, wmax | narrow-width threshold shift | -20 | lower (-20) | A negative K3 lowers the threshold of narrow devices, the inverse narrow-width effect of trench isolation. Physical in sign, with its size set by the range. |
| k3 at lmax, wmax | narrow-width threshold shift | -19.4234 | lower (-20) | A negative K3 lowers the threshold of narrow devices, the inverse narrow-width effect of trench isolation. Physical in sign, with its size set by the range. |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 4.31137e-09 | m | 0 | 2.5e-09 to 6e-09 |
| vth0 | -1.07742 | V | 1 | -1.3 to -0.1 |
| k1 | 0.412002 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | 0.0274435 | - | 1 | -0.2 to 0.2 |
| u0 | 0.018057 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | 1.32772e-09 | m/V | 1 | -2e-09 to 5e-09 |
| ub | 5e-27 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | -7.16432e-11 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.237464 | V | 1 | -0.3 to 0 |
| nfactor | 1.36784 | - | 1 | 0.2 to 3 |
| lint | 1.94255e-08 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | -0.200656 | - | 2 | 0 to 20 |
| dvt1 | 0.468295 | - | 2 | 0.05 to 2 |
| dvt2 | -0.0667352 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 4.08485e-07 | m | 2 | 0 to 5e-07 |
| eta0 | -0.161861 | - | 2 | 0 to 2 |
| etab | -0.989569 | 1/V | 2 | -1 to 0 |
| dsub | 1.92013 | - | 2 | 0 to 2 |
| cdsc | 0.00873841 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | 0.000703947 | F/(V m^2) | 2 | 0 to 0.002 |
| vsat | 168961 | m/s | 2 | 30000 to 300000 |
| a0 | 1.32557 | - | 2 | 0 to 5 |
| ags | 0.345998 | 1/V | 2 | 0 to 2 |
| keta | 0.00377494 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 2034.54 | ohm um | 2 | 10 to 2000 |
| prwg | -0.0754624 | 1/V | 2 | -0.4 to 1 |
| prwb | -0.079758 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 2.15783e+17 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 3.99123e-07 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 0.00235418 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | 4.21595e-08 | m | 3 | -5e-08 to 8e-08 |
| k3 | -20.0231 | - | 3 | -20 to 200 |
| k3b | 2.07963 | 1/V | 3 | -10 to 10 |
| w0 | 9.98898e-08 | m | 3 | 1e-08 to 0.0001 |
| dwg | -2e-08 | m/V | 3 | -2e-08 to 2e-08 |
| dwb | -3.92866e-09 | m/V^0.5 | 3 | -2e-08 to 2e-08 |
| dvt0w | -2.63529 | - | 3 | -10 to 10 |
| dvt1w | 2.55866e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.156156 | 1/V | 3 | -0.5 to 0.5 |
| wr | 0.975689 | - | 3 | 0.5 to 2 |
| pclm | 0.86835 | - | 4 | 0.05 to 10 |
| pdiblc1 | 0.0111867 | - | 4 | 0 to 2 |
| pdiblc2 | -0.00470016 | - | 4 | 0 to 0.1 |
| pdiblcb | -0.424064 | 1/V | 4 | -1 to 0.5 |
| drout | 4.51349 | - | 4 | 0 to 5 |
| pscbe1 | 9.83265e+08 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 9.72313e-07 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 1.97817 | - | 4 | 0 to 20 |
| a1 | 0.736303 | 1/V | 4 | 0 to 1 |
| a2 | 0.998481 | - | 4 | 0.2 to 1 |
| cgso | 1.75027e-20 | F/m | 5 | 0 to 1e-09 |
| cgdo | 6.52682e-11 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | -1.06707e-08 | m | 5 | -2e-08 to 5e-08 |
| dwc | -2.83483e-09 | m | 5 | -5e-08 to 8e-08 |
| clc | 6.18894e-07 | m | 5 | 0 to 1e-06 |
| cle | 1.50613 | - | 5 | 0 to 2 |
| cgsl | 0 | F/m | 5 | 0 to 1e-09 |
| cgdl | 0 | F/m | 5 | 0 to 1e-09 |
| ckappa | 0.6 | V | 5 | 0.2 to 2 |
| cj | 0.001 | F/m^2 | 5 | 0 to 0.005 |
| mj | 0.4 | - | 5 | 0.1 to 0.9 |
| pb | 0.8 | V | 5 | 0.3 to 1.5 |
| cjsw | 2e-10 | F/m | 5 | 0 to 1e-09 |
| mjsw | 0.3 | - | 5 | 0.05 to 0.9 |
| pbsw | 0.8 | V | 5 | 0.3 to 1.5 |
| cjswg | 1.36622e-10 | F/m | 5 | 0 to 1e-09 |
| mjswg | 0.265536 | - | 5 | 0.05 to 0.9 |
| pbswg | 1.5 | V | 5 | 0.3 to 1.5 |
| js | 1e-06 | A/m^2 | 5 | 0 to 0.01 |
| jsw | 1e-12 | A/m | 5 | 0 to 1e-08 |

## Geometry terms

Stage 4b gives the binned parameters L, W and P terms with BINUNIT = 1 and one bin over the fitted range, so each effective value is p + lp/Leff + wp/Weff + pp/(Leff Weff), with Leff and Weff in um. The value is bilinear in 1/Leff and 1/Weff, so it takes its extremes at the four corners of the fitted range, given as W/L in um. A term's unit is the parameter's times um (um^2 for the P term). A parameter whose terms are all zero has the same value at every size.

| parameter | unit | value | L term | W term | P term | at 0.42/0.15 | at 5/0.15 | at 0.42/2 | at 5/2 |
|---|---|---|---|---|---|---|---|---|---|
| vth0 | V | -1.0774 | 0.11268 | 0.02243 | -0.022342 | -0.59566 | -0.1 | -0.98708 | -1.0177 |
| k1 | V^0.5 | 0.412 | 0.066509 | 0.0032496 | 0.0012829 | 1.0544 | 1.0134 | 0.45754 | 0.44671 |
| k2 | - | 0.027443 | -0.02528 | -0.00027819 | 3.092e-05 | -0.2 | -0.2 | 0.013771 | 0.0145 |
| u0 | m^2/Vs | 0.018057 | -0.0012164 | -0.0020551 | 0.00028366 | 0.0085937 | 0.0072145 | 0.011745 | 0.017048 |
| ua | m/V | 1.3277e-09 | -1.4756e-10 | -4.4566e-10 | 4.9534e-11 | 9.9998e-14 | 9.9998e-14 | 9.9998e-14 | 1.167e-09 |
| ub | (m/V)^2 | 5e-27 | -1.2545e-34 | -3.7887e-34 | 4.2111e-35 | 5e-27 | 5e-27 | 5e-27 | 5e-27 |
| vsat | m/s | 1.6896e+05 | -12662 | -38083 | 4936.6 | 73902 | 56330 | 56553 | 1.5527e+05 |
| rdsw | ohm um | 2034.5 | -67.729 | -7.5298 | 14.767 | 1798.5 | 1450.7 | 2000 | 2000 |
| nfactor | - | 1.3678 | -0.082818 | -0.10178 | 0.068498 | 2.1554 | 0.72739 | 1.1264 | 1.312 |
| voff | V | -0.23746 | 0.00085803 | -0.016321 | -3.2869e-05 | -0.27924 | -0.23312 | -0.2857 | -0.24035 |
| eta0 | - | -0.16186 | 0.25345 | 0.75828 | -0.14899 | 0.38414 | 2 | 2 | 0.10618 |
| pclm | - | 0.86835 | -0.024428 | -0.05705 | 0.04213 | 1.6078 | 0.71408 | 0.74994 | 0.84866 |
| pdiblc2 | - | -0.0047002 | 0.011637 | -0.00043903 | 4.8798e-05 | 0.1 | 0.1 | 1e-10 | 0.0011495 |
| keta | 1/V | 0.0037749 | -0.015933 | -0.0028717 | 0.0023056 | -0.086332 | -0.13594 | -0.009402 | -0.0046943 |
| a0 | - | 1.3256 | -0.14128 | -0.016718 | -0.00017314 | 5e-09 | 0.050726 | 1.2035 | 1.2501 |
| dvt0 | - | -0.20066 | 0.23295 | 0.42284 | -0.03997 | 2.0836 | 1.9081 | 1.1171 | 2e-08 |
| nlx | m | 4.0849e-07 | -4.4086e-09 | -9.3853e-08 | 3.8299e-10 | 9.9498e-08 | 3.5043e-07 | 1.2723e-07 | 3.8718e-07 |
| k3 | - | -20.023 | -0.12386 | 3.1179 | 0.27494 | -4.4802 | -20 | -10.38 | -19.423 |

## Gummel symmetry

The drain is driven to +Vx and the source to -Vx in 2 mV steps from -0.1 to 0.1 V, with the body at zero and the gate fixed, and the current is Ix = (Id - Is)/2 from 0 V sources in drain and source. The card is run as a bare instance in Python and in ngspice, and the kit's device as the measure decks place it. The sizes are the narrowest width at the shortest length and the widest at the longest, each at the card's threshold plus 0.3 V and at the supply. The asymmetry is max |Ix(Vx) + Ix(-Vx)| over max |Ix| (limit 1e-09). Each jump is the largest bend (second difference) of the first or third difference of Ix whose stencil straddles Vx = 0, over the largest bend of the 3 stencils on each side (limit 2).

The card fails, its worst figure being jump of the third difference 5.48e+05 (limit 2) at 0.42/0.15 um and Vg = -1.800 V (card ngspice). The kit fails, its worst figure being jump of the third difference 4.89e+05 (limit 2) at 0.42/0.15 um and Vg = -1.089 V. The test is reported, pass or fail, and judges no release.

| W/L (um) | Vg (V) | model | asymmetry | jump, first difference | jump, third difference | result |
|---|---|---|---|---|---|---|
| 0.42/0.15 | -1.089 | card Python | 5.2e-16 | 35 | 3.78e+05 | fail |
| 0.42/0.15 | -1.089 | card ngspice | 7e-16 | 35 | 3.78e+05 | fail |
| 0.42/0.15 | -1.089 | kit | 2.2e-15 | 127 | 4.89e+05 | fail |
| 0.42/0.15 | -1.800 | card Python | 1.1e-15 | 465 | 5.48e+05 | fail |
| 0.42/0.15 | -1.800 | card ngspice | 6.4e-16 | 465 | 5.48e+05 | fail |
| 0.42/0.15 | -1.800 | kit | 1.6e-15 | 934 | 3.88e+05 | fail |
| 5/2 | -1.342 | card Python | 8.4e-16 | 33.6 | 7.73e+04 | fail |
| 5/2 | -1.342 | card ngspice | 5.6e-16 | 33.6 | 7.73e+04 | fail |
| 5/2 | -1.342 | kit | 3.5e-14 | 51 | 8.66e+04 | fail |
| 5/2 | -1.800 | card Python | 4.9e-16 | 21.5 | 1.34e+05 | fail |
| 5/2 | -1.800 | card ngspice | 4.9e-16 | 21.5 | 1.34e+05 | fail |
| 5/2 | -1.800 | kit | 1.5e-14 | 29.3 | 3.64e+04 | fail |

