# sky130 pfet_01v8_hvt

Written by `muster-card check sky130` at commit 56d4f08, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__pfet_01v8_hvt`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 78.2% at 0.6/0.18 um, sweep 3, Vgs -1.025 V, Vds -1.8 V, Vbs 1.125 V (bound 5%), and below threshold 0.662 decades at 0.45/0.25 um, sweep 3, Vgs -0.35 V, Vds -1.8 V, Vbs 0 V (bound 0.03 decades). The smallest channel current judged is 1.04e-13 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 57.1% at 1/0.15 um, sweep 1, Vgs -0.9 V, Vds -0.05 V, Vbs 0 V, and below threshold 0.55 decades at 0.7/0.15 um, sweep 1, Vgs -0.7 V, Vds -0.05 V, Vbs 1.8 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 2426 | % | 60.3 | 8.73 |
| linear | training | 1829 | % | 63.4 | 8.06 |
| linear | tuning | 422 | % | 57.1 | 14.6 |
| saturation | heldout | 7703 | % | 78.2 | 9.26 |
| saturation | training | 4768 | % | 78 | 8.69 |
| saturation | tuning | 1090 | % | 44 | 7.18 |
| subthreshold | heldout | 3422 | decades | 0.662 | 0.121 |
| subthreshold | training | 3244 | decades | 0.713 | 0.107 |
| subthreshold | tuning | 454 | decades | 0.55 | 0.119 |

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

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

## Design targets at the proof cells' sizes

On-current is at |Vgs| = |Vds| = Vdd and zero body bias (target 2.5%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1.5%).

| w_um | l_um | kit_on_uA | card_on_uA | on_error_pct | kit_cgg_fF | card_cgg_fF | cgg_error_pct |
|---|---|---|---|---|---|---|---|
| 0.7 | 0.15 | 93.64 | 92.99 | -0.69 | 0.944 | 0.944 | -0.03 |
| 0.79 | 0.15 | 105.95 | 106.10 | +0.15 | 1.066 | 1.065 | -0.02 |
| 1 | 0.15 | 133.73 | 136.07 | +1.75 | 1.348 | 1.348 | +0.00 |

## Stages

| stage | pass | points | evaluations | end state | rms ln error |
|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 8 | converged | 7.211e-05 |
| 1 threshold and body | 1 | 110 | 200 | converged | 0.001676 |
| 2 short channel | 1 | 1779 | 432 | converged | 0.1211 |
| 3 narrow width | 1 | 2816 | 235 | converged | 0.4323 |
| 4 output resistance | 1 | 6920 | 600 | stopped at its count | 0.3274 |
| 1 threshold and body | 2 | 110 | 180 | converged | 0.00455 |
| 2 short channel | 2 | 1779 | 288 | converged | 0.1113 |
| 3 narrow width | 2 | 2816 | 121 | converged | 0.4207 |
| 4 output resistance | 2 | 6920 | 600 | stopped at its count | 0.3457 |
| 1 threshold and body | 3 | 110 | 141 | converged | 0.005038 |
| 2 short channel | 3 | 1779 | 144 | converged | 0.1101 |
| 3 narrow width | 3 | 2816 | 212 | converged | 0.2343 |
| 4 output resistance | 3 | 6920 | 225 | converged | 0.1268 |
| 5 charge | 1 | 220 | 100 | converged | 0.07548 |

## Fitted parameters

| parameter | value | unit | stage |
|---|---|---|---|
| tox | 4.29856e-09 | m | 0 |
| vth0 | -1.07015 | V | 1 |
| k1 | 0.567591 | V^0.5 | 1 |
| k2 | -0.0147352 | - | 1 |
| u0 | 0.0130636 | m^2/Vs | 1 |
| ua | 6.33495e-10 | m/V | 1 |
| ub | 7.14732e-31 | (m/V)^2 | 1 |
| uc | -1.55016e-10 | m/V^2 | 1 |
| voff | -0.197835 | V | 1 |
| nfactor | 0.998873 | - | 1 |
| lint | -7.14477e-09 | m | 2 |
| dvt0 | 1.66982 | - | 2 |
| dvt1 | 0.317607 | - | 2 |
| dvt2 | 0.00234766 | 1/V | 2 |
| nlx | 1.312e-27 | m | 2 |
| eta0 | 0.183172 | - | 2 |
| etab | -0.0421692 | 1/V | 2 |
| dsub | 0.562845 | - | 2 |
| cdsc | 0.00318312 | F/m^2 | 2 |
| cdscd | -0.000951744 | F/(V m^2) | 2 |
| vsat | 300000 | m/s | 2 |
| a0 | 2.76184 | - | 2 |
| ags | 1.28035 | 1/V | 2 |
| keta | -0.0623463 | 1/V | 2 |
| rdsw | 533.716 | ohm um | 2 |
| prwg | 0.70336 | 1/V | 2 |
| prwb | -0.3 | 1/V^0.5 | 2 |
| wint | 6.09941e-08 | m | 3 |
| k3 | -9.65591 | - | 3 |
| k3b | 1.67976 | 1/V | 3 |
| w0 | 1e-08 | m | 3 |
| dwg | -2e-08 | m/V | 3 |
| dwb | -2e-08 | m/V^0.5 | 3 |
| dvt0w | -2.55034 | - | 3 |
| dvt1w | 2.13958e+06 | 1/m | 3 |
| dvt2w | 0.11092 | 1/V | 3 |
| pclm | 0.694103 | - | 4 |
| pdiblc1 | 8.77282e-11 | - | 4 |
| pdiblc2 | 0.00460261 | - | 4 |
| pdiblcb | -0.362244 | 1/V | 4 |
| drout | 4.9902 | - | 4 |
| pscbe1 | 8.94277e+09 | V/m | 4 |
| pscbe2 | 1.32688e-09 | m/V | 4 |
| pvag | 9.39041 | - | 4 |
| a1 | 4.63793e-15 | 1/V | 4 |
| a2 | 0.2 | - | 4 |
| cgso | 2.4306e-10 | F/m | 5 |
| cgdo | 7.61475e-11 | F/m | 5 |
| cgbo | 0 | F/m | 5 |
| cf | 0 | F/m | 5 |
| dlc | 6.14629e-09 | m | 5 |
| dwc | -1.33005e-10 | m | 5 |
| clc | 1.39457e-16 | m | 5 |
| cle | 2 | - | 5 |
| ckappa | 0.6 | V | 5 |
| cj | 0.001 | F/m^2 | 5 |
| mj | 0.4 | - | 5 |
| pb | 0.8 | V | 5 |
| cjsw | 2e-10 | F/m | 5 |
| mjsw | 0.3 | - | 5 |
| pbsw | 0.8 | V | 5 |
| cjswg | 1.49231e-10 | F/m | 5 |
| mjswg | 0.0891844 | - | 5 |
| pbswg | 1.5 | V | 5 |
| js | 1e-06 | A/m^2 | 5 |
| jsw | 1e-12 | A/m | 5 |
