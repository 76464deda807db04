# Temperature inversion

This guide gives the supply below which each cell gets faster as it gets hotter, and the gate that checks that supply. The results come from `graze scale KIT CELL`, which simulates every arc and edge of a cell into a fanout 4 load of its largest input, on a grid of supplies from the nominal supply down in 50 mV steps, at each temperature of the run. At every temperature the descent stops at the first supply where the output does not reach 10% and 90% of the rail, and that supply is recorded as no switch.

The temperature coefficient at a supply V is TC(V) = (d(125 C, V) - d(-40 C, V)) / 165 K, where d is the propagation delay. It is formed only where the arc switched at both temperatures, and the tables give it in ps/K. The inversion supply is where TC changes sign. It is found by linear interpolation between the two neighbouring grid supplies that bracket the change. A TC of exactly zero at a grid supply is an inversion at that supply, and neither interval beside it counts as a second bracket. Where TC changes sign more than once, every bracket is given on its own line.

Where any arc of a cell has a negative TC at the nominal supply, its grid continues above nominal up to the kit's highest supply (the highest supply of its kit corners), so that the inversion is bracketed or shown to lie above that supply. A row whose TC is negative over the whole grid is inverted at every supply of the grid, and its inversion supply lies above the top of the grid. A row whose TC is positive over the whole grid has no inversion on the grid.

Each cell also has one figure, the mean of the rise and fall delay of its slowest arc, which is the arc with the largest mean of rise and fall delay at the nominal supply and 27 C. Use the figure when you need one inversion supply per cell. In its row the lowest supplies are those at which every arc and edge of the cell switched.

Every bracket is bisected in ngspice for at most 8 steps, with the input slews settled at each supply that the bisection tries. The interpolated supply passes when it lies within 20 mV of the bisected one (spec/accuracy.toml). Where it misses, the bracket's midpoint is added to the grid and the supply is interpolated again between the new neighbours. A cell figure that still misses is listed in signoff/pending as KIT:scaling:CELL with its measured error, so check that list before you rely on the cell's inversion supply. The bisected supply, the difference and the verdict in the tables are recomputed from the bisection points that each result records, against the bound that spec/accuracy.toml gives when the report is written.

The input slews follow the rule recorded in the results. The input slew of each point is the cell's own output slew at the same supply and temperature, as in a chain of such cells. Each input edge comes from the output edge that drives it, so on an inverting arc the rise-output point takes the fall output slew and the fall-output point the rise output slew. Both edges of an arc are simulated and their input slews set from the output slews until every input slew changes by less than 1%, with at most 4 repeats after the first run. The bisection settles its own points the same way. The most repeats column gives the largest number of repeats that any point of the row needed.

The column with the reference slew fixed comes from a second grid, run in the same process, that shows how much the slew rule moves the inversion supply. Every point of the fixed-slew grid is driven at its arc and edge's reference slew (the slew of the switching-resistance fit at the typical kit corner), whatever the supply and temperature. The shift column is the settled inversion supply less the fixed-slew one. That grid is not gated.

The device models are not qualified at -55 C and 150 C, so every figure at those temperatures is a model extrapolation, and their columns are marked as such.

## sky130

The grid runs from 1.800 V down to 0.600 V, and a lowest supply of 0.600 V means the output switched over the whole grid. It continues above nominal up to 1.950 V for sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1 and sky130_fd_sc_hd__nand2_1, because an arc of each has a negative TC at 1.800 V.

The sky130 results were made on 2026-12-23 (graze-span 0.1.0, ngspice-45).

