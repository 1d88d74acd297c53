# sky130 nfet_01v8

Written by `muster-card check sky130` at commit 56d4f08, from the card that `muster-card fit sky130` wrote and the kit runs of `muster-card measure sky130`. The kit device is `sky130_fd_pr__nfet_01v8`.

The card is not released (listed in signoff/pending). On held-out points the worst error above threshold is 94.1% at 0.45/0.25 um, sweep 3, Vgs 0.8 V, Vds 1.8 V, Vbs -1.8 V (bound 5%), and below threshold 1.47 decades at 0.45/0.25 um, sweep 3, Vgs 0.5 V, Vds 1.8 V, Vbs -1.8 V (bound 0.03 decades). The smallest channel current judged is 8.49e-14 A.

The proof cells' sizes at the training biases are a tuning set: the design targets below look at them, so they are judged apart, against the same bounds. There the worst error above threshold is 39.1% at 0.52/0.15 um, sweep 1, Vgs 0.9 V, Vds 0.05 V, Vbs -1.8 V, and below threshold 0.789 decades at 0.52/0.15 um, sweep 3, Vgs 0.25 V, Vds 1.8 V, Vbs -1.8 V.

## Error per region

Errors are ngspice on the written card against the kit instance's channel current. Subthreshold points are judged in decades of current, the others in percent. Training points are those the fit saw.

| region | points | count | unit | worst | median |
|---|---|---|---|---|---|
| linear | heldout | 3169 | % | 72 | 3.28 |
| linear | training | 2718 | % | 42.3 | 2.93 |
| linear | tuning | 272 | % | 14.8 | 6.46 |
| saturation | heldout | 8154 | % | 94.1 | 4.06 |
| saturation | training | 5715 | % | 59 | 3.36 |
| saturation | tuning | 734 | % | 39.1 | 3.37 |
| subthreshold | heldout | 2860 | decades | 1.47 | 0.117 |
| subthreshold | training | 2578 | decades | 1.01 | 0.0925 |
| subthreshold | tuning | 365 | decades | 0.789 | 0.168 |

The reference paper's figures were measured on silicon and are shown for comparison only: 1.84% (Ids-Vds), 2.24% (Ids-Vgs) and 5.0% across geometries.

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

## Design targets at the proof cells' sizes

On-current is at |Vgs| = |Vds| = Vdd and zero body bias (target 2.5%), and gate capacitance is Cgg at |Vgs| = Vdd and Vds = 0 (target 1.5%).

| w_um | l_um | kit_on_uA | card_on_uA | on_error_pct | kit_cgg_fF | card_cgg_fF | cgg_error_pct |
|---|---|---|---|---|---|---|---|
| 0.52 | 0.15 | 229.74 | 216.93 | -5.58 | 0.788 | 0.793 | +0.67 |
| 0.65 | 0.15 | 296.14 | 282.46 | -4.62 | 0.985 | 0.991 | +0.67 |

## Stages

| stage | pass | points | evaluations | end state | rms ln error |
|---|---|---|---|---|---|
| 0 oxide | 1 | 2 | 11 | converged | 5.946e-05 |
| 1 threshold and body | 1 | 163 | 160 | converged | 0.001967 |
| 2 short channel | 1 | 2345 | 379 | converged | 0.08216 |
| 3 narrow width | 1 | 3586 | 254 | converged | 0.1382 |
| 4 output resistance | 1 | 7561 | 245 | converged | 0.09596 |
| 1 threshold and body | 2 | 163 | 70 | converged | 0.002249 |
| 2 short channel | 2 | 2345 | 252 | converged | 0.0695 |
| 3 narrow width | 2 | 3586 | 90 | converged | 0.1218 |
| 4 output resistance | 2 | 7561 | 600 | stopped at its count | 0.09384 |
| 1 threshold and body | 3 | 163 | 81 | converged | 0.002416 |
| 2 short channel | 3 | 2345 | 252 | converged | 0.06813 |
| 3 narrow width | 3 | 3586 | 90 | converged | 0.1197 |
| 4 output resistance | 3 | 7561 | 600 | stopped at its count | 0.09162 |
| 5 charge | 1 | 300 | 120 | converged | 0.01281 |

