# sky130 pfet_01v8_hvt

Written by `muster-card check sky130` at commit d19d6a9 with uncommitted changes, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__pfet_01v8_hvt`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 122% at 0.6/0.18 um, sweep 3, Vgs -1.1 V, Vds -1.8 V, Vbs 1.8 V (bound 5%), and below threshold 0.955 decades at 5/0.15 um, sweep 1, Vgs -0.225 V, Vds -0.05 V, Vbs 0.225 V (bound 0.03 decades). The smallest channel current judged is 1.04e-13 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 63.6% at 1/0.15 um, sweep 2, Vgs -1 V, Vds -0.2 V, Vbs 0 V, and below threshold 0.746 decades at 1/0.15 um, sweep 1, Vgs -0.2 V, Vds -0.05 V, Vbs 0 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 2542 | % | 70.9 | 10.9 |
| linear | training | 1879 | % | 88.3 | 10.8 |
| linear | tuning | 445 | % | 61 | 15.1 |
| saturation | heldout | 7587 | % | 122 | 11.5 |
| saturation | training | 4718 | % | 106 | 11.9 |
| saturation | tuning | 1067 | % | 63.6 | 8.65 |
| subthreshold | heldout | 3422 | decades | 0.955 | 0.164 |
| subthreshold | training | 3244 | decades | 0.909 | 0.158 |
| subthreshold | tuning | 454 | decades | 0.746 | 0.192 |

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

## The kit's own jumps across its bin edges

The kit's binned model is not continuous, so no continuous card can follow it closer than half of each jump. Each row compares two sizes 0.5% either side of a bin edge at the same biases, in decades below threshold and in percent above it.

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
| 0.7 | 0.15 | 93.64 | 99.01 | +5.74 | 0.944 | 0.927 | -1.81 |
| 0.79 | 0.15 | 105.95 | 112.47 | +6.16 | 1.066 | 1.048 | -1.67 |
| 1 | 0.15 | 133.73 | 143.38 | +7.21 | 1.348 | 1.328 | -1.45 |

## Stages

| stage | pass | points | evaluations | end state | rms ln error |
|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 8 | converged | 7.211e-05 |
| 1 threshold and body | 1 | 110 | 150 | converged | 0.1099 |
| 2 short channel | 1 | 1779 | 666 | converged | 0.2041 |
| 3 narrow width | 1 | 2816 | 316 | converged | 0.4452 |
| 4 output resistance | 1 | 7786 | 600 | stopped at its count | 0.3284 |
| 1 threshold and body | 2 | 110 | 170 | converged | 0.1154 |
| 2 short channel | 2 | 1779 | 324 | converged | 0.2077 |
| 3 narrow width | 2 | 2816 | 233 | converged | 0.4413 |
| 4 output resistance | 2 | 7786 | 600 | stopped at its count | 0.3376 |
| 1 threshold and body | 3 | 110 | 140 | converged | 0.1175 |
| 2 short channel | 3 | 1779 | 216 | converged | 0.2075 |
| 3 narrow width | 3 | 2816 | 222 | converged | 0.2897 |
| 4 output resistance | 3 | 7786 | 286 | converged | 0.1751 |
| 5 charge | 1 | 252 | 160 | stopped at its count | 0.07522 |

## Fitted parameters

| parameter | value | unit | stage |
|---|---|---|---|
| tox | 4.29856e-09 | m | 0 |
| vth0 | -0.9 | V | 1 |
| k1 | 0.734192 | V^0.5 | 1 |
| k2 | -0.0767979 | - | 1 |
| u0 | 0.002 | m^2/Vs | 1 |
| ua | -1.20136e-09 | m/V | 1 |
| ub | 2.58696e-39 | (m/V)^2 | 1 |
| uc | -2.4984e-10 | m/V^2 | 1 |
| voff | -0.018477 | V | 1 |
| nfactor | 2.73366 | - | 1 |
| lint | 2.55622e-08 | m | 2 |
| dvt0 | 1.15549 | - | 2 |
| dvt1 | 0.363565 | - | 2 |
| dvt2 | -0.0908961 | 1/V | 2 |
| nlx | 5.31402e-25 | m | 2 |
| eta0 | 0.0504513 | - | 2 |
| etab | -0.0126253 | 1/V | 2 |
| dsub | 0.449996 | - | 2 |
| cdsc | 0.00145491 | F/m^2 | 2 |
| cdscd | -0.000159132 | F/(V m^2) | 2 |
| vsat | 300000 | m/s | 2 |
| a0 | 4.28283 | - | 2 |
| ags | 0.907924 | 1/V | 2 |
| keta | 0.0278655 | 1/V | 2 |
| rdsw | 2000 | ohm um | 2 |
| prwg | -0.326211 | 1/V | 2 |
| prwb | -0.3 | 1/V^0.5 | 2 |
| wint | 4.13026e-08 | m | 3 |
| k3 | -11.6462 | - | 3 |
| k3b | 1.6493 | 1/V | 3 |
| w0 | 1e-08 | m | 3 |
| dwg | -2e-08 | m/V | 3 |
| dwb | -2e-08 | m/V^0.5 | 3 |
| dvt0w | -2.33704 | - | 3 |
| dvt1w | 2.78462e+06 | 1/m | 3 |
| dvt2w | 0.136094 | 1/V | 3 |
| pclm | 0.05 | - | 4 |
| pdiblc1 | 1.23914e-09 | - | 4 |
| pdiblc2 | 0.0107619 | - | 4 |
| pdiblcb | 0.454915 | 1/V | 4 |
| drout | 4.84495 | - | 4 |
| pscbe1 | 5.56793e+09 | V/m | 4 |
| pscbe2 | 5.5384e-09 | m/V | 4 |
| pvag | 20 | - | 4 |
| a1 | 3.00345e-13 | 1/V | 4 |
| a2 | 0.2 | - | 4 |
| cgso | 1.7333e-10 | F/m | 5 |
| cgdo | 7.74471e-11 | F/m | 5 |
| cgbo | 0 | F/m | 5 |
| cf | 0 | F/m | 5 |
| dlc | 3.04973e-09 | m | 5 |
| dwc | 3.41837e-09 | m | 5 |
| clc | 3.46053e-13 | m | 5 |
| cle | 1.97765 | - | 5 |
| ckappa | 0.6 | V | 5 |
| cj | 0.001 | F/m^2 | 5 |
| mj | 0.4 | - | 5 |
| pb | 0.8 | V | 5 |
| cjsw | 2e-10 | F/m | 5 |
| mjsw | 0.3 | - | 5 |
| pbsw | 0.8 | V | 5 |
| cjswg | 1.51405e-10 | F/m | 5 |
| mjswg | 0.106998 | - | 5 |
| pbswg | 1.5 | V | 5 |
| js | 1e-06 | A/m^2 | 5 |
| jsw | 1e-12 | A/m | 5 |
