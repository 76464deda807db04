# Switching-resistance fit

The 50% delay of every installed arc, edge and corner was simulated at its reference slew (the cell's own output slew at fanout 4) over the table's loads, and fitted with lmfit as tau = Rsw (Cout + FO Cin), Microelectronic Test Structures for CMOS Technology, Section 2.4.2, Eq. 2.4. Cin is the measured pin capacitance, and FO Cin is the load capacitor. Rsw W uses the width of the output stage's pull-up (rise) or pull-down (fall) devices in the characterised netlist. The two-point Rsw is a second simulation: the delay difference between loads of FO 4 and FO 16, over their capacitance difference.

The fits were made by `graze fit` (part of `make lib`) on 2026-12-22 (graze-span 0.1.0, ngspice-45). The fit is not a gate. The played-back driver model and the edge fit are not built yet (signoff/pending).

| kit | corner | cell | arc | edge | reference slew (ps) | Cin (fF) | Rsw (ohm) | Cout (fF) | Rsw W (ohm um) | two-point Rsw (ohm) | worst Eq. 2.4 error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | rise | 43.4 | 2.310 | 1866 | 55.96 | 7463 | 2005 | +6.1% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | fall | 39.0 | 2.310 | 1336 | 99.13 | 2244 | 1658 | +8.2% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | rise | 117.9 | 2.423 | 7427 | 9.26 | 7427 | 7406 | +8.5% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | fall | 47.8 | 2.423 | 3239 | 7.81 | 2105 | 3219 | +12.5% |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | rise | 35.8 | 2.341 | 1667 | 43.01 | 6668 | 1739 | +5.4% |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | fall | 31.7 | 2.341 | 931 | 113.78 | 1564 | 1224 | +9.5% |
| sg13g2 | typ_1p20V_25C | sg13g2_inv_4 | A-Y | rise | 56.6 | 12.658 | 695 | 41.11 | 3114 | 692 | +30.2% |
| sg13g2 | typ_1p20V_25C | sg13g2_inv_4 | A-Y | fall | 41.9 | 12.658 | 552 | 42.52 | 1634 | 550 | +22.1% |
| sg13g2 | slow_1p08V_125C | sg13g2_inv_4 | A-Y | rise | 82.3 | 11.894 | 1087 | 41.09 | 4870 | 1084 | +24.4% |
| sg13g2 | slow_1p08V_125C | sg13g2_inv_4 | A-Y | fall | 64.9 | 11.894 | 922 | 41.11 | 2729 | 920 | +18.9% |
| sg13g2 | fast_1p32V_m40C | sg13g2_inv_4 | A-Y | rise | 39.4 | 13.481 | 442 | 40.91 | 1981 | 439 | +36.8% |
| sg13g2 | fast_1p32V_m40C | sg13g2_inv_4 | A-Y | fall | 30.7 | 13.481 | 369 | 42.94 | 1093 | 367 | +27.1% |

## Eq. 2.4 error at the reference slew

The chapter says the simplified RC model estimates delays within about 10% of the true values (Section 2.4.2). The counts below are the estimate's error against ngspice over all loads of the table at the reference slew, for every installed arc and edge of the kit and corner.

| kit | corner | 0% to 2% | 2% to 5% | 5% to 10% | 10% to 20% | 20% to 50% | 50% and up | within 10% |
|---|---|---|---|---|---|---|---|---|
| sky130 | tt_025C_1v80 | 24 | 13 | 8 | 1 | 0 | 0 | 45 of 46 |
| sky130 | ff_n40C_1v95 | 7 | 4 | 5 | 0 | 0 | 0 | 16 of 16 |
| sg13g2 | typ_1p20V_25C | 6 | 8 | 3 | 2 | 3 | 0 | 17 of 22 |
| sg13g2 | slow_1p08V_125C | 9 | 9 | 2 | 3 | 1 | 0 | 20 of 24 |
| sg13g2 | fast_1p32V_m40C | 9 | 7 | 5 | 1 | 4 | 0 | 21 of 26 |
