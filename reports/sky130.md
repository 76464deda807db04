# sky130 driver tables

Each cell was swept in ngspice at every corner below and written as NLDM Liberty. The worst unseen-point error comes from `graze unseen` (part of `make lib`), which simulates 20 off-grid points per arc, edge and corner and compares them with the written table, against the specification's bound of 5% or 2 ps, whichever is larger. The kit median error is the `reference` figure of `signoff run signoff/sky130.toml`. The unseen-point runs were made on 2026-12-22 (graze-span 0.1.0, ngspice-45). The signoff run used signoff 1.6c and gave the verdict OPEN, and its report.json is dated 2026-12-22 (UTC).

The kit ships Liberty only at its own corners, so signoff's `reference` check cannot judge the mission corners, and their kit median column says so. The device models are qualified from -40 C to 125 C, so a corner outside that range is a model extrapolation, and its Liberty header says so.

| corner | model extrapolation | cells installed | worst unseen-point error | where | kit median error |
|---|---|---|---|---|---|
| tt_025C_1v80 | no | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -2.81% (-7.44 ps) | cell_rise, sky130_fd_sc_hd__mux2_1/S-X/positive_unate/rise, 1073 ps, 1.245 fF | 6.63% (extracted) |
| ss_100C_1v60 | no | sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | +4.75% (+3.61 ps) | fall_transition, sky130_fd_sc_hd__mux2_1/A1-X/positive_unate/fall, 874.1 ps, 0.7267 fF | 9.41% (extracted) |
| ff_n40C_1v95 | no | sky130_fd_sc_hd__clkbuf_4 | -3.08% (-4.38 ps) | cell_rise, sky130_fd_sc_hd__clkbuf_4/A-X/positive_unate/rise, 1194 ps, 1.718 fF | 7.48% (extracted) |
| tt_m55C_1v80 | yes | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -2.83% (-1.62 ps) | cell_fall, sky130_fd_sc_hd__a21oi_2/B1-Y/negative_unate/fall, 197.8 ps, 4.685 fF | no kit tables |
| tt_m40C_1v80 | no | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -3.23% (-1.29 ps) | cell_fall, sky130_fd_sc_hd__a21oi_2/B1-Y/negative_unate/fall, 195.9 ps, 1.281 fF | no kit tables |
| tt_027C_1v80 | no | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -3.08% (-1.51 ps) | cell_fall, sky130_fd_sc_hd__a21oi_2/B1-Y/negative_unate/fall, 849.1 ps, 3.235 fF | no kit tables |
| tt_125C_1v80 | no | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -3.16% (-3.59 ps) | cell_fall, sky130_fd_sc_hd__nand2_1/A-Y/negative_unate/fall, 422.7 ps, 3.244 fF | no kit tables |
| tt_150C_1v80 | yes | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -3.69% (-23.19 ps) | cell_rise, sky130_fd_sc_hd__nand2_1/A-Y/negative_unate/rise, 1054 ps, 35.8 fF | no kit tables |
| tt_m55C_1v62 | yes | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -3.00% (-3.56 ps) | cell_fall, sky130_fd_sc_hd__a21oi_2/B1-Y/negative_unate/fall, 170.1 ps, 22.39 fF | no kit tables |
| tt_m40C_1v62 | no | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | +4.11% (+2.89 ps) | fall_transition, sky130_fd_sc_hd__mux2_1/A0-X/positive_unate/fall, 950.4 ps, 2.635 fF | no kit tables |
| tt_027C_1v62 | no | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -2.92% (-4.21 ps) | cell_fall, sky130_fd_sc_hd__nand2_1/A-Y/negative_unate/fall, 442.6 ps, 3.046 fF | no kit tables |
| tt_125C_1v62 | no | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -3.62% (-9.04 ps) | cell_fall, sky130_fd_sc_hd__nand2_1/B-Y/negative_unate/fall, 993 ps, 6.265 fF | no kit tables |
| tt_150C_1v62 | yes | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -3.60% (-14.45 ps) | cell_fall, sky130_fd_sc_hd__nand2_1/A-Y/negative_unate/fall, 886 ps, 16.01 fF | no kit tables |

Corners and cells not listed are not installed. signoff/pending names each one with its reason: not built yet, or left out with its measured error.
