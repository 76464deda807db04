# Switching-resistance fit

The 50% delay of every installed arc, edge and corner was simulated at its reference slew (the cell's own output slew at fanout 4) over the table's loads, and fitted with lmfit as tau = Rsw (Cout + FO Cin), Microelectronic Test Structures for CMOS Technology, Section 2.4.2, Eq. 2.4. Cin is the measured pin capacitance, and FO Cin is the load capacitor. Rsw W uses the width of the output stage's pull-up (rise) or pull-down (fall) devices that conduct in the arc's side state, in the characterised netlist: parallel devices add, a series stack counts as 1/(sum of 1/W), and where an arc has several side states the weakest is taken. The two-point Rsw is a second simulation: the delay difference between loads of FO 4 and FO 16, over their capacitance difference.

The fits were made by `graze fit` (part of `make lib`) on 2026-12-23 (graze-span 0.1.0, ngspice-45). The fit is not a gate. The table gives the kit corners. The histogram below covers every corner, mission corners too. The edge fit gives Redge and Cpar from the output transition at the same reference slew and loads, fitted as k Redge (Cpar + C), where k is the time-constant share between the library's slew thresholds over its derate (ln 4 for 20% to 80%). The two-point Redge is its second simulation at FO 4 and FO 16.

| kit | corner | cell | arc | sense | edge | reference slew (ps) | Cin (fF) | Rsw (ohm) | Cout (fF) | Rsw W (ohm um) | two-point Rsw (ohm) | worst Eq. 2.4 error | Redge (ohm) | Cpar (fF) | two-point Redge (ohm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | rise | 229.6 | 4.664 | 7577 | 19.51 | 7577 | 7553 | +3.7% | 7368 | 4.36 | 7421 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | fall | 90.7 | 4.664 | 2754 | 19.68 | 1790 | 2736 | +6.6% | 2569 | 7.39 | 2599 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | rise | 259.1 | 5.052 | 7468 | 24.07 | 7468 | 7445 | +2.1% | 7307 | 5.84 | 7356 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | fall | 95.4 | 5.052 | 2759 | 20.81 | 1793 | 2735 | +5.7% | 2583 | 6.82 | 2598 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | rise | 251.0 | 4.826 | 7484 | 20.33 | 7484 | 7453 | +4.0% | 7245 | 6.74 | 7347 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | fall | 53.1 | 4.826 | 1657 | 16.41 | 2154 | 1632 | +13.9% | 1509 | 7.54 | 1538 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 43.4 | 2.323 | 1839 | 57.50 | 7354 | 1981 | +6.1% | 1853 | 7.31 | 1756 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 38.1 | 2.323 | 1338 | 94.53 | 2249 | 1641 | +8.2% | 1206 | 12.45 | 1135 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | rise | 105.0 | 2.451 | 6396 | 9.09 | 6396 | 6375 | +11.1% | 6500 | 2.43 | 6561 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | fall | 51.0 | 2.451 | 3444 | 8.10 | 2239 | 3429 | +11.7% | 3207 | 2.21 | 3235 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 93.3 | 1.800 | 7049 | 17.44 | 7049 | 7076 | +3.7% | 7102 | 2.44 | 7014 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 88.9 | 1.800 | 4083 | 74.87 | 2654 | 4796 | -6.6% | 3038 | 12.17 | 3110 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 107.8 | 2.186 | 7048 | 18.50 | 7048 | 7038 | +3.4% | 7101 | 2.45 | 7060 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 97.5 | 2.186 | 4083 | 77.32 | 2654 | 4507 | -6.4% | 3043 | 12.19 | 3024 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 181.7 | 4.116 | 7038 | 21.36 | 7038 | 6979 | +2.8% | 7114 | 2.29 | 7155 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 122.0 | 4.116 | 4083 | 84.36 | 2654 | 3825 | -6.0% | 2992 | 11.62 | 2882 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 181.4 | 4.116 | 7033 | 35.06 | 7033 | 6974 | +1.6% | 7120 | 2.23 | 7155 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 121.9 | 4.116 | 4083 | 82.21 | 2654 | 3824 | -6.1% | 2991 | 11.62 | 2881 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 115.0 | 2.500 | 6770 | 10.00 | 6770 | 6756 | +8.5% | 6843 | 2.74 | 6916 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 91.4 | 2.500 | 5647 | 8.35 | 1835 | 5616 | +11.8% | 5305 | 2.88 | 5351 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 118.8 | 2.427 | 6739 | 11.73 | 6739 | 6737 | +3.6% | 6870 | 3.23 | 6925 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 88.0 | 2.427 | 5633 | 8.56 | 1831 | 5620 | +6.5% | 5340 | 2.40 | 5361 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 64.3 | 2.282 | 2552 | 69.94 | 10209 | 2845 | +6.6% | 2523 | 8.74 | 2381 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 58.6 | 2.282 | 2210 | 86.76 | 3713 | 2609 | +7.2% | 2041 | 10.73 | 1927 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | rise | 139.6 | 2.403 | 8678 | 9.67 | 8678 | 8666 | +8.2% | 8795 | 2.40 | 8868 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | fall | 79.3 | 2.403 | 5295 | 9.03 | 3442 | 5280 | +7.8% | 5014 | 2.16 | 5050 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 131.8 | 1.754 | 9730 | 22.16 | 9730 | 9840 | +5.2% | 9618 | 2.95 | 9394 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 141.0 | 1.754 | 6221 | 87.84 | 4044 | 7521 | +6.9% | 4669 | 13.43 | 4860 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 151.3 | 2.140 | 9730 | 23.42 | 9730 | 9743 | +4.9% | 9617 | 2.96 | 9476 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 154.7 | 2.140 | 6219 | 90.73 | 4042 | 7041 | +6.7% | 4679 | 13.46 | 4712 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 245.9 | 4.021 | 9696 | 27.47 | 9696 | 9600 | +3.4% | 9658 | 2.60 | 9700 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 189.3 | 4.021 | 6222 | 99.00 | 4044 | 5936 | +6.1% | 4618 | 12.29 | 4460 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 245.9 | 4.021 | 9693 | 42.36 | 9693 | 9592 | +2.2% | 9656 | 2.60 | 9698 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 189.2 | 4.021 | 6220 | 97.98 | 4043 | 5933 | +6.1% | 4618 | 12.29 | 4460 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 155.1 | 2.451 | 9240 | 10.68 | 9240 | 9234 | +6.2% | 9301 | 2.70 | 9384 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 150.2 | 2.451 | 9422 | 9.05 | 3062 | 9400 | +8.1% | 8912 | 2.80 | 8978 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 160.1 | 2.377 | 9213 | 12.35 | 9213 | 9221 | +2.5% | 9336 | 3.13 | 9399 |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 145.1 | 2.377 | 9405 | 9.30 | 3057 | 9400 | +4.5% | 8957 | 2.38 | 8985 |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 35.6 | 2.353 | 1644 | 44.06 | 6578 | 1717 | +5.5% | 1666 | 5.96 | 1593 |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 30.8 | 2.353 | 931 | 108.83 | 1564 | 1205 | +9.4% | 822 | 16.00 | 762 |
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
| sky130 | tt_025C_1v80 | no | 158 | 79 | 28 | 5 | 0 | 0 | 265 of 270 |
| sky130 | ss_100C_1v60 | no | 68 | 41 | 19 | 0 | 0 | 0 | 128 of 128 |
| sky130 | ff_n40C_1v95 | no | 7 | 4 | 5 | 0 | 0 | 0 | 16 of 16 |
| sky130 | tt_m55C_1v80 | yes | 175 | 53 | 21 | 1 | 0 | 0 | 249 of 250 |
| sky130 | tt_m40C_1v80 | no | 167 | 56 | 25 | 2 | 0 | 0 | 248 of 250 |
| sky130 | tt_027C_1v80 | no | 157 | 80 | 28 | 5 | 0 | 0 | 265 of 270 |
| sky130 | tt_125C_1v80 | no | 105 | 73 | 35 | 7 | 0 | 0 | 213 of 220 |
| sky130 | tt_150C_1v80 | yes | 100 | 74 | 38 | 8 | 0 | 0 | 212 of 220 |
| sky130 | tt_m55C_1v62 | yes | 150 | 52 | 10 | 0 | 0 | 0 | 212 of 212 |
| sky130 | tt_m40C_1v62 | no | 149 | 45 | 12 | 0 | 0 | 0 | 206 of 206 |
| sky130 | tt_027C_1v62 | no | 146 | 52 | 19 | 1 | 0 | 0 | 217 of 218 |
| sky130 | tt_125C_1v62 | no | 125 | 74 | 27 | 6 | 0 | 0 | 226 of 232 |
| sky130 | tt_150C_1v62 | yes | 127 | 63 | 27 | 7 | 0 | 0 | 217 of 224 |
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

Every fitted arc and edge of the kit corners is played back in ngspice at fanout 1, 4 and 16 of its own Cin. The driver is a 1 ps step through a resistor of Rsw/ln 2 into the load, and the step is centred Rsw Cout after the input's 50% crossing. The played-back delay must lie within 1% of Rsw (Cout + C). At fanout 4 and 16 it is also compared with the transistor-level delay of the fit, and it must lie within 20% of it, which catches a swapped edge or a factor of 2. Over the 164 transistor comparisons the worst error is -6.3% and the median magnitude is 1.3%.

The playbacks were run by `graze playback` on 2026-12-23 (graze-span 0.1.0, ngspice-45).

| kit | corner | cell | arc | sense | edge | fanout | load (fF) | Eq. 2.4 (ps) | played back (ps) | playback error | transistor (ps) | model error | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | rise | 1 | 4.66 | 183.12 | 183.12 | +0.000% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | rise | 4 | 18.65 | 289.13 | 289.13 | +0.000% | 292.26 | -1.1% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | rise | 16 | 74.62 | 713.15 | 713.15 | +0.000% | 714.98 | -0.3% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | fall | 1 | 4.66 | 67.05 | 67.05 | +0.004% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | fall | 4 | 18.65 | 105.58 | 105.58 | +0.001% | 107.82 | -2.1% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A1-Y | negative_unate | fall | 16 | 74.62 | 259.69 | 259.69 | +0.000% | 260.95 | -0.5% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | rise | 1 | 5.05 | 217.44 | 217.44 | +0.000% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | rise | 4 | 20.21 | 330.61 | 330.62 | +0.000% | 333.01 | -0.7% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | rise | 16 | 80.83 | 783.31 | 783.31 | -0.000% | 784.34 | -0.1% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | fall | 1 | 5.05 | 71.34 | 71.35 | +0.003% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | fall | 4 | 20.21 | 113.16 | 113.16 | +0.000% | 115.73 | -2.2% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | A2-Y | negative_unate | fall | 16 | 80.83 | 280.41 | 280.41 | +0.000% | 281.54 | -0.4% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | rise | 1 | 4.83 | 188.29 | 188.29 | +0.000% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | rise | 4 | 19.30 | 296.64 | 296.64 | +0.000% | 299.67 | -1.0% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | rise | 16 | 77.21 | 730.04 | 730.04 | -0.000% | 731.29 | -0.2% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | fall | 1 | 4.83 | 35.18 | 35.19 | +0.010% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | fall | 4 | 19.30 | 59.17 | 59.17 | +0.002% | 61.26 | -3.4% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | B1-Y | negative_unate | fall | 16 | 77.21 | 155.12 | 155.12 | +0.000% | 155.75 | -0.4% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 1 | 2.32 | 109.99 | 110.00 | +0.006% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 4 | 9.29 | 122.81 | 122.81 | +0.001% | 124.42 | -1.3% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 16 | 37.17 | 174.07 | 174.07 | +0.000% | 179.66 | -3.1% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 1 | 2.32 | 129.62 | 129.63 | +0.007% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 4 | 9.29 | 138.95 | 138.95 | +0.002% | 140.31 | -1.0% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 16 | 37.17 | 176.26 | 176.26 | +0.000% | 186.06 | -5.3% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | rise | 1 | 2.45 | 73.85 | 73.85 | +0.002% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | rise | 4 | 9.80 | 120.88 | 120.88 | +0.000% | 123.31 | -2.0% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | rise | 16 | 39.22 | 309.01 | 309.01 | +0.000% | 310.81 | -0.6% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | fall | 1 | 2.45 | 36.34 | 36.34 | +0.010% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | fall | 4 | 9.80 | 61.67 | 61.67 | +0.001% | 62.95 | -2.0% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | fall | 16 | 39.22 | 162.98 | 162.98 | +0.000% | 163.81 | -0.5% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 1 | 1.80 | 135.65 | 135.66 | +0.002% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 4 | 7.20 | 173.73 | 173.73 | +0.000% | 177.76 | -2.3% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 16 | 28.81 | 326.02 | 326.02 | +0.000% | 330.63 | -1.4% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 1 | 1.80 | 313.08 | 313.08 | +0.001% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 4 | 7.20 | 335.13 | 335.13 | +0.000% | 348.24 | -3.8% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 16 | 28.81 | 423.35 | 423.35 | +0.000% | 451.85 | -6.3% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 1 | 2.19 | 145.83 | 145.83 | +0.001% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 4 | 8.74 | 192.05 | 192.05 | +0.000% | 196.44 | -2.2% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 16 | 34.98 | 376.93 | 376.93 | +0.000% | 381.05 | -1.1% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 1 | 2.19 | 324.62 | 324.63 | +0.001% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 4 | 8.74 | 351.40 | 351.40 | +0.000% | 367.74 | -4.4% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 16 | 34.98 | 458.49 | 458.49 | +0.000% | 485.96 | -5.7% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 1 | 4.12 | 179.27 | 179.28 | +0.001% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 4 | 16.46 | 266.17 | 266.17 | +0.000% | 270.36 | -1.5% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 16 | 65.85 | 613.76 | 613.76 | -0.000% | 615.02 | -0.2% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 1 | 4.12 | 361.27 | 361.27 | +0.000% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 4 | 16.46 | 411.68 | 411.68 | +0.000% | 437.09 | -5.8% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 16 | 65.85 | 613.34 | 613.34 | +0.000% | 626.00 | -2.0% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 1 | 4.12 | 275.56 | 275.56 | +0.000% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 4 | 16.46 | 362.40 | 362.40 | +0.000% | 366.52 | -1.1% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 16 | 65.85 | 709.77 | 709.77 | -0.000% | 710.96 | -0.2% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 1 | 4.12 | 352.47 | 352.47 | +0.001% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 4 | 16.46 | 402.88 | 402.89 | +0.000% | 428.32 | -5.9% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 16 | 65.85 | 604.54 | 604.54 | +0.000% | 617.20 | -2.1% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 1 | 2.50 | 84.61 | 84.61 | +0.002% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 4 | 10.00 | 135.39 | 135.39 | +0.000% | 137.65 | -1.6% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 16 | 40.00 | 338.51 | 338.51 | +0.000% | 340.34 | -0.5% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 1 | 2.50 | 61.30 | 61.30 | +0.003% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 4 | 10.00 | 103.65 | 103.65 | +0.000% | 106.11 | -2.3% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 16 | 40.00 | 273.06 | 273.06 | +0.000% | 274.59 | -0.6% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 1 | 2.43 | 95.43 | 95.43 | +0.002% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 4 | 9.71 | 144.49 | 144.49 | +0.000% | 145.58 | -0.7% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 16 | 38.83 | 340.74 | 340.74 | +0.000% | 341.77 | -0.3% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 1 | 2.43 | 61.87 | 61.87 | +0.003% | | | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 4 | 9.71 | 102.88 | 102.88 | +0.001% | 104.45 | -1.5% | pass |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 16 | 38.83 | 266.92 | 266.92 | +0.000% | 268.12 | -0.4% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 1 | 2.28 | 184.33 | 184.34 | +0.003% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 4 | 9.13 | 201.81 | 201.81 | +0.001% | 204.29 | -1.2% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 16 | 36.52 | 271.71 | 271.71 | +0.000% | 282.20 | -3.7% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 1 | 2.28 | 196.77 | 196.78 | +0.003% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 4 | 9.13 | 211.91 | 211.91 | +0.001% | 213.90 | -0.9% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 16 | 36.52 | 272.43 | 272.43 | +0.000% | 285.36 | -4.5% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | rise | 1 | 2.40 | 104.74 | 104.74 | +0.001% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | rise | 4 | 9.61 | 167.31 | 167.31 | +0.000% | 170.23 | -1.7% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | rise | 16 | 38.45 | 417.58 | 417.58 | +0.000% | 420.14 | -0.6% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | fall | 1 | 2.40 | 60.53 | 60.53 | +0.004% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | fall | 4 | 9.61 | 98.71 | 98.71 | +0.001% | 100.43 | -1.7% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | A-Y | negative_unate | fall | 16 | 38.45 | 251.40 | 251.40 | +0.000% | 252.69 | -0.5% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 1 | 1.75 | 232.70 | 232.70 | +0.001% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 4 | 7.01 | 283.89 | 283.89 | +0.000% | 290.24 | -2.2% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | rise | 16 | 28.06 | 488.65 | 488.65 | +0.000% | 497.30 | -1.7% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 1 | 1.75 | 557.39 | 557.40 | +0.000% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 4 | 7.01 | 590.12 | 590.12 | +0.000% | 603.78 | -2.3% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A0-X | positive_unate | fall | 16 | 28.06 | 721.04 | 721.04 | +0.000% | 762.05 | -5.4% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 1 | 2.14 | 248.70 | 248.70 | +0.001% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 4 | 8.56 | 311.15 | 311.15 | +0.000% | 318.59 | -2.3% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | rise | 16 | 34.23 | 560.97 | 560.97 | +0.000% | 568.74 | -1.4% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 1 | 2.14 | 577.55 | 577.56 | +0.000% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 4 | 8.56 | 617.47 | 617.47 | +0.000% | 636.59 | -3.0% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | A1-X | positive_unate | fall | 16 | 34.23 | 777.14 | 777.14 | +0.000% | 817.38 | -4.9% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 1 | 4.02 | 305.37 | 305.37 | +0.000% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 4 | 16.09 | 422.35 | 422.35 | +0.000% | 429.26 | -1.6% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | rise | 16 | 64.34 | 890.25 | 890.25 | -0.000% | 892.53 | -0.3% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 1 | 4.02 | 640.97 | 640.97 | +0.000% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 4 | 16.09 | 716.03 | 716.03 | +0.000% | 750.59 | -4.6% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | positive_unate | fall | 16 | 64.34 | 1016.27 | 1016.27 | +0.000% | 1037.03 | -2.0% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 1 | 4.02 | 449.55 | 449.55 | +0.000% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 4 | 16.09 | 566.49 | 566.49 | +0.000% | 573.54 | -1.2% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | rise | 16 | 64.34 | 1034.25 | 1034.25 | -0.000% | 1036.44 | -0.2% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 1 | 4.02 | 634.46 | 634.46 | +0.000% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 4 | 16.09 | 709.50 | 709.50 | +0.000% | 744.02 | -4.6% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__mux2_1 | S-X | negative_unate | fall | 16 | 64.34 | 1009.65 | 1009.65 | -0.000% | 1030.34 | -2.0% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 1 | 2.45 | 121.36 | 121.36 | +0.001% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 4 | 9.80 | 189.30 | 189.30 | +0.000% | 192.05 | -1.4% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | rise | 16 | 39.22 | 461.05 | 461.04 | -0.000% | 463.64 | -0.6% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 1 | 2.45 | 108.34 | 108.34 | +0.001% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 4 | 9.80 | 177.62 | 177.62 | +0.000% | 181.03 | -1.9% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | A-Y | negative_unate | fall | 16 | 39.22 | 454.74 | 454.74 | +0.000% | 457.50 | -0.6% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 1 | 2.38 | 135.64 | 135.65 | +0.001% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 4 | 9.51 | 201.35 | 201.35 | +0.000% | 202.69 | -0.7% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | rise | 16 | 38.03 | 464.16 | 464.16 | -0.000% | 465.73 | -0.3% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 1 | 2.38 | 109.79 | 109.79 | +0.001% | | | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 4 | 9.51 | 176.86 | 176.86 | +0.000% | 179.03 | -1.2% | pass |
| sky130 | ss_100C_1v60 | sky130_fd_sc_hd__nand2_1 | B-Y | negative_unate | fall | 16 | 38.03 | 445.14 | 445.14 | -0.000% | 447.18 | -0.5% | pass |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 1 | 2.35 | 76.33 | 76.34 | +0.010% | | | pass |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 4 | 9.41 | 87.94 | 87.94 | +0.002% | 89.08 | -1.3% | pass |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | rise | 16 | 37.64 | 134.36 | 134.36 | +0.000% | 137.56 | -2.3% | pass |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 1 | 2.35 | 103.50 | 103.52 | +0.013% | | | pass |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 4 | 9.41 | 110.07 | 110.07 | +0.003% | 111.25 | -1.1% | pass |
| sky130 | ff_n40C_1v95 | sky130_fd_sc_hd__clkbuf_4 | A-X | positive_unate | fall | 16 | 37.64 | 136.35 | 136.35 | +0.001% | 145.27 | -6.1% | pass |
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
