# Temperature inversion

This guide gives the supply below which each cell gets faster as it gets hotter, and the gate that checks that supply. The results come from `graze scale KIT CELL`, which simulates every arc and edge of a cell at its reference slew and a fanout 4 load, on a grid of supplies from the nominal supply down in 50 mV steps, at each temperature of the run. At every temperature the descent stops at the first supply where the output does not reach 10% and 90% of the rail, and that supply is recorded as no switch.

The temperature coefficient at a supply V is TC(V) = (d(125 C, V) - d(-40 C, V)) / 165 K, where d is the propagation delay. It is formed only where the arc switched at both temperatures, and the tables give it in ps/K. The inversion supply is where TC changes sign. It is found by linear interpolation between the two neighbouring grid supplies that bracket the change. A TC of exactly zero at a grid supply is an inversion at that supply, and neither interval beside it counts as a second bracket. Where a row says that TC keeps one sign, the cell has no inversion inside the grid, and where TC changes sign more than once, every bracket is given on its own line.

Each cell also has one figure, the mean of the rise and fall delay of its slowest arc, which is the arc with the largest mean of rise and fall delay at the highest supply and 27 C. Use the figure when you need one inversion supply per cell. In its row the lowest supplies are those at which every arc and edge of the cell switched.

Every bracket is bisected in ngspice for at most 8 steps. The interpolated supply passes when it lies within 20 mV of the bisected one (spec/accuracy.toml). Where it misses, the bracket's midpoint is added to the grid and the supply is interpolated again between the new neighbours. A cell figure that still misses is listed in signoff/pending as KIT:scaling:CELL with its measured error, so check that list before you rely on the cell's inversion supply.

The input slew at each point follows the rule recorded in the results. The input slew at each supply and temperature is the reference slew times the ratio of the arc's own output slew (mean of rise and fall) at the supply above to that at the highest supply, so each stage is driven by an edge like its own. Between grid supplies, where the bisection runs, it is interpolated linearly in the supply between the two neighbouring grid points.

The device models are not qualified at -55 C and 150 C, so every figure at those temperatures is a model extrapolation, and their columns are marked as such.

## sky130

The grid runs from 1.800 V down to 0.600 V in 50 mV steps, and a lowest supply of 0.600 V means the output switched over the whole grid.

The sky130 results were made on 2026-12-22 (graze-span 0.1.0, ngspice-45).

| cell | arc | edge | inversion supply | bracket | bisected supply | difference (mV) | gate | -55 C (extrapolated) | -40 C | 27 C | 125 C | 150 C (extrapolated) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1-Y (negative_unate) | rise | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | A1-Y (negative_unate) | fall | 1.344 V | 1.350 V (+0.0105 ps/K) to 1.300 V (-0.0788 ps/K) | 1.344 V | +0.3 | pass | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | A2-Y (negative_unate) | rise | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | A2-Y (negative_unate) | fall | 1.346 V | 1.350 V (+0.00826 ps/K) to 1.300 V (-0.0851 ps/K) | 1.345 V | +0.2 | pass | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | B1-Y (negative_unate) | rise | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | B1-Y (negative_unate) | fall | 1.448 V | 1.450 V (+0.000878 ps/K) to 1.400 V (-0.0265 ps/K) | 1.448 V | +0.1 | pass | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__a21oi_2 | A2-Y (negative_unate, slowest) | mean of rise and fall | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__clkbuf_4 | A-X (positive_unate) | rise | 1.659 V | 1.700 V (+0.0118 ps/K) to 1.650 V (-0.00257 ps/K) | 1.658 V | +0.8 | pass | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__clkbuf_4 | A-X (positive_unate) | fall | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__clkbuf_4 | A-X (positive_unate, slowest) | mean of rise and fall | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__inv_1 | A-Y (negative_unate) | rise | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__inv_1 | A-Y (negative_unate) | fall | 1.414 V | 1.450 V (+0.014 ps/K) to 1.400 V (-0.00519 ps/K) | 1.413 V | +0.5 | pass | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__inv_1 | A-Y (negative_unate, slowest) | mean of rise and fall | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | A0-X (positive_unate) | rise | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | A0-X (positive_unate) | fall | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | A1-X (positive_unate) | rise | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | A1-X (positive_unate) | fall | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | S-X (positive_unate) | rise | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | S-X (positive_unate) | fall | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | S-X (negative_unate) | rise | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | S-X (negative_unate) | fall | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__mux2_1 | S-X (negative_unate, slowest) | mean of rise and fall | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__nand2_1 | A-Y (negative_unate) | rise | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__nand2_1 | A-Y (negative_unate) | fall | 1.359 V | 1.400 V (+0.0364 ps/K) to 1.350 V (-0.0075 ps/K) | 1.358 V | +0.4 | pass | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__nand2_1 | B-Y (negative_unate) | rise | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__nand2_1 | B-Y (negative_unate) | fall | 1.344 V | 1.350 V (+0.00809 ps/K) to 1.300 V (-0.0576 ps/K) | 1.343 V | +0.4 | pass | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |
| sky130_fd_sc_hd__nand2_1 | B-Y (negative_unate, slowest) | mean of rise and fall | none, TC is negative from 1.800 V to 0.600 V |  |  |  | no inversion to bisect | 0.600 V | 0.600 V | 0.600 V | 0.600 V | 0.600 V |

