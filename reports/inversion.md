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

The sky130 results were made on 2026-12-22 (graze-span 0.1.0, ngspice-45).

| cell | arc | edge | inversion supply | bracket | bisected supply | difference (mV) | gate | inversion supply, reference slew fixed | shift (mV) | most repeats | -55 C (extrapolated) | -40 C | 27 C | 125 C | 150 C (extrapolated) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1-Y (negative_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | A1-Y (negative_unate) | fall | 1.671 V | 1.700 V (+0.0244 ps/K) to 1.650 V (-0.0183 ps/K) | 1.671 V | +0.6 | pass | 1.037 V | +634.0 | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | A2-Y (negative_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | A2-Y (negative_unate) | fall | 1.705 V | 1.750 V (+0.02 ps/K) to 1.700 V (-0.00226 ps/K) | 1.705 V | +0.3 | pass | 1.036 V | +669.0 | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | B1-Y (negative_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | B1-Y (negative_unate) | fall | 1.828 V | 1.850 V (+0.00806 ps/K) to 1.800 V (-0.0104 ps/K) | 1.827 V | +0.7 | pass | 1.088 V | +740.2 | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | A2-Y (negative_unate, slowest) | mean of rise and fall | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__clkbuf_4 | A-X (positive_unate) | rise | 1.666 V | 1.700 V (+0.0113 ps/K) to 1.650 V (-0.00524 ps/K) | 1.665 V | +1.1 | pass | 1.640 V | +26.0 | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__clkbuf_4 | A-X (positive_unate) | fall | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__clkbuf_4 | A-X (positive_unate, slowest) | mean of rise and fall | 1.907 V | 1.950 V (+0.00646 ps/K) to 1.900 V (-0.00112 ps/K) | 1.907 V | +0.5 | pass | inverted over the grid |  | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__inv_1 | A-Y (negative_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__inv_1 | A-Y (negative_unate) | fall | 1.771 V | 1.800 V (+0.00599 ps/K) to 1.750 V (-0.00451 ps/K) | 1.771 V | +0.9 | pass | 1.091 V | +680.4 | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__inv_1 | A-Y (negative_unate, slowest) | mean of rise and fall | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | A0-X (positive_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | A0-X (positive_unate) | fall | 1.935 V | 1.950 V (+0.00787 ps/K) to 1.900 V (-0.0189 ps/K) | 1.934 V | +1.0 | pass | inverted over the grid |  | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | A1-X (positive_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | A1-X (positive_unate) | fall | 1.943 V | 1.950 V (+0.00413 ps/K) to 1.900 V (-0.0235 ps/K) | 1.942 V | +0.6 | pass | inverted over the grid |  | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | S-X (positive_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | S-X (positive_unate) | fall | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 1 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | S-X (negative_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | S-X (negative_unate) | fall | 1.937 V | 1.950 V (+0.0082 ps/K) to 1.900 V (-0.0233 ps/K) | 1.936 V | +1.0 | pass | 1.894 V | +43.0 | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | S-X (negative_unate, slowest) | mean of rise and fall | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__nand2_1 | A-Y (negative_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__nand2_1 | A-Y (negative_unate) | fall | 1.600 V | 1.650 V (+0.0225 ps/K) to 1.600 V (-8.91e-05 ps/K) | 1.600 V | +0.1 | pass | 1.096 V | +504.6 | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__nand2_1 | B-Y (negative_unate) | rise | inverted at every supply of the grid, TC is negative from 1.950 V to 0.600 V, so the inversion supply lies above 1.950 V (the kit's highest supply) |  |  |  | no bracket to bisect | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__nand2_1 | B-Y (negative_unate) | fall | 1.597 V | 1.600 V (+0.0022 ps/K) to 1.550 V (-0.0302 ps/K) | 1.596 V | +0.2 | pass | 1.089 V | +507.3 | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__nand2_1 | B-Y (negative_unate, slowest) | mean of rise and fall | 1.902 V | 1.950 V (+0.0068 ps/K) to 1.900 V (-0.000218 ps/K) | 1.901 V | +0.1 | pass | inverted over the grid |  | 2 | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |

### Delay change from 25 C to 100 C against the kit

The kit ships typical tables at 25 C and 100 C at 1.80 V. Each row sets the delay change of ngspice between those temperatures beside the kit's, for every arc and edge at its reference slew and the cell's fanout 4 load. The kit's value is its cell_rise or cell_fall table interpolated as OpenSTA does, at the slew index that the kit's own slew thresholds and derate give for the same ramp. A change is given in percent of the 25 C delay per 100 K. This is a comparison with the kit, not a gate.

| cell | arc | edge | input slew (ps) | load (fF) | ngspice 25 C (ps) | ngspice 100 C (ps) | ngspice change (%/100 K) | kit 25 C (ps) | kit 100 C (ps) | kit change (%/100 K) | difference (%/100 K) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1-Y (negative_unate) | rise | 231.5 | 20.18 | 305.75 | 272.81 | -14.36 | 323.73 | 290.92 | -13.51 | -0.85 |
| sky130_fd_sc_hd__a21oi_2 | A1-Y (negative_unate) | fall | 89.8 | 20.18 | 110.81 | 122.06 | +13.53 | 101.96 | 112.42 | +13.68 | -0.15 |
| sky130_fd_sc_hd__a21oi_2 | A2-Y (negative_unate) | rise | 263.4 | 20.18 | 340.40 | 302.99 | -14.65 | 342.44 | 306.96 | -13.82 | -0.84 |
| sky130_fd_sc_hd__a21oi_2 | A2-Y (negative_unate) | fall | 94.4 | 20.18 | 113.84 | 125.09 | +13.18 | 106.81 | 117.09 | +12.83 | +0.35 |
| sky130_fd_sc_hd__a21oi_2 | B1-Y (negative_unate) | rise | 255.3 | 20.18 | 312.80 | 280.84 | -13.62 | 312.99 | 283.56 | -12.54 | -1.08 |
| sky130_fd_sc_hd__a21oi_2 | B1-Y (negative_unate) | fall | 52.6 | 20.18 | 61.81 | 66.02 | +9.09 | 61.23 | 65.53 | +9.35 | -0.26 |
| sky130_fd_sc_hd__clkbuf_4 | A-X (positive_unate) | rise | 43.4 | 9.24 | 123.21 | 125.41 | +2.38 | 129.45 | 131.86 | +2.48 | -0.11 |
| sky130_fd_sc_hd__clkbuf_4 | A-X (positive_unate) | fall | 39.0 | 9.24 | 146.14 | 140.29 | -5.33 | 137.82 | 133.41 | -4.27 | -1.07 |
| sky130_fd_sc_hd__inv_1 | A-Y (negative_unate) | rise | 117.9 | 9.69 | 142.89 | 130.40 | -11.65 | 120.04 | 111.00 | -10.04 | -1.61 |
| sky130_fd_sc_hd__inv_1 | A-Y (negative_unate) | fall | 47.8 | 9.69 | 57.97 | 61.86 | +8.94 | 60.14 | 64.69 | +10.10 | -1.16 |
| sky130_fd_sc_hd__mux2_1 | A0-X (positive_unate) | rise | 97.7 | 16.45 | 254.77 | 249.77 | -2.61 | 220.35 | 218.73 | -0.98 | -1.63 |
| sky130_fd_sc_hd__mux2_1 | A0-X (positive_unate) | fall | 87.0 | 16.45 | 388.86 | 379.31 | -3.28 | 369.71 | 364.05 | -2.04 | -1.23 |
| sky130_fd_sc_hd__mux2_1 | A1-X (positive_unate) | rise | 113.1 | 16.45 | 262.28 | 257.13 | -2.62 | 227.70 | 226.26 | -0.85 | -1.77 |
| sky130_fd_sc_hd__mux2_1 | A1-X (positive_unate) | fall | 95.7 | 16.45 | 399.30 | 388.92 | -3.47 | 383.77 | 377.31 | -2.24 | -1.22 |
| sky130_fd_sc_hd__mux2_1 | S-X (positive_unate) | rise | 191.3 | 16.45 | 281.59 | 274.55 | -3.33 | 248.36 | 245.12 | -1.74 | -1.60 |
| sky130_fd_sc_hd__mux2_1 | S-X (positive_unate) | fall | 119.6 | 16.45 | 427.39 | 414.35 | -4.07 | 408.72 | 399.59 | -2.98 | -1.09 |
| sky130_fd_sc_hd__mux2_1 | S-X (negative_unate) | rise | 191.0 | 16.45 | 383.71 | 368.04 | -5.45 | 340.10 | 329.20 | -4.27 | -1.17 |
| sky130_fd_sc_hd__mux2_1 | S-X (negative_unate) | fall | 119.6 | 16.45 | 418.29 | 412.72 | -1.77 | 407.68 | 406.21 | -0.48 | -1.30 |
| sky130_fd_sc_hd__nand2_1 | A-Y (negative_unate) | rise | 123.8 | 9.93 | 151.02 | 137.93 | -11.56 | 133.54 | 123.12 | -10.40 | -1.16 |
| sky130_fd_sc_hd__nand2_1 | A-Y (negative_unate) | fall | 87.6 | 9.93 | 100.34 | 108.81 | +11.25 | 95.83 | 104.83 | +12.52 | -1.27 |
| sky130_fd_sc_hd__nand2_1 | B-Y (negative_unate) | rise | 128.5 | 9.93 | 162.43 | 148.17 | -11.70 | 143.07 | 131.73 | -10.57 | -1.14 |
| sky130_fd_sc_hd__nand2_1 | B-Y (negative_unate) | fall | 84.3 | 9.93 | 100.15 | 108.77 | +11.48 | 97.11 | 105.94 | +12.12 | -0.64 |

ngspice and the kit agree in the sign of the change on 22 of 22 rows, and their changes differ by at most 1.77% per 100 K (sky130_fd_sc_hd__mux2_1 A1-X (positive_unate) rise).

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
| sky130_fd_sc_hd__a21oi_2 | 4862 | 0.2 | 113.5 | 47.1 | 0.7 | 5.8 | 10.7 | 178.1 |
| sky130_fd_sc_hd__clkbuf_4 | 842 | 0.2 | 13.6 | 7.4 | 0.1 | 1.6 | 3.6 | 26.5 |
| sky130_fd_sc_hd__inv_1 | 950 | 0.2 | 6.5 | 2.9 | 0.0 | 0.4 | 3.2 | 13.1 |
| sky130_fd_sc_hd__mux2_1 | 4851 | 0.2 | 109.2 | 60.3 | 0.9 | 6.5 | 11.1 | 188.2 |
| sky130_fd_sc_hd__nand2_1 | 1845 | 0.2 | 17.2 | 8.8 | 0.1 | 1.6 | 5.0 | 33.0 |

The studies of sg13g2 and sky130 took 9.7 CPU minutes in all, within the design's budget of 10 CPU minutes for the scaling grids of both kits.
