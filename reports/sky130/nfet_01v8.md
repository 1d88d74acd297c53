# sky130 nfet_01v8

Written by `muster-card check sky130` at commit c713e1f, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__nfet_01v8`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 61.5% at 0.42/0.5 um, sweep 3, Vgs 0.625 V, Vds 1.8 V, Vbs -0.225 V (bound 5%), and below threshold 0.698 decades at 0.42/0.18 um, sweep 3, Vgs 0.175 V, Vds 1.8 V, Vbs -0.225 V (bound 0.03 decades). The smallest channel current judged is 8.49e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 18% at 0.52/0.15 um, sweep 4, Vgs 0.9 V, Vds 0.5 V, Vbs -1.8 V, and below threshold 0.289 decades at 0.52/0.15 um, sweep 3, Vgs 0.05 V, Vds 1.8 V, Vbs 0 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 4611 | % | 41.4 | 3.39 |
| linear | training | 3814 | % | 41.5 | 2.6 |
| linear | tuning | 320 | % | 9.84 | 2.12 |
| saturation | heldout | 10183 | % | 61.5 | 3.85 |
| saturation | training | 7304 | % | 59 | 2.97 |
| saturation | tuning | 686 | % | 18 | 3.92 |
| subthreshold | heldout | 3673 | decades | 0.698 | 0.065 |
| subthreshold | training | 3296 | decades | 0.709 | 0.056 |
| subthreshold | tuning | 365 | decades | 0.289 | 0.0402 |

The same run draws the per-region error histograms and the I-V overlays of the large device, the corner device and the tuning sizes into build/reports/sky130/nfet_01v8-errors.png and build/reports/sky130/nfet_01v8-iv.png, which are not committed.

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## Python against ngspice

The Python model of the card against ngspice's own BSIM3 on the same card, at all 36332 points of the check step's card decks (training, tuning and held-out). The current is the signed terminal current from the 0 V drain source, judged relative to ngspice's above threshold and in decades below it; Vth and Vdsat are the instance's, turned once into the terminal sign. Every figure is within its bound.

| quantity | worst | bound | where |
|---|---|---|---|
| current_above | 2.13e-14 | 0.0001 | 5/0.25 um, sweep 1, Vgs 0.725 V, Vds 0.05 V, Vbs -0.225 V |
| current_below | 4.76e-13 | 0.001 | 2/0.3 um, sweep 3, Vgs 0.4 V, Vds 1.8 V, Vbs -1.8 V |
| vth | 1.11e-15 | 0.0001 | 5/0.25 um, sweep 1, Vgs 0.025 V, Vds 0.05 V, Vbs -0.225 V |
| vdsat | 3.29e-14 | 0.0001 | 0.42/2 um, sweep 1, Vgs 0.35 V, Vds 0.05 V, Vbs 0 V |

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
| L at W = 5 um | on | 0.541 | percent | 0.58 | 17 |
| L at W = 5 um | linear | 0.155 | percent | 0.225 | 17 |
| L at W = 5 um | subthreshold | 0.02 | decades | 0.225 | 17 |
| L at W = 0.42 um | on | 0.749 | percent | 0.58 | 17 |
| L at W = 0.42 um | linear | 0.121 | percent | 0.225 | 17 |
| L at W = 0.42 um | subthreshold | 0.015 | decades | 0.58 | 17 |
| W at L = 2 um | on | 0.39 | percent | 0.628 | 14 |
| W at L = 2 um | linear | 0.149 | percent | 1.21 | 14 |
| W at L = 2 um | subthreshold | 0.00674 | decades | 1.21 | 14 |
| W at L = 0.15 um | on | 0.345 | percent | 0.508 | 14 |
| W at L = 0.15 um | linear | 0.589 | percent | 0.508 | 14 |
| W at L = 0.15 um | subthreshold | 0.0127 | decades | 1.21 | 14 |

## Design targets at the proof cells' sizes

On-current is at |Vgs| = |Vds| = Vdd and zero body bias (sweep 3, target 2%), mid-swing current at |Vgs| = |Vds| = Vdd/2 = 0.9 V and zero body bias (sweep 2 of the training plan, target 2%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1%). The mid-swing current sets the delay at slow input slews.

| W/L (um) | kit on (uA) | card on (uA) | on error (%) | kit mid-swing (uA) | card mid-swing (uA) | mid-swing error (%) | kit Cgg (fF) | card Cgg (fF) | Cgg error (%) | outside its target |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.52/0.15 | 229.7 | 230.8 | +0.46 | 15.88 | 16.38 | +3.16 | 0.788 | 0.795 | +0.87 | mid-swing current |
| 0.65/0.15 | 296.1 | 295.4 | -0.26 | 20.8 | 21.95 | +5.52 | 0.985 | 0.993 | +0.84 | mid-swing current |

## Error per size

Each size is judged on the points of each set it has: training (the fit's own points), tuning (the proof cells' sizes at the training biases) and held-out (every size at the held-out biases, and the blind and between sizes at both). Above threshold in percent, below in decades.

| w_um | l_um | role | points | count | above_median_pct | above_worst_pct | below_worst_decades |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | 677 | 3.80 | 20.59 | 0.296 |
| 0.42 | 0.18 | minimum_width | training | 668 | 6.53 | 41.53 | 0.709 |
| 0.42 | 0.25 | minimum_width | training | 688 | 6.98 | 34.22 | 0.601 |
| 0.42 | 0.35 | minimum_width | training | 685 | 2.67 | 9.23 | 0.345 |
| 0.42 | 0.5 | minimum_width | training | 681 | 7.56 | 59.03 | 0.234 |
| 0.42 | 1 | minimum_width | training | 681 | 3.31 | 13.68 | 0.103 |
| 0.42 | 2 | width | training | 679 | 3.26 | 34.34 | 0.182 |
| 0.55 | 0.15 | minimum_length | training | 684 | 3.76 | 14.92 | 0.257 |
| 0.55 | 2 | width | training | 676 | 2.25 | 16.45 | 0.182 |
| 0.84 | 0.15 | minimum_length | training | 691 | 4.04 | 14.18 | 0.231 |
| 0.84 | 2 | width | training | 676 | 2.58 | 12.35 | 0.215 |
| 1.5 | 0.15 | minimum_length | training | 699 | 3.40 | 10.92 | 0.301 |
| 1.5 | 2 | width | training | 679 | 2.01 | 13.64 | 0.120 |
| 3 | 2 | width | training | 685 | 2.03 | 5.59 | 0.107 |
| 5 | 0.15 | length | training | 711 | 2.95 | 10.06 | 0.418 |
| 5 | 0.18 | length | training | 700 | 2.77 | 11.36 | 0.286 |
| 5 | 0.25 | length | training | 691 | 2.68 | 34.60 | 0.214 |
| 5 | 0.35 | length | training | 693 | 2.26 | 20.84 | 0.144 |
| 5 | 0.5 | length | training | 692 | 2.05 | 21.08 | 0.153 |
| 5 | 1 | length | training | 689 | 2.04 | 14.14 | 0.113 |
| 5 | 2 | large | training | 689 | 1.40 | 5.10 | 0.106 |
| 0.52 | 0.15 | cell | tuning | 683 | 3.15 | 17.96 | 0.289 |
| 0.65 | 0.15 | cell | tuning | 688 | 3.13 | 16.66 | 0.207 |
| 0.42 | 0.15 | corner | heldout | 414 | 4.25 | 12.63 | 0.206 |
| 0.42 | 0.18 | minimum_width | heldout | 411 | 6.84 | 41.45 | 0.698 |
| 0.42 | 0.25 | minimum_width | heldout | 419 | 6.75 | 29.91 | 0.543 |
| 0.42 | 0.35 | minimum_width | heldout | 419 | 3.02 | 6.65 | 0.289 |
| 0.42 | 0.5 | minimum_width | heldout | 417 | 8.66 | 61.51 | 0.233 |
| 0.42 | 1 | minimum_width | heldout | 417 | 2.80 | 12.55 | 0.098 |
| 0.42 | 2 | width | heldout | 416 | 3.35 | 28.66 | 0.172 |
| 0.45 | 0.25 | blind | heldout | 1107 | 8.13 | 41.48 | 0.625 |
| 0.47 | 0.3 | blind | heldout | 1105 | 7.44 | 31.27 | 0.468 |
| 0.5 | 0.7 | blind | heldout | 1096 | 3.82 | 29.07 | 0.148 |
| 0.52 | 0.15 | cell | heldout | 416 | 2.20 | 7.66 | 0.206 |
| 0.55 | 0.15 | minimum_length | heldout | 418 | 3.66 | 11.03 | 0.203 |
| 0.55 | 2 | width | heldout | 416 | 2.16 | 14.66 | 0.162 |
| 0.6 | 0.18 | blind | heldout | 1105 | 6.74 | 57.70 | 0.522 |
| 0.65 | 0.15 | cell | heldout | 419 | 2.74 | 10.37 | 0.163 |
| 0.84 | 0.15 | minimum_length | heldout | 419 | 4.56 | 12.88 | 0.118 |
| 0.84 | 2 | width | heldout | 416 | 2.27 | 10.44 | 0.205 |
| 1 | 0.7 | between | heldout | 1096 | 4.15 | 26.88 | 0.235 |
| 1.2 | 0.15 | blind | heldout | 1117 | 4.03 | 12.53 | 0.289 |
| 1.5 | 0.15 | minimum_length | heldout | 423 | 3.03 | 11.20 | 0.185 |
| 1.5 | 2 | width | heldout | 416 | 1.37 | 12.85 | 0.109 |
| 2 | 0.3 | between | heldout | 1103 | 4.66 | 27.85 | 0.107 |
| 3 | 1.2 | between | heldout | 1105 | 2.64 | 8.89 | 0.120 |
| 3 | 2 | width | heldout | 420 | 2.02 | 5.22 | 0.068 |
| 5 | 0.15 | length | heldout | 427 | 2.70 | 9.57 | 0.289 |
| 5 | 0.18 | length | heldout | 424 | 2.78 | 12.42 | 0.280 |
| 5 | 0.25 | length | heldout | 422 | 2.33 | 26.28 | 0.170 |
| 5 | 0.35 | length | heldout | 422 | 2.24 | 20.91 | 0.144 |
| 5 | 0.5 | length | heldout | 422 | 2.21 | 15.29 | 0.149 |
| 5 | 1 | length | heldout | 420 | 2.07 | 14.25 | 0.107 |
| 5 | 2 | large | heldout | 420 | 1.05 | 3.94 | 0.071 |

The held-out sizes with the largest worst error above threshold are 0.42/0.5 um (61.5%), 0.6/0.18 um (57.7%), 0.45/0.25 um (41.5%).

## Threshold error

The threshold is the gate voltage magnitude at which the current magnitude reaches 1e-7 A times W/L, interpolated in log of current, on sweep 1 (low drain bias) and sweep 3 (|Vds| = Vdd), the same criterion that classifies the regions. The kit's is read from its channel current and the card's from ngspice's terminal current on the card decks. The error is the card's threshold less the kit's, so a positive error is a card that turns on too late. Over every size, body bias and both bias plans, at low drain bias (|Vds| = 0.05 V) the median magnitude over 217 thresholds is 3.0 mV and the worst is -20.2 mV at 0.42/0.18 um and Vbs = -0.45 V, and at full drain bias (|Vds| = 1.8 V) the median magnitude over 217 thresholds is 3.3 mV and the worst is +38.1 mV at 0.6/0.18 um and Vbs = -1.8 V.

The table gives every size at zero and at full body bias of the training plan, each at low and at full drain bias, in mV. The biases are magnitudes.

| w_um | l_um | role | points | body 0 V, drain 0.05 V (mV) | body 0 V, drain 1.8 V (mV) | body 1.8 V, drain 0.05 V (mV) | body 1.8 V, drain 1.8 V (mV) |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | corner | training | +3.1 | +0.6 | +7.0 | -8.0 |
| 0.42 | 0.18 | minimum_width | training | -16.1 | -6.7 | -11.5 | -0.5 |
| 0.42 | 0.25 | minimum_width | training | +16.0 | +19.5 | +10.4 | +14.2 |
| 0.42 | 0.35 | minimum_width | training | +1.7 | +1.3 | +1.7 | -0.4 |
| 0.42 | 0.5 | minimum_width | training | -17.3 | -23.7 | -13.2 | -20.3 |
| 0.42 | 1 | minimum_width | training | -6.9 | -2.3 | +0.6 | +2.8 |
| 0.42 | 2 | width | training | -1.4 | +18.1 | -0.1 | +18.3 |
| 0.45 | 0.25 | blind | heldout | +19.1 | +24.8 | +12.9 | +19.8 |
| 0.47 | 0.3 | blind | heldout | +13.8 | +17.5 | +10.5 | +13.4 |
| 0.5 | 0.7 | blind | heldout | -7.8 | -12.9 | -2.7 | -9.2 |
| 0.52 | 0.15 | cell | tuning | -2.4 | -2.2 | +3.3 | +4.2 |
| 0.55 | 0.15 | minimum_length | training | -5.2 | -4.6 | +0.3 | +6.5 |
| 0.55 | 2 | width | training | -4.7 | +2.1 | -7.2 | -2.1 |
| 0.6 | 0.18 | blind | heldout | +17.6 | +32.7 | +10.6 | +38.1 |
| 0.65 | 0.15 | cell | tuning | -3.0 | -2.5 | +2.2 | +8.5 |
| 0.84 | 0.15 | minimum_length | training | -4.8 | -5.3 | -2.4 | +3.0 |
| 0.84 | 2 | width | training | +2.1 | +6.0 | -2.7 | +0.4 |
| 1 | 0.7 | between | heldout | -1.0 | -4.3 | -0.8 | -6.0 |
| 1.2 | 0.15 | blind | heldout | -2.3 | -4.7 | -2.7 | +1.4 |
| 1.5 | 0.15 | minimum_length | training | +1.8 | -1.8 | +1.0 | +4.2 |
| 1.5 | 2 | width | training | +4.2 | +6.8 | -0.4 | +1.6 |
| 2 | 0.3 | between | heldout | +7.4 | -2.4 | +2.1 | -8.4 |
| 3 | 1.2 | between | heldout | +0.1 | +0.3 | +2.9 | +1.9 |
| 3 | 2 | width | training | +0.1 | +2.4 | -3.2 | -1.0 |
| 5 | 0.15 | length | training | +0.3 | -4.0 | -5.4 | -1.1 |
| 5 | 0.18 | length | training | +6.2 | +3.3 | +0.6 | +4.3 |
| 5 | 0.25 | length | training | +0.8 | -4.5 | -4.5 | -12.0 |
| 5 | 0.35 | length | training | +7.7 | +1.2 | +9.2 | +0.7 |
| 5 | 0.5 | length | training | -2.4 | -8.4 | +8.1 | +0.2 |
| 5 | 1 | length | training | -4.8 | -4.3 | -0.2 | -0.6 |
| 5 | 2 | large | training | -1.6 | +2.0 | -2.1 | +0.9 |

## The kit's own departure from a cubic in size

Along each series of training sizes, the kit's own threshold is fitted by the least-squares cubic in 1/Leff (lengths at one width) or 1/Weff (widths at one length), with the card's Leff and Weff, at every body bias and drain bias. Each row gives the residual of largest magnitude over the body biases of both plans, with the size and the body bias (a magnitude) where it stands. A card whose effective values are smooth in size cannot follow the kit's threshold closer than this, so the threshold error above is read beside it. The largest is +22.0 mV (lengths at W = 0.42 um, 0.42/0.5 um, |Vds| = 1.8 V, Vbs = 0 V).

| series | sizes | drain bias (V) | worst (mV) | at (um) | body bias (V) |
|---|---|---|---|---|---|
| lengths at W = 5 um | 7 | 0.05 | +8.4 | 5/0.25 | 1.8 |
| lengths at W = 5 um | 7 | 1.8 | +8.6 | 5/0.25 | 1.8 |
| lengths at W = 0.42 um | 7 | 0.05 | -18.8 | 0.42/0.25 | 0 |
| lengths at W = 0.42 um | 7 | 1.8 | +22.0 | 0.42/0.5 | 0 |
| widths at L = 2 um | 6 | 0.05 | +2.5 | 3/2 | 1.8 |
| widths at L = 2 um | 6 | 1.8 | +3.2 | 3/2 | 1.125 |
| widths at L = 0.15 um | 5 | 0.05 | +0.7 | 0.84/0.15 | 1.8 |
| widths at L = 0.15 um | 5 | 1.8 | +2.2 | 0.84/0.15 | 1.8 |

## Stages

The rms error is that of the stage's own weighted ln residual. The last two columns give the large device's worst training error with the values the stage ends on, so a stage that undoes an earlier one shows there.

| stage | pass | points | evaluations | end state | rms ln error | large device above (%) | large device below (decades) |
|---|---|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 11 | converged | 5.946e-05 | none | none |
| 1 threshold and body | 1 | 163 | 160 | converged | 0.001967 | 14.23 | 0.092 |
| 2 short channel | 1 | 2345 | 463 | converged | 0.07544 | 10.61 | 0.105 |
| 3 narrow width | 1 | 5189 | 255 | converged | 0.228 | 31.99 | 0.205 |
| 4 output resistance | 1 | 9924 | 600 | stopped at its count | 0.1836 | 32.17 | 0.207 |
| 1 threshold and body | 2 | 163 | 60 | converged | 0.002252 | 17.45 | 0.114 |
| 2 short channel | 2 | 2345 | 420 | converged | 0.07246 | 10.76 | 0.105 |
| 3 narrow width | 2 | 5189 | 165 | converged | 0.2221 | 17.88 | 0.149 |
| 4 output resistance | 2 | 9924 | 600 | stopped at its count | 0.2001 | 17.60 | 0.148 |
| 1 threshold and body | 3 | 163 | 70 | converged | 0.002255 | 18.31 | 0.123 |
| 2 short channel | 3 | 2345 | 315 | converged | 0.07831 | 13.47 | 0.115 |
| 3 narrow width | 3 | 5189 | 88 | converged | 0.2128 | 15.60 | 0.167 |
| 4 output resistance | 3 | 9924 | 600 | stopped at its count | 0.1951 | 15.52 | 0.166 |
| 4a joint pass, plain, keeps its end | 1 | 14414 | 6000 | stopped at its count | 0.146 | 14.44 | 0.188 |
| 4a joint pass, Lp, p = 4, keeps its end | 1 | 14414 | 6000 | stopped at its count | 0.2058 | 17.18 | 0.139 |
| 4a joint pass, Lp, p = 8, keeps its end | 1 | 14414 | 6000 | stopped at its count | 0.2521 | 19.91 | 0.162 |
| 4b geometry terms, plain, keeps its end | 1 | 14414 | 2458 | converged | 0.07558 | 5.10 | 0.109 |
| 4b geometry terms, Lp, p = 4, keeps its end | 1 | 14414 | 3184 | converged | 0.1233 | 6.09 | 0.067 |
| 5 charge | 1 | 300 | 120 | converged | 0.01183 | none | none |

## Residual weights

Stage 4a runs from the staged values once with plain least squares and once for each higher power p, minimising the sum of the p-th powers of the weighted ln errors, so that the worst points pull harder. Stage 4b then runs the same passes from the stage 4a card, on the geometry terms alone. The Lp passes weigh a subthreshold point so that one at its decade bound costs what one 5% off above threshold does. The passes of each stage are compared on the tuning set only, never on held-out or blind sizes. The score of a pass is the larger of its two worst errors over their bounds, and the passes within the bounds come first. Next come those that meet the 2% on-current and the 2% mid-swing current targets at every cell size, ranked by their score, and then the others by the larger of the two figures over its target. The tuning set is 1371 points of the sizes 0.52/0.15, 0.65/0.15 um at the training biases, evaluated with the Python model.

| stage 4a pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 73.69 | 0.954 | 14.95 | 17.18 | | |
| plain least squares | 59.55 | 0.473 | 2.66 | 19.10 | 0.146 | 1.187 |
| Lp, p = 4 (kept) | 42.87 | 0.445 | 5.26 | 8.00 | 0.2058 | 1.298 |
| Lp, p = 8 | 40.36 | 0.418 | 2.96 | 22.39 | 0.2521 | 1.088 |

| stage 4b pass | tuning worst above (%) | tuning worst below (decades) | tuning on-current worst (%) | tuning mid-swing worst (%) | training rms ln error | training worst ln error |
|---|---|---|---|---|---|---|
| none (its start) | 42.87 | 0.445 | 5.26 | 8.00 | | |
| plain least squares (kept) | 17.96 | 0.295 | 0.46 | 5.52 | 0.07558 | 0.4896 |
| Lp, p = 4 | 27.58 | 0.282 | 9.61 | 17.91 | 0.1233 | 0.9861 |

## Parameters at a bound

These fitted parameters end within 1% of their range from a bound (on log10 for the ranges that the fit moves on log10). The ranges are those of the fitted parameters table below.

| parameter | value | bound |
|---|---|---|
| dsub | 1.98031 | upper (2) |
| prwg | -0.4 | lower (-0.4) |
| k3b | 9.97554 | upper (10) |
| dwg | 2e-08 | upper (2e-08) |
| dwb | -1.99959e-08 | lower (-2e-08) |
| wr | 2 | upper (2) |
| pdiblcb | -0.99977 | lower (-1) |
| pvag | 19.9999 | upper (20) |
| a1 | 0.999991 | upper (1) |
| pbswg | 1.5 | upper (1.5) |
| vth0 at lmin, wmin | 0.1 | lower (0.1) |
| ub at lmin, wmin | 4.69875e-20 | lower (0) |
| ub at lmin, wmax | 5e-18 | upper (5e-18) |
| ub at lmax, wmin | 5e-27 | lower (0) |
| ub at lmax, wmax | 1.66253e-23 | lower (0) |
| eta0 at lmin, wmax | 2 | upper (2) |
| eta0 at lmax, wmin | 2e-09 | lower (0) |
| eta0 at lmax, wmax | 2 | upper (2) |
| pclm at lmin, wmin | 10 | upper (10) |
| pclm at lmin, wmax | 10 | upper (10) |
| pclm at lmax, wmin | 0.05 | lower (0.05) |
| pclm at lmax, wmax | 0.05 | lower (0.05) |
| a0 at lmin, wmin | 5e-09 | lower (0) |
| a0 at lmin, wmax | 5.32919e-09 | lower (0) |
| dvt0 at lmin, wmin | 0.0385168 | lower (0) |
| dvt0 at lmax, wmin | 2e-08 | lower (0) |
| dvt0 at lmax, wmax | 2e-08 | lower (0) |
| k3 at lmin, wmin | -20 | lower (-20) |
| k3 at lmin, wmax | -18.3575 | lower (-20) |
| k3 at lmax, wmin | -19.3733 | lower (-20) |

## Fitted parameters

| parameter | value | unit | stage | range |
|---|---|---|---|---|
| tox | 4.11782e-09 | m | 0 | 2.5e-09 to 6e-09 |
| vth0 | 0.525692 | V | 1 | 0.1 to 1.3 |
| k1 | 0.558734 | V^0.5 | 1 | 0.1 to 1.2 |
| k2 | -0.0350662 | - | 1 | -0.2 to 0.2 |
| u0 | 0.0612998 | m^2/Vs | 1 | 0.002 to 0.08 |
| ua | 2.24741e-09 | m/V | 1 | -2e-09 to 5e-09 |
| ub | -2.98619e-19 | (m/V)^2 | 1 | 0 to 5e-18 |
| uc | 2.58521e-10 | m/V^2 | 1 | -3e-10 to 3e-10 |
| voff | -0.081235 | V | 1 | -0.3 to 0 |
| nfactor | 1.13389 | - | 1 | 0.2 to 3 |
| lint | 2.53077e-08 | m | 2 | -2e-08 to 5e-08 |
| dvt0 | -0.0723803 | - | 2 | 0 to 20 |
| dvt1 | 0.818922 | - | 2 | 0.05 to 2 |
| dvt2 | -0.290916 | 1/V | 2 | -0.5 to 0.1 |
| nlx | 1.07301e-07 | m | 2 | 0 to 5e-07 |
| eta0 | 2.23295 | - | 2 | 0 to 2 |
| etab | -0.762338 | 1/V | 2 | -1 to 0 |
| dsub | 1.98031 | - | 2 | 0 to 2 |
| cdsc | 0.000716337 | F/m^2 | 2 | 0 to 0.02 |
| cdscd | 0.0012558 | F/(V m^2) | 2 | -0.01 to 0.02 |
| vsat | 115063 | m/s | 2 | 30000 to 300000 |
| a0 | 0.660022 | - | 2 | 0 to 5 |
| ags | 0.224794 | 1/V | 2 | 0 to 2 |
| keta | 0.0300613 | 1/V | 2 | -0.5 to 0.2 |
| rdsw | 1926.41 | ohm um | 2 | 10 to 2000 |
| prwg | -0.4 | 1/V | 2 | -0.4 to 1 |
| prwb | 0.217061 | 1/V^0.5 | 2 | -0.3 to 0.3 |
| nch | 9.89874e+17 | 1/cm^3 | 2 | 2e+16 to 3e+18 |
| xj | 4.16922e-08 | m | 2 | 2e-08 to 4e-07 |
| cdscb | 1.98675e-06 | F/(V m^2) | 2 | -0.01 to 0.01 |
| wint | -4.84629e-08 | m | 3 | -5e-08 to 8e-08 |
| k3 | 85.6668 | - | 3 | -20 to 200 |
| k3b | 9.97554 | 1/V | 3 | -10 to 10 |
| w0 | 5.98287e-06 | m | 3 | 1e-08 to 0.0001 |
| dwg | 2e-08 | m/V | 3 | -2e-08 to 2e-08 |
| dwb | -1.99959e-08 | m/V^0.5 | 3 | -2e-08 to 2e-08 |
| dvt0w | -4.72939 | - | 3 | -10 to 10 |
| dvt1w | 1.8725e+06 | 1/m | 3 | 100000 to 1e+07 |
| dvt2w | 0.11665 | 1/V | 3 | -0.5 to 0.5 |
| wr | 2 | - | 3 | 0.5 to 2 |
| pclm | -0.484528 | - | 4 | 0.05 to 10 |
| pdiblc1 | 0.0603807 | - | 4 | 0 to 2 |
| pdiblc2 | 0.0109775 | - | 4 | 0 to 0.1 |
| pdiblcb | -0.99977 | 1/V | 4 | -1 to 0.5 |
| drout | 0.196508 | - | 4 | 0 to 5 |
| pscbe1 | 3.78289e+09 | V/m | 4 | 1e+07 to 1e+10 |
| pscbe2 | 2.53923e-08 | m/V | 4 | 1e-09 to 0.001 |
| pvag | 19.9999 | - | 4 | 0 to 20 |
| a1 | 0.999991 | 1/V | 4 | 0 to 1 |
| a2 | 0.741446 | - | 4 | 0.2 to 1 |
| cgso | 2.54761e-10 | F/m | 5 | 0 to 1e-09 |
| cgdo | 2.47945e-10 | F/m | 5 | 0 to 1e-09 |
| cgbo | 0 | F/m | 5 | 0 to 1e-09 |
| cf | 0 | F/m | 5 | 0 to 2e-10 |
| dlc | 9.78285e-09 | m | 5 | -2e-08 to 5e-08 |
| dwc | -6.4733e-10 | m | 5 | -5e-08 to 8e-08 |
| clc | 1.2971e-08 | m | 5 | 0 to 1e-06 |
| cle | 0.208809 | - | 5 | 0 to 2 |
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
| vth0 | V | 0.52569 | 0.011677 | 0.035763 | -0.03146 | 0.1 | 0.5881 | 0.56965 | 0.53553 |
| k1 | V^0.5 | 0.55873 | 0.0079152 | -0.036181 | 0.0027733 | 0.62237 | 0.63675 | 0.49555 | 0.55598 |
| k2 | - | -0.035066 | -0.0059158 | 0.0088972 | -0.0019676 | -0.11568 | -0.096729 | -0.022842 | -0.036553 |
| u0 | m^2/Vs | 0.0613 | -0.0030512 | 0.0025637 | 7.5363e-05 | 0.037025 | 0.03125 | 0.064769 | 0.060245 |
| ua | m/V | 2.2474e-09 | -4.078e-10 | 9.1319e-10 | 9.6721e-11 | 1.7934e-09 | -1.4857e-09 | 3.9008e-09 | 2.2271e-09 |
| ub | (m/V)^2 | -2.9862e-19 | 5.8216e-19 | 1.5306e-19 | -2.9839e-19 | 4.6988e-20 | 5e-18 | 5e-27 | 1.6625e-23 |
| vsat | m/s | 1.1506e+05 | 623.15 | 10380 | -1616.7 | 1.0995e+05 | 1.2018e+05 | 1.3386e+05 | 1.1726e+05 |
| rdsw | ohm um | 1926.4 | -158.03 | -830 | 85.118 | 387.46 | 341.49 | 324.16 | 1691.1 |
| nfactor | - | 1.1339 | 0.04675 | 0.17532 | -0.059128 | 0.79253 | 1.522 | 1.4384 | 1.1863 |
| voff | V | -0.081235 | -0.0013433 | -0.014397 | -0.001512 | -0.15203 | -0.10056 | -0.11128 | -0.084901 |
| eta0 | - | 2.233 | -0.014081 | -1.1874 | 0.071768 | 1.1913 | 2 | 2e-09 | 2 |
| pclm | - | -0.48453 | 1.042 | -0 | 0 | 10 | 10 | 0.05 | 0.05 |
| pdiblc2 | - | 0.010977 | 0.0028018 | -0.0016168 | 0.0025111 | 0.08492 | 0.043809 | 0.011779 | 0.01235 |
| keta | 1/V | 0.030061 | -0.013613 | -0.0062506 | 0.0039113 | -0.042865 | -0.10041 | 0.014868 | 0.022246 |
| a0 | - | 0.66002 | -0.065596 | -0.21719 | 0.021585 | 5e-09 | 5.3292e-09 | 0.22764 | 0.58593 |
| dvt0 | - | -0.07238 | 0.1411 | 0.036346 | -0.070852 | 0.038517 | 1.2146 | 2e-08 | 2e-08 |
| nlx | m | 1.073e-07 | -6.8515e-09 | 1.3984e-07 | 7.9691e-10 | 3.244e-07 | 6.7372e-08 | 3.7511e-07 | 1.313e-07 |
| k3 | - | 85.667 | -10.32 | -54.281 | 5.3007 | -20 | -18.357 | -19.373 | 70.257 |
