# sky130 pfet_01v8_hvt

Written by `muster-card check sky130` at commit 183b3c7, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__pfet_01v8_hvt`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 76.3% at 0.6/0.18 um, sweep 3, Vgs -1 V, Vds -1.8 V, Vbs 0.9 V (bound 5%), and below threshold 0.648 decades at 0.45/0.25 um, sweep 3, Vgs -0.35 V, Vds -1.8 V, Vbs 0 V (bound 0.03 decades). The smallest channel current judged is 1.04e-13 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 57.4% at 1/0.15 um, sweep 1, Vgs -0.9 V, Vds -0.05 V, Vbs 0 V, and below threshold 0.551 decades at 0.7/0.15 um, sweep 1, Vgs -0.7 V, Vds -0.05 V, Vbs 1.8 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 2422 | % | 60.5 | 8.68 |
| linear | training | 1828 | % | 63.7 | 8.1 |
| linear | tuning | 422 | % | 57.4 | 14.6 |
| saturation | heldout | 7707 | % | 76.3 | 9.13 |
| saturation | training | 4769 | % | 74.8 | 8.72 |
| saturation | tuning | 1090 | % | 46.7 | 7.07 |
| subthreshold | heldout | 3422 | decades | 0.648 | 0.121 |
| subthreshold | training | 3244 | decades | 0.714 | 0.108 |
| subthreshold | tuning | 454 | decades | 0.551 | 0.124 |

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
| 0.7 | 0.15 | 93.64 | 92.32 | -1.40 | 0.944 | 0.944 | -0.05 |
| 0.79 | 0.15 | 105.95 | 105.34 | -0.57 | 1.066 | 1.065 | -0.04 |
| 1 | 0.15 | 133.73 | 135.09 | +1.02 | 1.348 | 1.348 | -0.01 |

## Stages

| stage | pass | points | evaluations | end state | rms ln error |
|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 8 | converged | 7.211e-05 |
| 1 threshold and body | 1 | 110 | 200 | converged | 0.001676 |
| 2 short channel | 1 | 1779 | 432 | converged | 0.1211 |
| 3 narrow width | 1 | 2816 | 235 | converged | 0.4323 |
| 4 output resistance | 1 | 7786 | 600 | stopped at its count | 0.3238 |
| 1 threshold and body | 2 | 110 | 180 | converged | 0.004551 |
| 2 short channel | 2 | 1779 | 324 | converged | 0.1112 |
| 3 narrow width | 2 | 2816 | 141 | converged | 0.4206 |
| 4 output resistance | 2 | 7786 | 600 | stopped at its count | 0.3399 |
| 1 threshold and body | 3 | 110 | 132 | converged | 0.005078 |
| 2 short channel | 3 | 1779 | 162 | converged | 0.1099 |
| 3 narrow width | 3 | 2816 | 212 | converged | 0.2343 |
| 4 output resistance | 3 | 7786 | 600 | stopped at its count | 0.1237 |
| 5 charge | 1 | 220 | 100 | converged | 0.07507 |

## Fitted parameters

| parameter | value | unit | stage |
|---|---|---|---|
| tox | 4.29856e-09 | m | 0 |
| vth0 | -1.07001 | V | 1 |
| k1 | 0.567938 | V^0.5 | 1 |
| k2 | -0.0147889 | - | 1 |
| u0 | 0.0130561 | m^2/Vs | 1 |
| ua | 6.32314e-10 | m/V | 1 |
| ub | 3.74199e-36 | (m/V)^2 | 1 |
| uc | -1.55541e-10 | m/V^2 | 1 |
| voff | -0.197831 | V | 1 |
| nfactor | 0.998465 | - | 1 |
| lint | -6.41956e-09 | m | 2 |
| dvt0 | 1.64713 | - | 2 |
| dvt1 | 0.317721 | - | 2 |
| dvt2 | 0.0012807 | 1/V | 2 |
| nlx | 1.13054e-33 | m | 2 |
| eta0 | 0.177403 | - | 2 |
| etab | -0.0436516 | 1/V | 2 |
| dsub | 0.561686 | - | 2 |
| cdsc | 0.00315787 | F/m^2 | 2 |
| cdscd | -0.000950326 | F/(V m^2) | 2 |
| vsat | 300000 | m/s | 2 |
| a0 | 2.80447 | - | 2 |
| ags | 1.28293 | 1/V | 2 |
| keta | -0.0659166 | 1/V | 2 |
| rdsw | 622.39 | ohm um | 2 |
| prwg | 0.471161 | 1/V | 2 |
| prwb | -0.3 | 1/V^0.5 | 2 |
| wint | 6.10802e-08 | m | 3 |
| k3 | -9.66578 | - | 3 |
| k3b | 1.66544 | 1/V | 3 |
| w0 | 1e-08 | m | 3 |
| dwg | -2e-08 | m/V | 3 |
| dwb | -2e-08 | m/V^0.5 | 3 |
| dvt0w | -2.54604 | - | 3 |
| dvt1w | 2.15827e+06 | 1/m | 3 |
| dvt2w | 0.110971 | 1/V | 3 |
| pclm | 0.90419 | - | 4 |
| pdiblc1 | 2.82968e-08 | - | 4 |
| pdiblc2 | 0.00549732 | - | 4 |
| pdiblcb | 0.166989 | 1/V | 4 |
| drout | 5 | - | 4 |
| pscbe1 | 1.34277e+09 | V/m | 4 |
| pscbe2 | 3.52773e-06 | m/V | 4 |
| pvag | 18.6945 | - | 4 |
| a1 | 0.000132008 | 1/V | 4 |
| a2 | 0.200071 | - | 4 |
| cgso | 2.40419e-10 | F/m | 5 |
| cgdo | 7.61409e-11 | F/m | 5 |
| cgbo | 0 | F/m | 5 |
| cf | 0 | F/m | 5 |
| dlc | 5.97478e-09 | m | 5 |
| dwc | -9.48198e-11 | m | 5 |
| clc | 1.4088e-16 | m | 5 |
| cle | 2 | - | 5 |
| ckappa | 0.6 | V | 5 |
| cj | 0.001 | F/m^2 | 5 |
| mj | 0.4 | - | 5 |
| pb | 0.8 | V | 5 |
| cjsw | 2e-10 | F/m | 5 |
| mjsw | 0.3 | - | 5 |
| pbsw | 0.8 | V | 5 |
| cjswg | 1.49222e-10 | F/m | 5 |
| mjswg | 0.0891085 | - | 5 |
| pbswg | 1.5 | V | 5 |
| js | 1e-06 | A/m^2 | 5 |
| jsw | 1e-12 | A/m | 5 |
