# sky130 size floor

Written by `muster-card floor sky130` at commit c713e1f, run on 2026-12-21, from the cards of `muster-card fit sky130` and the kit runs of `muster-card measure sky130`.

The floor of a size is the worst error that a card of the same form reaches on that size alone. Starting from the family's card, all 49 stage 1 to 4 parameters are fitted to the size's usable points (both bias plans, all four sweeps) in passes of plain least squares (6,000 evaluations), Lp at p = 4 (6,000 evaluations), Lp at p = 8 (6,000 evaluations), each from the end of the one before, at most 18,000 evaluations in all. The passes weigh the errors as stage 4a does, and the Lp passes scale them so that a point at either bound has a residual of one. Every count is fixed, and the end state lists the passes in order, each stopped at its count or converged. The floor is the card or pass end whose larger worst error over its bound is least, and the table names it.

Errors are the Python model's channel current against the kit's, in percent above threshold and in decades below it, with regions split at the kit's constant-current threshold. The card columns judge the family's card on the same points, so they can differ from the check step's held-out figures, which come from ngspice at the held-out biases alone. A size meets when the card is within both bounds. It is a scaling miss when the card misses but the floor is within both bounds, so the form can follow the kit there and the card's size dependence is what misses. It is a form miss when the floor itself misses a bound.

## nfet_01v8

The card is build/cards/sky130/nfet_01v8.lib (sha256 3324671e08c08d2f), judged against 5% above threshold and 0.03 decades below. The study covers every size of the device list: 0 meet, 29 are scaling misses and 2 form misses.

| size (um) | set | points above/below | card above (%) | card below (decades) | floor above (%) | floor below (decades) | floor from | evaluations | end state | mark |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | training | 832/259 | 20.59 | 0.299 | 2.58 | 0.011 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.42/0.18 | training | 838/241 | 41.53 | 0.709 | 2.73 | 0.013 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.42/0.25 | training | 886/221 | 34.22 | 0.616 | 1.88 | 0.013 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.42/0.35 | training | 885/219 | 9.23 | 0.356 | 5.88 | 0.040 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.42/0.5 | training | 883/215 | 61.51 | 0.234 | 1.40 | 0.010 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.42/1 | training | 892/206 | 13.68 | 0.103 | 2.03 | 0.012 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.42/2 | training | 898/197 | 34.34 | 0.182 | 9.59 | 0.073 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.55/0.15 | training | 838/264 | 14.92 | 0.262 | 2.84 | 0.018 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.55/2 | training | 894/198 | 16.45 | 0.180 | 1.66 | 0.010 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.84/0.15 | training | 841/269 | 14.18 | 0.226 | 3.48 | 0.021 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.84/2 | training | 894/198 | 12.35 | 0.212 | 1.92 | 0.011 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 1.5/0.15 | training | 852/270 | 11.20 | 0.296 | 4.18 | 0.025 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 1.5/2 | training | 892/203 | 13.64 | 0.119 | 1.84 | 0.011 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 3/2 | training | 892/213 | 5.59 | 0.113 | 1.33 | 0.009 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 5/0.15 | training | 864/274 | 10.06 | 0.417 | 4.32 | 0.019 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 5/0.18 | training | 834/290 | 12.42 | 0.287 | 2.89 | 0.012 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 5/0.25 | training | 814/299 | 34.60 | 0.213 | 2.54 | 0.013 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 5/0.35 | training | 873/242 | 20.91 | 0.144 | 1.60 | 0.009 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 5/0.5 | training | 882/232 | 21.08 | 0.153 | 1.35 | 0.010 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 5/1 | training | 888/221 | 14.25 | 0.108 | 2.30 | 0.013 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 5/2 | training | 894/215 | 5.10 | 0.109 | 1.14 | 0.008 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.52/0.15 | tuning | 838/261 | 17.96 | 0.295 | 2.70 | 0.015 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.65/0.15 | tuning | 841/266 | 16.66 | 0.210 | 3.08 | 0.018 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.45/0.25 | held-out | 885/222 | 41.48 | 0.639 | 2.12 | 0.013 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.47/0.3 | held-out | 885/220 | 31.27 | 0.480 | 2.07 | 0.013 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.5/0.7 | held-out | 887/209 | 29.07 | 0.144 | 1.73 | 0.010 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.6/0.18 | held-out | 863/242 | 57.70 | 0.534 | 2.41 | 0.012 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 1/0.7 | held-out | 885/211 | 26.88 | 0.233 | 2.07 | 0.012 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 1.2/0.15 | held-out | 845/271 | 12.53 | 0.287 | 3.69 | 0.020 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 2/0.3 | held-out | 833/270 | 27.85 | 0.107 | 2.05 | 0.011 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 3/1.2 | held-out | 890/215 | 8.89 | 0.120 | 0.81 | 0.005 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |

## pfet_01v8_hvt

The card is build/cards/sky130/pfet_01v8_hvt.lib (sha256 e1bbcdbdde6a313f), judged against 5% above threshold and 0.03 decades below. The study covers every size of the device list: 0 meet, 31 are scaling misses and 1 form misses.

| size (um) | set | points above/below | card above (%) | card below (decades) | floor above (%) | floor below (decades) | floor from | evaluations | end state | mark |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | training | 682/227 | 19.12 | 0.321 | 1.52 | 0.011 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.42/0.18 | training | 666/233 | 18.99 | 0.239 | 1.08 | 0.007 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.42/0.25 | training | 640/244 | 9.12 | 0.304 | 0.67 | 0.004 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.42/0.35 | training | 565/301 | 9.73 | 0.207 | 0.40 | 0.002 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.42/0.5 | training | 557/297 | 12.79 | 0.167 | 0.62 | 0.004 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.42/1 | training | 548/289 | 12.05 | 0.105 | 0.78 | 0.004 | p = 8 | 15300 | stopped, stopped, converged | scaling miss |
| 0.42/2 | training | 548/276 | 23.40 | 0.213 | 0.53 | 0.003 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.55/0.15 | training | 702/219 | 22.48 | 0.224 | 2.19 | 0.014 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.55/2 | training | 525/299 | 16.28 | 0.154 | 0.50 | 0.003 | p = 8 | 16356 | stopped, stopped, converged | scaling miss |
| 0.84/0.15 | training | 695/222 | 18.11 | 0.318 | 2.58 | 0.017 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.84/2 | training | 498/323 | 12.07 | 0.061 | 0.39 | 0.002 | p = 8 | 16351 | stopped, stopped, converged | scaling miss |
| 1.5/0.15 | training | 677/238 | 18.96 | 0.344 | 2.41 | 0.016 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 1.5/2 | training | 457/361 | 7.36 | 0.121 | 0.32 | 0.002 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 3/2 | training | 445/372 | 14.75 | 0.204 | 0.23 | 0.001 | p = 8 | 15652 | stopped, stopped, converged | scaling miss |
| 5/0.15 | training | 661/259 | 28.26 | 0.430 | 19.14 | 0.147 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/0.18 | training | 627/280 | 17.37 | 0.356 | 3.30 | 0.019 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 5/0.25 | training | 550/322 | 14.56 | 0.240 | 1.49 | 0.008 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 5/0.35 | training | 496/354 | 16.94 | 0.185 | 0.88 | 0.005 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 5/0.5 | training | 471/365 | 11.95 | 0.125 | 0.69 | 0.005 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 5/1 | training | 445/380 | 11.17 | 0.097 | 0.14 | 0.001 | p = 8 | 12600 | stopped, stopped, converged | scaling miss |
| 5/2 | training | 440/336 | 3.59 | 0.081 | 0.40 | 0.003 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.7/0.15 | tuning | 700/221 | 15.55 | 0.230 | 2.56 | 0.016 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.79/0.15 | tuning | 697/222 | 15.68 | 0.288 | 3.05 | 0.020 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 1/0.15 | tuning | 689/226 | 25.06 | 0.337 | 3.42 | 0.024 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.45/0.25 | held-out | 618/264 | 22.63 | 0.247 | 0.94 | 0.006 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.47/0.3 | held-out | 571/299 | 26.20 | 0.196 | 0.79 | 0.005 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.5/0.7 | held-out | 548/293 | 13.97 | 0.072 | 0.73 | 0.004 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.6/0.18 | held-out | 659/239 | 66.95 | 0.385 | 1.25 | 0.009 | p = 8 | 16850 | stopped, stopped, converged | scaling miss |
| 1/0.7 | held-out | 498/335 | 9.85 | 0.055 | 0.43 | 0.002 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 1.2/0.15 | held-out | 686/229 | 22.13 | 0.314 | 2.99 | 0.019 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 2/0.3 | held-out | 540/322 | 28.83 | 0.228 | 0.76 | 0.005 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 3/1.2 | held-out | 448/374 | 18.12 | 0.185 | 0.20 | 0.001 | p = 8 | 13050 | stopped, stopped, converged | scaling miss |

## pfet_01v8

The card is build/cards/sky130/pfet_01v8.lib (sha256 46ac1b20bf72e55f), judged against 5% above threshold and 0.03 decades below. The study covers every size of the device list: 1 meet, 20 are scaling misses and 12 form misses.

