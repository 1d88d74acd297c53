# sg13g2 size floor

Written by `muster-card floor sg13g2` at commit c713e1f, run on 2026-12-21, from the cards of `muster-card fit sg13g2` and the kit runs of `muster-card measure sg13g2`.

The floor of a size is the worst error that a card of the same form reaches on that size alone. Starting from the family's card, all 49 stage 1 to 4 parameters are fitted to the size's usable points (both bias plans, all four sweeps) in passes of plain least squares (6,000 evaluations), Lp at p = 4 (6,000 evaluations), Lp at p = 8 (6,000 evaluations), each from the end of the one before, at most 18,000 evaluations in all. The passes weigh the errors as stage 4a does, and the Lp passes scale them so that a point at either bound has a residual of one. Every count is fixed, and the end state lists the passes in order, each stopped at its count or converged. The floor is the card or pass end whose larger worst error over its bound is least, and the table names it.

Errors are the Python model's channel current against the kit's, in percent above threshold and in decades below it, with regions split at the kit's constant-current threshold. The card columns judge the family's card on the same points, so they can differ from the check step's held-out figures, which come from ngspice at the held-out biases alone. A size meets when the card is within both bounds. It is a scaling miss when the card misses but the floor is within both bounds, so the form can follow the kit there and the card's size dependence is what misses. It is a form miss when the floor itself misses a bound.

## lv_nmos

The card is build/cards/sg13g2/lv_nmos.lib (sha256 a26177ba6f88f9d2), judged against 5% above threshold and 0.03 decades below. The study covers every size of the device list: 0 meet, 0 are scaling misses and 35 form misses.

| size (um) | set | points above/below | card above (%) | card below (decades) | floor above (%) | floor below (decades) | floor from | evaluations | end state | mark |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.15/0.13 | training | 546/119 | 33.47 | 0.276 | 8.96 | 0.061 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.15/0.15 | training | 554/113 | 23.84 | 0.218 | 7.55 | 0.052 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.15/0.18 | training | 563/108 | 20.67 | 0.196 | 7.73 | 0.049 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.15/0.25 | training | 578/97 | 15.46 | 0.163 | 7.90 | 0.050 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.15/0.35 | training | 588/89 | 11.41 | 0.161 | 9.43 | 0.054 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.15/0.5 | training | 596/84 | 11.32 | 0.190 | 7.05 | 0.045 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.15/1 | training | 606/74 | 10.46 | 0.150 | 6.92 | 0.043 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.15/2 | training | 612/68 | 17.91 | 0.128 | 6.17 | 0.041 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.25/2 | training | 609/71 | 13.49 | 0.113 | 6.82 | 0.043 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.3/0.13 | training | 541/127 | 29.11 | 0.227 | 10.14 | 0.056 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.4/2 | training | 608/72 | 10.56 | 0.113 | 7.33 | 0.045 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.5/0.13 | training | 542/129 | 23.80 | 0.198 | 10.24 | 0.052 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.8/2 | training | 607/73 | 10.50 | 0.150 | 7.36 | 0.046 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 1/0.13 | training | 544/130 | 16.60 | 0.161 | 10.83 | 0.062 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 2/0.13 | training | 548/127 | 12.84 | 0.224 | 10.56 | 0.059 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 2/2 | training | 608/72 | 11.15 | 0.160 | 8.04 | 0.046 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/0.13 | training | 553/124 | 18.31 | 0.244 | 10.20 | 0.058 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/0.15 | training | 560/118 | 14.67 | 0.232 | 13.43 | 0.093 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/0.18 | training | 569/111 | 14.90 | 0.183 | 12.85 | 0.088 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/0.25 | training | 581/99 | 14.68 | 0.211 | 12.47 | 0.078 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/0.35 | training | 590/91 | 16.05 | 0.215 | 8.21 | 0.051 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/0.5 | training | 598/83 | 14.60 | 0.173 | 8.02 | 0.047 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/1 | training | 606/75 | 13.85 | 0.163 | 7.45 | 0.045 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/2 | training | 613/68 | 12.55 | 0.132 | 7.73 | 0.044 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.55/0.13 | tuning | 543/129 | 22.61 | 0.196 | 10.47 | 0.051 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.74/0.13 | tuning | 543/130 | 18.88 | 0.162 | 10.36 | 0.051 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.2/0.3 | held-out | 582/94 | 25.84 | 0.149 | 8.00 | 0.049 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.22/0.7 | held-out | 598/82 | 12.27 | 0.145 | 11.16 | 0.080 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.3/0.45 | held-out | 590/90 | 20.62 | 0.175 | 9.58 | 0.068 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.42/0.13 | held-out | 541/129 | 25.98 | 0.219 | 10.20 | 0.054 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.6/0.16 | held-out | 553/121 | 40.12 | 0.286 | 9.36 | 0.052 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 1/0.7 | held-out | 598/82 | 24.97 | 0.222 | 8.00 | 0.047 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 1.5/0.13 | held-out | 546/129 | 14.29 | 0.202 | 10.62 | 0.059 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 2/0.3 | held-out | 583/97 | 19.71 | 0.225 | 12.91 | 0.080 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 3/1.2 | held-out | 606/75 | 21.51 | 0.195 | 7.92 | 0.047 | p = 8 | 18000 | stopped, stopped, stopped | form miss |

