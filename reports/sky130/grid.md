# sky130 grids

Written by `muster-card grid sky130` in a local run of commit f660f62, from the kit variant run with every midpoint (the middle of each slew interval at each load, of each load interval at each slew, and the centre of each cell) in build/grid. An interval whose midpoint misses 0.4 of the arc bound (5% or 2 ps, whichever is larger) is split, at most 4 passes. CI runs the committed grid with its centre points only.

## sky130_fd_sc_hd__inv_4

Started from 18 slews by 20 loads (the committed grid), 97 s.

| pass | slews | loads | runs | worst share | seconds |
|---|---|---|---|---|---|
| 0 | 18 | 20 | 2730 | 0.364 | 81.9 |

Worst midpoint of each table in the last pass (i, j index the interval or point):

| arc | edge | sense | quantity | kind | i | j | share |
|---|---|---|---|---|---|---|---|
| A-Y | fall | negative | delay | centre | 12 | 5 | 0.364 |
| A-Y | fall | negative | transition | centre | 0 | 5 | 0.189 |
| A-Y | rise | negative | delay | centre | 1 | 1 | 0.171 |
| A-Y | rise | negative | transition | slew | 0 | 0 | 0.276 |

The final grid, 18 slews by 20 loads, meets the share of 0.4 (worst 0.364). It is the committed grid.

## sky130_fd_sc_hd__nand3_2

Started from 15 slews by 18 loads (the committed grid), 290 s.

| pass | slews | loads | runs | worst share | seconds |
|---|---|---|---|---|---|
| 0 | 15 | 18 | 6090 | 0.303 | 264.4 |

Worst midpoint of each table in the last pass (i, j index the interval or point):

| arc | edge | sense | quantity | kind | i | j | share |
|---|---|---|---|---|---|---|---|
| A-Y | fall | negative | delay | centre | 13 | 15 | 0.279 |
| A-Y | fall | negative | transition | slew | 3 | 4 | 0.303 |
| A-Y | rise | negative | delay | centre | 5 | 8 | 0.180 |
| A-Y | rise | negative | transition | centre | 13 | 15 | 0.251 |
| B-Y | fall | negative | delay | centre | 5 | 0 | 0.215 |
| B-Y | fall | negative | transition | centre | 12 | 15 | 0.191 |
| B-Y | rise | negative | delay | centre | 5 | 6 | 0.158 |
| B-Y | rise | negative | transition | centre | 13 | 15 | 0.236 |
| C-Y | fall | negative | delay | centre | 5 | 0 | 0.188 |
| C-Y | fall | negative | transition | centre | 12 | 15 | 0.121 |
| C-Y | rise | negative | delay | centre | 5 | 6 | 0.151 |
| C-Y | rise | negative | transition | load | 14 | 15 | 0.234 |

The final grid, 15 slews by 18 loads, meets the share of 0.4 (worst 0.303). It is the committed grid.

## sky130_fd_sc_hd__o21ai_1

Started from 14 slews by 17 loads (the committed grid), 246 s.

| pass | slews | loads | runs | worst share | seconds |
|---|---|---|---|---|---|
| 0 | 14 | 17 | 8910 | 0.334 | 218.0 |

Worst midpoint of each table in the last pass (i, j index the interval or point):

| arc | edge | sense | quantity | kind | i | j | share |
|---|---|---|---|---|---|---|---|
| A1-Y | fall | negative | delay | slew | 7 | 0 | 0.264 |
| A1-Y | fall | negative | transition | slew | 5 | 11 | 0.153 |
| A1-Y | rise | negative | delay | centre | 7 | 0 | 0.125 |
| A1-Y | rise | negative | transition | slew | 5 | 2 | 0.158 |
| A2-Y | fall | negative | delay | centre | 7 | 0 | 0.334 |
| A2-Y | fall | negative | transition | centre | 5 | 11 | 0.177 |
| A2-Y | rise | negative | delay | centre | 7 | 8 | 0.161 |
| A2-Y | rise | negative | transition | centre | 3 | 0 | 0.245 |
| B1-Y | fall | negative | delay | centre | 7 | 12 | 0.308 |
| B1-Y | fall | negative | transition | centre | 7 | 14 | 0.246 |
| B1-Y | rise | negative | delay | centre | 7 | 8 | 0.188 |
| B1-Y | rise | negative | transition | slew | 5 | 2 | 0.262 |

