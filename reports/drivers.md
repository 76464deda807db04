# Switching-resistance fit

The 50% delay of every installed arc, edge and corner was simulated at its reference slew (the cell's own output slew at fanout 4) over the table's loads, and fitted with lmfit as tau = Rsw (Cout + FO Cin), Microelectronic Test Structures for CMOS Technology, Section 2.4.2, Eq. 2.4. Cin is the measured pin capacitance, and FO Cin is the load capacitor. Rsw W uses the width of the output stage's pull-up (rise) or pull-down (fall) devices that conduct in the arc's side state, in the characterised netlist: parallel devices add, a series stack counts as 1/(sum of 1/W), and where an arc has several side states the weakest is taken. The two-point Rsw is a second simulation: the delay difference between loads of FO 4 and FO 16, over their capacitance difference.

The fits were made by `graze fit` (part of `make lib`) on 2026-12-22 (graze-span 0.1.0, ngspice-45). The fit is not a gate. The table gives the kit corners. The histogram below covers every corner, mission corners too. The edge fit gives Redge and Cpar from the output transition at the same reference slew and loads, fitted as k Redge (Cpar + C), where k is the time-constant share between the library's slew thresholds over its derate (ln 4 for 20% to 80%). The two-point Redge is its second simulation at FO 4 and FO 16.

| kit | corner | cell | arc | sense | edge | reference slew (ps) | Cin (fF) | Rsw (ohm) | Cout (fF) | Rsw W (ohm um) | two-point Rsw (ohm) | worst Eq. 2.4 error | Redge (ohm) | Cpar (fF) | two-point Redge (ohm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | rise | 231.5 | 4.666 | 7651 | 19.36 | 7651 | 7627 | +3.7% | 7432 | 4.34 | 7486 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | fall | 89.8 | 4.666 | 2729 | 19.59 | 1774 | 2711 | +6.7% | 2546 | 7.38 | 2576 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | rise | 263.4 | 5.044 | 7619 | 24.20 | 7619 | 7598 | +2.0% | 7445 | 5.80 | 7495 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | fall | 94.4 | 5.044 | 2734 | 20.52 | 1777 | 2710 | +5.9% | 2560 | 6.81 | 2576 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | rise | 255.3 | 4.821 | 7635 | 20.41 | 7635 | 7606 | +3.9% | 7382 | 6.70 | 7486 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | fall | 52.6 | 4.821 | 1637 | 16.31 | 2128 | 1612 | +14.1% | 1491 | 7.59 | 1517 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 43.4 | 2.310 | 1866 | 55.96 | 7463 | 2005 | +6.1% | 1879 | 7.16 | 1784 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 39.0 | 2.310 | 1336 | 99.13 | 2244 | 1658 | +8.2% | 1198 | 13.10 | 1126 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | rise | 117.9 | 2.423 | 7427 | 9.26 | 7427 | 7406 | +8.5% | 7471 | 2.29 | 7552 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | fall | 47.8 | 2.423 | 3239 | 7.81 | 2105 | 3219 | +12.5% | 3011 | 2.29 | 3041 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 97.7 | 1.801 | 7469 | 16.98 | 7469 | 7487 | +3.5% | 7497 | 2.37 | 7421 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 87.0 | 1.801 | 4041 | 73.60 | 2627 | 4699 | -6.6% | 2967 | 12.24 | 3048 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 113.1 | 2.187 | 7468 | 18.01 | 7468 | 7450 | +3.2% | 7496 | 2.38 | 7465 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 95.7 | 2.187 | 4042 | 76.18 | 2627 | 4415 | -6.4% | 2973 | 12.28 | 2960 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 191.3 | 4.114 | 7458 | 20.76 | 7458 | 7394 | +2.7% | 7509 | 2.24 | 7554 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 119.6 | 4.114 | 4041 | 83.15 | 2626 | 3738 | -6.0% | 2912 | 11.79 | 2806 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 191.0 | 4.114 | 7452 | 34.50 | 7452 | 7389 | +1.5% | 7516 | 2.17 | 7555 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 119.6 | 4.114 | 4042 | 80.85 | 2627 | 3738 | -6.1% | 2912 | 11.81 | 2805 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 123.8 | 2.483 | 7438 | 10.09 | 7438 | 7423 | +7.2% | 7466 | 2.65 | 7555 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 87.6 | 2.483 | 5410 | 8.15 | 1758 | 5370 | +12.5% | 5082 | 2.95 | 5132 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 128.5 | 2.412 | 7400 | 11.88 | 7400 | 7399 | +2.8% | 7498 | 3.18 | 7565 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 84.3 | 2.412 | 5393 | 8.34 | 1753 | 5375 | +6.8% | 5120 | 2.45 | 5144 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 138.3 | 1.754 | 10381 | 21.47 | 10381 | 10467 | +5.0% | 10208 | 2.85 | 10002 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 137.4 | 1.754 | 6128 | 86.44 | 3983 | 7340 | +6.8% | 4539 | 13.50 | 4754 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 159.0 | 2.140 | 10380 | 22.68 | 10380 | 10374 | +4.6% | 10208 | 2.85 | 10087 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 151.1 | 2.140 | 6128 | 89.51 | 3983 | 6872 | +6.6% | 4550 | 13.56 | 4601 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 260.0 | 4.019 | 10344 | 26.62 | 10344 | 10241 | +3.2% | 10250 | 2.52 | 10300 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 184.8 | 4.019 | 6129 | 97.69 | 3984 | 5775 | +6.0% | 4472 | 12.51 | 4320 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 260.0 | 4.019 | 10341 | 41.53 | 10341 | 10233 | +2.1% | 10248 | 2.53 | 10298 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 184.9 | 4.019 | 6129 | 96.54 | 3984 | 5775 | +6.1% | 4472 | 12.52 | 4319 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 169.0 | 2.432 | 10265 | 10.80 | 10265 | 10263 | +5.1% | 10236 | 2.61 | 10333 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 141.6 | 2.432 | 8934 | 8.82 | 2904 | 8899 | +8.5% | 8467 | 2.85 | 8538 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 175.0 | 2.360 | 10233 | 12.51 | 10233 | 10242 | +1.9% | 10279 | 3.07 | 10347 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 137.1 | 2.360 | 8915 | 9.06 | 2897 | 8902 | +4.6% | 8515 | 2.42 | 8545 |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 35.8 | 2.341 | 1667 | 43.01 | 6668 | 1739 | +5.4% | 1689 | 5.86 | 1619 |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 31.7 | 2.341 | 931 | 113.78 | 1564 | 1224 | +9.5% | 817 | 16.91 | 757 |
| sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | A-X | positive_unate | rise | 28.7 | 9.688 | 347 | 147.58 | 3106 | 358 | +6.0% | 359 | 19.70 | 352 |
| sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | A-X | positive_unate | fall | 26.6 | 9.688 | 279 | 212.20 | 1651 | 304 | +8.5% | 266 | 32.15 | 255 |
| sg13g2 | typ_1p20V_25C | sg13g2_inv_4 | A-Y | negative_unate | rise | 56.6 | 12.658 | 695 | 41.11 | 3114 | 692 | +30.2% | 714 | 10.15 | 718 |
| sg13g2 | typ_1p20V_25C | sg13g2_inv_4 | A-Y | negative_unate | fall | 41.9 | 12.658 | 552 | 42.52 | 1634 | 550 | +22.1% | 532 | 8.80 | 535 |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | A-Y | negative_unate | rise | 71.9 | 3.749 | 2787 | 14.58 | 3122 | 2770 | +14.0% | 2840 | 4.15 | 2873 |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | A-Y | negative_unate | fall | 97.6 | 3.749 | 4102 | 13.18 | 1518 | 4085 | +11.8% | 3853 | 4.02 | 3892 |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | B-Y | negative_unate | rise | 74.7 | 3.646 | 2778 | 16.91 | 3112 | 2771 | +7.5% | 2851 | 4.95 | 2876 |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | B-Y | negative_unate | fall | 94.3 | 3.646 | 4089 | 14.36 | 1513 | 4087 | +5.8% | 3880 | 3.25 | 3901 |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | A-Y | negative_unate | rise | 75.5 | 3.749 | 2783 | 16.22 | 3117 | 2769 | +10.2% | 2842 | 4.97 | 2873 |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | A-Y | negative_unate | fall | 149.9 | 3.749 | 5989 | 13.56 | 1477 | 5970 | +8.9% | 5596 | 5.06 | 5642 |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | B-Y | negative_unate | rise | 78.3 | 3.648 | 2777 | 18.53 | 3111 | 2772 | +5.8% | 2852 | 5.76 | 2877 |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | B-Y | negative_unate | fall | 144.9 | 3.648 | 5980 | 15.08 | 1475 | 5978 | +5.2% | 5630 | 4.41 | 5658 |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | C-Y | negative_unate | rise | 82.1 | 3.633 | 2784 | 20.19 | 3119 | 2787 | +4.9% | 2859 | 6.55 | 2881 |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | C-Y | negative_unate | fall | 143.7 | 3.633 | 5970 | 15.69 | 1473 | 5975 | +3.2% | 5649 | 4.04 | 5666 |
| sg13g2 | slow_1p08V_125C | sg13g2_buf_8 | A-X | positive_unate | rise | 42.8 | 9.114 | 543 | 148.77 | 4865 | 560 | +5.7% | 555 | 19.90 | 544 |
| sg13g2 | slow_1p08V_125C | sg13g2_buf_8 | A-X | positive_unate | fall | 40.9 | 9.114 | 465 | 196.06 | 2752 | 501 | +7.8% | 442 | 29.58 | 425 |
| sg13g2 | slow_1p08V_125C | sg13g2_inv_4 | A-Y | negative_unate | rise | 82.3 | 11.894 | 1087 | 41.09 | 4870 | 1084 | +24.4% | 1106 | 9.40 | 1112 |
| sg13g2 | slow_1p08V_125C | sg13g2_inv_4 | A-Y | negative_unate | fall | 64.9 | 11.894 | 922 | 41.11 | 2729 | 920 | +18.9% | 883 | 8.31 | 888 |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | A-Y | negative_unate | rise | 105.6 | 3.557 | 4352 | 14.80 | 4874 | 4339 | +11.0% | 4404 | 3.85 | 4448 |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | A-Y | negative_unate | fall | 153.6 | 3.557 | 6800 | 13.13 | 2516 | 6788 | +10.1% | 6365 | 3.85 | 6422 |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | B-Y | negative_unate | rise | 108.9 | 3.447 | 4344 | 16.87 | 4865 | 4343 | +5.7% | 4421 | 4.55 | 4455 |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | B-Y | negative_unate | fall | 148.2 | 3.447 | 6784 | 14.51 | 2510 | 6787 | +4.6% | 6406 | 3.15 | 6435 |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | A-Y | negative_unate | rise | 110.9 | 3.557 | 4348 | 16.38 | 4870 | 4337 | +7.3% | 4404 | 4.77 | 4449 |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | A-Y | negative_unate | fall | 237.4 | 3.557 | 9921 | 13.55 | 2447 | 9908 | +7.2% | 9223 | 5.02 | 9296 |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | B-Y | negative_unate | rise | 114.2 | 3.450 | 4344 | 18.46 | 4865 | 4344 | +4.0% | 4422 | 5.45 | 4457 |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | B-Y | negative_unate | fall | 229.4 | 3.450 | 9909 | 15.29 | 2444 | 9914 | +4.0% | 9279 | 4.37 | 9324 |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | C-Y | negative_unate | rise | 119.1 | 3.431 | 4357 | 19.98 | 4880 | 4370 | +3.6% | 4433 | 6.17 | 4463 |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | C-Y | negative_unate | fall | 227.3 | 3.431 | 9897 | 16.02 | 2441 | 9912 | +2.4% | 9307 | 4.05 | 9334 |
| sg13g2 | fast_1p32V_m40C | sg13g2_buf_8 | A-X | positive_unate | rise | 19.9 | 10.304 | 221 | 157.73 | 1976 | 229 | +7.0% | 230 | 21.89 | 224 |
| sg13g2 | fast_1p32V_m40C | sg13g2_buf_8 | A-X | positive_unate | fall | 18.6 | 10.304 | 186 | 209.06 | 1102 | 202 | +8.9% | 182 | 31.39 | 175 |
| sg13g2 | fast_1p32V_m40C | sg13g2_inv_4 | A-Y | negative_unate | rise | 39.4 | 13.481 | 442 | 40.91 | 1981 | 439 | +36.8% | 457 | 11.78 | 459 |
| sg13g2 | fast_1p32V_m40C | sg13g2_inv_4 | A-Y | negative_unate | fall | 30.7 | 13.481 | 369 | 42.94 | 1093 | 367 | +27.1% | 364 | 10.17 | 366 |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | A-Y | negative_unate | rise | 48.4 | 3.955 | 1771 | 14.39 | 1984 | 1757 | +19.3% | 1818 | 4.37 | 1837 |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | A-Y | negative_unate | fall | 72.1 | 3.955 | 2815 | 13.16 | 1041 | 2800 | +15.9% | 2696 | 4.25 | 2720 |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | B-Y | negative_unate | rise | 50.4 | 3.861 | 1765 | 16.79 | 1977 | 1757 | +10.6% | 1823 | 5.37 | 1837 |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | B-Y | negative_unate | fall | 69.7 | 3.861 | 2808 | 13.79 | 1039 | 2803 | +8.9% | 2715 | 3.47 | 2727 |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | A-Y | negative_unate | rise | 50.4 | 3.955 | 1773 | 15.63 | 1986 | 1758 | +12.3% | 1814 | 5.46 | 1839 |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | A-Y | negative_unate | fall | 111.3 | 3.955 | 4146 | 13.26 | 1023 | 4119 | +10.2% | 3934 | 5.51 | 3968 |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | B-Y | negative_unate | rise | 52.4 | 3.862 | 1768 | 18.08 | 1980 | 1758 | +7.2% | 1819 | 6.40 | 1839 |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | B-Y | negative_unate | fall | 108.1 | 3.862 | 4144 | 14.34 | 1022 | 4130 | +6.9% | 3957 | 4.84 | 3980 |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | C-Y | negative_unate | rise | 55.0 | 3.850 | 1772 | 19.74 | 1985 | 1768 | +6.0% | 1824 | 7.32 | 1841 |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | C-Y | negative_unate | fall | 107.0 | 3.850 | 4134 | 14.67 | 1020 | 4129 | +4.3% | 3976 | 4.32 | 3988 |

## Eq. 2.4 error at the reference slew

The chapter says the simplified RC model estimates delays within about 10% of the true values (Section 2.4.2). The counts below are the estimate's error against ngspice over all loads of the table at the reference slew, for every installed arc and edge of the kit and corner.

| kit | corner | model extrapolation | 0% to 2% | 2% to 5% | 5% to 10% | 10% to 20% | 20% to 50% | 50% and up | within 10% |
|---|---|---|---|---|---|---|---|---|---|
| sky130 | tt_025C_1v80 | no | 162 | 75 | 31 | 4 | 0 | 0 | 268 of 272 |
| sky130 | ss_100C_1v60 | no | 52 | 33 | 11 | 0 | 0 | 0 | 96 of 96 |
| sky130 | ff_n40C_1v95 | no | 7 | 4 | 5 | 0 | 0 | 0 | 16 of 16 |
| sky130 | tt_m55C_1v80 | yes | 176 | 56 | 20 | 2 | 0 | 0 | 252 of 254 |
| sky130 | tt_m40C_1v80 | no | 174 | 58 | 20 | 4 | 0 | 0 | 252 of 256 |
| sky130 | tt_027C_1v80 | no | 160 | 77 | 31 | 4 | 0 | 0 | 268 of 272 |
| sky130 | tt_125C_1v80 | no | 113 | 77 | 37 | 9 | 0 | 0 | 227 of 236 |
| sky130 | tt_150C_1v80 | yes | 99 | 84 | 38 | 9 | 0 | 0 | 221 of 230 |
| sky130 | tt_m55C_1v62 | yes | 163 | 50 | 11 | 0 | 0 | 0 | 224 of 224 |
| sky130 | tt_m40C_1v62 | no | 158 | 46 | 14 | 0 | 0 | 0 | 218 of 218 |
| sky130 | tt_027C_1v62 | no | 167 | 61 | 19 | 1 | 0 | 0 | 247 of 248 |
| sky130 | tt_125C_1v62 | no | 126 | 80 | 27 | 5 | 0 | 0 | 233 of 238 |
| sky130 | tt_150C_1v62 | yes | 118 | 80 | 28 | 6 | 0 | 0 | 226 of 232 |
| sg13g2 | typ_1p20V_25C | no | 84 | 30 | 16 | 5 | 3 | 0 | 130 of 138 |
| sg13g2 | slow_1p08V_125C | no | 100 | 28 | 10 | 5 | 1 | 0 | 138 of 144 |
| sg13g2 | fast_1p32V_m40C | no | 101 | 48 | 23 | 8 | 4 | 0 | 172 of 184 |
| sg13g2 | typ_1p20V_m55C | yes | 99 | 29 | 12 | 5 | 1 | 0 | 140 of 146 |
| sg13g2 | typ_1p20V_m40C | no | 99 | 29 | 12 | 5 | 1 | 0 | 140 of 146 |
| sg13g2 | typ_1p20V_27C | no | 84 | 30 | 16 | 5 | 3 | 0 | 130 of 138 |
| sg13g2 | typ_1p20V_125C | no | 88 | 30 | 21 | 7 | 4 | 0 | 139 of 150 |
| sg13g2 | typ_1p20V_150C | yes | 85 | 51 | 24 | 6 | 4 | 0 | 160 of 170 |
| sg13g2 | typ_1p08V_m55C | yes | 112 | 25 | 9 | 4 | 0 | 0 | 146 of 150 |
| sg13g2 | typ_1p08V_m40C | no | 115 | 28 | 9 | 3 | 1 | 0 | 152 of 156 |
| sg13g2 | typ_1p08V_27C | no | 100 | 30 | 10 | 5 | 1 | 0 | 140 of 146 |
| sg13g2 | typ_1p08V_125C | no | 95 | 31 | 18 | 5 | 3 | 0 | 144 of 152 |
| sg13g2 | typ_1p08V_150C | yes | 92 | 33 | 18 | 6 | 3 | 0 | 143 of 152 |

## Played-back driver model

Every fitted arc and edge of the kit corners is played back in ngspice at fanout 1, 4 and 16 of its own Cin. The driver is a 1 ps step through a resistor of Rsw/ln 2 into the load, and the step is centred Rsw Cout after the input's 50% crossing. The played-back delay must lie within 1% of Rsw (Cout + C). At fanout 4 and 16 it is also compared with the transistor-level delay of the fit, and it must lie within 20% of it, which catches a swapped edge or a factor of 2. Over the 156 transistor comparisons the worst error is -6.3% and the median magnitude is 1.3%.

The playbacks were run by `graze playback` on 2026-12-22 (graze-span 0.1.0, ngspice-45).

| kit | corner | cell | arc | sense | edge | fanout | load (fF) | Eq. 2.4 (ps) | played back (ps) | playback error | transistor (ps) | model error | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | rise | 1 | 4.67 | 183.86 | 183.86 | +0.000% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | rise | 4 | 18.66 | 290.96 | 290.96 | +0.000% | 294.15 | -1.1% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | rise | 16 | 74.66 | 719.35 | 719.35 | -0.000% | 721.20 | -0.3% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | fall | 1 | 4.67 | 66.19 | 66.19 | +0.003% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | fall | 4 | 18.66 | 104.38 | 104.38 | +0.001% | 106.64 | -2.1% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | fall | 16 | 74.66 | 257.16 | 257.16 | +0.000% | 258.42 | -0.5% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | rise | 1 | 5.04 | 222.78 | 222.78 | +0.000% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | rise | 4 | 20.18 | 338.08 | 338.08 | +0.000% | 340.40 | -0.7% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | rise | 16 | 80.71 | 799.26 | 799.26 | -0.000% | 800.28 | -0.1% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | fall | 1 | 5.04 | 69.89 | 69.89 | +0.003% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | fall | 4 | 20.18 | 111.26 | 111.26 | +0.000% | 113.84 | -2.3% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | fall | 16 | 80.71 | 276.73 | 276.73 | +0.000% | 277.87 | -0.4% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | rise | 1 | 4.82 | 192.64 | 192.64 | +0.000% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | rise | 4 | 19.28 | 303.05 | 303.05 | +0.000% | 305.99 | -1.0% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | rise | 16 | 77.13 | 744.72 | 744.72 | +0.000% | 745.94 | -0.2% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | fall | 1 | 4.82 | 34.59 | 34.59 | +0.011% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | fall | 4 | 19.28 | 58.26 | 58.26 | +0.002% | 60.36 | -3.5% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | fall | 16 | 77.13 | 152.96 | 152.96 | +0.000% | 153.59 | -0.4% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 1 | 2.31 | 108.70 | 108.71 | +0.006% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 4 | 9.24 | 121.63 | 121.63 | +0.001% | 123.21 | -1.3% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 16 | 36.96 | 173.34 | 173.35 | +0.000% | 178.80 | -3.0% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 1 | 2.31 | 135.52 | 135.53 | +0.007% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 4 | 9.24 | 144.77 | 144.78 | +0.002% | 146.14 | -0.9% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 16 | 36.96 | 181.80 | 181.80 | +0.000% | 192.08 | -5.4% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | rise | 1 | 2.42 | 86.78 | 86.78 | +0.002% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | rise | 4 | 9.69 | 140.76 | 140.76 | +0.000% | 142.89 | -1.5% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | rise | 16 | 38.77 | 356.69 | 356.69 | +0.000% | 358.23 | -0.4% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | fall | 1 | 2.42 | 33.14 | 33.14 | +0.011% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | fall | 4 | 9.69 | 56.68 | 56.69 | +0.002% | 57.97 | -2.2% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | fall | 16 | 38.77 | 150.86 | 150.86 | +0.000% | 151.57 | -0.5% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 1 | 1.80 | 140.27 | 140.28 | +0.002% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 4 | 7.20 | 180.63 | 180.63 | +0.000% | 184.67 | -2.2% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 16 | 28.82 | 342.06 | 342.06 | +0.000% | 346.49 | -1.3% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 1 | 1.80 | 304.70 | 304.71 | +0.001% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 4 | 7.20 | 326.54 | 326.54 | +0.000% | 339.71 | -3.9% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 16 | 28.82 | 413.87 | 413.87 | +0.000% | 441.26 | -6.2% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 1 | 2.19 | 150.80 | 150.80 | +0.001% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 4 | 8.75 | 199.79 | 199.79 | +0.000% | 204.14 | -2.1% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 16 | 34.99 | 395.74 | 395.74 | +0.000% | 399.62 | -1.0% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 1 | 2.19 | 316.71 | 316.71 | +0.001% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 4 | 8.75 | 343.22 | 343.22 | +0.000% | 359.55 | -4.5% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 16 | 34.99 | 449.27 | 449.27 | +0.000% | 475.39 | -5.5% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 1 | 4.11 | 185.48 | 185.48 | +0.001% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 4 | 16.45 | 277.52 | 277.52 | +0.000% | 281.59 | -1.4% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 16 | 65.82 | 645.68 | 645.68 | +0.000% | 646.61 | -0.1% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 1 | 4.11 | 352.61 | 352.61 | +0.000% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 4 | 16.45 | 402.47 | 402.47 | +0.000% | 427.39 | -5.8% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 16 | 65.82 | 601.95 | 601.95 | +0.000% | 611.94 | -1.6% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 1 | 4.11 | 287.75 | 287.75 | +0.000% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 4 | 16.45 | 379.72 | 379.72 | +0.000% | 383.71 | -1.0% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 16 | 65.82 | 747.61 | 747.61 | -0.000% | 748.48 | -0.1% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 1 | 4.11 | 343.44 | 343.44 | +0.001% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 4 | 16.45 | 393.32 | 393.32 | +0.000% | 418.29 | -6.0% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 16 | 65.82 | 592.85 | 592.85 | +0.000% | 602.83 | -1.7% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 1 | 2.48 | 93.53 | 93.53 | +0.002% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 4 | 9.93 | 148.95 | 148.95 | +0.000% | 151.02 | -1.4% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 16 | 39.74 | 370.60 | 370.60 | +0.000% | 372.25 | -0.4% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 1 | 2.48 | 57.54 | 57.54 | +0.004% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 4 | 9.93 | 97.84 | 97.85 | +0.001% | 100.34 | -2.5% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 16 | 39.74 | 259.06 | 259.06 | +0.000% | 260.38 | -0.5% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 1 | 2.41 | 105.80 | 105.80 | +0.001% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 4 | 9.65 | 159.35 | 159.35 | +0.000% | 160.30 | -0.6% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 16 | 38.59 | 373.55 | 373.55 | -0.000% | 374.46 | -0.2% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 1 | 2.41 | 58.01 | 58.01 | +0.004% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 4 | 9.65 | 97.03 | 97.04 | +0.001% | 98.60 | -1.6% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 16 | 38.59 | 253.14 | 253.14 | +0.000% | 254.17 | -0.4% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 1 | 1.75 | 241.10 | 241.10 | +0.001% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 4 | 7.02 | 295.74 | 295.74 | +0.000% | 302.22 | -2.1% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 16 | 28.07 | 514.29 | 514.29 | +0.000% | 522.58 | -1.6% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 1 | 1.75 | 540.47 | 540.48 | +0.000% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 4 | 7.02 | 572.73 | 572.73 | +0.000% | 586.73 | -2.4% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 16 | 28.07 | 701.75 | 701.75 | +0.000% | 741.27 | -5.3% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 1 | 2.14 | 257.59 | 257.59 | +0.000% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 4 | 8.56 | 324.23 | 324.23 | +0.000% | 331.70 | -2.3% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 16 | 34.24 | 590.82 | 590.82 | +0.000% | 598.15 | -1.2% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 1 | 2.14 | 561.65 | 561.65 | +0.000% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 4 | 8.56 | 601.00 | 601.00 | +0.000% | 620.30 | -3.1% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 16 | 34.24 | 758.39 | 758.39 | +0.000% | 796.79 | -4.8% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 1 | 4.02 | 316.91 | 316.91 | +0.000% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 4 | 16.08 | 441.63 | 441.63 | +0.000% | 448.31 | -1.5% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 16 | 64.30 | 940.50 | 940.50 | -0.000% | 942.24 | -0.2% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 1 | 4.02 | 623.35 | 623.36 | +0.000% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 4 | 16.08 | 697.25 | 697.25 | +0.000% | 731.22 | -4.6% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 16 | 64.30 | 992.84 | 992.84 | -0.000% | 1009.74 | -1.7% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 1 | 4.02 | 470.98 | 470.98 | +0.000% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 4 | 16.08 | 595.66 | 595.66 | +0.000% | 602.49 | -1.1% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 16 | 64.30 | 1094.39 | 1094.39 | +0.000% | 1096.03 | -0.1% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 1 | 4.02 | 616.38 | 616.38 | +0.000% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 4 | 16.08 | 690.28 | 690.28 | +0.000% | 724.27 | -4.7% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 16 | 64.30 | 985.89 | 985.89 | -0.000% | 1002.79 | -1.7% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 1 | 2.43 | 135.81 | 135.82 | +0.001% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 4 | 9.73 | 210.72 | 210.72 | +0.000% | 213.22 | -1.2% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 16 | 38.92 | 510.32 | 510.32 | +0.000% | 512.76 | -0.5% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 1 | 2.43 | 100.49 | 100.49 | +0.001% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 4 | 9.73 | 165.68 | 165.68 | +0.000% | 169.08 | -2.0% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 16 | 38.92 | 426.45 | 426.45 | +0.000% | 428.82 | -0.6% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 1 | 2.36 | 152.20 | 152.20 | +0.001% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 4 | 9.44 | 224.66 | 224.66 | +0.000% | 225.87 | -0.5% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 16 | 37.76 | 514.48 | 514.48 | +0.000% | 515.95 | -0.3% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 1 | 2.36 | 101.84 | 101.84 | +0.001% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 4 | 9.44 | 164.96 | 164.96 | +0.000% | 167.10 | -1.3% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 16 | 37.76 | 417.46 | 417.46 | +0.000% | 419.23 | -0.4% | pass |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 1 | 2.34 | 75.60 | 75.60 | +0.010% | | | pass |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 4 | 9.36 | 87.30 | 87.31 | +0.002% | 88.42 | -1.3% | pass |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 16 | 37.45 | 134.13 | 134.13 | +0.000% | 137.27 | -2.3% | pass |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 1 | 2.34 | 108.12 | 108.13 | +0.012% | | | pass |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 4 | 9.36 | 114.65 | 114.66 | +0.003% | 115.83 | -1.0% | pass |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 16 | 37.45 | 140.81 | 140.81 | +0.001% | 150.20 | -6.3% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | A-X | positive_unate | rise | 1 | 9.69 | 54.53 | 54.53 | +0.016% | | | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | A-X | positive_unate | rise | 4 | 38.75 | 64.60 | 64.61 | +0.003% | 66.35 | -2.6% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | A-X | positive_unate | rise | 16 | 155.01 | 104.91 | 104.91 | +0.000% | 107.91 | -2.8% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | A-X | positive_unate | fall | 1 | 9.69 | 61.87 | 61.88 | +0.017% | | | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | A-X | positive_unate | fall | 4 | 38.75 | 69.97 | 69.97 | +0.004% | 72.53 | -3.5% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | A-X | positive_unate | fall | 16 | 155.01 | 102.39 | 102.39 | +0.001% | 107.89 | -5.1% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_inv_4 | A-Y | negative_unate | rise | 1 | 12.66 | 37.37 | 37.37 | +0.009% | | | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_inv_4 | A-Y | negative_unate | rise | 4 | 50.63 | 63.76 | 63.76 | +0.001% | 66.72 | -4.4% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_inv_4 | A-Y | negative_unate | rise | 16 | 202.54 | 169.33 | 169.33 | +0.000% | 171.86 | -1.5% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_inv_4 | A-Y | negative_unate | fall | 1 | 12.66 | 30.46 | 30.46 | +0.014% | | | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_inv_4 | A-Y | negative_unate | fall | 4 | 50.63 | 51.42 | 51.42 | +0.002% | 53.25 | -3.4% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_inv_4 | A-Y | negative_unate | fall | 16 | 202.54 | 135.27 | 135.27 | +0.000% | 136.85 | -1.2% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | A-Y | negative_unate | rise | 1 | 3.75 | 51.08 | 51.08 | +0.005% | | | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | A-Y | negative_unate | rise | 4 | 15.00 | 82.43 | 82.43 | +0.001% | 84.65 | -2.6% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | A-Y | negative_unate | rise | 16 | 59.98 | 207.82 | 207.82 | +0.000% | 209.28 | -0.7% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | A-Y | negative_unate | fall | 1 | 3.75 | 69.46 | 69.46 | +0.003% | | | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | A-Y | negative_unate | fall | 4 | 15.00 | 115.60 | 115.60 | +0.000% | 118.08 | -2.1% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | A-Y | negative_unate | fall | 16 | 59.98 | 300.14 | 300.14 | +0.000% | 301.86 | -0.6% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | B-Y | negative_unate | rise | 1 | 3.65 | 57.10 | 57.11 | +0.005% | | | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | B-Y | negative_unate | rise | 4 | 14.59 | 87.50 | 87.50 | +0.001% | 88.92 | -1.6% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | B-Y | negative_unate | rise | 16 | 58.34 | 209.07 | 209.07 | +0.000% | 210.15 | -0.5% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | B-Y | negative_unate | fall | 1 | 3.65 | 73.65 | 73.65 | +0.003% | | | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | B-Y | negative_unate | fall | 4 | 14.59 | 118.38 | 118.38 | +0.000% | 119.76 | -1.2% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand2_1 | B-Y | negative_unate | fall | 16 | 58.34 | 297.31 | 297.31 | +0.000% | 298.57 | -0.4% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | A-Y | negative_unate | rise | 1 | 3.75 | 55.58 | 55.59 | +0.005% | | | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | A-Y | negative_unate | rise | 4 | 14.99 | 86.89 | 86.89 | +0.001% | 88.75 | -2.1% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | A-Y | negative_unate | rise | 16 | 59.98 | 212.09 | 212.09 | +0.000% | 213.32 | -0.6% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | A-Y | negative_unate | fall | 1 | 3.75 | 103.63 | 103.63 | +0.001% | | | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | A-Y | negative_unate | fall | 4 | 14.99 | 170.98 | 170.98 | +0.000% | 173.90 | -1.7% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | A-Y | negative_unate | fall | 16 | 59.98 | 440.38 | 440.38 | +0.000% | 442.46 | -0.5% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | B-Y | negative_unate | rise | 1 | 3.65 | 61.58 | 61.59 | +0.005% | | | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | B-Y | negative_unate | rise | 4 | 14.59 | 91.98 | 91.98 | +0.001% | 93.20 | -1.3% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | B-Y | negative_unate | rise | 16 | 58.37 | 213.57 | 213.57 | +0.000% | 214.57 | -0.5% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | B-Y | negative_unate | fall | 1 | 3.65 | 112.00 | 112.00 | +0.001% | | | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | B-Y | negative_unate | fall | 4 | 14.59 | 177.45 | 177.45 | +0.000% | 179.38 | -1.1% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | B-Y | negative_unate | fall | 16 | 58.37 | 439.25 | 439.25 | +0.000% | 441.10 | -0.4% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | C-Y | negative_unate | rise | 1 | 3.63 | 66.34 | 66.35 | +0.004% | | | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | C-Y | negative_unate | rise | 4 | 14.53 | 96.70 | 96.70 | +0.001% | 97.80 | -1.1% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | C-Y | negative_unate | rise | 16 | 58.13 | 218.10 | 218.10 | +0.000% | 219.34 | -0.6% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | C-Y | negative_unate | fall | 1 | 3.63 | 115.36 | 115.37 | +0.001% | | | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | C-Y | negative_unate | fall | 4 | 14.53 | 180.44 | 180.44 | +0.000% | 181.64 | -0.7% | pass |
| sg13g2 | typ_1p20V_25C | sg13g2_nand3_1 | C-Y | negative_unate | fall | 16 | 58.13 | 440.74 | 440.74 | +0.000% | 442.18 | -0.3% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_buf_8 | A-X | positive_unate | rise | 1 | 9.11 | 85.73 | 85.74 | +0.007% | | | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_buf_8 | A-X | positive_unate | rise | 4 | 36.46 | 100.58 | 100.58 | +0.001% | 103.08 | -2.4% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_buf_8 | A-X | positive_unate | rise | 16 | 145.83 | 159.96 | 159.96 | +0.000% | 164.35 | -2.7% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_buf_8 | A-X | positive_unate | fall | 1 | 9.11 | 95.37 | 95.38 | +0.007% | | | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_buf_8 | A-X | positive_unate | fall | 4 | 36.46 | 108.08 | 108.08 | +0.002% | 111.62 | -3.2% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_buf_8 | A-X | positive_unate | fall | 16 | 145.83 | 158.92 | 158.92 | +0.000% | 166.46 | -4.5% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_inv_4 | A-Y | negative_unate | rise | 1 | 11.89 | 57.59 | 57.59 | +0.004% | | | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_inv_4 | A-Y | negative_unate | rise | 4 | 47.58 | 96.38 | 96.38 | +0.001% | 100.06 | -3.7% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_inv_4 | A-Y | negative_unate | rise | 16 | 190.31 | 251.52 | 251.52 | +0.000% | 254.81 | -1.3% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_inv_4 | A-Y | negative_unate | fall | 1 | 11.89 | 48.87 | 48.87 | +0.005% | | | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_inv_4 | A-Y | negative_unate | fall | 4 | 47.58 | 81.77 | 81.77 | +0.001% | 84.24 | -2.9% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_inv_4 | A-Y | negative_unate | fall | 16 | 190.31 | 213.37 | 213.37 | +0.000% | 215.62 | -1.0% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | A-Y | negative_unate | rise | 1 | 3.56 | 79.90 | 79.90 | +0.002% | | | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | A-Y | negative_unate | rise | 4 | 14.23 | 126.34 | 126.34 | +0.000% | 128.61 | -1.8% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | A-Y | negative_unate | rise | 16 | 56.91 | 312.09 | 312.09 | +0.000% | 313.79 | -0.5% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | A-Y | negative_unate | fall | 1 | 3.56 | 113.49 | 113.49 | +0.001% | | | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | A-Y | negative_unate | fall | 4 | 14.23 | 186.05 | 186.05 | +0.000% | 188.90 | -1.5% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | A-Y | negative_unate | fall | 16 | 56.91 | 476.29 | 476.29 | +0.000% | 478.65 | -0.5% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | B-Y | negative_unate | rise | 1 | 3.45 | 88.27 | 88.28 | +0.002% | | | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | B-Y | negative_unate | rise | 4 | 13.79 | 133.20 | 133.20 | +0.000% | 134.58 | -1.0% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | B-Y | negative_unate | rise | 16 | 55.15 | 312.89 | 312.89 | +0.000% | 314.21 | -0.4% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | B-Y | negative_unate | fall | 1 | 3.45 | 121.79 | 121.79 | +0.001% | | | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | B-Y | negative_unate | fall | 4 | 13.79 | 191.95 | 191.95 | +0.000% | 193.44 | -0.8% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand2_1 | B-Y | negative_unate | fall | 16 | 55.15 | 472.57 | 472.57 | -0.000% | 474.19 | -0.3% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | A-Y | negative_unate | rise | 1 | 3.56 | 86.69 | 86.69 | +0.002% | | | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | A-Y | negative_unate | rise | 4 | 14.23 | 133.08 | 133.08 | +0.000% | 135.08 | -1.5% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | A-Y | negative_unate | rise | 16 | 56.91 | 318.67 | 318.67 | +0.000% | 320.20 | -0.5% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | A-Y | negative_unate | fall | 1 | 3.56 | 169.72 | 169.72 | +0.001% | | | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | A-Y | negative_unate | fall | 4 | 14.23 | 275.58 | 275.58 | +0.000% | 279.18 | -1.3% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | A-Y | negative_unate | fall | 16 | 56.91 | 699.01 | 699.01 | +0.000% | 702.08 | -0.4% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | B-Y | negative_unate | rise | 1 | 3.45 | 95.19 | 95.19 | +0.002% | | | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | B-Y | negative_unate | rise | 4 | 13.80 | 140.14 | 140.14 | +0.000% | 141.39 | -0.9% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | B-Y | negative_unate | rise | 16 | 55.20 | 319.97 | 319.97 | +0.000% | 321.25 | -0.4% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | B-Y | negative_unate | fall | 1 | 3.45 | 185.66 | 185.67 | +0.000% | | | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | B-Y | negative_unate | fall | 4 | 13.80 | 288.23 | 288.23 | +0.000% | 290.52 | -0.8% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | B-Y | negative_unate | fall | 16 | 55.20 | 698.47 | 698.47 | -0.000% | 700.97 | -0.4% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | C-Y | negative_unate | rise | 1 | 3.43 | 101.99 | 102.00 | +0.002% | | | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | C-Y | negative_unate | rise | 4 | 13.72 | 146.84 | 146.84 | +0.000% | 148.03 | -0.8% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | C-Y | negative_unate | rise | 16 | 54.90 | 326.24 | 326.24 | +0.000% | 327.96 | -0.5% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | C-Y | negative_unate | fall | 1 | 3.43 | 192.51 | 192.52 | +0.000% | | | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | C-Y | negative_unate | fall | 4 | 13.72 | 294.39 | 294.39 | +0.000% | 295.74 | -0.5% | pass |
| sg13g2 | slow_1p08V_125C | sg13g2_nand3_1 | C-Y | negative_unate | fall | 16 | 54.90 | 701.87 | 701.87 | +0.000% | 703.87 | -0.3% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_buf_8 | A-X | positive_unate | rise | 1 | 10.30 | 37.05 | 37.07 | +0.034% | | | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_buf_8 | A-X | positive_unate | rise | 4 | 41.21 | 43.87 | 43.87 | +0.007% | 45.32 | -3.2% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_buf_8 | A-X | positive_unate | rise | 16 | 164.86 | 71.14 | 71.14 | +0.001% | 73.60 | -3.4% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_buf_8 | A-X | positive_unate | fall | 1 | 10.30 | 40.84 | 40.85 | +0.037% | | | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_buf_8 | A-X | positive_unate | fall | 4 | 41.21 | 46.59 | 46.59 | +0.008% | 48.44 | -3.8% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_buf_8 | A-X | positive_unate | fall | 16 | 164.86 | 69.61 | 69.61 | +0.001% | 73.42 | -5.2% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_inv_4 | A-Y | negative_unate | rise | 1 | 13.48 | 24.05 | 24.05 | +0.020% | | | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_inv_4 | A-Y | negative_unate | rise | 4 | 53.92 | 41.93 | 41.93 | +0.003% | 44.40 | -5.6% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_inv_4 | A-Y | negative_unate | rise | 16 | 215.70 | 113.44 | 113.45 | +0.000% | 115.42 | -1.7% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_inv_4 | A-Y | negative_unate | fall | 1 | 13.48 | 20.83 | 20.83 | +0.028% | | | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_inv_4 | A-Y | negative_unate | fall | 4 | 53.92 | 35.76 | 35.76 | +0.004% | 37.36 | -4.3% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_inv_4 | A-Y | negative_unate | fall | 16 | 215.70 | 95.47 | 95.47 | +0.000% | 96.79 | -1.4% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | A-Y | negative_unate | rise | 1 | 3.95 | 32.50 | 32.50 | +0.013% | | | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | A-Y | negative_unate | rise | 4 | 15.82 | 53.51 | 53.51 | +0.002% | 55.16 | -3.0% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | A-Y | negative_unate | rise | 16 | 63.28 | 137.56 | 137.57 | +0.000% | 138.55 | -0.7% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | A-Y | negative_unate | fall | 1 | 3.95 | 48.18 | 48.19 | +0.005% | | | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | A-Y | negative_unate | fall | 4 | 15.82 | 81.58 | 81.58 | +0.001% | 83.56 | -2.4% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | A-Y | negative_unate | fall | 16 | 63.28 | 215.16 | 215.16 | +0.000% | 216.42 | -0.6% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | B-Y | negative_unate | rise | 1 | 3.86 | 36.44 | 36.44 | +0.012% | | | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | B-Y | negative_unate | rise | 4 | 15.44 | 56.88 | 56.88 | +0.002% | 57.98 | -1.9% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | B-Y | negative_unate | rise | 16 | 61.77 | 138.64 | 138.64 | +0.000% | 139.40 | -0.5% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | B-Y | negative_unate | fall | 1 | 3.86 | 49.57 | 49.57 | +0.005% | | | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | B-Y | negative_unate | fall | 4 | 15.44 | 82.09 | 82.09 | +0.001% | 83.39 | -1.6% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand2_1 | B-Y | negative_unate | fall | 16 | 61.77 | 212.18 | 212.18 | +0.000% | 213.23 | -0.5% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | A-Y | negative_unate | rise | 1 | 3.95 | 34.74 | 34.74 | +0.012% | | | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | A-Y | negative_unate | rise | 4 | 15.82 | 55.78 | 55.78 | +0.002% | 57.57 | -3.1% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | A-Y | negative_unate | rise | 16 | 63.28 | 139.94 | 139.94 | +0.000% | 140.99 | -0.7% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | A-Y | negative_unate | fall | 1 | 3.95 | 71.37 | 71.37 | +0.002% | | | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | A-Y | negative_unate | fall | 4 | 15.82 | 120.56 | 120.56 | +0.000% | 123.58 | -2.4% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | A-Y | negative_unate | fall | 16 | 63.28 | 317.34 | 317.34 | +0.000% | 319.09 | -0.5% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | B-Y | negative_unate | rise | 1 | 3.86 | 38.79 | 38.79 | +0.011% | | | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | B-Y | negative_unate | rise | 4 | 15.45 | 59.27 | 59.27 | +0.002% | 60.52 | -2.1% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | B-Y | negative_unate | rise | 16 | 61.80 | 141.20 | 141.20 | +0.000% | 142.00 | -0.6% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | B-Y | negative_unate | fall | 1 | 3.86 | 75.41 | 75.41 | +0.002% | | | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | B-Y | negative_unate | fall | 4 | 15.45 | 123.43 | 123.43 | +0.000% | 125.85 | -1.9% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | B-Y | negative_unate | fall | 16 | 61.80 | 315.50 | 315.50 | +0.000% | 317.27 | -0.6% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | C-Y | negative_unate | rise | 1 | 3.85 | 41.80 | 41.81 | +0.010% | | | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | C-Y | negative_unate | rise | 4 | 15.40 | 62.28 | 62.28 | +0.002% | 63.45 | -1.9% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | C-Y | negative_unate | rise | 16 | 61.60 | 144.16 | 144.16 | +0.000% | 145.14 | -0.7% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | C-Y | negative_unate | fall | 1 | 3.85 | 76.54 | 76.54 | +0.002% | | | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | C-Y | negative_unate | fall | 4 | 15.40 | 124.29 | 124.29 | +0.000% | 125.89 | -1.3% | pass |
| sg13g2 | fast_1p32V_m40C | sg13g2_nand3_1 | C-Y | negative_unate | fall | 16 | 61.60 | 315.28 | 315.28 | +0.000% | 316.64 | -0.4% | pass |