## Fitted parameters

| parameter | value | unit | stage |
|---|---|---|---|
| tox | 4.11782e-09 | m | 0 |
| vth0 | 0.501448 | V | 1 |
| k1 | 0.58584 | V^0.5 | 1 |
| k2 | -0.047574 | - | 1 |
| u0 | 0.0279805 | m^2/Vs | 1 |
| ua | -9.29616e-10 | m/V | 1 |
| ub | 1.63358e-18 | (m/V)^2 | 1 |
| uc | 5.58813e-11 | m/V^2 | 1 |
| voff | -0.0880527 | V | 1 |
| nfactor | 2.15923 | - | 1 |
| lint | 9.06348e-09 | m | 2 |
| dvt0 | 4.09155 | - | 2 |
| dvt1 | 1.13506 | - | 2 |
| dvt2 | -0.113922 | 1/V | 2 |
| nlx | 1.13421e-07 | m | 2 |
| eta0 | 1.97898 | - | 2 |
| etab | -1 | 1/V | 2 |
| dsub | 2 | - | 2 |
| cdsc | 0.0037838 | F/m^2 | 2 |
| cdscd | 0.00515017 | F/(V m^2) | 2 |
| vsat | 95713.3 | m/s | 2 |
| a0 | 1.32667 | - | 2 |
| ags | 0.628882 | 1/V | 2 |
| keta | -0.0114988 | 1/V | 2 |
| rdsw | 318.198 | ohm um | 2 |
| prwg | -0.303823 | 1/V | 2 |
| prwb | -0.3 | 1/V^0.5 | 2 |
| wint | 1.66996e-08 | m | 3 |
| k3 | 200 | - | 3 |
| k3b | 3.80999 | 1/V | 3 |
| w0 | 1.90562e-05 | m | 3 |
| dwg | 2e-08 | m/V | 3 |
| dwb | -8.09455e-09 | m/V^0.5 | 3 |
| dvt0w | -0.188019 | - | 3 |
| dvt1w | 398064 | 1/m | 3 |
| dvt2w | 0.160405 | 1/V | 3 |
| pclm | 1.73936 | - | 4 |
| pdiblc1 | 1.99642 | - | 4 |
| pdiblc2 | 0.00630063 | - | 4 |
| pdiblcb | -0.986134 | 1/V | 4 |
| drout | 1.53484 | - | 4 |
| pscbe1 | 1.7365e+09 | V/m | 4 |
| pscbe2 | 5.54305e-05 | m/V | 4 |
| pvag | 0.0882967 | - | 4 |
| a1 | 0.94204 | 1/V | 4 |
| a2 | 0.2 | - | 4 |
| cgso | 2.55943e-10 | F/m | 5 |
| cgdo | 2.48505e-10 | F/m | 5 |
| cgbo | 0 | F/m | 5 |
| cf | 0 | F/m | 5 |
| dlc | 9.90319e-09 | m | 5 |
| dwc | -1.32789e-10 | m | 5 |
| clc | 2.43718e-08 | m | 5 |
| cle | 0.610455 | - | 5 |
| ckappa | 0.6 | V | 5 |
| cj | 0.001 | F/m^2 | 5 |
| mj | 0.4 | - | 5 |
| pb | 0.8 | V | 5 |
| cjsw | 2e-10 | F/m | 5 |
| mjsw | 0.3 | - | 5 |
| pbsw | 0.8 | V | 5 |
| cjswg | 2.01971e-10 | F/m | 5 |
| mjswg | 0.883166 | - | 5 |
| pbswg | 1.5 | V | 5 |
| js | 1e-06 | A/m^2 | 5 |
| jsw | 1e-12 | A/m | 5 |