## sg13g2

The grid runs from 1.200 V down to 0.450 V in 50 mV steps, and a lowest supply of 0.450 V means the output switched over the whole grid.

The sg13g2 results were made on 2026-12-22 (graze-span 0.1.0, ngspice-45).

| cell | arc | edge | inversion supply | bracket | bisected supply | difference (mV) | gate | -55 C (extrapolated) | -40 C | 27 C | 125 C | 150 C (extrapolated) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_buf_8 | A-X (positive_unate) | rise | 1.107 V | 1.150 V (+0.00992 ps/K) to 1.100 V (-0.00161 ps/K) | 1.106 V | +0.8 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_buf_8 | A-X (positive_unate) | fall | 1.142 V | 1.150 V (+0.00194 ps/K) to 1.100 V (-0.0105 ps/K) | 1.141 V | +0.9 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_buf_8 | A-X (positive_unate, slowest) | mean of rise and fall | 1.125 V | 1.150 V (+0.00593 ps/K) to 1.100 V (-0.00605 ps/K) | 1.124 V | +1.7 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_inv_4 | A-Y (negative_unate) | rise | 1.167 V | 1.200 V (+0.00286 ps/K) to 1.150 V (-0.00147 ps/K) | 1.166 V | +1.5 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_inv_4 | A-Y (negative_unate) | fall | 1.122 V | 1.150 V (+0.00549 ps/K) to 1.100 V (-0.00418 ps/K) | 1.120 V | +1.6 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_inv_4 | A-Y (negative_unate, slowest) | mean of rise and fall | 1.140 V | 1.150 V (+0.00201 ps/K) to 1.100 V (-0.0082 ps/K) | 1.139 V | +0.8 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand2_1 | A-Y (negative_unate) | rise | 1.157 V | 1.200 V (+0.00463 ps/K) to 1.150 V (-0.000716 ps/K) | 1.156 V | +0.9 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand2_1 | A-Y (negative_unate) | fall | 1.143 V | 1.150 V (+0.0034 ps/K) to 1.100 V (-0.0217 ps/K) | 1.142 V | +0.8 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand2_1 | B-Y (negative_unate) | rise | 1.147 V | 1.150 V (+0.000785 ps/K) to 1.100 V (-0.0139 ps/K) | 1.147 V | +0.4 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand2_1 | B-Y (negative_unate) | fall | 1.158 V | 1.200 V (+0.00969 ps/K) to 1.150 V (-0.00175 ps/K) | 1.157 V | +1.1 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand2_1 | B-Y (negative_unate, slowest) | mean of rise and fall | 1.153 V | 1.200 V (+0.00797 ps/K) to 1.150 V (-0.000483 ps/K) | 1.152 V | +0.4 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand3_1 | A-Y (negative_unate) | rise | 1.153 V | 1.200 V (+0.00519 ps/K) to 1.150 V (-0.000355 ps/K) | 1.153 V | +0.0 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand3_1 | A-Y (negative_unate) | fall | 1.152 V | 1.200 V (+0.0176 ps/K) to 1.150 V (-0.000884 ps/K) | 1.152 V | +0.3 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand3_1 | B-Y (negative_unate) | rise | 1.145 V | 1.150 V (+0.00151 ps/K) to 1.100 V (-0.0144 ps/K) | 1.145 V | +0.5 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand3_1 | B-Y (negative_unate) | fall | 1.172 V | 1.200 V (+0.0105 ps/K) to 1.150 V (-0.00832 ps/K) | 1.170 V | +2.1 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand3_1 | C-Y (negative_unate) | rise | 1.142 V | 1.150 V (+0.00247 ps/K) to 1.100 V (-0.0139 ps/K) | 1.142 V | +0.4 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand3_1 | C-Y (negative_unate) | fall | 1.191 V | 1.200 V (+0.00353 ps/K) to 1.150 V (-0.0158 ps/K) | 1.190 V | +1.3 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
| sg13g2_nand3_1 | C-Y (negative_unate, slowest) | mean of rise and fall | 1.177 V | 1.200 V (+0.0058 ps/K) to 1.150 V (-0.00669 ps/K) | 1.175 V | +2.1 | pass | 0.450 V | 0.450 V | 0.450 V | 0.450 V | 0.450 V |