## lv_pmos

The card is build/cards/sg13g2/lv_pmos.lib (sha256 0c8a6e331c690082), judged against 5% above threshold and 0.03 decades below. The study covers every size of the device list: 0 meet, 0 are scaling misses and 35 form misses.

| size (um) | set | points above/below | card above (%) | card below (decades) | floor above (%) | floor below (decades) | floor from | evaluations | end state | mark |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.15/0.13 | training | 542/122 | 17.50 | 0.489 | 8.90 | 0.061 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.15/0.15 | training | 541/123 | 6.81 | 0.154 | 8.52 | 0.058 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.15/0.18 | training | 540/123 | 9.54 | 0.245 | 7.75 | 0.055 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.15/0.25 | training | 542/121 | 11.94 | 0.373 | 7.78 | 0.054 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.15/0.35 | training | 547/111 | 9.91 | 0.362 | 9.48 | 0.083 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.15/0.5 | training | 548/107 | 6.87 | 0.269 | 6.02 | 0.045 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.15/1 | training | 552/99 | 12.24 | 0.100 | 7.00 | 0.049 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.15/2 | training | 557/87 | 12.51 | 0.207 | 6.76 | 0.047 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.25/2 | training | 557/89 | 10.71 | 0.121 | 6.71 | 0.053 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.3/0.13 | training | 529/144 | 20.35 | 0.435 | 7.93 | 0.054 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.4/2 | training | 557/86 | 9.36 | 0.111 | 6.60 | 0.047 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.5/0.13 | training | 533/140 | 14.35 | 0.373 | 8.18 | 0.055 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.8/2 | training | 556/86 | 7.45 | 0.127 | 6.30 | 0.045 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 1/0.13 | training | 538/135 | 14.55 | 0.176 | 8.74 | 0.058 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 2/0.13 | training | 539/132 | 10.24 | 0.250 | 8.43 | 0.053 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 2/2 | training | 552/88 | 7.00 | 0.136 | 6.11 | 0.043 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/0.13 | training | 539/131 | 11.92 | 0.260 | 9.94 | 0.067 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/0.15 | training | 537/129 | 13.28 | 0.200 | 9.01 | 0.058 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/0.18 | training | 539/122 | 16.04 | 0.174 | 8.45 | 0.057 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/0.25 | training | 541/114 | 13.77 | 0.154 | 8.34 | 0.053 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/0.35 | training | 546/107 | 10.14 | 0.221 | 7.50 | 0.043 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/0.5 | training | 547/106 | 8.04 | 0.270 | 8.98 | 0.069 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/1 | training | 548/95 | 7.61 | 0.248 | 6.19 | 0.044 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/2 | training | 551/89 | 8.35 | 0.196 | 6.11 | 0.043 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.84/0.13 | tuning | 536/137 | 15.36 | 0.225 | 8.59 | 0.057 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 1.12/0.13 | tuning | 538/134 | 13.86 | 0.186 | 8.45 | 0.054 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.2/0.3 | held-out | 543/117 | 19.05 | 0.350 | 7.72 | 0.051 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.22/0.7 | held-out | 551/101 | 6.82 | 0.175 | 10.93 | 0.079 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.3/0.45 | held-out | 548/107 | 9.58 | 0.280 | 7.04 | 0.043 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.42/0.13 | held-out | 533/140 | 12.07 | 0.413 | 7.95 | 0.055 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.6/0.16 | held-out | 537/130 | 14.28 | 0.230 | 7.97 | 0.055 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 1/0.7 | held-out | 550/103 | 9.66 | 0.180 | 7.47 | 0.045 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 1.5/0.13 | held-out | 539/132 | 11.90 | 0.222 | 8.48 | 0.053 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 2/0.3 | held-out | 544/110 | 15.46 | 0.194 | 7.78 | 0.044 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 3/1.2 | held-out | 550/93 | 6.90 | 0.198 | 6.79 | 0.044 | p = 8 | 18000 | stopped, stopped, stopped | form miss |

## Stability of the fit

Each family was fitted again, stages 0 to 5, with every stage 1 to 4 start value moved by 1e-9 of itself (a start value of zero stays zero), into a scratch build. Both cards are judged by the check step on the held-out points (ngspice on the card), and the moves are the nudged card's figures less the card's.

| family | card above (%) | nudged above (%) | move (%) | card below (decades) | nudged below (decades) | move (decades) | same card |
|---|---|---|---|---|---|---|---|
| lv_nmos | 40.12 | 40.12 | +0.00283 | 0.2858 | 0.2858 | +2.4e-05 | no |
| lv_pmos | 19.41 | 19.40 | -0.00468 | 0.4579 | 0.4575 | -0.000348 | no |
