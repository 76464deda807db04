# sg13g2 driver tables

Each cell was swept in ngspice at every corner below and written as NLDM Liberty. The worst unseen-point error comes from `graze unseen` (part of `make lib`), which simulates 20 off-grid points per arc, edge and corner and compares them with the written table, against the specification's bound of 5% or 2 ps, whichever is larger. The kit median error is the `reference` figure of `signoff run signoff/sg13g2.toml`. The unseen-point runs were made on 2026-12-22 (graze-span 0.1.0, ngspice-45). The signoff run used signoff 1.6c and gave the verdict OPEN, and its report.json is dated 2026-12-22 (UTC).

| corner | cells installed | worst unseen-point error | where | kit median error |
|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_4 | +2.47% (+18.49 ps) | rise_transition, sg13g2_inv_4/A-Y/negative_unate/rise, 822.4 ps, 723 fF | 7.64% (plain) |
| slow_1p08V_125C | sg13g2_inv_4 | -1.81% (-4.04 ps) | cell_fall, sg13g2_inv_4/A-Y/negative_unate/fall, 434.1 ps, 49.13 fF | 6.35% (plain) |
| fast_1p32V_m40C | sg13g2_inv_4 | -2.19% (-11.22 ps) | cell_fall, sg13g2_inv_4/A-Y/negative_unate/fall, 835.1 ps, 476.3 fF | 7.86% (plain) |

Corners and cells not listed are not built yet; signoff/pending names each one with its reason.
