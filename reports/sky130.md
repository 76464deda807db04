# sky130 driver tables

Each cell was swept in ngspice at every corner below and written as NLDM Liberty. The worst unseen-point error comes from `graze unseen` (part of `make lib`), which simulates 20 off-grid points per arc, edge and corner and compares them with the written table, against the specification's bound of 5% or 2 ps, whichever is larger. The kit median error is the `reference` figure of `signoff run signoff/sky130.toml`. The unseen-point runs were made on 2026-12-22 (graze-span 0.1.0, ngspice-45). The signoff run used signoff 1.6c and gave the verdict OPEN, and its report.json is dated 2026-12-22 (UTC).

| corner | cells installed | worst unseen-point error | where | kit median error |
|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | -2.81% (-7.44 ps) | cell_rise, sky130_fd_sc_hd__mux2_1/S-X/positive_unate/rise, 1073 ps, 1.245 fF | 6.63% (extracted) |
| ss_100C_1v60 | sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1 | +4.75% (+3.61 ps) | fall_transition, sky130_fd_sc_hd__mux2_1/A1-X/positive_unate/fall, 874.1 ps, 0.7267 fF | 9.41% (extracted) |
| ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | -3.08% (-4.38 ps) | cell_rise, sky130_fd_sc_hd__clkbuf_4/A-X/positive_unate/rise, 1194 ps, 1.718 fF | 7.48% (extracted) |

Corners and cells not listed are not installed. signoff/pending names each one with its reason: not built yet, or left out with its measured error.
