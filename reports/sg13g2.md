# sg13g2 driver tables

Each cell was swept in ngspice at every corner below and written as NLDM Liberty. The worst unseen-point error comes from `graze unseen` (part of `make lib`), which simulates 20 off-grid points per arc, edge and corner and compares them with the written table, against the specification's bound of 5% or 2 ps, whichever is larger. The kit median error is the `reference` figure of `signoff run signoff/sg13g2.toml`. The unseen-point runs were made on 2026-12-22 (graze-span 0.1.0, ngspice-45). The signoff run used signoff 1.6c and gave the verdict OPEN, and its report.json is dated 2026-12-22 (UTC).

| corner | cells installed | worst unseen-point error | where | kit median error |
|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_1, sg13g2_nand3_1 | +3.58% (+1.92 ps) | rise_transition, sg13g2_nand3_1/A-Y/negative_unate/rise, 84.66 ps, 8.904 fF | 5.62% (plain) |
| slow_1p08V_125C | sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_1, sg13g2_nand3_1 | +3.65% (+1.64 ps) | rise_transition, sg13g2_nand2_1/A-Y/negative_unate/rise, 78.16 ps, 4.081 fF | 4.65% (plain) |
| fast_1p32V_m40C | sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_1, sg13g2_nand3_1 | -2.46% (-4.03 ps) | cell_fall, sg13g2_buf_8/A-X/positive_unate/fall, 902.4 ps, 30.07 fF | 6.05% (plain) |

Corners and cells not listed are not installed. signoff/pending names each one with its reason: not built yet, or left out with its measured error.
