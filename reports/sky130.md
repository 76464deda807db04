# sky130 driver tables

Each cell was swept in ngspice at every corner below and written as NLDM Liberty. The worst unseen-point error comes from `graze unseen` (part of `make lib`), which simulates 20 off-grid points per arc, edge and corner and compares them with the written table, against the specification's bound of 5% or 2 ps, whichever is larger. The kit median error is the `reference` figure of `signoff run signoff/sky130.toml`. The unseen-point runs were made on 2026-12-23 (graze-span 0.1.0, ngspice-45). The signoff run used signoff 1.6c and gave the verdict OPEN, and its report.json is dated 2026-12-23 (UTC).

The kit ships Liberty only at its own corners, so signoff's `reference` check cannot judge the mission corners, and their kit median column says so. The device models are qualified from -40 C to 125 C, so a corner outside that range is a model extrapolation, and its Liberty header says so.

| corner | model extrapolation | cells installed | worst unseen-point error | where | kit median error |
|---|---|---|---|---|---|
| tt_025C_1v80 | no | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -2.86% (-7.44 ps) | cell_rise, sky130_fd_sc_hd__mux2_1/S-X/positive_unate/rise, 1073 ps, 1.258 fF | 7.10% (extracted) |
| ss_100C_1v60 | no | sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | +4.41% (+3.40 ps) | fall_transition, sky130_fd_sc_hd__mux2_1/A1-X/positive_unate/fall, 874.1 ps, 0.7298 fF | 8.39% (extracted) |
| ff_n40C_1v95 | no | sky130_fd_sc_hd__clkbuf_4 | -2.69% (-4.23 ps) | cell_rise, sky130_fd_sc_hd__clkbuf_4/A-X/positive_unate/rise, 1194 ps, 1.723 fF | 6.95% (extracted) |
| tt_m55C_1v80 | yes | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | +2.79% (+9.19 ps) | fall_transition, sky130_fd_sc_hd__inv_1/A-Y/negative_unate/fall, 379.5 ps, 80.45 fF | no kit tables |
| tt_m40C_1v80 | no | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -3.12% (-1.29 ps) | cell_fall, sky130_fd_sc_hd__a21oi_2/B1-Y/negative_unate/fall, 195.9 ps, 1.281 fF | no kit tables |
| tt_027C_1v80 | no | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -2.97% (-7.79 ps) | cell_rise, sky130_fd_sc_hd__mux2_1/A0-X/positive_unate/rise, 1013 ps, 1.757 fF | no kit tables |
| tt_125C_1v80 | no | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -3.44% (-15.36 ps) | cell_rise, sky130_fd_sc_hd__nand2_1/B-Y/negative_unate/rise, 1009 ps, 18.65 fF | no kit tables |
| tt_150C_1v80 | yes | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -4.01% (-24.49 ps) | cell_rise, sky130_fd_sc_hd__nand2_1/A-Y/negative_unate/rise, 1054 ps, 38.71 fF | no kit tables |
| tt_m55C_1v62 | yes | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -3.46% (-10.65 ps) | cell_fall, sky130_fd_sc_hd__inv_1/A-Y/negative_unate/fall, 1033 ps, 7.99 fF | no kit tables |
| tt_m40C_1v62 | no | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | +4.57% (+3.26 ps) | fall_transition, sky130_fd_sc_hd__mux2_1/A0-X/positive_unate/fall, 950.4 ps, 2.685 fF | no kit tables |
| tt_027C_1v62 | no | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -3.92% (-15.25 ps) | cell_fall, sky130_fd_sc_hd__inv_1/A-Y/negative_unate/fall, 1077 ps, 15.99 fF | no kit tables |
| tt_125C_1v62 | no | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -3.14% (-5.08 ps) | cell_fall, sky130_fd_sc_hd__inv_1/A-Y/negative_unate/fall, 381.3 ps, 7.053 fF | no kit tables |
| tt_150C_1v62 | yes | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | +2.75% (+1.17 ps) | fall_transition, sky130_fd_sc_hd__a21oi_2/A1-Y/negative_unate/fall, 88 ps, 0.9931 fF | no kit tables |

Corners and cells not listed are not installed. signoff/pending names each one with its reason: not built yet, or left out with its measured error.

## Kit median with and without the diffusion lengths

The extracted netlist gives each transistor its diffusion areas and perimeters but no diffusion lengths, so the stress terms of the device models stay at their reference values. The table gives the median error against the kit's tables of each cell, with every cell installed, for the extraction alone (`graze kit-medians sky130 extraction` on the signoff run of 2026-12-22) and for the extraction with sa, sb and sd from each cell's layout (`graze kit-medians sky130 layout` on the signoff run of 2026-12-23). The bound is 10% for extracted netlists.

| corner | cell | extraction alone | with diffusion lengths |
|---|---|---|---|
| ff_n40C_1v95 | sky130_fd_sc_hd__a21oi_2 | 12.3% | 11.0% |
| ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | 7.5% | 7.0% |
| ff_n40C_1v95 | sky130_fd_sc_hd__inv_1 | 24.8% | 16.4% |
| ff_n40C_1v95 | sky130_fd_sc_hd__mux2_1 | 22.0% | 21.9% |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand2_1 | 21.1% | 19.6% |
| ff_n40C_1v95 | every cell | 17.3% | 17.1% |
| ss_100C_1v60 | sky130_fd_sc_hd__a21oi_2 | 13.2% | 14.0% |
| ss_100C_1v60 | sky130_fd_sc_hd__clkbuf_4 | 12.1% | 12.0% |
| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | 18.3% | 4.9% |
| ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | 6.1% | 7.8% |
| ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | 11.7% | 6.7% |
| ss_100C_1v60 | every cell | 13.1% | 12.1% |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | 3.6% | 4.0% |
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | 5.7% | 3.4% |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | 9.5% | 7.2% |
| tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | 9.1% | 8.9% |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | 8.6% | 9.1% |
| tt_025C_1v80 | every cell | 6.6% | 7.1% |
