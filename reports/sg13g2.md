# sg13g2 driver tables

Each cell was swept in ngspice at every corner below and written as NLDM Liberty. The worst unseen-point error comes from `graze unseen` (part of `make lib`), which simulates 20 off-grid points per arc, edge and corner and compares them with the written table, against the specification's bound of 5% or 2 ps, whichever is larger. The kit median error is the `reference` figure of `signoff run signoff/sg13g2.toml`. The unseen-point runs were made on 2026-12-23 (graze-span 0.1.0, ngspice-45). The signoff run used signoff 1.6c and gave the verdict PASS, and its report.json is dated 2026-12-23 (UTC).

The kit ships Liberty only at its own corners, so signoff's `reference` check cannot judge the mission corners, and their kit median column says so. The device models are qualified from -40 C to 125 C, so a corner outside that range is a model extrapolation, and its Liberty header says so.

| corner | model extrapolation | cells installed | worst unseen-point error | where | kit median error |
|---|---|---|---|---|---|
| typ_1p20V_25C | no | sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_1, sg13g2_nand3_1 | +3.58% (+1.92 ps) | rise_transition, sg13g2_nand3_1/A-Y/negative_unate/rise, 84.66 ps, 8.904 fF | 5.62% (plain) |
| slow_1p08V_125C | no | sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_1, sg13g2_nand3_1 | +3.65% (+1.64 ps) | rise_transition, sg13g2_nand2_1/A-Y/negative_unate/rise, 78.16 ps, 4.081 fF | 4.65% (plain) |
| fast_1p32V_m40C | no | sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_1, sg13g2_nand3_1 | -2.46% (-4.03 ps) | cell_fall, sg13g2_buf_8/A-X/positive_unate/fall, 902.4 ps, 30.07 fF | 6.05% (plain) |
| typ_1p20V_m55C | yes | sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_1, sg13g2_nand3_1 | -2.93% (-2.74 ps) | cell_rise, sg13g2_nand2_1/A-Y/negative_unate/rise, 194.7 ps, 5.318 fF | no kit tables |
| typ_1p20V_m40C | no | sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_1, sg13g2_nand3_1 | -2.90% (-2.96 ps) | cell_fall, sg13g2_nand2_1/A-Y/negative_unate/fall, 196.3 ps, 3.835 fF | no kit tables |
| typ_1p20V_27C | no | sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_1, sg13g2_nand3_1 | -3.65% (-4.24 ps) | cell_rise, sg13g2_nand2_1/A-Y/negative_unate/rise, 192.4 ps, 10.63 fF | no kit tables |
| typ_1p20V_125C | no | sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_1, sg13g2_nand3_1 | -2.80% (-2.38 ps) | cell_rise, sg13g2_nand2_1/B-Y/negative_unate/rise, 209.8 ps, 3.595 fF | no kit tables |
| typ_1p20V_150C | yes | sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_1, sg13g2_nand3_1 | -2.29% (-1.36 ps) | cell_rise, sg13g2_nand3_1/A-Y/negative_unate/rise, 174.8 ps, 1.62 fF | no kit tables |
| typ_1p08V_m55C | yes | sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_1, sg13g2_nand3_1 | +3.80% (+8.47 ps) | rise_transition, sg13g2_nand3_1/A-Y/negative_unate/rise, 417.1 ps, 39.46 fF | no kit tables |
| typ_1p08V_m40C | no | sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_1, sg13g2_nand3_1 | +3.30% (+1.80 ps) | fall_transition, sg13g2_nand2_1/A-Y/negative_unate/fall, 90.09 ps, 5.06 fF | no kit tables |
| typ_1p08V_27C | no | sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_1, sg13g2_nand3_1 | +3.39% (+1.61 ps) | rise_transition, sg13g2_nand3_1/B-Y/negative_unate/rise, 87.24 ps, 4.64 fF | no kit tables |
| typ_1p08V_125C | no | sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_1, sg13g2_nand3_1 | -3.06% (-3.03 ps) | cell_rise, sg13g2_nand2_1/A-Y/negative_unate/rise, 218.7 ps, 4.803 fF | no kit tables |
| typ_1p08V_150C | yes | sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_1, sg13g2_nand3_1 | -2.68% (-2.63 ps) | cell_rise, sg13g2_nand3_1/B-Y/negative_unate/rise, 209 ps, 2.982 fF | no kit tables |

Corners and cells not listed are not installed. signoff/pending names each one with its reason: not built yet, or left out with its measured error.