| cell | arc | edge | inversion supply | bracket | bisected supply | difference (mV) | gate | inversion supply, reference slew fixed | shift (mV) | most repeats | -55 C (extrapolated) | -40 C | 27 C | 125 C | 150 C (extrapolated) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1-Y (negative_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | A1-Y (negative_unate) | fall | 1.667 V | 1.700 V (+0.0248 ps/K) to 1.650 V (-0.0129 ps/K) | 1.667 V | +0.6 | pass | 1.043 V | +624.1 | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | A2-Y (negative_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | A2-Y (negative_unate) | fall | 1.695 V | 1.700 V (+0.0038 ps/K) to 1.650 V (-0.0377 ps/K) | 1.695 V | +0.2 | pass | 1.042 V | +653.3 | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | B1-Y (negative_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | B1-Y (negative_unate) | fall | 1.823 V | 1.850 V (+0.00986 ps/K) to 1.800 V (-0.00809 ps/K) | 1.822 V | +1.0 | pass | 1.093 V | +729.6 | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | A2-Y (negative_unate, slowest) | mean of rise and fall | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__clkbuf_4 | A-X (positive_unate) | rise | 1.656 V | 1.700 V (+0.0152 ps/K) to 1.650 V (-0.00198 ps/K) | 1.655 V | +0.6 | pass | 1.630 V | +26.2 | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__clkbuf_4 | A-X (positive_unate) | fall | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__clkbuf_4 | A-X (positive_unate, slowest) | mean of rise and fall | 1.841 V | 1.850 V (+0.00183 ps/K) to 1.800 V (-0.00841 ps/K) | 1.840 V | +0.7 | pass | 1.906 V | -65.4 | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__inv_1 | A-Y (negative_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__inv_1 | A-Y (negative_unate) | fall | 1.680 V | 1.700 V (+0.00619 ps/K) to 1.650 V (-0.00922 ps/K) | 1.679 V | +0.5 | pass | 1.128 V | +551.7 | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__inv_1 | A-Y (negative_unate, slowest) | mean of rise and fall | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | A0-X (positive_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | A0-X (positive_unate) | fall | 1.946 V | 1.950 V (+0.00209 ps/K) to 1.900 V (-0.0256 ps/K) | 1.946 V | +0.4 | pass | inverted over the grid |  | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | A1-X (positive_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | A1-X (positive_unate) | fall | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | S-X (positive_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | S-X (positive_unate) | fall | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | S-X (negative_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | S-X (negative_unate) | fall | 1.937 V | 1.950 V (+0.00797 ps/K) to 1.900 V (-0.0231 ps/K) | 1.936 V | +1.0 | pass | 1.902 V | +35.0 | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | S-X (negative_unate, slowest) | mean of rise and fall | 1.945 V | 1.950 V (+0.00225 ps/K) to 1.900 V (-0.0223 ps/K) | 1.945 V | +0.6 | pass | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__nand2_1 | A-Y (negative_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__nand2_1 | A-Y (negative_unate) | fall | 1.524 V | 1.550 V (+0.0171 ps/K) to 1.500 V (-0.0163 ps/K) | 1.524 V | +0.5 | pass | 1.122 V | +402.4 | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__nand2_1 | B-Y (negative_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__nand2_1 | B-Y (negative_unate) | fall | 1.523 V | 1.550 V (+0.0186 ps/K) to 1.500 V (-0.0156 ps/K) | 1.522 V | +0.6 | pass | 1.112 V | +410.3 | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__nand2_1 | B-Y (negative_unate, slowest) | mean of rise and fall | 1.766 V | 1.800 V (+0.00807 ps/K) to 1.750 V (-0.00368 ps/K) | 1.765 V | +0.9 | pass | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |

### Delay change from 25 C to 100 C against the kit

The kit ships typical tables at 25 C and 100 C at 1.80 V. Each row sets the delay change of ngspice between those temperatures beside the kit's, for every arc and edge at its reference slew and the cell's fanout 4 load. The kit's value is its cell_rise or cell_fall table interpolated as OpenSTA does, at the slew index that the kit's own slew thresholds and derate give for the same ramp. A change is given in percent of the 25 C delay per 100 K. This is a comparison with the kit, not a gate.

| cell | arc | edge | input slew (ps) | load (fF) | ngspice 25 C (ps) | ngspice 100 C (ps) | ngspice change (%/100 K) | kit 25 C (ps) | kit 100 C (ps) | kit change (%/100 K) | difference (%/100 K) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1-Y (negative_unate) | rise | 229.6 | 20.21 | 304.05 | 271.60 | -14.23 | 323.25 | 290.58 | -13.48 | -0.75 |
| sky130_fd_sc_hd__a21oi_2 | A1-Y (negative_unate) | fall | 90.7 | 20.21 | 112.15 | 123.50 | +13.49 | 102.32 | 112.77 | +13.62 | -0.13 |
| sky130_fd_sc_hd__a21oi_2 | A2-Y (negative_unate) | rise | 259.1 | 20.21 | 333.01 | 297.11 | -14.37 | 341.01 | 305.83 | -13.76 | -0.62 |
| sky130_fd_sc_hd__a21oi_2 | A2-Y (negative_unate) | fall | 95.4 | 20.21 | 115.73 | 127.08 | +13.08 | 107.21 | 117.47 | +12.76 | +0.32 |
| sky130_fd_sc_hd__a21oi_2 | B1-Y (negative_unate) | rise | 251.0 | 20.21 | 306.42 | 275.74 | -13.35 | 311.41 | 282.18 | -12.52 | -0.83 |
| sky130_fd_sc_hd__a21oi_2 | B1-Y (negative_unate) | fall | 53.1 | 20.21 | 62.74 | 67.01 | +9.07 | 61.49 | 65.79 | +9.31 | -0.24 |
| sky130_fd_sc_hd__clkbuf_4 | A-X (positive_unate) | rise | 43.4 | 9.29 | 124.42 | 126.77 | +2.52 | 129.57 | 131.98 | +2.48 | +0.04 |
| sky130_fd_sc_hd__clkbuf_4 | A-X (positive_unate) | fall | 38.1 | 9.29 | 140.31 | 135.80 | -4.29 | 137.57 | 133.21 | -4.22 | -0.07 |
| sky130_fd_sc_hd__inv_1 | A-Y (negative_unate) | rise | 105.0 | 9.80 | 123.31 | 114.24 | -9.81 | 114.96 | 106.53 | -9.79 | -0.02 |
| sky130_fd_sc_hd__inv_1 | A-Y (negative_unate) | fall | 51.0 | 9.80 | 62.95 | 67.11 | +8.79 | 61.72 | 66.28 | +9.86 | -1.06 |
| sky130_fd_sc_hd__mux2_1 | A0-X (positive_unate) | rise | 93.3 | 16.46 | 244.18 | 241.02 | -1.72 | 218.88 | 217.36 | -0.93 | -0.80 |
| sky130_fd_sc_hd__mux2_1 | A0-X (positive_unate) | fall | 88.9 | 16.46 | 398.39 | 388.09 | -3.45 | 370.46 | 364.72 | -2.06 | -1.38 |
| sky130_fd_sc_hd__mux2_1 | A1-X (positive_unate) | rise | 107.8 | 16.46 | 251.52 | 248.23 | -1.74 | 225.96 | 224.60 | -0.80 | -0.94 |
| sky130_fd_sc_hd__mux2_1 | A1-X (positive_unate) | fall | 97.5 | 16.46 | 408.31 | 397.28 | -3.60 | 384.47 | 377.94 | -2.26 | -1.34 |
| sky130_fd_sc_hd__mux2_1 | S-X (positive_unate) | rise | 181.7 | 16.46 | 270.36 | 265.33 | -2.48 | 246.03 | 243.08 | -1.60 | -0.88 |
| sky130_fd_sc_hd__mux2_1 | S-X (positive_unate) | fall | 122.0 | 16.46 | 437.09 | 423.22 | -4.23 | 409.64 | 400.36 | -3.02 | -1.21 |
| sky130_fd_sc_hd__mux2_1 | S-X (negative_unate) | rise | 181.4 | 16.46 | 366.52 | 353.61 | -4.70 | 336.14 | 325.88 | -4.07 | -0.63 |
| sky130_fd_sc_hd__mux2_1 | S-X (negative_unate) | fall | 121.9 | 16.46 | 428.32 | 422.22 | -1.90 | 408.33 | 406.82 | -0.50 | -1.40 |
| sky130_fd_sc_hd__nand2_1 | A-Y (negative_unate) | rise | 115.0 | 10.00 | 137.65 | 126.91 | -10.40 | 130.04 | 120.03 | -10.27 | -0.13 |
| sky130_fd_sc_hd__nand2_1 | A-Y (negative_unate) | fall | 91.4 | 10.00 | 106.11 | 114.98 | +11.16 | 97.50 | 106.49 | +12.30 | -1.14 |
| sky130_fd_sc_hd__nand2_1 | B-Y (negative_unate) | rise | 118.8 | 10.00 | 147.57 | 135.94 | -10.51 | 139.18 | 128.36 | -10.37 | -0.14 |
| sky130_fd_sc_hd__nand2_1 | B-Y (negative_unate) | fall | 88.0 | 10.00 | 106.11 | 115.15 | +11.36 | 98.62 | 107.40 | +11.86 | -0.50 |

ngspice and the kit agree in the sign of the change on 22 of 22 rows, and their changes differ by at most 1.40% per 100 K (sky130_fd_sc_hd__mux2_1 S-X (negative_unate) fall).

## sg13g2

The grid runs from 1.200 V down to 0.450 V, and a lowest supply of 0.450 V means the output switched over the whole grid.

The sg13g2 results were made on 2026-12-22 (graze-span 0.1.0, ngspice-45).

| cell | arc | edge | inversion supply | bracket | bisected supply | difference (mV) | gate | inversion supply, reference slew fixed | shift (mV) | most repeats | -55 C (extrapolated) | -40 C | 27 C | 125 C | 150 C (extrapolated) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_buf_8 | A-X (positive_unate) | rise | 1.080 V | 1.100 V (+0.00623 ps/K) to 1.050 V (-0.00907 ps/K) | 1.078 V | +2.0 | pass | 1.095 V | -15.7 | 1 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_buf_8 | A-X (positive_unate) | fall | 1.118 V | 1.150 V (+0.00847 ps/K) to 1.100 V (-0.00468 ps/K) | 1.116 V | +1.5 | pass | 1.140 V | -22.6 | 1 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_buf_8 | A-X (positive_unate, slowest) | mean of rise and fall | 1.098 V | 1.100 V (+0.000776 ps/K) to 1.050 V (-0.0155 ps/K) | 1.097 V | +0.4 | pass | 1.118 V | -20.8 | 1 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_inv_4 | A-Y (negative_unate) | rise | 1.064 V | 1.100 V (+0.0102 ps/K) to 1.050 V (-0.00382 ps/K) | 1.063 V | +1.0 | pass | 1.167 V | -103.4 | 1 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_inv_4 | A-Y (negative_unate) | fall | 1.090 V | 1.100 V (+0.00307 ps/K) to 1.050 V (-0.013 ps/K) | 1.090 V | +0.9 | pass | 1.102 V | -11.5 | 1 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_inv_4 | A-Y (negative_unate, slowest) | mean of rise and fall | 1.078 V | 1.100 V (+0.00665 ps/K) to 1.050 V (-0.00841 ps/K) | 1.076 V | +1.5 | pass | 1.133 V | -54.7 | 1 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand2_1 | A-Y (negative_unate) | rise | 1.101 V | 1.150 V (+0.0201 ps/K) to 1.100 V (-0.000329 ps/K) | 1.101 V | +0.1 | pass | 1.157 V | -55.9 | 2 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand2_1 | A-Y (negative_unate) | fall | 1.074 V | 1.100 V (+0.0151 ps/K) to 1.050 V (-0.0139 ps/K) | 1.072 V | +2.0 | pass | 1.139 V | -65.3 | 2 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand2_1 | B-Y (negative_unate) | rise | 1.095 V | 1.100 V (+0.00212 ps/K) to 1.050 V (-0.0212 ps/K) | 1.095 V | +0.4 | pass | 1.145 V | -49.2 | 2 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand2_1 | B-Y (negative_unate) | fall | 1.087 V | 1.100 V (+0.0081 ps/K) to 1.050 V (-0.0222 ps/K) | 1.085 V | +1.6 | pass | 1.158 V | -71.0 | 2 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand2_1 | B-Y (negative_unate, slowest) | mean of rise and fall | 1.090 V | 1.100 V (+0.00511 ps/K) to 1.050 V (-0.0217 ps/K) | 1.089 V | +1.1 | pass | 1.153 V | -62.4 | 2 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand3_1 | A-Y (negative_unate) | rise | 1.130 V | 1.150 V (+0.0114 ps/K) to 1.100 V (-0.0172 ps/K) | 1.129 V | +0.7 | pass | 1.153 V | -23.1 | 2 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand3_1 | A-Y (negative_unate) | fall | 1.068 V | 1.100 V (+0.0256 ps/K) to 1.050 V (-0.0141 ps/K) | 1.066 V | +1.9 | pass | 1.152 V | -84.6 | 2 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand3_1 | B-Y (negative_unate) | rise | 1.118 V | 1.150 V (+0.0184 ps/K) to 1.100 V (-0.0103 ps/K) | 1.117 V | +0.6 | pass | 1.140 V | -22.2 | 2 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand3_1 | B-Y (negative_unate) | fall | 1.076 V | 1.100 V (+0.0205 ps/K) to 1.050 V (-0.0218 ps/K) | 1.074 V | +2.2 | pass | 1.172 V | -96.3 | 2 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand3_1 | C-Y (negative_unate) | rise | 1.110 V | 1.150 V (+0.0232 ps/K) to 1.100 V (-0.00556 ps/K) | 1.109 V | +0.4 | pass | 1.134 V | -24.5 | 2 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand3_1 | C-Y (negative_unate) | fall | 1.085 V | 1.100 V (+0.0133 ps/K) to 1.050 V (-0.0303 ps/K) | 1.083 V | +2.0 | pass | 1.191 V | -106.2 | 2 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand3_1 | C-Y (negative_unate, slowest) | mean of rise and fall | 1.095 V | 1.100 V (+0.00389 ps/K) to 1.050 V (-0.0341 ps/K) | 1.094 V | +0.7 | pass | 1.177 V | -81.9 | 2 | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |

The sg13g2 cells are not compared with the kit's tables, because the kit ships typ tables at 1.20 V at 25 C only.

## CPU time

Each study runs in one ngspice process. The table gives the ngspice CPU time of each stage (user plus system, read from the operating system), the CPU time of the Python process that drives it (from its start, imports included) and the number of transient runs. The fixed-slew grid is the cost of the second inversion column.

| cell | transient runs | model load (s) | settled grid (s) | fixed-slew grid (s) | kit points (s) | bisection (s) | Python (s) | total (s) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_buf_8 | 566 | 0.1 | 6.9 | 4.3 | none | 2.4 | 2.6 | 16.2 |
| sg13g2_inv_4 | 572 | 0.1 | 4.7 | 2.4 | none | 1.5 | 2.7 | 11.4 |
| sg13g2_nand2_1 | 1232 | 0.1 | 18.3 | 7.8 | none | 4.1 | 3.9 | 34.2 |
| sg13g2_nand3_1 | 1938 | 0.1 | 48.3 | 17.8 | none | 7.9 | 5.2 | 79.4 |
| sky130_fd_sc_hd__a21oi_2 | 4855 | 0.2 | 99.4 | 47.9 | 0.7 | 5.9 | 8.4 | 162.5 |
| sky130_fd_sc_hd__clkbuf_4 | 837 | 0.2 | 11.3 | 7.0 | 0.1 | 1.8 | 2.4 | 22.7 |
| sky130_fd_sc_hd__inv_1 | 910 | 0.2 | 6.0 | 2.9 | 0.0 | 0.4 | 4.0 | 13.4 |
| sky130_fd_sc_hd__mux2_1 | 4792 | 0.2 | 95.0 | 60.2 | 0.9 | 4.9 | 8.6 | 169.7 |
| sky130_fd_sc_hd__nand2_1 | 1820 | 0.2 | 16.3 | 9.5 | 0.1 | 1.5 | 3.8 | 31.4 |

The studies of sg13g2 and sky130 took 9.0 CPU minutes in all, within the design's budget of 10 CPU minutes for the scaling grids of both kits.