The final grid, 14 slews by 17 loads, meets the share of 0.4 (worst 0.334). It is the committed grid.

## sky130_fd_sc_hd__mux2i_1

Started from 11 slews by 13 loads (the committed grid), 288 s.

| pass | slews | loads | runs | worst share | seconds |
|---|---|---|---|---|---|
| 0 | 11 | 13 | 6300 | 0.397 | 257.8 |

Worst midpoint of each table in the last pass (i, j index the interval or point):

| arc | edge | sense | quantity | kind | i | j | share |
|---|---|---|---|---|---|---|---|
| A0-Y | fall | negative | delay | slew | 8 | 0 | 0.396 |
| A0-Y | fall | negative | transition | centre | 1 | 0 | 0.394 |
| A0-Y | rise | negative | delay | centre | 8 | 6 | 0.221 |
| A0-Y | rise | negative | transition | slew | 2 | 0 | 0.244 |
| A1-Y | fall | negative | delay | centre | 8 | 0 | 0.397 |
| A1-Y | fall | negative | transition | slew | 1 | 0 | 0.388 |
| A1-Y | rise | negative | delay | centre | 8 | 6 | 0.220 |
| A1-Y | rise | negative | transition | slew | 2 | 0 | 0.262 |
| S-Y | fall | negative | delay | centre | 8 | 0 | 0.376 |
| S-Y | fall | negative | transition | slew | 1 | 0 | 0.186 |
| S-Y | rise | negative | delay | centre | 8 | 6 | 0.163 |
| S-Y | rise | negative | transition | centre | 8 | 8 | 0.159 |
| S-Y | rise | positive | delay | slew | 8 | 0 | 0.196 |
| S-Y | rise | positive | transition | centre | 8 | 1 | 0.041 |
| S-Y | fall | positive | delay | centre | 6 | 0 | 0.122 |
| S-Y | fall | positive | transition | slew | 8 | 0 | 0.052 |

The final grid, 11 slews by 13 loads, meets the share of 0.4 (worst 0.397). It is the committed grid.

## sky130_fd_sc_hd__nand2_1

Started from 15 slews by 18 loads (the committed grid), 87 s.

| pass | slews | loads | runs | worst share | seconds |
|---|---|---|---|---|---|
| 0 | 15 | 18 | 4060 | 0.270 | 71.3 |

Worst midpoint of each table in the last pass (i, j index the interval or point):

| arc | edge | sense | quantity | kind | i | j | share |
|---|---|---|---|---|---|---|---|
| A-Y | fall | negative | delay | centre | 9 | 0 | 0.270 |
| A-Y | fall | negative | transition | slew | 0 | 0 | 0.210 |
| A-Y | rise | negative | delay | centre | 5 | 6 | 0.176 |
| A-Y | rise | negative | transition | centre | 3 | 0 | 0.238 |
| B-Y | fall | negative | delay | centre | 10 | 0 | 0.269 |
| B-Y | fall | negative | transition | centre | 11 | 15 | 0.166 |
| B-Y | rise | negative | delay | centre | 5 | 6 | 0.156 |
| B-Y | rise | negative | transition | centre | 5 | 7 | 0.200 |

The final grid, 15 slews by 18 loads, meets the share of 0.4 (worst 0.270). It is the committed grid.

## sky130_fd_sc_hd__buf_1

Started from 10 slews by 9 loads (the committed grid), 39 s.

| pass | slews | loads | runs | worst share | seconds |
|---|---|---|---|---|---|
| 0 | 10 | 9 | 646 | 0.359 | 25.1 |

Worst midpoint of each table in the last pass (i, j index the interval or point):

| arc | edge | sense | quantity | kind | i | j | share |
|---|---|---|---|---|---|---|---|
| A-X | rise | positive | delay | centre | 7 | 0 | 0.348 |
| A-X | rise | positive | transition | centre | 8 | 4 | 0.359 |
| A-X | fall | positive | delay | slew | 2 | 0 | 0.258 |
| A-X | fall | positive | transition | centre | 8 | 5 | 0.258 |

The final grid, 10 slews by 9 loads, meets the share of 0.4 (worst 0.359). It is the committed grid.
