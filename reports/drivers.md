# Switching-resistance fit

The 50% delay of every installed arc, edge and corner was simulated at its reference slew (the cell's own output slew at fanout 4) over the table's loads, and fitted with lmfit as tau = Rsw (Cout + FO Cin), Microelectronic Test Structures for CMOS Technology, Section 2.4.2, Eq. 2.4. Cin is the measured pin capacitance, and FO Cin is the load capacitor. Rsw W uses the width of the output stage's pull-up (rise) or pull-down (fall) devices in the characterised netlist. The two-point Rsw is a second simulation: the delay difference between loads of FO 4 and FO 16, over their capacitance difference.

The fits were made by `graze fit` (part of `make lib`) on 2026-12-22 (graze-span 0.1.0, ngspice-45). The fit is not a gate. The played-back driver model and the edge fit are not built yet (signoff/pending).

| kit | corner | cell | arc | sense | edge | reference slew (ps) | Cin (fF) | Rsw (ohm) | Cout (fF) | Rsw W (ohm um) | two-point Rsw (ohm) | worst Eq. 2.4 error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | rise | 231.5 | 4.666 | 7651 | 19.36 | 15302 | 7627 | +3.7% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | fall | 89.8 | 4.666 | 2729 | 19.59 | 7094 | 2711 | +6.7% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | rise | 263.4 | 5.044 | 7619 | 24.20 | 15238 | 7598 | +2.0% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | fall | 94.4 | 5.044 | 2734 | 20.52 | 7108 | 2710 | +5.9% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | rise | 255.3 | 4.821 | 7635 | 20.41 | 15270 | 7606 | +3.9% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | fall | 52.6 | 4.821 | 1637 | 16.31 | 4256 | 1612 | +14.1% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 43.4 | 2.310 | 1866 | 55.96 | 7463 | 2005 | +6.1% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 39.0 | 2.310 | 1336 | 99.13 | 2244 | 1658 | +8.2% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | rise | 117.9 | 2.423 | 7427 | 9.26 | 7427 | 7406 | +8.5% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | fall | 47.8 | 2.423 | 3239 | 7.81 | 2105 | 3219 | +12.5% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 97.7 | 1.801 | 7469 | 16.98 | 7469 | 7487 | +3.5% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 87.0 | 1.801 | 4041 | 73.60 | 2627 | 4699 | -6.6% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 113.1 | 2.187 | 7468 | 18.01 | 7468 | 7450 | +3.2% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 95.7 | 2.187 | 4042 | 76.18 | 2627 | 4415 | -6.4% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 191.3 | 4.114 | 7458 | 20.76 | 7458 | 7394 | +2.7% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 119.6 | 4.114 | 4041 | 83.15 | 2626 | 3738 | -6.0% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 191.0 | 4.114 | 7452 | 34.50 | 7452 | 7389 | +1.5% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 119.6 | 4.114 | 4042 | 80.85 | 2627 | 3738 | -6.1% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 123.8 | 2.483 | 7438 | 10.09 | 14875 | 7423 | +7.2% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 87.6 | 2.483 | 5410 | 8.15 | 3516 | 5370 | +12.5% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 128.5 | 2.412 | 7400 | 11.88 | 14801 | 7399 | +2.8% |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 84.3 | 2.412 | 5393 | 8.34 | 3506 | 5375 | +6.8% |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 138.3 | 1.754 | 10381 | 21.47 | 10381 | 10467 | +5.0% |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 137.4 | 1.754 | 6128 | 86.44 | 3983 | 7340 | +6.8% |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 159.0 | 2.140 | 10380 | 22.68 | 10380 | 10374 | +4.6% |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 151.1 | 2.140 | 6128 | 89.51 | 3983 | 6872 | +6.6% |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 260.0 | 4.019 | 10344 | 26.62 | 10344 | 10241 | +3.2% |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 184.8 | 4.019 | 6129 | 97.69 | 3984 | 5775 | +6.0% |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 260.0 | 4.019 | 10341 | 41.53 | 10341 | 10233 | +2.1% |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 184.9 | 4.019 | 6129 | 96.54 | 3984 | 5775 | +6.1% |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 169.0 | 2.432 | 10265 | 10.80 | 20530 | 10263 | +5.1% |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 141.6 | 2.432 | 8934 | 8.82 | 5807 | 8899 | +8.5% |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 175.0 | 2.360 | 10233 | 12.51 | 20466 | 10242 | +1.9% |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 137.1 | 2.360 | 8915 | 9.06 | 5795 | 8902 | +4.6% |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 35.8 | 2.341 | 1667 | 43.01 | 6668 | 1739 | +5.4% |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 31.7 | 2.341 | 931 | 113.78 | 1564 | 1224 | +9.5% |
| sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | A-X | positive_unate | rise | 28.7 | 9.688 | 347 | 147.58 | 3106 | 358 | +6.0% |
| sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | A-X | positive_unate | fall | 26.6 | 9.688 | 279 | 212.20 | 1651 | 304 | +8.5% |
| sg13g2 | typ_1p20V_25C | sg13g2_inv_4 | A-Y | negative_unate | rise | 56.6 | 12.658 | 695 | 41.11 | 3114 | 692 | +30.2% |
| sg13g2 | typ_1p20V_25C | sg13g2_inv_4 | A-Y | negative_unate | fall | 41.9 | 12.658 | 552 | 42.52 | 1634 | 550 | +22.1% |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | A-Y | negative_unate | rise | 71.9 | 3.749 | 2787 | 14.58 | 6243 | 2770 | +14.0% |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | A-Y | negative_unate | fall | 97.6 | 3.749 | 4102 | 13.18 | 3036 | 4085 | +11.8% |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | B-Y | negative_unate | rise | 74.7 | 3.646 | 2778 | 16.91 | 6224 | 2771 | +7.5% |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | B-Y | negative_unate | fall | 94.3 | 3.646 | 4089 | 14.36 | 3026 | 4087 | +5.8% |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | A-Y | negative_unate | rise | 75.5 | 3.749 | 2783 | 16.22 | 9352 | 2769 | +10.2% |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | A-Y | negative_unate | fall | 149.9 | 3.749 | 5989 | 13.56 | 4432 | 5970 | +8.9% |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | B-Y | negative_unate | rise | 78.3 | 3.648 | 2777 | 18.53 | 9332 | 2772 | +5.8% |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | B-Y | negative_unate | fall | 144.9 | 3.648 | 5980 | 15.08 | 4425 | 5978 | +5.2% |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | C-Y | negative_unate | rise | 82.1 | 3.633 | 2784 | 20.19 | 9356 | 2787 | +4.9% |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | C-Y | negative_unate | fall | 143.7 | 3.633 | 5970 | 15.69 | 4418 | 5975 | +3.2% |
| sg13g2 | slow_1p08V_125C | sg13g2_buf_8 | A-X | positive_unate | rise | 42.8 | 9.114 | 543 | 148.77 | 4865 | 560 | +5.7% |
| sg13g2 | slow_1p08V_125C | sg13g2_buf_8 | A-X | positive_unate | fall | 40.9 | 9.114 | 465 | 196.06 | 2752 | 501 | +7.8% |
| sg13g2 | slow_1p08V_125C | sg13g2_inv_4 | A-Y | negative_unate | rise | 82.3 | 11.894 | 1087 | 41.09 | 4870 | 1084 | +24.4% |
| sg13g2 | slow_1p08V_125C | sg13g2_inv_4 | A-Y | negative_unate | fall | 64.9 | 11.894 | 922 | 41.11 | 2729 | 920 | +18.9% |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | A-Y | negative_unate | rise | 105.6 | 3.557 | 4352 | 14.80 | 9748 | 4339 | +11.0% |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | A-Y | negative_unate | fall | 153.6 | 3.557 | 6800 | 13.13 | 5032 | 6788 | +10.1% |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | B-Y | negative_unate | rise | 108.9 | 3.447 | 4344 | 16.87 | 9731 | 4343 | +5.7% |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | B-Y | negative_unate | fall | 148.2 | 3.447 | 6784 | 14.51 | 5020 | 6787 | +4.6% |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | A-Y | negative_unate | rise | 110.9 | 3.557 | 4348 | 16.38 | 14609 | 4337 | +7.3% |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | A-Y | negative_unate | fall | 237.4 | 3.557 | 9921 | 13.55 | 7341 | 9908 | +7.2% |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | B-Y | negative_unate | rise | 114.2 | 3.450 | 4344 | 18.46 | 14594 | 4344 | +4.0% |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | B-Y | negative_unate | fall | 229.4 | 3.450 | 9909 | 15.29 | 7333 | 9914 | +4.0% |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | C-Y | negative_unate | rise | 119.1 | 3.431 | 4357 | 19.98 | 14640 | 4370 | +3.6% |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | C-Y | negative_unate | fall | 227.3 | 3.431 | 9897 | 16.02 | 7324 | 9912 | +2.4% |
| sg13g2 | fast_1p32V_m40C | sg13g2_buf_8 | A-X | positive_unate | rise | 19.9 | 10.304 | 221 | 157.73 | 1976 | 229 | +7.0% |
| sg13g2 | fast_1p32V_m40C | sg13g2_buf_8 | A-X | positive_unate | fall | 18.6 | 10.304 | 186 | 209.06 | 1102 | 202 | +8.9% |
| sg13g2 | fast_1p32V_m40C | sg13g2_inv_4 | A-Y | negative_unate | rise | 39.4 | 13.481 | 442 | 40.91 | 1981 | 439 | +36.8% |
| sg13g2 | fast_1p32V_m40C | sg13g2_inv_4 | A-Y | negative_unate | fall | 30.7 | 13.481 | 369 | 42.94 | 1093 | 367 | +27.1% |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | A-Y | negative_unate | rise | 48.4 | 3.955 | 1771 | 14.39 | 3967 | 1757 | +19.3% |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | A-Y | negative_unate | fall | 72.1 | 3.955 | 2815 | 13.16 | 2083 | 2800 | +15.9% |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | B-Y | negative_unate | rise | 50.4 | 3.861 | 1765 | 16.79 | 3953 | 1757 | +10.6% |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | B-Y | negative_unate | fall | 69.7 | 3.861 | 2808 | 13.79 | 2078 | 2803 | +8.9% |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | A-Y | negative_unate | rise | 50.4 | 3.955 | 1773 | 15.63 | 5958 | 1758 | +12.3% |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | A-Y | negative_unate | fall | 111.3 | 3.955 | 4146 | 13.26 | 3068 | 4119 | +10.2% |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | B-Y | negative_unate | rise | 52.4 | 3.862 | 1768 | 18.08 | 5939 | 1758 | +7.2% |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | B-Y | negative_unate | fall | 108.1 | 3.862 | 4144 | 14.34 | 3067 | 4130 | +6.9% |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | C-Y | negative_unate | rise | 55.0 | 3.850 | 1772 | 19.74 | 5955 | 1768 | +6.0% |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | C-Y | negative_unate | fall | 107.0 | 3.850 | 4134 | 14.67 | 3059 | 4129 | +4.3% |

## Eq. 2.4 error at the reference slew

The chapter says the simplified RC model estimates delays within about 10% of the true values (Section 2.4.2). The counts below are the estimate's error against ngspice over all loads of the table at the reference slew, for every installed arc and edge of the kit and corner.

| kit | corner | 0% to 2% | 2% to 5% | 5% to 10% | 10% to 20% | 20% to 50% | 50% and up | within 10% |
|---|---|---|---|---|---|---|---|---|
| sky130 | tt_025C_1v80 | 162 | 75 | 31 | 4 | 0 | 0 | 268 of 272 |
| sky130 | ss_100C_1v60 | 52 | 33 | 11 | 0 | 0 | 0 | 96 of 96 |
| sky130 | ff_n40C_1v95 | 7 | 4 | 5 | 0 | 0 | 0 | 16 of 16 |
| sg13g2 | typ_1p20V_25C | 84 | 30 | 16 | 5 | 3 | 0 | 130 of 138 |
| sg13g2 | slow_1p08V_125C | 100 | 28 | 10 | 5 | 1 | 0 | 138 of 144 |
| sg13g2 | fast_1p32V_m40C | 101 | 48 | 23 | 8 | 4 | 0 | 172 of 184 |