| size (um) | set | points above/below | card above (%) | card below (decades) | floor above (%) | floor below (decades) | floor from | evaluations | end state | mark |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.15 | training | 787/199 | 34.30 | 0.501 | 22.96 | 0.177 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.42/0.18 | training | 755/209 | 31.15 | 0.431 | 23.69 | 0.179 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.42/0.25 | training | 695/240 | 33.07 | 0.574 | 2.38 | 0.013 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.42/0.35 | training | 662/246 | 15.96 | 0.392 | 0.60 | 0.004 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.42/0.5 | training | 654/236 | 12.78 | 0.260 | 6.09 | 0.044 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.42/1 | training | 582/292 | 18.99 | 0.127 | 0.58 | 0.003 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.42/2 | training | 592/265 | 16.88 | 0.561 | 0.24 | 0.001 | p = 8 | 17152 | stopped, stopped, converged | scaling miss |
| 0.55/0.15 | training | 796/196 | 29.33 | 0.561 | 23.10 | 0.163 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.55/2 | training | 564/295 | 20.74 | 0.201 | 0.31 | 0.002 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.84/0.15 | training | 796/198 | 47.07 | 0.608 | 25.68 | 0.211 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.84/2 | training | 556/294 | 9.18 | 0.126 | 0.74 | 0.004 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 1.5/0.15 | training | 788/208 | 46.05 | 0.649 | 30.94 | 0.218 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 1.5/2 | training | 545/298 | 10.73 | 0.071 | 0.33 | 0.002 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 3/2 | training | 500/340 | 9.30 | 0.099 | 0.43 | 0.002 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 5/0.15 | training | 777/222 | 35.55 | 0.591 | 34.46 | 0.237 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/0.18 | training | 700/258 | 22.05 | 0.579 | 50.64 | 0.392 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/0.25 | training | 618/295 | 13.09 | 0.885 | 16.41 | 0.144 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 5/0.35 | training | 557/330 | 11.72 | 0.394 | 1.09 | 0.007 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 5/0.5 | training | 549/321 | 11.50 | 0.156 | 0.60 | 0.004 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 5/1 | training | 507/343 | 7.44 | 0.134 | 0.83 | 0.005 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 5/2 | training | 496/346 | 2.45 | 0.026 | 0.31 | 0.002 | p = 8 | 18000 | stopped, stopped, stopped | meets |
| 0.7/0.2 | tuning | 714/239 | 44.11 | 0.477 | 6.78 | 0.046 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 0.75/0.8 | tuning | 563/302 | 8.98 | 0.110 | 0.66 | 0.004 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 1.8/0.4 | tuning | 562/320 | 12.86 | 0.309 | 0.59 | 0.004 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 3.5/1.5 | tuning | 501/345 | 5.85 | 0.093 | 0.42 | 0.002 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.45/0.25 | held-out | 688/247 | 38.24 | 0.651 | 1.82 | 0.012 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.47/0.3 | held-out | 666/251 | 22.96 | 0.620 | 0.61 | 0.004 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.5/0.7 | held-out | 595/281 | 8.00 | 0.160 | 0.59 | 0.003 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 0.6/0.18 | held-out | 744/224 | 43.03 | 0.515 | 24.90 | 0.173 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 1/0.7 | held-out | 559/306 | 17.23 | 0.141 | 0.73 | 0.004 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 1.2/0.15 | held-out | 790/206 | 55.80 | 0.653 | 29.65 | 0.237 | p = 8 | 18000 | stopped, stopped, stopped | form miss |
| 2/0.3 | held-out | 598/305 | 14.92 | 0.432 | 0.86 | 0.005 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |
| 3/1.2 | held-out | 523/326 | 7.80 | 0.152 | 0.46 | 0.003 | p = 8 | 18000 | stopped, stopped, stopped | scaling miss |

## Stability of the fit

Each family was fitted again, stages 0 to 5, with every stage 1 to 4 start value moved by 1e-9 of itself (a start value of zero stays zero), into a scratch build. Both cards are judged by the check step on the held-out points (ngspice on the card), and the moves are the nudged card's figures less the card's.

| family | card above (%) | nudged above (%) | move (%) | card below (decades) | nudged below (decades) | move (decades) | same card |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 61.51 | 63.07 | +1.56 | 0.6975 | 0.7106 | +0.0131 | no |
| pfet_01v8_hvt | 66.95 | 68.69 | +1.74 | 0.3847 | 0.3558 | -0.0289 | no |
| pfet_01v8 | 55.80 | 53.53 | -2.28 | 0.8012 | 0.7680 | -0.0332 | no |
