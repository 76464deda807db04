# Test wires

Each test net is one straight wire between two ports. sky130 wires are drawn by magic/wires.tcl and extracted in Magic with `extract do resistance`, and their totals are fitted over the lengths 10 to 1000 um as r L + R0 and c L + C0, so the end fringe stays out of the per-unit figure. The 35, 350 and 750 um nets are extracted but never fitted. SG13G2 wires come from the kit's technology LEF (RPERSQ over the width, CPERSQDIST times the width plus twice EDGECAPACITANCE, and C0 = 2 x EDGECAPACITANCE x W for the two ends). C0 goes into both SPEF forms as C0/2 at each end. R at a corner is R(T) = R(Tref) (1 + tc1 (T - Tref) + tc2 (T - Tref)^2), with each kit's coefficients referred to the temperature at which they are stated. The SPEF of every net at every corner is in build/spef/KIT/CORNER/, in 50 sections and in the pi form, and `graze wires-check` compares each figure with its hand figure from the tech file and the SPEF totals with the extraction at every corner of the kit. You can write both forms of a straight net of your own at every corner from these per-unit figures with `graze net KIT LAYER WIDTH LENGTH`.

## sky130

Made by `graze wires-perunit sky130` on 2026-12-23 (graze-span 0.1.0, ngspice-45). Files read: build/runs/wires/sky130/extract/wires.ext, $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice, $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc, magic/wires.tcl.

R at a corner uses tc1 and tc2 of the metal's resistor model (sky130_fd_pr__res_generic_mN in $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice), referred to that model's own tref (30 C), because that is the temperature at which the model's sheet resistance holds. Magic's sheet resistances state no temperature, so the extracted R is taken to hold at tref.

| layer | width (um) | Tref (C) | tc1 (ppm/K) | R (ohm/um) at Tref | R at -55 C | R at 150 C | C (fF/um) | hand C | C0 (fF) | fit residual (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| met1 | 0.14 | 30 | 3179 | 0.8929 | 0.6536 | 1.2374 | 0.0847 | 25.78 x 0.14 + 2 x 40.57 = 84.7 aF/um | 0.0114 | 0.00023 |
| met1 | 0.28 | 30 | 3179 | 0.4464 | 0.3268 | 0.6187 | 0.0884 | 25.78 x 0.28 + 2 x 40.57 = 88.4 aF/um | 0.0227 | 0.00019 |
| met2 | 0.14 | 30 | 3161 | 0.8929 | 0.6483 | 1.2222 | 0.0780 | 17.5 x 0.14 + 2 x 37.76 = 78.0 aF/um | 0.0106 | 0.00033 |
| met2 | 0.28 | 30 | 3161 | 0.4464 | 0.3241 | 0.6111 | 0.0804 | 17.5 x 0.28 + 2 x 37.76 = 80.4 aF/um | 0.0211 | 0.00052 |
| met3 | 0.3 | 30 | 3424 | 0.1567 | 0.1102 | 0.2193 | 0.0857 | 12.37 x 0.3 + 2 x 40.99 = 85.7 aF/um | 0.0246 | 0.00019 |
| met3 | 0.6 | 30 | 3424 | 0.0783 | 0.0551 | 0.1096 | 0.0894 | 12.37 x 0.6 + 2 x 40.99 = 89.4 aF/um | 0.0492 | 0.00031 |
| met4 | 0.3 | 30 | 3424 | 0.1567 | 0.1102 | 0.2193 | 0.0759 | 8.42 x 0.3 + 2 x 36.68 = 75.9 aF/um | 0.0220 | 0.00013 |
| met4 | 0.6 | 30 | 3424 | 0.0783 | 0.0551 | 0.1096 | 0.0784 | 8.42 x 0.6 + 2 x 36.68 = 78.4 aF/um | 0.0440 | 0.00024 |

## sg13g2

Made by `graze wires-perunit sg13g2` on 2026-12-23 (graze-span 0.1.0, ngspice-45). Files read: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef, $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf.

R at a corner uses the first-order temperature coefficient of each metal's sheet resistance from SG13G2 Process Specification Rev. 1.2 ($PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf), Section 2.13 Resistances, Line Width Deltas, Temperature Coefficients, pages 14 and 15, referred to the 27 C at which the document's figures are measured (SG13G2 Process Specification Rev. 1.2, Section 1.2 Process Control, page 6: measured at T0 = 27 C; the LEF states no temperature, so its RPERSQ is taken to hold at T0). The document gives no second-order coefficient for the metals, so tc2 is 0. kits/sg13g2.toml records each figure with its page, and tests/test_wire_temperature.py holds them to the installed document. The sheet resistance of the kit's ITF file is shown beside the LEF's, and the LEF's is used.

| layer | width (um) | Tref (C) | tc1 (ppm/K) | R (ohm/um) at Tref | R at -55 C | R at 150 C | C (fF/um) | hand C | C0 (fF) | fit residual (%) | hand C0 | LEF / ITF sheet (ohm/sq) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Metal1 | 0.16 | 27 | 3400 | 0.8438 | 0.6085 | 1.1966 | 0.0688 | 3.49E-05 x 0.16 + 2 x 3.16E-05 pF/um = 0.06878 fF/um | 0.0101 | none | 2 x 3.16E-05 x 0.16 pF = 0.01011 fF | 0.135 / 0.11 |
| Metal1 | 0.32 | 27 | 3400 | 0.4219 | 0.3043 | 0.5983 | 0.0744 | 3.49E-05 x 0.32 + 2 x 3.16E-05 pF/um = 0.07437 fF/um | 0.0202 | none | 2 x 3.16E-05 x 0.32 pF = 0.02022 fF | 0.135 / 0.11 |
| Metal2 | 0.2 | 27 | 3500 | 0.5150 | 0.3672 | 0.7367 | 0.0930 | 1.81E-05 x 0.20 + 2 x 4.47E-05 pF/um = 0.09302 fF/um | 0.0179 | none | 2 x 4.47E-05 x 0.20 pF = 0.01788 fF | 0.103 / 0.088 |
| Metal2 | 0.4 | 27 | 3500 | 0.2575 | 0.1836 | 0.3684 | 0.0966 | 1.81E-05 x 0.40 + 2 x 4.47E-05 pF/um = 0.09664 fF/um | 0.0358 | none | 2 x 4.47E-05 x 0.40 pF = 0.03576 fF | 0.103 / 0.088 |
| Metal3 | 0.2 | 27 | 3500 | 0.5150 | 0.3672 | 0.7367 | 0.0920 | 1.20E-05 x 0.20 + 2 x 4.48E-05 pF/um = 0.09200 fF/um | 0.0179 | none | 2 x 4.48E-05 x 0.20 pF = 0.01792 fF | 0.103 / 0.088 |
| Metal3 | 0.4 | 27 | 3500 | 0.2575 | 0.1836 | 0.3684 | 0.0944 | 1.20E-05 x 0.40 + 2 x 4.48E-05 pF/um = 0.09440 fF/um | 0.0358 | none | 2 x 4.48E-05 x 0.40 pF = 0.03584 fF | 0.103 / 0.088 |
| Metal4 | 0.2 | 27 | 3500 | 0.5150 | 0.3672 | 0.7367 | 0.0918 | 8.94E-06 x 0.20 + 2 x 4.50E-05 pF/um = 0.09179 fF/um | 0.0180 | none | 2 x 4.50E-05 x 0.20 pF = 0.01800 fF | 0.103 / 0.088 |
| Metal4 | 0.4 | 27 | 3500 | 0.2575 | 0.1836 | 0.3684 | 0.0936 | 8.94E-06 x 0.40 + 2 x 4.50E-05 pF/um = 0.09358 fF/um | 0.0360 | none | 2 x 4.50E-05 x 0.40 pF = 0.03600 fF | 0.103 / 0.088 |

## Reduced nets against their own ladders

Every net is reduced two ways: to the pi form of Microelectronic Test Structures for CMOS Technology, Fig. 2.31b (C/4 at the driver, R/2, C/2, R/2, C/4 at the receiver, with C0/2 at each end), as the corner's pi SPEF holds it, and to the Elmore sum Rdrv (Cw + Cload) + Rw (Cw/2 + Cload), with ln 2 times it as the 50% delay estimate. Both are compared with the net's own 50-section ladder in ngspice. The ladder is built from the net's nominal record (the sky130 extraction, the SG13G2 LEF figures) and the kit's temperature coefficients at the corner, never from the per-unit figures that the pi form is written from, so a wrong per-unit table shows as a difference between the two.

A 1 V step rising in 1 ps drives each form through a source resistance into the receiver's input capacitance (inv_1 or inv_4, the largest Cin of its fit at the corner). There are three sources: ideal, strongest and weakest. The ideal source has 0 ohm. The strongest is the kit's buffer (clkbuf_4, buf_8) with the least Rsw over its arcs and edges, and the weakest is the other path driver (a21oi_2, nand3_1) with the greatest pull-up Rsw over its arcs, both from the fits at the corner. The delay runs from the step's 50% crossing to the receiver's, and the slew is the receiver's 20% to 80% time, at the thresholds of the kit's Liberty header. The corners are the typical kit corner and both supplies at the hottest and the coldest temperature (sky130 tt_025C_1v80, tt_150C_1v80, tt_150C_1v62, tt_m55C_1v80, tt_m55C_1v62; sg13g2 typ_1p20V_25C, typ_1p20V_150C, typ_1p08V_150C, typ_1p20V_m55C, typ_1p08V_m55C). Wire R does not depend on the supply, but the driver's Rsw and the receiver's Cin do.

The gate holds the pi form's delay and slew to the ladder's within 5% or 2 ps, whichever is larger, on the 35, 350 and 750 um nets, which no fit used, driven by the two fitted drivers. The ideal source is a stress case that no driver meets, and it and the fitted nets are reported with the same columns but not gated. The Elmore sum must never lie below the ladder's 50% delay, on any net with any source, because it bounds the delay of an RC tree from above. Where the net is much faster than the 1 ps step, the ladder follows the step delayed by exactly its Elmore sum, so the two agree to the seventh figure that ngspice prints, and a delay past the sum by at most one unit in that figure counts as equal. `graze reduce-check` fails on a gated miss, on an Elmore sum below the ladder and on any missing or stale record. `make test` runs the same gate on one 750 um net a layer at each kit's hottest corner, with the ideal source and the strongest driver.

The reductions were run by `graze reduce` on 2026-12-23 (graze-span 0.1.0, ngspice-45).

| kit | points | gated | gated misses | worst gated point (largest share of its bound) | ideal source, worst slew error | ideal-source points past the bound | Elmore below the ladder | least Elmore margin |
|---|---|---|---|---|---|---|---|---|
| sky130 | 1200 | 240 | 0 | met1_w1_750um, strongest, tt_150C_1v80: delay +0.34% (+0.330 ps), slew -0.56% (-0.961 ps) | met3_w2_1000um, tt_025C_1v80: +6.68% (+0.275 ps) | 16, the shortest met1_w1_750um at tt_150C_1v80 | 0 | met3_w2_35um, ideal, tt_025C_1v80: -0.00005% |
| sg13g2 | 1200 | 240 | 0 | Metal1_w1_750um, strongest, typ_1p20V_150C: delay -0.09% (-0.038 ps), slew +1.36% (+0.884 ps) | Metal2_w2_1000um, typ_1p08V_m55C: +6.20% (+0.792 ps) | 16, the shortest Metal1_w1_750um at typ_1p08V_150C | 0 | Metal4_w2_10um, ideal, typ_1p20V_m55C: -0.00002% |

One point of each kit is run again with 400 sections and with a fourfold finer time step, and each must agree with the run within a tenth of the gate's bound:

- sky130 tt_025C_1v80: met1_w1_1000um strongest source: delay 112.1214 ps with 50 sections and 2000 time steps, 112.1208 ps with 400 and 2000, +0.0005%
- sky130 tt_025C_1v80: met1_w1_1000um strongest source: slew 199.6834 ps with 50 sections and 2000 time steps, 199.6852 ps with 400 and 2000, -0.0009%
- sky130 tt_025C_1v80: met1_w1_1000um strongest source: delay 112.1214 ps with 50 sections and 2000 time steps, 112.1210 ps with 50 and 8000, +0.0004%
- sky130 tt_025C_1v80: met1_w1_1000um strongest source: slew 199.6834 ps with 50 sections and 2000 time steps, 199.6836 ps with 50 and 8000, -0.0001%
- sg13g2 typ_1p20V_25C: Metal1_w1_1000um strongest source: delay 46.2773 ps with 50 sections and 2000 time steps, 46.2773 ps with 400 and 2000, +0.0001%
- sg13g2 typ_1p20V_25C: Metal1_w1_1000um strongest source: slew 73.3718 ps with 50 sections and 2000 time steps, 73.3703 ps with 400 and 2000, +0.0020%
- sg13g2 typ_1p20V_25C: Metal1_w1_1000um strongest source: delay 46.2773 ps with 50 sections and 2000 time steps, 46.2776 ps with 50 and 8000, -0.0006%
- sg13g2 typ_1p20V_25C: Metal1_w1_1000um strongest source: slew 73.3718 ps with 50 sections and 2000 time steps, 73.3722 ps with 50 and 8000, -0.0005%

![sky130: pi form and ln 2 Elmore error against length](sky130_wires.png)
![sg13g2: pi form and ln 2 Elmore error against length](sg13g2_wires.png)

The table gives each net and source at its worst corner, the worst share of its bound first; the summary above and `graze reduce-check` cover every point, and build/checks/wires/KIT/CORNER.json holds them all. Errors are the reduced form's figure less the ladder's. The Elmore margin is the Elmore sum's excess over the ladder's 50% delay.

| kit | corner | net | net kind | source | Rdrv (ohm) | ladder delay (ps) | pi delay error | ladder slew (ps) | pi slew error | ln 2 Elmore error | Elmore margin | share of bound | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | tt_025C_1v80 | met1_w1_1000um | fitted | ideal | 0 | 29.833 | -0.97% (-0.289 ps) | 44.581 | +6.65% (+2.965 ps) | -8.47% | +32.043% | 1.33 | not gated |
| sky130 | tt_025C_1v80 | met2_w1_1000um | fitted | ideal | 0 | 27.578 | -0.97% (-0.268 ps) | 41.218 | +6.64% (+2.739 ps) | -8.47% | +32.047% | 1.33 | not gated |
| sg13g2 | typ_1p08V_150C | Metal2_w1_1000um | fitted | ideal | 0 | 32.805 | -1.02% (-0.336 ps) | 49.720 | +6.17% (+3.066 ps) | -8.12% | +32.552% | 1.23 | not gated |
| sg13g2 | typ_1p08V_150C | Metal3_w1_1000um | fitted | ideal | 0 | 32.519 | -1.02% (-0.333 ps) | 49.300 | +6.16% (+3.036 ps) | -8.11% | +32.562% | 1.23 | not gated |
| sg13g2 | typ_1p08V_150C | Metal4_w1_1000um | fitted | ideal | 0 | 32.460 | -1.02% (-0.333 ps) | 49.213 | +6.16% (+3.030 ps) | -8.11% | +32.564% | 1.23 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_750um | unseen | ideal | 0 | 24.135 | -0.98% (-0.235 ps) | 36.098 | +6.62% (+2.390 ps) | -8.46% | +32.068% | 1.19 | not gated |
| sg13g2 | typ_1p08V_150C | Metal1_w1_1000um | fitted | ideal | 0 | 42.233 | -1.04% (-0.440 ps) | 64.577 | +5.88% (+3.799 ps) | -7.89% | +32.890% | 1.18 | not gated |
| sg13g2 | typ_1p08V_150C | Metal1_w1_750um | unseen | ideal | 0 | 25.779 | -1.05% (-0.272 ps) | 39.888 | +5.52% (+2.201 ps) | -7.57% | +33.350% | 1.10 | not gated |
| sky130 | tt_150C_1v80 | met2_w1_750um | unseen | ideal | 0 | 22.072 | -0.98% (-0.216 ps) | 33.021 | +6.61% (+2.182 ps) | -8.45% | +32.078% | 1.09 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_1000um | fitted | ideal | 0 | 21.906 | -0.97% (-0.212 ps) | 32.736 | +6.65% (+2.177 ps) | -8.48% | +32.038% | 1.09 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_1000um | fitted | ideal | 0 | 22.458 | -1.04% (-0.233 ps) | 34.263 | +5.95% (+2.040 ps) | -7.95% | +32.797% | 1.02 | not gated |
| sky130 | tt_150C_1v80 | met2_w2_1000um | fitted | ideal | 0 | 19.798 | -0.97% (-0.192 ps) | 29.591 | +6.64% (+1.966 ps) | -8.48% | +32.042% | 0.98 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w1_750um | unseen | ideal | 0 | 19.770 | -1.04% (-0.206 ps) | 30.226 | +5.89% (+1.779 ps) | -7.90% | +32.876% | 0.89 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_750um | unseen | ideal | 0 | 19.609 | -1.04% (-0.204 ps) | 29.992 | +5.87% (+1.762 ps) | -7.89% | +32.891% | 0.88 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_750um | unseen | ideal | 0 | 19.576 | -1.04% (-0.204 ps) | 29.943 | +5.87% (+1.758 ps) | -7.88% | +32.894% | 0.88 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w2_1000um | fitted | ideal | 0 | 16.954 | -1.02% (-0.173 ps) | 25.679 | +6.19% (+1.589 ps) | -8.15% | +32.516% | 0.79 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w2_1000um | fitted | ideal | 0 | 16.640 | -1.02% (-0.170 ps) | 25.217 | +6.17% (+1.556 ps) | -8.13% | +32.536% | 0.78 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_1000um | fitted | ideal | 0 | 16.524 | -1.02% (-0.169 ps) | 25.047 | +6.16% (+1.544 ps) | -8.13% | +32.544% | 0.77 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_750um | unseen | ideal | 0 | 12.548 | -0.98% (-0.122 ps) | 18.763 | +6.63% (+1.243 ps) | -8.48% | +32.041% | 0.62 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_750um | unseen | ideal | 0 | 13.660 | -1.05% (-0.144 ps) | 21.070 | +5.61% (+1.183 ps) | -7.67% | +33.209% | 0.59 | not gated |
| sky130 | tt_150C_1v80 | met2_w2_750um | unseen | ideal | 0 | 11.359 | -0.98% (-0.111 ps) | 16.990 | +6.61% (+1.124 ps) | -8.47% | +32.044% | 0.56 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_500um | fitted | ideal | 0 | 11.124 | -0.99% (-0.110 ps) | 16.669 | +6.55% (+1.092 ps) | -8.43% | +32.106% | 0.55 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_500um | fitted | ideal | 0 | 13.300 | -1.05% (-0.140 ps) | 21.079 | +4.83% (+1.018 ps) | -6.91% | +34.302% | 0.51 | not gated |
| sky130 | tt_150C_1v80 | met2_w1_500um | fitted | ideal | 0 | 10.202 | -0.99% (-0.101 ps) | 15.296 | +6.53% (+0.999 ps) | -8.42% | +32.121% | 0.50 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w2_750um | unseen | ideal | 0 | 10.176 | -1.04% (-0.106 ps) | 15.535 | +5.93% (+0.921 ps) | -7.96% | +32.791% | 0.46 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w2_750um | unseen | ideal | 0 | 9.999 | -1.04% (-0.104 ps) | 15.277 | +5.90% (+0.902 ps) | -7.94% | +32.820% | 0.45 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_750um | unseen | ideal | 0 | 9.934 | -1.04% (-0.104 ps) | 15.182 | +5.89% (+0.895 ps) | -7.93% | +32.831% | 0.45 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w1_500um | fitted | ideal | 0 | 9.907 | -1.06% (-0.105 ps) | 15.417 | +5.35% (+0.825 ps) | -7.44% | +33.539% | 0.41 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_500um | fitted | ideal | 0 | 9.835 | -1.06% (-0.104 ps) | 15.313 | +5.33% (+0.816 ps) | -7.42% | +33.562% | 0.41 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_500um | fitted | ideal | 0 | 9.820 | -1.06% (-0.104 ps) | 15.292 | +5.33% (+0.815 ps) | -7.42% | +33.567% | 0.41 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_1000um | fitted | strongest | 315 | 61.214 | -0.17% (-0.102 ps) | 96.044 | +1.88% (+1.809 ps) | -7.21% | +33.863% | 0.38 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_1000um | fitted | ideal | 0 | 7.547 | -0.98% (-0.074 ps) | 11.275 | +6.65% (+0.750 ps) | -8.53% | +31.961% | 0.38 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_1000um | fitted | ideal | 0 | 6.733 | -0.98% (-0.066 ps) | 10.061 | +6.64% (+0.668 ps) | -8.54% | +31.947% | 0.33 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_500um | fitted | ideal | 0 | 5.780 | -0.99% (-0.057 ps) | 8.655 | +6.57% (+0.568 ps) | -8.51% | +31.987% | 0.28 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_350um | unseen | ideal | 0 | 5.703 | -1.01% (-0.058 ps) | 8.571 | +6.44% (+0.552 ps) | -8.43% | +32.113% | 0.28 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_500um | fitted | ideal | 0 | 6.977 | -1.06% (-0.074 ps) | 10.997 | +4.97% (+0.547 ps) | -7.10% | +34.019% | 0.27 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_750um | unseen | strongest | 315 | 40.655 | -0.09% (-0.038 ps) | 65.033 | +1.36% (+0.884 ps) | -6.68% | +34.638% | 0.27 | pass |
| sky130 | tt_150C_1v80 | met2_w2_500um | fitted | ideal | 0 | 5.249 | -1.00% (-0.052 ps) | 7.865 | +6.54% (+0.515 ps) | -8.52% | +31.978% | 0.26 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_350um | unseen | ideal | 0 | 7.641 | -1.02% (-0.078 ps) | 12.435 | +4.13% (+0.513 ps) | -6.18% | +35.353% | 0.26 | not gated |
| sky130 | tt_150C_1v80 | met2_w1_350um | unseen | ideal | 0 | 5.248 | -1.02% (-0.053 ps) | 7.895 | +6.40% (+0.505 ps) | -8.42% | +32.125% | 0.25 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_750um | unseen | ideal | 0 | 4.331 | -0.99% (-0.043 ps) | 6.470 | +6.64% (+0.429 ps) | -8.64% | +31.805% | 0.21 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w2_500um | fitted | ideal | 0 | 5.088 | -1.06% (-0.054 ps) | 7.897 | +5.41% (+0.428 ps) | -7.59% | +33.320% | 0.21 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w2_500um | fitted | ideal | 0 | 5.009 | -1.06% (-0.053 ps) | 7.784 | +5.38% (+0.419 ps) | -7.56% | +33.362% | 0.21 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w1_350um | unseen | ideal | 0 | 5.555 | -1.05% (-0.059 ps) | 8.832 | +4.73% (+0.418 ps) | -6.89% | +34.326% | 0.21 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_500um | fitted | ideal | 0 | 4.980 | -1.06% (-0.053 ps) | 7.742 | +5.36% (+0.415 ps) | -7.55% | +33.379% | 0.21 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_350um | unseen | ideal | 0 | 5.520 | -1.05% (-0.058 ps) | 8.782 | +4.71% (+0.414 ps) | -6.87% | +34.356% | 0.21 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_350um | unseen | ideal | 0 | 5.513 | -1.05% (-0.058 ps) | 8.772 | +4.71% (+0.413 ps) | -6.87% | +34.363% | 0.21 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_1000um | fitted | ideal | 0 | 3.936 | -0.99% (-0.039 ps) | 5.874 | +6.67% (+0.392 ps) | -8.70% | +31.720% | 0.20 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_750um | unseen | ideal | 0 | 3.873 | -1.00% (-0.039 ps) | 5.788 | +6.62% (+0.383 ps) | -8.68% | +31.754% | 0.19 | not gated |
| sky130 | tt_150C_1v80 | met4_w2_1000um | fitted | ideal | 0 | 3.481 | -1.00% (-0.035 ps) | 5.194 | +6.66% (+0.346 ps) | -8.76% | +31.638% | 0.17 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_1000um | fitted | strongest | 315 | 56.422 | +0.14% (+0.078 ps) | 90.423 | +0.84% (+0.762 ps) | -6.60% | +34.744% | 0.17 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_1000um | fitted | strongest | 315 | 56.530 | +0.14% (+0.079 ps) | 90.594 | +0.84% (+0.763 ps) | -6.60% | +34.743% | 0.17 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w1_1000um | fitted | strongest | 315 | 57.049 | +0.14% (+0.081 ps) | 91.417 | +0.84% (+0.766 ps) | -6.61% | +34.740% | 0.17 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_500um | fitted | strongest | 315 | 24.024 | -0.03% (-0.007 ps) | 39.735 | +0.77% (+0.308 ps) | -5.72% | +36.015% | 0.15 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_350um | unseen | ideal | 0 | 2.966 | -1.04% (-0.031 ps) | 4.448 | +6.47% (+0.288 ps) | -8.73% | +31.675% | 0.14 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_350um | unseen | ideal | 0 | 3.987 | -1.04% (-0.041 ps) | 6.440 | +4.30% (+0.277 ps) | -6.51% | +34.871% | 0.14 | not gated |
| sky130 | tt_150C_1v80 | met2_w2_350um | unseen | ideal | 0 | 2.705 | -1.05% (-0.028 ps) | 4.060 | +6.43% (+0.261 ps) | -8.78% | +31.603% | 0.13 | not gated |
| sky130 | tt_025C_1v80 | met1_w1_1000um | fitted | strongest | 1338 | 112.121 | +0.37% (+0.417 ps) | 199.683 | -0.59% (-1.177 ps) | -3.49% | +39.238% | 0.12 | not gated |
| sky130 | tt_025C_1v80 | met2_w1_1000um | fitted | strongest | 1338 | 103.472 | +0.37% (+0.382 ps) | 184.250 | -0.58% (-1.074 ps) | -3.49% | +39.231% | 0.12 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_750um | unseen | ideal | 0 | 2.265 | -1.05% (-0.024 ps) | 3.376 | +6.65% (+0.225 ps) | -9.14% | +31.080% | 0.11 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_1000um | fitted | strongest | 315 | 42.265 | +0.17% (+0.071 ps) | 68.826 | +0.56% (+0.386 ps) | -6.15% | +35.401% | 0.11 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_750um | unseen | strongest | 1540 | 95.847 | +0.34% (+0.330 ps) | 171.757 | -0.56% (-0.961 ps) | -3.31% | +39.501% | 0.11 | pass |
| sky130 | tt_150C_1v80 | met2_w1_750um | unseen | strongest | 1540 | 88.259 | +0.34% (+0.300 ps) | 158.287 | -0.55% (-0.873 ps) | -3.28% | +39.536% | 0.11 | pass |
| sg13g2 | typ_1p20V_150C | Metal2_w2_350um | unseen | ideal | 0 | 2.851 | -1.07% (-0.031 ps) | 4.512 | +4.82% (+0.218 ps) | -7.27% | +33.775% | 0.11 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w2_350um | unseen | ideal | 0 | 2.812 | -1.07% (-0.030 ps) | 4.457 | +4.78% (+0.213 ps) | -7.24% | +33.826% | 0.11 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_350um | unseen | ideal | 0 | 2.798 | -1.07% (-0.030 ps) | 4.437 | +4.76% (+0.211 ps) | -7.23% | +33.845% | 0.11 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_1000um | fitted | strongest | 1540 | 120.021 | +0.27% (+0.326 ps) | 221.546 | -0.51% (-1.128 ps) | -2.42% | +40.773% | 0.10 | not gated |
| sky130 | tt_150C_1v80 | met2_w2_1000um | fitted | strongest | 1540 | 109.338 | +0.27% (+0.293 ps) | 201.958 | -0.50% (-1.014 ps) | -2.40% | +40.800% | 0.10 | not gated |
| sky130 | tt_150C_1v80 | met4_w2_750um | unseen | ideal | 0 | 2.010 | -1.07% (-0.021 ps) | 2.996 | +6.63% (+0.199 ps) | -9.32% | +30.828% | 0.10 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_500um | fitted | ideal | 0 | 2.010 | -1.07% (-0.022 ps) | 3.000 | +6.57% (+0.197 ps) | -9.28% | +30.887% | 0.10 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_200um | fitted | ideal | 0 | 2.078 | -1.10% (-0.023 ps) | 3.145 | +6.09% (+0.192 ps) | -8.85% | +31.504% | 0.10 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_750um | unseen | strongest | 315 | 38.091 | +0.18% (+0.067 ps) | 62.431 | +0.47% (+0.293 ps) | -5.96% | +35.670% | 0.09 | pass |
| sg13g2 | typ_1p20V_150C | Metal3_w1_750um | unseen | strongest | 315 | 38.160 | +0.18% (+0.067 ps) | 62.543 | +0.47% (+0.293 ps) | -5.96% | +35.669% | 0.09 | pass |
| sg13g2 | typ_1p20V_150C | Metal2_w1_750um | unseen | strongest | 315 | 38.494 | +0.18% (+0.069 ps) | 63.084 | +0.46% (+0.293 ps) | -5.96% | +35.665% | 0.09 | pass |
| sky130 | tt_150C_1v80 | met1_w1_500um | fitted | strongest | 1540 | 59.628 | +0.25% (+0.151 ps) | 109.915 | -0.46% (-0.510 ps) | -2.47% | +40.711% | 0.09 | not gated |
| sky130 | tt_150C_1v80 | met2_w1_500um | fitted | strongest | 1540 | 55.042 | +0.25% (+0.136 ps) | 101.525 | -0.45% (-0.461 ps) | -2.45% | +40.738% | 0.09 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_500um | fitted | ideal | 0 | 1.808 | -1.10% (-0.020 ps) | 2.700 | +6.52% (+0.176 ps) | -9.46% | +30.622% | 0.09 | not gated |
| sky130 | tt_150C_1v80 | met2_w1_200um | fitted | ideal | 0 | 1.927 | -1.11% (-0.021 ps) | 2.924 | +6.01% (+0.176 ps) | -8.91% | +31.409% | 0.09 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_200um | fitted | ideal | 0 | 3.411 | -0.90% (-0.031 ps) | 5.815 | +2.99% (+0.174 ps) | -4.98% | +37.087% | 0.09 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_750um | unseen | strongest | 1540 | 86.642 | +0.21% (+0.185 ps) | 162.599 | -0.42% (-0.682 ps) | -1.93% | +41.485% | 0.08 | pass |
| sky130 | tt_150C_1v80 | met2_w2_750um | unseen | strongest | 1540 | 79.039 | +0.21% (+0.166 ps) | 148.407 | -0.41% (-0.611 ps) | -1.91% | +41.509% | 0.08 | pass |
| sg13g2 | typ_1p08V_m55C | Metal2_w2_1000um | fitted | strongest | 348 | 35.200 | +0.26% (+0.090 ps) | 63.544 | -0.40% (-0.252 ps) | -3.09% | +39.808% | 0.08 | not gated |
| sg13g2 | typ_1p08V_m55C | Metal3_w2_1000um | fitted | strongest | 348 | 34.496 | +0.25% (+0.088 ps) | 62.270 | -0.39% (-0.245 ps) | -3.09% | +39.805% | 0.08 | not gated |
| sg13g2 | typ_1p08V_m55C | Metal4_w2_1000um | fitted | strongest | 348 | 34.237 | +0.25% (+0.087 ps) | 61.801 | -0.39% (-0.242 ps) | -3.10% | +39.804% | 0.08 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w1_200um | fitted | ideal | 0 | 2.388 | -0.99% (-0.024 ps) | 3.956 | +3.63% (+0.143 ps) | -6.06% | +35.520% | 0.07 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_200um | fitted | ideal | 0 | 2.376 | -0.99% (-0.023 ps) | 3.940 | +3.60% (+0.142 ps) | -6.04% | +35.553% | 0.07 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_200um | fitted | ideal | 0 | 2.374 | -0.99% (-0.023 ps) | 3.937 | +3.60% (+0.142 ps) | -6.04% | +35.559% | 0.07 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_350um | unseen | strongest | 1540 | 40.379 | +0.18% (+0.074 ps) | 75.940 | -0.35% (-0.269 ps) | -1.87% | +41.575% | 0.07 | pass |
| sky130 | tt_150C_1v80 | met2_w1_350um | unseen | strongest | 1540 | 37.368 | +0.18% (+0.066 ps) | 70.310 | -0.34% (-0.242 ps) | -1.85% | +41.594% | 0.07 | pass |
| sg13g2 | typ_1p08V_m55C | Metal2_w2_750um | unseen | strongest | 348 | 25.840 | +0.19% (+0.050 ps) | 47.566 | -0.33% (-0.157 ps) | -2.51% | +40.642% | 0.07 | pass |
| sg13g2 | typ_1p08V_m55C | Metal3_w2_750um | unseen | strongest | 348 | 25.342 | +0.19% (+0.049 ps) | 46.648 | -0.33% (-0.152 ps) | -2.52% | +40.640% | 0.07 | pass |
| sg13g2 | typ_1p08V_m55C | Metal4_w2_750um | unseen | strongest | 348 | 25.159 | +0.19% (+0.048 ps) | 46.310 | -0.32% (-0.150 ps) | -2.52% | +40.640% | 0.06 | pass |
| sg13g2 | typ_1p20V_150C | Metal1_w1_1000um | fitted | weakest | 2894 | 207.790 | +0.20% (+0.406 ps) | 381.385 | -0.32% (-1.233 ps) | -2.60% | +40.521% | 0.06 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_1000um | fitted | weakest | 6540 | 440.019 | +0.15% (+0.646 ps) | 843.723 | -0.30% (-2.568 ps) | -1.28% | +42.419% | 0.06 | not gated |
| sky130 | tt_150C_1v80 | met2_w1_1000um | fitted | weakest | 6540 | 405.446 | +0.14% (+0.585 ps) | 777.734 | -0.30% (-2.329 ps) | -1.27% | +42.436% | 0.06 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_500um | fitted | strongest | 1540 | 55.968 | +0.15% (+0.082 ps) | 106.982 | -0.30% (-0.320 ps) | -1.38% | +42.283% | 0.06 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w1_1000um | fitted | weakest | 2894 | 246.509 | +0.15% (+0.374 ps) | 465.516 | -0.29% (-1.367 ps) | -1.74% | +41.753% | 0.06 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_1000um | fitted | weakest | 2894 | 244.164 | +0.15% (+0.370 ps) | 461.077 | -0.29% (-1.349 ps) | -1.74% | +41.752% | 0.06 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_1000um | fitted | weakest | 2894 | 243.676 | +0.15% (+0.369 ps) | 460.155 | -0.29% (-1.346 ps) | -1.74% | +41.752% | 0.06 | not gated |
| sky130 | tt_150C_1v80 | met2_w2_500um | fitted | strongest | 1540 | 51.173 | +0.14% (+0.073 ps) | 97.850 | -0.29% (-0.285 ps) | -1.37% | +42.297% | 0.06 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_350um | unseen | strongest | 315 | 15.943 | -0.01% (-0.001 ps) | 27.265 | +0.43% (+0.116 ps) | -4.74% | +37.425% | 0.06 | pass |
| sg13g2 | typ_1p20V_150C | Metal1_w2_750um | unseen | strongest | 315 | 29.137 | +0.18% (+0.052 ps) | 48.613 | +0.27% (+0.133 ps) | -5.45% | +36.412% | 0.05 | pass |
| sg13g2 | typ_1p20V_150C | Metal1_w1_750um | unseen | weakest | 2894 | 156.037 | +0.14% (+0.219 ps) | 291.427 | -0.25% (-0.728 ps) | -2.08% | +41.271% | 0.05 | pass |
| sg13g2 | typ_1p08V_150C | Metal2_w2_500um | fitted | strongest | 374 | 21.089 | +0.18% (+0.038 ps) | 38.252 | -0.25% (-0.097 ps) | -2.96% | +39.997% | 0.05 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_1000um | fitted | strongest | 1540 | 102.135 | +0.11% (+0.116 ps) | 197.732 | -0.24% (-0.477 ps) | -0.99% | +42.838% | 0.05 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_500um | fitted | ideal | 0 | 1.071 | -1.31% (-0.014 ps) | 1.603 | +6.01% (+0.096 ps) | -11.52% | +27.650% | 0.05 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_1000um | fitted | strongest | 1540 | 90.811 | +0.11% (+0.103 ps) | 175.795 | -0.24% (-0.420 ps) | -0.99% | +42.835% | 0.05 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_200um | fitted | ideal | 0 | 1.773 | -0.94% (-0.017 ps) | 2.985 | +3.18% (+0.095 ps) | -5.94% | +35.694% | 0.05 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_1000um | fitted | weakest | 2894 | 198.170 | +0.12% (+0.237 ps) | 377.663 | -0.24% (-0.892 ps) | -1.47% | +42.150% | 0.05 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_200um | fitted | ideal | 0 | 1.099 | -1.29% (-0.014 ps) | 1.665 | +5.66% (+0.094 ps) | -10.99% | +28.408% | 0.05 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_750um | unseen | weakest | 6540 | 325.115 | +0.11% (+0.361 ps) | 629.344 | -0.23% (-1.477 ps) | -1.00% | +42.833% | 0.05 | pass |
| sg13g2 | typ_1p08V_150C | Metal3_w2_500um | fitted | strongest | 374 | 20.716 | +0.18% (+0.037 ps) | 37.577 | -0.25% (-0.093 ps) | -2.96% | +39.999% | 0.05 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_350um | unseen | ideal | 0 | 1.056 | -1.32% (-0.014 ps) | 1.587 | +5.87% (+0.093 ps) | -11.51% | +27.660% | 0.05 | not gated |
| sky130 | tt_150C_1v80 | met2_w1_750um | unseen | weakest | 6540 | 299.897 | +0.11% (+0.327 ps) | 580.701 | -0.23% (-1.337 ps) | -0.99% | +42.846% | 0.05 | pass |
| sg13g2 | typ_1p08V_150C | Metal4_w2_500um | fitted | strongest | 374 | 20.578 | +0.18% (+0.036 ps) | 37.329 | -0.25% (-0.092 ps) | -2.96% | +40.000% | 0.05 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w1_750um | unseen | weakest | 2894 | 186.113 | +0.11% (+0.204 ps) | 355.818 | -0.22% (-0.775 ps) | -1.37% | +42.289% | 0.04 | pass |
| sg13g2 | typ_1p20V_150C | Metal3_w1_750um | unseen | weakest | 2894 | 184.410 | +0.11% (+0.201 ps) | 352.557 | -0.22% (-0.764 ps) | -1.37% | +42.288% | 0.04 | pass |
| sg13g2 | typ_1p20V_150C | Metal4_w1_750um | unseen | weakest | 2894 | 184.056 | +0.11% (+0.201 ps) | 351.879 | -0.22% (-0.762 ps) | -1.37% | +42.288% | 0.04 | pass |
| sky130 | tt_150C_1v80 | met1_w2_350um | unseen | strongest | 1540 | 38.864 | +0.10% (+0.039 ps) | 75.189 | -0.21% (-0.160 ps) | -1.01% | +42.807% | 0.04 | pass |
| sky130 | tt_150C_1v80 | met2_w2_200um | fitted | ideal | 0 | 1.015 | -1.34% (-0.014 ps) | 1.545 | +5.44% (+0.084 ps) | -11.43% | +27.774% | 0.04 | not gated |
| sg13g2 | typ_1p08V_m55C | Metal2_w1_500um | fitted | strongest | 348 | 19.419 | +0.18% (+0.035 ps) | 35.057 | -0.24% (-0.083 ps) | -3.10% | +39.791% | 0.04 | not gated |
| sky130 | tt_150C_1v80 | met4_w2_500um | fitted | ideal | 0 | 0.961 | -1.39% (-0.013 ps) | 1.446 | +5.76% (+0.083 ps) | -12.26% | +26.581% | 0.04 | not gated |
| sky130 | tt_150C_1v80 | met2_w2_350um | unseen | strongest | 1540 | 35.622 | +0.10% (+0.035 ps) | 68.933 | -0.21% (-0.142 ps) | -1.01% | +42.817% | 0.04 | pass |
| sg13g2 | typ_1p08V_m55C | Metal3_w1_500um | fitted | strongest | 348 | 19.258 | +0.18% (+0.034 ps) | 34.768 | -0.24% (-0.082 ps) | -3.10% | +39.792% | 0.04 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_200um | fitted | strongest | 1540 | 22.999 | +0.10% (+0.023 ps) | 44.261 | -0.20% (-0.090 ps) | -1.18% | +42.572% | 0.04 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_350um | unseen | ideal | 0 | 0.960 | -1.39% (-0.013 ps) | 1.450 | +5.63% (+0.082 ps) | -12.15% | +26.738% | 0.04 | not gated |
| sg13g2 | typ_1p08V_m55C | Metal4_w1_500um | fitted | strongest | 348 | 19.225 | +0.18% (+0.034 ps) | 34.708 | -0.24% (-0.082 ps) | -3.10% | +39.792% | 0.04 | not gated |
| sky130 | tt_150C_1v80 | met2_w1_200um | fitted | strongest | 1540 | 21.392 | +0.10% (+0.021 ps) | 41.181 | -0.20% (-0.081 ps) | -1.17% | +42.584% | 0.04 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_750um | unseen | strongest | 1540 | 75.889 | +0.09% (+0.065 ps) | 148.025 | -0.18% (-0.272 ps) | -0.76% | +43.168% | 0.04 | pass |
| sg13g2 | typ_1p20V_150C | Metal2_w2_200um | fitted | ideal | 0 | 1.237 | -1.05% (-0.013 ps) | 2.030 | +3.59% (+0.073 ps) | -7.77% | +33.057% | 0.04 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_750um | unseen | strongest | 1540 | 67.556 | +0.08% (+0.057 ps) | 131.759 | -0.18% (-0.239 ps) | -0.77% | +43.163% | 0.04 | pass |
| sg13g2 | typ_1p20V_150C | Metal3_w2_200um | fitted | ideal | 0 | 1.224 | -1.05% (-0.013 ps) | 2.013 | +3.54% (+0.071 ps) | -7.76% | +33.081% | 0.04 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_200um | fitted | ideal | 0 | 1.219 | -1.04% (-0.013 ps) | 2.007 | +3.52% (+0.071 ps) | -7.75% | +33.090% | 0.04 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w2_1000um | fitted | weakest | 2894 | 237.096 | +0.08% (+0.200 ps) | 459.782 | -0.18% (-0.809 ps) | -0.94% | +42.911% | 0.04 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w2_1000um | fitted | weakest | 2894 | 232.274 | +0.08% (+0.194 ps) | 450.418 | -0.17% (-0.788 ps) | -0.94% | +42.909% | 0.03 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_1000um | fitted | weakest | 2894 | 230.501 | +0.08% (+0.193 ps) | 446.973 | -0.17% (-0.780 ps) | -0.94% | +42.909% | 0.03 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_750um | unseen | weakest | 2894 | 151.648 | +0.08% (+0.127 ps) | 292.094 | -0.17% (-0.495 ps) | -1.15% | +42.614% | 0.03 | pass |
| sky130 | tt_150C_1v80 | met1_w2_1000um | fitted | weakest | 6540 | 435.236 | +0.08% (+0.340 ps) | 851.397 | -0.17% (-1.435 ps) | -0.68% | +43.293% | 0.03 | not gated |
| sky130 | tt_150C_1v80 | met2_w2_1000um | fitted | weakest | 6540 | 397.031 | +0.08% (+0.304 ps) | 776.824 | -0.17% (-1.289 ps) | -0.67% | +43.302% | 0.03 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_500um | fitted | weakest | 6540 | 215.415 | +0.07% (+0.158 ps) | 421.189 | -0.16% (-0.665 ps) | -0.69% | +43.272% | 0.03 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_500um | fitted | weakest | 2894 | 108.361 | +0.08% (+0.089 ps) | 206.500 | -0.15% (-0.319 ps) | -1.47% | +42.144% | 0.03 | not gated |
| sky130 | tt_150C_1v80 | met2_w1_500um | fitted | weakest | 6540 | 199.077 | +0.07% (+0.143 ps) | 389.320 | -0.15% (-0.600 ps) | -0.69% | +43.281% | 0.03 | not gated |
| sg13g2 | typ_1p08V_m55C | Metal1_w2_500um | fitted | strongest | 348 | 15.717 | +0.14% (+0.022 ps) | 28.767 | -0.20% (-0.058 ps) | -2.70% | +40.379% | 0.03 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w1_500um | fitted | weakest | 2894 | 129.118 | +0.07% (+0.084 ps) | 250.223 | -0.13% (-0.334 ps) | -0.96% | +42.882% | 0.03 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_500um | fitted | weakest | 2894 | 128.019 | +0.06% (+0.083 ps) | 248.093 | -0.13% (-0.329 ps) | -0.96% | +42.882% | 0.03 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_500um | fitted | weakest | 2894 | 127.791 | +0.06% (+0.083 ps) | 247.651 | -0.13% (-0.328 ps) | -0.96% | +42.881% | 0.03 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_1000um | fitted | strongest | 1540 | 102.328 | +0.06% (+0.061 ps) | 201.226 | -0.13% (-0.262 ps) | -0.52% | +43.524% | 0.03 | not gated |
| sg13g2 | typ_1p08V_150C | Metal2_w2_350um | unseen | strongest | 374 | 14.990 | +0.12% (+0.017 ps) | 27.850 | -0.19% (-0.052 ps) | -2.25% | +41.025% | 0.03 | pass |
| sky130 | tt_150C_1v80 | met4_w2_1000um | fitted | strongest | 1540 | 90.113 | +0.06% (+0.053 ps) | 177.196 | -0.13% (-0.229 ps) | -0.52% | +43.521% | 0.03 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_750um | unseen | weakest | 6540 | 325.276 | +0.06% (+0.190 ps) | 639.614 | -0.13% (-0.813 ps) | -0.52% | +43.522% | 0.03 | pass |
| sg13g2 | typ_1p20V_150C | Metal2_w2_750um | unseen | weakest | 2894 | 181.520 | +0.06% (+0.108 ps) | 354.477 | -0.13% (-0.448 ps) | -0.73% | +43.218% | 0.03 | pass |
| sg13g2 | typ_1p20V_150C | Metal3_w2_750um | unseen | weakest | 2894 | 177.965 | +0.06% (+0.105 ps) | 347.528 | -0.13% (-0.436 ps) | -0.73% | +43.217% | 0.03 | pass |
| sg13g2 | typ_1p20V_150C | Metal4_w2_750um | unseen | weakest | 2894 | 176.657 | +0.06% (+0.104 ps) | 344.972 | -0.12% (-0.431 ps) | -0.73% | +43.217% | 0.02 | pass |
| sg13g2 | typ_1p08V_150C | Metal3_w2_350um | unseen | strongest | 374 | 14.746 | +0.11% (+0.017 ps) | 27.399 | -0.18% (-0.050 ps) | -2.25% | +41.029% | 0.02 | pass |
| sky130 | tt_150C_1v80 | met2_w2_750um | unseen | weakest | 6540 | 297.031 | +0.06% (+0.169 ps) | 584.165 | -0.12% (-0.727 ps) | -0.51% | +43.529% | 0.02 | pass |
| sg13g2 | typ_1p08V_150C | Metal4_w2_350um | unseen | strongest | 374 | 14.656 | +0.11% (+0.017 ps) | 27.234 | -0.18% (-0.049 ps) | -2.25% | +41.031% | 0.02 | pass |
| sky130 | tt_150C_1v80 | met3_w1_500um | fitted | strongest | 1540 | 50.578 | +0.06% (+0.028 ps) | 99.425 | -0.12% (-0.121 ps) | -0.53% | +43.507% | 0.02 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_500um | fitted | strongest | 1540 | 45.129 | +0.06% (+0.025 ps) | 88.705 | -0.12% (-0.106 ps) | -0.53% | +43.503% | 0.02 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_200um | fitted | strongest | 1540 | 22.736 | +0.05% (+0.012 ps) | 44.564 | -0.11% (-0.051 ps) | -0.62% | +43.373% | 0.02 | not gated |
| sg13g2 | typ_1p08V_m55C | Metal2_w1_350um | unseen | strongest | 348 | 13.786 | +0.12% (+0.016 ps) | 25.516 | -0.18% (-0.046 ps) | -2.36% | +40.858% | 0.02 | pass |
| sg13g2 | typ_1p20V_150C | Metal1_w1_100um | fitted | ideal | 0 | 1.399 | -0.66% (-0.009 ps) | 2.501 | +1.81% (+0.045 ps) | -4.59% | +37.641% | 0.02 | not gated |
| sg13g2 | typ_1p08V_m55C | Metal3_w1_350um | unseen | strongest | 348 | 13.681 | +0.12% (+0.016 ps) | 25.323 | -0.18% (-0.045 ps) | -2.36% | +40.860% | 0.02 | pass |
| sg13g2 | typ_1p08V_m55C | Metal4_w1_350um | unseen | strongest | 348 | 13.659 | +0.12% (+0.016 ps) | 25.284 | -0.18% (-0.045 ps) | -2.36% | +40.861% | 0.02 | pass |
| sky130 | tt_150C_1v80 | met2_w2_200um | fitted | strongest | 1540 | 20.949 | +0.05% (+0.011 ps) | 41.066 | -0.11% (-0.045 ps) | -0.62% | +43.378% | 0.02 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_100um | fitted | ideal | 0 | 0.685 | -1.59% (-0.011 ps) | 1.096 | +3.96% (+0.043 ps) | -14.80% | +22.916% | 0.02 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_350um | unseen | weakest | 6540 | 152.094 | +0.05% (+0.076 ps) | 299.260 | -0.11% (-0.324 ps) | -0.50% | +43.550% | 0.02 | pass |
| sky130 | tt_150C_1v80 | met2_w1_350um | unseen | weakest | 6540 | 140.856 | +0.05% (+0.068 ps) | 277.186 | -0.11% (-0.292 ps) | -0.49% | +43.556% | 0.02 | pass |
| sky130 | tt_150C_1v80 | met3_w2_350um | unseen | ideal | 0 | 0.594 | -1.94% (-0.012 ps) | 0.941 | +4.31% (+0.041 ps) | -18.37% | +17.765% | 0.02 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_500um | fitted | weakest | 2894 | 107.338 | +0.05% (+0.052 ps) | 209.167 | -0.10% (-0.208 ps) | -0.79% | +43.123% | 0.02 | not gated |
| sky130 | tt_150C_1v80 | met2_w1_100um | fitted | ideal | 0 | 0.648 | -1.61% (-0.010 ps) | 1.048 | +3.73% (+0.039 ps) | -15.53% | +21.863% | 0.02 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_750um | unseen | strongest | 1540 | 76.710 | +0.04% (+0.034 ps) | 151.456 | -0.10% (-0.148 ps) | -0.39% | +43.702% | 0.02 | pass |
| sky130 | tt_150C_1v80 | met4_w2_750um | unseen | strongest | 1540 | 67.637 | +0.04% (+0.030 ps) | 133.536 | -0.10% (-0.129 ps) | -0.40% | +43.699% | 0.02 | pass |
| sg13g2 | typ_1p20V_150C | Metal1_w1_350um | unseen | weakest | 2894 | 81.716 | +0.05% (+0.039 ps) | 157.904 | -0.09% (-0.147 ps) | -1.05% | +42.753% | 0.02 | pass |
| sg13g2 | typ_1p20V_150C | Metal2_w1_100um | fitted | ideal | 0 | 0.953 | -0.81% (-0.008 ps) | 1.665 | +2.11% (+0.035 ps) | -7.27% | +33.782% | 0.02 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_100um | fitted | ideal | 0 | 0.951 | -0.81% (-0.008 ps) | 1.662 | +2.10% (+0.035 ps) | -7.26% | +33.792% | 0.02 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_100um | fitted | ideal | 0 | 0.950 | -0.81% (-0.008 ps) | 1.661 | +2.09% (+0.035 ps) | -7.26% | +33.795% | 0.02 | not gated |
| sky130 | tt_150C_1v80 | met4_w2_350um | unseen | ideal | 0 | 0.542 | -1.91% (-0.010 ps) | 0.877 | +3.92% (+0.034 ps) | -19.98% | +15.445% | 0.02 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_500um | fitted | weakest | 6540 | 218.032 | +0.04% (+0.083 ps) | 431.034 | -0.08% (-0.359 ps) | -0.35% | +43.758% | 0.02 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_350um | unseen | strongest | 1540 | 35.840 | +0.04% (+0.014 ps) | 70.794 | -0.08% (-0.059 ps) | -0.38% | +43.718% | 0.02 | pass |
| sky130 | tt_150C_1v80 | met2_w2_500um | fitted | weakest | 6540 | 199.475 | +0.04% (+0.074 ps) | 394.385 | -0.08% (-0.321 ps) | -0.35% | +43.762% | 0.02 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_350um | unseen | strongest | 1540 | 32.069 | +0.04% (+0.012 ps) | 63.342 | -0.08% (-0.051 ps) | -0.38% | +43.715% | 0.02 | pass |
| sg13g2 | typ_1p20V_150C | Metal2_w1_350um | unseen | weakest | 2894 | 96.556 | +0.04% (+0.038 ps) | 188.808 | -0.08% (-0.153 ps) | -0.69% | +43.275% | 0.02 | pass |
| sg13g2 | typ_1p20V_150C | Metal3_w1_350um | unseen | weakest | 2894 | 95.803 | +0.04% (+0.037 ps) | 187.336 | -0.08% (-0.151 ps) | -0.69% | +43.275% | 0.02 | pass |
| sg13g2 | typ_1p20V_150C | Metal4_w1_350um | unseen | weakest | 2894 | 95.646 | +0.04% (+0.037 ps) | 187.031 | -0.08% (-0.150 ps) | -0.69% | +43.276% | 0.02 | pass |
| sg13g2 | typ_1p20V_150C | Metal2_w2_500um | fitted | weakest | 2894 | 127.715 | +0.03% (+0.045 ps) | 251.266 | -0.08% (-0.189 ps) | -0.50% | +43.545% | 0.02 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w2_500um | fitted | weakest | 2894 | 125.386 | +0.03% (+0.043 ps) | 246.682 | -0.07% (-0.184 ps) | -0.50% | +43.544% | 0.01 | not gated |
| sg13g2 | typ_1p08V_m55C | Metal1_w2_350um | unseen | strongest | 348 | 11.434 | +0.09% (+0.010 ps) | 21.414 | -0.14% (-0.030 ps) | -2.02% | +41.362% | 0.01 | pass |
| sg13g2 | typ_1p20V_150C | Metal4_w2_500um | fitted | weakest | 2894 | 124.529 | +0.03% (+0.043 ps) | 244.996 | -0.07% (-0.181 ps) | -0.50% | +43.544% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_500um | fitted | strongest | 1540 | 51.581 | +0.03% (+0.015 ps) | 102.258 | -0.06% (-0.065 ps) | -0.27% | +43.881% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_1000um | fitted | weakest | 6540 | 408.078 | +0.03% (+0.117 ps) | 809.546 | -0.06% (-0.514 ps) | -0.25% | +43.910% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_1000um | fitted | weakest | 6540 | 362.763 | +0.03% (+0.103 ps) | 719.633 | -0.06% (-0.453 ps) | -0.25% | +43.909% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met4_w2_500um | fitted | strongest | 1540 | 45.591 | +0.03% (+0.013 ps) | 90.377 | -0.06% (-0.057 ps) | -0.27% | +43.878% | 0.01 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_350um | unseen | weakest | 2894 | 81.813 | +0.03% (+0.023 ps) | 160.660 | -0.06% (-0.094 ps) | -0.56% | +43.463% | 0.01 | pass |
| sg13g2 | typ_1p20V_150C | Metal1_w1_200um | fitted | strongest | 315 | 9.302 | -0.00% (-0.000 ps) | 16.773 | +0.14% (+0.023 ps) | -3.18% | +39.687% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_200um | fitted | ideal | 0 | 0.440 | -1.45% (-0.006 ps) | 0.769 | +2.96% (+0.023 ps) | -23.08% | +10.970% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_350um | unseen | weakest | 6540 | 154.990 | +0.03% (+0.039 ps) | 307.416 | -0.06% (-0.174 ps) | -0.25% | +43.904% | 0.01 | pass |
| sky130 | tt_150C_1v80 | met1_w1_200um | fitted | weakest | 6540 | 90.649 | +0.03% (+0.023 ps) | 179.542 | -0.06% (-0.102 ps) | -0.30% | +43.841% | 0.01 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_100um | fitted | ideal | 0 | 0.747 | -0.74% (-0.006 ps) | 1.335 | +1.65% (+0.022 ps) | -9.03% | +31.235% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met2_w2_350um | unseen | weakest | 6540 | 142.113 | +0.02% (+0.035 ps) | 281.893 | -0.05% (-0.155 ps) | -0.25% | +43.906% | 0.01 | pass |
| sky130 | tt_150C_1v80 | met2_w1_200um | fitted | weakest | 6540 | 84.340 | +0.02% (+0.021 ps) | 167.060 | -0.05% (-0.091 ps) | -0.29% | +43.844% | 0.01 | not gated |
| sky130 | tt_150C_1v62 | met1_w1_100um | fitted | strongest | 1721 | 13.792 | +0.04% (+0.005 ps) | 27.075 | -0.08% (-0.021 ps) | -0.58% | +43.431% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_200um | fitted | ideal | 0 | 0.407 | -1.29% (-0.005 ps) | 0.739 | +2.61% (+0.019 ps) | -24.09% | +9.518% | 0.01 | not gated |
| sky130 | tt_150C_1v62 | met2_w1_100um | fitted | strongest | 1721 | 12.941 | +0.04% (+0.005 ps) | 25.408 | -0.07% (-0.019 ps) | -0.58% | +43.437% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_750um | unseen | weakest | 6540 | 307.583 | +0.02% (+0.065 ps) | 611.381 | -0.05% (-0.287 ps) | -0.19% | +43.997% | 0.01 | pass |
| sky130 | tt_150C_1v80 | met4_w1_750um | unseen | weakest | 6540 | 273.754 | +0.02% (+0.057 ps) | 544.128 | -0.05% (-0.253 ps) | -0.19% | +43.996% | 0.01 | pass |
| sg13g2 | typ_1p20V_150C | Metal2_w2_350um | unseen | weakest | 2894 | 96.283 | +0.02% (+0.020 ps) | 190.333 | -0.05% (-0.086 ps) | -0.36% | +43.755% | 0.01 | pass |
| sg13g2 | typ_1p20V_150C | Metal3_w2_350um | unseen | weakest | 2894 | 94.669 | +0.02% (+0.019 ps) | 187.145 | -0.04% (-0.083 ps) | -0.36% | +43.755% | 0.01 | pass |
| sg13g2 | typ_1p20V_150C | Metal4_w2_350um | unseen | weakest | 2894 | 94.076 | +0.02% (+0.019 ps) | 185.973 | -0.04% (-0.082 ps) | -0.36% | +43.756% | 0.01 | pass |
| sky130 | tt_150C_1v80 | met3_w1_200um | fitted | strongest | 1540 | 21.438 | +0.02% (+0.004 ps) | 42.558 | -0.04% (-0.018 ps) | -0.23% | +43.934% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_350um | unseen | strongest | 1540 | 36.737 | +0.02% (+0.007 ps) | 73.013 | -0.04% (-0.031 ps) | -0.19% | +43.989% | 0.01 | pass |
| sky130 | tt_150C_1v80 | met4_w2_350um | unseen | strongest | 1540 | 32.567 | +0.02% (+0.006 ps) | 64.722 | -0.04% (-0.027 ps) | -0.20% | +43.987% | 0.01 | pass |
| sky130 | tt_150C_1v80 | met1_w2_100um | fitted | ideal | 0 | 0.395 | -1.17% (-0.005 ps) | 0.734 | +2.26% (+0.017 ps) | -24.10% | +9.499% | 0.01 | not gated |
| sg13g2 | typ_1p08V_150C | Metal2_w2_200um | fitted | strongest | 374 | 9.527 | +0.05% (+0.005 ps) | 18.232 | -0.09% (-0.016 ps) | -1.37% | +42.292% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_200um | fitted | strongest | 1540 | 19.308 | +0.02% (+0.004 ps) | 38.327 | -0.04% (-0.016 ps) | -0.24% | +43.930% | 0.01 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w2_100um | fitted | ideal | 0 | 0.532 | -0.99% (-0.005 ps) | 0.958 | +1.61% (+0.015 ps) | -15.96% | +21.239% | 0.01 | not gated |
| sg13g2 | typ_1p08V_150C | Metal3_w2_200um | fitted | strongest | 374 | 9.397 | +0.05% (+0.004 ps) | 17.986 | -0.09% (-0.015 ps) | -1.37% | +42.298% | 0.01 | not gated |
| sg13g2 | typ_1p08V_150C | Metal4_w2_200um | fitted | strongest | 374 | 9.350 | +0.05% (+0.004 ps) | 17.896 | -0.08% (-0.015 ps) | -1.36% | +42.300% | 0.01 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w2_100um | fitted | ideal | 0 | 0.529 | -0.97% (-0.005 ps) | 0.955 | +1.58% (+0.015 ps) | -16.03% | +21.139% | 0.01 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_100um | fitted | ideal | 0 | 0.528 | -0.97% (-0.005 ps) | 0.954 | +1.57% (+0.015 ps) | -16.06% | +21.103% | 0.01 | not gated |
| sg13g2 | typ_1p08V_m55C | Metal2_w1_200um | fitted | strongest | 348 | 8.762 | +0.05% (+0.004 ps) | 16.730 | -0.09% (-0.014 ps) | -1.45% | +42.185% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met2_w2_100um | fitted | ideal | 0 | 0.371 | -1.05% (-0.004 ps) | 0.715 | +2.00% (+0.014 ps) | -24.79% | +8.501% | 0.01 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_200um | fitted | weakest | 2894 | 56.560 | +0.02% (+0.010 ps) | 111.013 | -0.04% (-0.040 ps) | -0.58% | +43.438% | 0.01 | not gated |
| sg13g2 | typ_1p08V_m55C | Metal3_w1_200um | fitted | strongest | 348 | 8.707 | +0.05% (+0.004 ps) | 16.625 | -0.08% (-0.014 ps) | -1.44% | +42.188% | 0.01 | not gated |
| sg13g2 | typ_1p08V_m55C | Metal4_w1_200um | fitted | strongest | 348 | 8.695 | +0.05% (+0.004 ps) | 16.603 | -0.08% (-0.014 ps) | -1.44% | +42.189% | 0.01 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w1_200um | fitted | weakest | 2894 | 65.227 | +0.02% (+0.010 ps) | 128.817 | -0.03% (-0.042 ps) | -0.39% | +43.712% | 0.01 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_200um | fitted | weakest | 2894 | 64.805 | +0.02% (+0.010 ps) | 127.987 | -0.03% (-0.042 ps) | -0.39% | +43.713% | 0.01 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_200um | fitted | weakest | 2894 | 64.718 | +0.02% (+0.010 ps) | 127.815 | -0.03% (-0.041 ps) | -0.39% | +43.713% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_1000um | fitted | weakest | 6540 | 421.215 | +0.01% (+0.061 ps) | 838.981 | -0.03% (-0.271 ps) | -0.13% | +44.088% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met4_w2_1000um | fitted | weakest | 6540 | 370.892 | +0.01% (+0.053 ps) | 738.738 | -0.03% (-0.237 ps) | -0.13% | +44.088% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_500um | fitted | weakest | 6540 | 208.024 | +0.01% (+0.028 ps) | 414.309 | -0.03% (-0.126 ps) | -0.13% | +44.085% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_500um | fitted | weakest | 6540 | 185.574 | +0.01% (+0.025 ps) | 369.589 | -0.03% (-0.111 ps) | -0.13% | +44.084% | 0.01 | not gated |
| sky130 | tt_150C_1v62 | met1_w2_100um | fitted | strongest | 1721 | 13.917 | +0.02% (+0.003 ps) | 27.566 | -0.04% (-0.012 ps) | -0.31% | +43.829% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_200um | fitted | weakest | 6540 | 92.927 | +0.01% (+0.012 ps) | 184.943 | -0.03% (-0.054 ps) | -0.15% | +44.054% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met2_w2_200um | fitted | weakest | 6540 | 85.631 | +0.01% (+0.011 ps) | 170.429 | -0.03% (-0.048 ps) | -0.15% | +44.055% | 0.01 | not gated |
| sky130 | tt_150C_1v62 | met2_w2_100um | fitted | strongest | 1721 | 12.944 | +0.02% (+0.002 ps) | 25.642 | -0.04% (-0.010 ps) | -0.30% | +43.830% | 0.01 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_50um | fitted | ideal | 0 | 0.656 | -0.44% (-0.003 ps) | 1.231 | +0.82% (+0.010 ps) | -9.17% | +31.040% | 0.01 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_750um | unseen | weakest | 6540 | 318.135 | +0.01% (+0.034 ps) | 634.297 | -0.02% (-0.152 ps) | -0.10% | +44.132% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met4_w2_750um | unseen | weakest | 6540 | 280.477 | +0.01% (+0.030 ps) | 559.207 | -0.02% (-0.133 ps) | -0.10% | +44.132% | 0.00 | pass |
| sg13g2 | typ_1p08V_150C | Metal1_w2_200um | fitted | strongest | 374 | 8.929 | +0.04% (+0.004 ps) | 16.794 | -0.06% (-0.009 ps) | -1.90% | +41.526% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_100um | fitted | weakest | 6540 | 50.730 | +0.01% (+0.005 ps) | 100.949 | -0.02% (-0.023 ps) | -0.16% | +44.046% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_200um | fitted | strongest | 1540 | 22.069 | +0.01% (+0.002 ps) | 43.972 | -0.02% (-0.010 ps) | -0.12% | +44.097% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_200um | fitted | weakest | 2894 | 57.095 | +0.01% (+0.006 ps) | 113.061 | -0.02% (-0.025 ps) | -0.30% | +43.830% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met2_w1_100um | fitted | weakest | 6540 | 47.612 | +0.01% (+0.005 ps) | 94.749 | -0.02% (-0.020 ps) | -0.15% | +44.048% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met4_w2_200um | fitted | strongest | 1540 | 19.699 | +0.01% (+0.002 ps) | 39.247 | -0.02% (-0.008 ps) | -0.12% | +44.093% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_350um | unseen | weakest | 6540 | 148.736 | +0.01% (+0.014 ps) | 296.587 | -0.02% (-0.060 ps) | -0.09% | +44.139% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met4_w1_350um | unseen | weakest | 6540 | 133.063 | +0.01% (+0.012 ps) | 265.330 | -0.02% (-0.053 ps) | -0.09% | +44.138% | 0.00 | pass |
| sg13g2 | typ_1p20V_150C | Metal2_w1_50um | fitted | ideal | 0 | 0.464 | -0.53% (-0.002 ps) | 0.887 | +0.82% (+0.007 ps) | -17.52% | +18.996% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w2_200um | fitted | weakest | 2894 | 65.490 | +0.01% (+0.005 ps) | 130.133 | -0.02% (-0.024 ps) | -0.20% | +43.983% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_50um | fitted | ideal | 0 | 0.463 | -0.53% (-0.002 ps) | 0.886 | +0.81% (+0.007 ps) | -17.53% | +18.973% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_50um | fitted | ideal | 0 | 0.463 | -0.53% (-0.002 ps) | 0.886 | +0.81% (+0.007 ps) | -17.54% | +18.969% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w2_200um | fitted | weakest | 2894 | 64.578 | +0.01% (+0.005 ps) | 128.324 | -0.02% (-0.023 ps) | -0.20% | +43.984% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_200um | fitted | weakest | 2894 | 64.243 | +0.01% (+0.005 ps) | 127.658 | -0.02% (-0.023 ps) | -0.20% | +43.985% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_500um | fitted | weakest | 6540 | 215.542 | +0.01% (+0.015 ps) | 430.180 | -0.02% (-0.066 ps) | -0.06% | +44.177% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met4_w2_500um | fitted | weakest | 6540 | 190.489 | +0.01% (+0.013 ps) | 380.175 | -0.02% (-0.058 ps) | -0.06% | +44.177% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_50um | fitted | ideal | 0 | 0.276 | -0.56% (-0.002 ps) | 0.654 | +0.88% (+0.006 ps) | -27.26% | +4.936% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_200um | fitted | ideal | 0 | 0.246 | -0.56% (-0.001 ps) | 0.634 | +0.81% (+0.005 ps) | -28.67% | +2.912% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met2_w1_50um | fitted | ideal | 0 | 0.264 | -0.51% (-0.001 ps) | 0.649 | +0.75% (+0.005 ps) | -27.57% | +4.496% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_100um | fitted | weakest | 6540 | 52.096 | +0.01% (+0.003 ps) | 103.927 | -0.01% (-0.012 ps) | -0.08% | +44.157% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_35um | unseen | ideal | 0 | 0.478 | -0.33% (-0.002 ps) | 0.928 | +0.48% (+0.004 ps) | -15.80% | +21.476% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met2_w2_100um | fitted | weakest | 6540 | 48.467 | +0.00% (+0.002 ps) | 96.690 | -0.01% (-0.011 ps) | -0.08% | +44.158% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met1_w1_50um | fitted | strongest | 1721 | 8.302 | +0.01% (+0.001 ps) | 16.445 | -0.03% (-0.004 ps) | -0.32% | +43.802% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_50um | fitted | ideal | 0 | 0.382 | -0.35% (-0.001 ps) | 0.779 | +0.54% (+0.004 ps) | -21.19% | +13.700% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_200um | fitted | weakest | 6540 | 89.785 | +0.00% (+0.004 ps) | 179.258 | -0.01% (-0.019 ps) | -0.05% | +44.194% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_350um | unseen | weakest | 6540 | 154.221 | +0.00% (+0.007 ps) | 307.982 | -0.01% (-0.032 ps) | -0.05% | +44.205% | 0.00 | pass |
| sky130 | tt_150C_1v62 | met3_w1_100um | fitted | strongest | 1721 | 13.380 | +0.01% (+0.001 ps) | 26.664 | -0.02% (-0.004 ps) | -0.12% | +44.094% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met4_w2_350um | unseen | weakest | 6540 | 136.701 | +0.00% (+0.006 ps) | 272.993 | -0.01% (-0.028 ps) | -0.04% | +44.205% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met4_w1_200um | fitted | weakest | 6540 | 80.850 | +0.00% (+0.004 ps) | 161.416 | -0.01% (-0.016 ps) | -0.05% | +44.193% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met2_w1_50um | fitted | strongest | 1721 | 7.885 | +0.01% (+0.001 ps) | 15.622 | -0.02% (-0.004 ps) | -0.32% | +43.804% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met4_w1_100um | fitted | strongest | 1721 | 12.198 | +0.01% (+0.001 ps) | 24.309 | -0.01% (-0.004 ps) | -0.12% | +44.090% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met4_w2_200um | fitted | ideal | 0 | 0.224 | -0.45% (-0.001 ps) | 0.627 | +0.56% (+0.004 ps) | -29.13% | +2.248% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w1_100um | fitted | weakest | 2894 | 45.033 | +0.00% (+0.002 ps) | 89.577 | -0.01% (-0.008 ps) | -0.17% | +44.028% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_100um | fitted | weakest | 2894 | 40.628 | +0.00% (+0.002 ps) | 80.634 | -0.01% (-0.007 ps) | -0.24% | +43.928% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_100um | fitted | weakest | 2894 | 44.826 | +0.00% (+0.002 ps) | 89.166 | -0.01% (-0.008 ps) | -0.17% | +44.029% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_100um | fitted | weakest | 2894 | 44.783 | +0.00% (+0.002 ps) | 89.081 | -0.01% (-0.007 ps) | -0.17% | +44.029% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal2_w1_100um | fitted | strongest | 374 | 6.613 | +0.02% (+0.001 ps) | 12.752 | -0.03% (-0.003 ps) | -1.16% | +42.593% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal3_w1_100um | fitted | strongest | 374 | 6.583 | +0.02% (+0.001 ps) | 12.697 | -0.03% (-0.003 ps) | -1.16% | +42.599% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal4_w1_100um | fitted | strongest | 374 | 6.577 | +0.02% (+0.001 ps) | 12.686 | -0.03% (-0.003 ps) | -1.16% | +42.600% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_100um | fitted | strongest | 315 | 5.693 | -0.00% (-0.000 ps) | 10.816 | +0.03% (+0.003 ps) | -1.63% | +41.912% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal2_w2_100um | fitted | strongest | 374 | 6.244 | +0.01% (+0.001 ps) | 12.232 | -0.03% (-0.003 ps) | -0.69% | +43.279% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_50um | fitted | weakest | 6540 | 31.084 | +0.00% (+0.001 ps) | 62.014 | -0.01% (-0.005 ps) | -0.08% | +44.156% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal3_w2_100um | fitted | strongest | 374 | 6.182 | +0.01% (+0.001 ps) | 12.113 | -0.02% (-0.003 ps) | -0.68% | +43.285% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal4_w2_100um | fitted | strongest | 374 | 6.160 | +0.01% (+0.001 ps) | 12.069 | -0.02% (-0.003 ps) | -0.68% | +43.287% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w1_35um | unseen | ideal | 0 | 0.333 | -0.26% (-0.001 ps) | 0.725 | +0.39% (+0.003 ps) | -23.35% | +10.583% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_35um | unseen | ideal | 0 | 0.333 | -0.26% (-0.001 ps) | 0.725 | +0.39% (+0.003 ps) | -23.36% | +10.571% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_35um | unseen | ideal | 0 | 0.333 | -0.26% (-0.001 ps) | 0.725 | +0.39% (+0.003 ps) | -23.36% | +10.569% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met2_w1_50um | fitted | weakest | 6540 | 29.533 | +0.00% (+0.001 ps) | 58.922 | -0.01% (-0.004 ps) | -0.08% | +44.158% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met1_w2_50um | fitted | strongest | 1721 | 8.422 | +0.01% (+0.001 ps) | 16.758 | -0.01% (-0.002 ps) | -0.18% | +44.003% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met3_w2_100um | fitted | strongest | 1721 | 13.795 | +0.00% (+0.000 ps) | 27.538 | -0.01% (-0.002 ps) | -0.07% | +44.171% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w2_50um | fitted | ideal | 0 | 0.262 | -0.24% (-0.001 ps) | 0.660 | +0.33% (+0.002 ps) | -26.60% | +5.892% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_200um | fitted | weakest | 6540 | 93.074 | +0.00% (+0.002 ps) | 185.988 | -0.01% (-0.010 ps) | -0.03% | +44.233% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_100um | fitted | weakest | 2894 | 41.068 | +0.00% (+0.001 ps) | 81.802 | -0.01% (-0.004 ps) | -0.13% | +44.088% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met2_w2_50um | fitted | strongest | 1721 | 7.940 | +0.01% (+0.000 ps) | 15.800 | -0.01% (-0.002 ps) | -0.19% | +44.000% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w2_50um | fitted | ideal | 0 | 0.262 | -0.23% (-0.001 ps) | 0.659 | +0.32% (+0.002 ps) | -26.62% | +5.864% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_50um | fitted | ideal | 0 | 0.261 | -0.23% (-0.001 ps) | 0.659 | +0.31% (+0.002 ps) | -26.63% | +5.853% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met4_w2_200um | fitted | weakest | 6540 | 83.068 | +0.00% (+0.002 ps) | 165.991 | -0.01% (-0.008 ps) | -0.03% | +44.232% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal1_w2_100um | fitted | strongest | 374 | 5.904 | +0.01% (+0.001 ps) | 11.480 | -0.02% (-0.002 ps) | -0.92% | +42.939% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w2_100um | fitted | weakest | 2894 | 45.322 | +0.00% (+0.001 ps) | 90.390 | -0.00% (-0.004 ps) | -0.09% | +44.145% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met1_w1_35um | unseen | strongest | 1721 | 6.696 | +0.01% (+0.000 ps) | 13.302 | -0.01% (-0.002 ps) | -0.25% | +43.904% | 0.00 | pass |
| sky130 | tt_150C_1v62 | met4_w2_100um | fitted | strongest | 1721 | 12.473 | +0.00% (+0.000 ps) | 24.898 | -0.01% (-0.002 ps) | -0.07% | +44.167% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w2_100um | fitted | weakest | 2894 | 44.869 | +0.00% (+0.001 ps) | 89.489 | -0.00% (-0.004 ps) | -0.09% | +44.146% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_100um | fitted | weakest | 2894 | 44.703 | +0.00% (+0.001 ps) | 89.158 | -0.00% (-0.004 ps) | -0.09% | +44.146% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_100um | fitted | weakest | 6540 | 50.673 | +0.00% (+0.001 ps) | 101.255 | -0.00% (-0.004 ps) | -0.03% | +44.229% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met2_w1_35um | unseen | strongest | 1721 | 6.406 | +0.01% (+0.000 ps) | 12.728 | -0.01% (-0.002 ps) | -0.25% | +43.903% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met4_w1_100um | fitted | weakest | 6540 | 46.208 | +0.00% (+0.001 ps) | 92.332 | -0.00% (-0.004 ps) | -0.03% | +44.229% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_50um | fitted | weakest | 6540 | 31.844 | +0.00% (+0.001 ps) | 63.607 | -0.00% (-0.002 ps) | -0.04% | +44.211% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_35um | unseen | weakest | 6540 | 25.232 | +0.00% (+0.000 ps) | 50.379 | -0.00% (-0.002 ps) | -0.05% | +44.191% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met2_w2_50um | fitted | weakest | 6540 | 30.031 | +0.00% (+0.000 ps) | 59.988 | -0.00% (-0.002 ps) | -0.04% | +44.211% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_35um | unseen | ideal | 0 | 0.273 | -0.16% (-0.000 ps) | 0.672 | +0.22% (+0.001 ps) | -25.83% | +7.006% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met2_w1_35um | unseen | weakest | 6540 | 24.147 | +0.00% (+0.000 ps) | 48.214 | -0.00% (-0.002 ps) | -0.05% | +44.193% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met3_w1_100um | fitted | ideal | 0 | 0.149 | -0.15% (-0.000 ps) | 0.610 | +0.22% (+0.001 ps) | -30.27% | +0.601% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_35um | unseen | ideal | 0 | 0.173 | -0.18% (-0.000 ps) | 0.618 | +0.21% (+0.001 ps) | -29.72% | +1.387% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met2_w1_35um | unseen | ideal | 0 | 0.166 | -0.16% (-0.000 ps) | 0.616 | +0.18% (+0.001 ps) | -29.83% | +1.232% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_100um | fitted | ideal | 0 | 0.139 | -0.11% (-0.000 ps) | 0.609 | +0.18% (+0.001 ps) | -30.37% | +0.454% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_50um | fitted | ideal | 0 | 0.147 | -0.13% (-0.000 ps) | 0.611 | +0.18% (+0.001 ps) | -30.22% | +0.669% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_35um | unseen | strongest | 1540 | 6.129 | +0.00% (+0.000 ps) | 12.206 | -0.01% (-0.001 ps) | -0.18% | +44.003% | 0.00 | pass |
| sg13g2 | typ_1p20V_150C | Metal1_w1_20um | fitted | ideal | 0 | 0.294 | -0.10% (-0.000 ps) | 0.693 | +0.14% (+0.001 ps) | -24.67% | +8.672% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met2_w2_50um | fitted | ideal | 0 | 0.139 | -0.10% (-0.000 ps) | 0.609 | +0.15% (+0.001 ps) | -30.30% | +0.552% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met2_w2_35um | unseen | strongest | 1540 | 5.828 | +0.00% (+0.000 ps) | 11.606 | -0.01% (-0.001 ps) | -0.19% | +43.997% | 0.00 | pass |
| sky130 | tt_150C_1v62 | met3_w1_50um | fitted | strongest | 1721 | 8.191 | +0.00% (+0.000 ps) | 16.347 | -0.01% (-0.001 ps) | -0.09% | +44.133% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_100um | fitted | weakest | 6540 | 52.410 | +0.00% (+0.000 ps) | 104.772 | -0.00% (-0.002 ps) | -0.01% | +44.249% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met2_w2_35um | unseen | weakest | 6540 | 24.520 | +0.00% (+0.000 ps) | 48.998 | -0.00% (-0.001 ps) | -0.03% | +44.228% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met4_w2_100um | fitted | weakest | 6540 | 47.400 | +0.00% (+0.000 ps) | 94.756 | -0.00% (-0.002 ps) | -0.01% | +44.249% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_35um | unseen | weakest | 6540 | 25.790 | +0.00% (+0.000 ps) | 51.535 | -0.00% (-0.001 ps) | -0.03% | +44.227% | 0.00 | pass |
| sky130 | tt_150C_1v62 | met4_w1_50um | fitted | strongest | 1721 | 7.601 | +0.00% (+0.000 ps) | 15.169 | -0.00% (-0.001 ps) | -0.10% | +44.124% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w1_50um | fitted | weakest | 2894 | 35.150 | +0.00% (+0.000 ps) | 70.158 | -0.00% (-0.001 ps) | -0.06% | +44.179% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_50um | fitted | weakest | 2894 | 35.047 | +0.00% (+0.000 ps) | 69.953 | -0.00% (-0.001 ps) | -0.06% | +44.179% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_50um | fitted | weakest | 2894 | 35.025 | +0.00% (+0.000 ps) | 69.911 | -0.00% (-0.001 ps) | -0.06% | +44.179% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_50um | fitted | weakest | 2894 | 32.923 | +0.00% (+0.000 ps) | 65.668 | -0.00% (-0.001 ps) | -0.08% | +44.149% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal2_w1_50um | fitted | strongest | 374 | 4.859 | +0.00% (+0.000 ps) | 9.571 | -0.01% (-0.001 ps) | -0.55% | +43.469% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal3_w1_50um | fitted | strongest | 374 | 4.845 | +0.00% (+0.000 ps) | 9.544 | -0.01% (-0.001 ps) | -0.55% | +43.472% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal4_w1_50um | fitted | strongest | 374 | 4.842 | +0.00% (+0.000 ps) | 9.538 | -0.01% (-0.001 ps) | -0.55% | +43.473% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_50um | fitted | weakest | 6540 | 31.173 | +0.00% (+0.000 ps) | 62.318 | -0.00% (-0.001 ps) | -0.02% | +44.246% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w2_35um | unseen | ideal | 0 | 0.181 | -0.09% (-0.000 ps) | 0.624 | +0.08% (+0.001 ps) | -29.13% | +2.237% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_50um | fitted | weakest | 6540 | 28.937 | +0.00% (+0.000 ps) | 57.847 | -0.00% (-0.001 ps) | -0.02% | +44.246% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal2_w2_50um | fitted | strongest | 374 | 4.713 | +0.00% (+0.000 ps) | 9.342 | -0.01% (-0.001 ps) | -0.36% | +43.743% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w2_35um | unseen | ideal | 0 | 0.181 | -0.08% (-0.000 ps) | 0.624 | +0.08% (+0.001 ps) | -29.14% | +2.226% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_35um | unseen | ideal | 0 | 0.180 | -0.08% (-0.000 ps) | 0.624 | +0.08% (+0.000 ps) | -29.15% | +2.222% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal3_w2_50um | fitted | strongest | 374 | 4.683 | +0.00% (+0.000 ps) | 9.283 | -0.01% (-0.000 ps) | -0.36% | +43.745% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal4_w2_50um | fitted | strongest | 374 | 4.672 | +0.00% (+0.000 ps) | 9.262 | -0.01% (-0.000 ps) | -0.36% | +43.746% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_50um | fitted | strongest | 315 | 4.143 | -0.00% (-0.000 ps) | 8.108 | +0.01% (+0.000 ps) | -0.78% | +43.141% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met1_w1_20um | fitted | strongest | 1721 | 5.110 | +0.00% (+0.000 ps) | 10.178 | -0.00% (-0.000 ps) | -0.20% | +43.976% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_20um | fitted | weakest | 6540 | 19.399 | +0.00% (+0.000 ps) | 38.763 | -0.00% (-0.000 ps) | -0.03% | +44.223% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met3_w2_50um | fitted | strongest | 1721 | 8.422 | +0.00% (+0.000 ps) | 16.823 | -0.00% (-0.000 ps) | -0.07% | +44.173% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_50um | fitted | weakest | 2894 | 33.195 | +0.00% (+0.000 ps) | 66.295 | -0.00% (-0.001 ps) | -0.05% | +44.204% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w2_50um | fitted | weakest | 2894 | 35.348 | +0.00% (+0.000 ps) | 70.622 | -0.00% (-0.001 ps) | -0.03% | +44.222% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met2_w1_20um | fitted | strongest | 1721 | 4.946 | +0.00% (+0.000 ps) | 9.851 | -0.00% (-0.000 ps) | -0.21% | +43.970% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met4_w2_50um | fitted | strongest | 1721 | 7.759 | +0.00% (+0.000 ps) | 15.499 | -0.00% (-0.000 ps) | -0.07% | +44.163% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_50um | fitted | weakest | 2894 | 35.040 | +0.00% (+0.000 ps) | 70.008 | -0.00% (-0.001 ps) | -0.03% | +44.222% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w2_50um | fitted | weakest | 2894 | 35.123 | +0.00% (+0.000 ps) | 70.173 | -0.00% (-0.001 ps) | -0.03% | +44.222% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_35um | unseen | strongest | 1540 | 5.987 | +0.00% (+0.000 ps) | 11.950 | -0.00% (-0.000 ps) | -0.12% | +44.098% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met2_w1_20um | fitted | weakest | 6540 | 18.778 | +0.00% (+0.000 ps) | 37.525 | -0.00% (-0.000 ps) | -0.03% | +44.224% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w1_20um | fitted | ideal | 0 | 0.195 | -0.06% (-0.000 ps) | 0.629 | +0.06% (+0.000 ps) | -28.63% | +2.967% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_20um | fitted | ideal | 0 | 0.194 | -0.06% (-0.000 ps) | 0.629 | +0.05% (+0.000 ps) | -28.63% | +2.964% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_20um | fitted | ideal | 0 | 0.194 | -0.06% (-0.000 ps) | 0.629 | +0.05% (+0.000 ps) | -28.63% | +2.963% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal1_w2_50um | fitted | strongest | 374 | 4.531 | +0.00% (+0.000 ps) | 8.957 | -0.00% (-0.000 ps) | -0.45% | +43.614% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_35um | unseen | weakest | 6540 | 25.331 | +0.00% (+0.000 ps) | 50.645 | -0.00% (-0.000 ps) | -0.01% | +44.251% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met4_w1_35um | unseen | strongest | 1540 | 5.617 | +0.00% (+0.000 ps) | 11.211 | -0.00% (-0.000 ps) | -0.13% | +44.083% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met2_w2_20um | fitted | weakest | 6540 | 19.018 | +0.00% (+0.000 ps) | 38.018 | -0.00% (-0.000 ps) | -0.02% | +44.241% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w1_35um | unseen | weakest | 2894 | 32.214 | +0.00% (+0.000 ps) | 64.353 | -0.00% (-0.000 ps) | -0.04% | +44.215% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met4_w2_50um | fitted | weakest | 6540 | 29.591 | +0.00% (+0.000 ps) | 59.167 | -0.00% (-0.000 ps) | -0.01% | +44.255% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_35um | unseen | weakest | 2894 | 32.142 | +0.00% (+0.000 ps) | 64.210 | -0.00% (-0.000 ps) | -0.04% | +44.216% | 0.00 | pass |
| sg13g2 | typ_1p20V_150C | Metal4_w1_35um | unseen | weakest | 2894 | 32.127 | +0.00% (+0.000 ps) | 64.180 | -0.00% (-0.000 ps) | -0.04% | +44.216% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met1_w2_35um | unseen | ideal | 0 | 0.089 | -0.01% (-0.000 ps) | 0.602 | +0.05% (+0.000 ps) | -30.64% | +0.060% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_20um | fitted | weakest | 6540 | 19.746 | +0.00% (+0.000 ps) | 39.473 | -0.00% (-0.000 ps) | -0.02% | +44.241% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_35um | unseen | weakest | 6540 | 23.762 | +0.00% (+0.000 ps) | 47.509 | -0.00% (-0.000 ps) | -0.01% | +44.250% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met3_w2_50um | fitted | weakest | 6540 | 32.107 | +0.00% (+0.000 ps) | 64.197 | -0.00% (-0.000 ps) | -0.01% | +44.255% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met1_w2_20um | fitted | strongest | 1721 | 5.179 | +0.00% (+0.000 ps) | 10.331 | -0.00% (-0.000 ps) | -0.16% | +44.045% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_35um | unseen | weakest | 2894 | 30.646 | +0.00% (+0.000 ps) | 61.201 | -0.00% (-0.000 ps) | -0.05% | +44.201% | 0.00 | pass |
| sky130 | tt_150C_1v62 | met2_w2_20um | fitted | strongest | 1721 | 4.987 | +0.00% (+0.000 ps) | 9.947 | -0.00% (-0.000 ps) | -0.16% | +44.036% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met2_w2_35um | unseen | ideal | 0 | 0.085 | -0.01% (-0.000 ps) | 0.602 | +0.04% (+0.000 ps) | -30.65% | +0.047% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_100um | fitted | ideal | 0 | 0.077 | -0.01% (-0.000 ps) | 0.601 | +0.04% (+0.000 ps) | -30.68% | +0.014% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal2_w1_35um | unseen | strongest | 374 | 4.362 | +0.00% (+0.000 ps) | 8.640 | -0.00% (-0.000 ps) | -0.40% | +43.689% | 0.00 | pass |
| sg13g2 | typ_1p08V_150C | Metal3_w1_35um | unseen | strongest | 374 | 4.352 | +0.00% (+0.000 ps) | 8.621 | -0.00% (-0.000 ps) | -0.40% | +43.690% | 0.00 | pass |
| sg13g2 | typ_1p08V_150C | Metal4_w1_35um | unseen | strongest | 374 | 4.350 | +0.00% (+0.000 ps) | 8.617 | -0.00% (-0.000 ps) | -0.40% | +43.691% | 0.00 | pass |
| sg13g2 | typ_1p20V_150C | Metal1_w2_20um | fitted | ideal | 0 | 0.158 | -0.03% (-0.000 ps) | 0.618 | +0.03% (+0.000 ps) | -29.61% | +1.558% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal2_w2_35um | unseen | strongest | 374 | 4.268 | +0.00% (+0.000 ps) | 8.486 | -0.00% (-0.000 ps) | -0.29% | +43.846% | 0.00 | pass |
| sg13g2 | typ_1p08V_150C | Metal3_w2_35um | unseen | strongest | 374 | 4.248 | +0.00% (+0.000 ps) | 8.445 | -0.00% (-0.000 ps) | -0.29% | +43.846% | 0.00 | pass |
| sg13g2 | typ_1p08V_150C | Metal4_w2_35um | unseen | strongest | 374 | 4.240 | +0.00% (+0.000 ps) | 8.430 | -0.00% (-0.000 ps) | -0.29% | +43.847% | 0.00 | pass |
| sky130 | tt_150C_1v62 | met3_w2_35um | unseen | strongest | 1721 | 6.815 | +0.00% (+0.000 ps) | 13.613 | -0.00% (-0.000 ps) | -0.08% | +44.154% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met1_w1_20um | fitted | ideal | 0 | 0.084 | -0.01% (-0.000 ps) | 0.602 | +0.03% (+0.000 ps) | -30.65% | +0.056% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_35um | unseen | strongest | 315 | 3.712 | -0.00% (-0.000 ps) | 7.324 | +0.00% (+0.000 ps) | -0.57% | +43.454% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met4_w2_100um | fitted | ideal | 0 | 0.071 | -0.00% (-0.000 ps) | 0.601 | +0.03% (+0.000 ps) | -30.68% | +0.008% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_35um | unseen | weakest | 2894 | 30.852 | +0.00% (+0.000 ps) | 61.655 | -0.00% (-0.000 ps) | -0.03% | +44.231% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met4_w2_35um | unseen | strongest | 1540 | 5.724 | +0.00% (+0.000 ps) | 11.430 | -0.00% (-0.000 ps) | -0.11% | +44.114% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met4_w2_35um | unseen | weakest | 6540 | 24.252 | +0.00% (+0.000 ps) | 48.494 | -0.00% (-0.000 ps) | -0.01% | +44.257% | 0.00 | pass |
| sg13g2 | typ_1p20V_150C | Metal2_w2_35um | unseen | weakest | 2894 | 32.371 | +0.00% (+0.000 ps) | 64.703 | -0.00% (-0.000 ps) | -0.02% | +44.240% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met2_w1_20um | fitted | ideal | 0 | 0.082 | -0.01% (-0.000 ps) | 0.602 | +0.02% (+0.000 ps) | -30.65% | +0.047% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_35um | unseen | weakest | 2894 | 32.156 | +0.00% (+0.000 ps) | 64.273 | -0.00% (-0.000 ps) | -0.02% | +44.240% | 0.00 | pass |
| sg13g2 | typ_1p20V_150C | Metal3_w2_35um | unseen | weakest | 2894 | 32.214 | +0.00% (+0.000 ps) | 64.389 | -0.00% (-0.000 ps) | -0.02% | +44.240% | 0.00 | pass |
| sky130 | tt_150C_1v80 | met3_w2_35um | unseen | weakest | 6540 | 26.019 | +0.00% (+0.000 ps) | 52.029 | -0.00% (-0.000 ps) | -0.01% | +44.257% | 0.00 | pass |
| sg13g2 | typ_1p08V_150C | Metal1_w2_35um | unseen | strongest | 374 | 4.138 | +0.00% (+0.000 ps) | 8.214 | -0.00% (-0.000 ps) | -0.35% | +43.770% | 0.00 | pass |
| sky130 | tt_150C_1v62 | met1_w1_10um | fitted | weakest | 7769 | 18.219 | +0.00% (+0.000 ps) | 36.426 | -0.00% (-0.000 ps) | -0.02% | +44.246% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w2_20um | fitted | ideal | 0 | 0.100 | -0.01% (-0.000 ps) | 0.605 | +0.02% (+0.000 ps) | -30.53% | +0.221% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_10um | fitted | ideal | 0 | 0.153 | -0.01% (-0.000 ps) | 0.617 | +0.01% (+0.000 ps) | -29.67% | +1.468% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w2_20um | fitted | ideal | 0 | 0.100 | -0.01% (-0.000 ps) | 0.605 | +0.01% (+0.000 ps) | -30.53% | +0.220% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_20um | fitted | ideal | 0 | 0.100 | -0.01% (-0.000 ps) | 0.605 | +0.01% (+0.000 ps) | -30.53% | +0.220% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met4_w1_20um | fitted | weakest | 7769 | 21.869 | +0.00% (+0.000 ps) | 43.731 | -0.00% (-0.000 ps) | -0.01% | +44.255% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met3_w1_20um | fitted | strongest | 1721 | 5.097 | +0.00% (+0.000 ps) | 10.177 | -0.00% (-0.000 ps) | -0.13% | +44.085% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met1_w1_10um | fitted | strongest | 1721 | 4.065 | +0.00% (+0.000 ps) | 8.106 | -0.00% (-0.000 ps) | -0.21% | +43.968% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met4_w1_20um | fitted | strongest | 1721 | 4.860 | +0.00% (+0.000 ps) | 9.703 | -0.00% (-0.000 ps) | -0.14% | +44.069% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met4_w2_20um | fitted | weakest | 7769 | 22.255 | -0.00% (-0.000 ps) | 44.504 | -0.00% (-0.000 ps) | -0.01% | +44.259% | 0.00 | not gated |
| sky130 | tt_025C_1v80 | met2_w2_10um | fitted | weakest | 7577 | 17.217 | -0.00% (-0.000 ps) | 34.429 | -0.00% (-0.000 ps) | -0.01% | +44.251% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_20um | fitted | weakest | 2894 | 29.242 | +0.00% (+0.000 ps) | 58.457 | -0.00% (-0.000 ps) | -0.02% | +44.246% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_20um | fitted | weakest | 2894 | 29.250 | +0.00% (+0.000 ps) | 58.473 | -0.00% (-0.000 ps) | -0.02% | +44.246% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w1_20um | fitted | weakest | 2894 | 29.291 | +0.00% (+0.000 ps) | 58.555 | -0.00% (-0.000 ps) | -0.02% | +44.246% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_20um | fitted | weakest | 6540 | 19.492 | +0.00% (+0.000 ps) | 38.975 | -0.00% (-0.000 ps) | -0.01% | +44.253% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met2_w1_10um | fitted | strongest | 1721 | 3.982 | +0.00% (+0.000 ps) | 7.942 | -0.00% (-0.000 ps) | -0.21% | +43.961% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_20um | fitted | weakest | 2894 | 28.387 | +0.00% (+0.000 ps) | 56.741 | -0.00% (-0.000 ps) | -0.02% | +44.241% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met2_w1_10um | fitted | weakest | 7769 | 17.849 | +0.00% (+0.000 ps) | 35.687 | -0.00% (-0.000 ps) | -0.02% | +44.246% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met4_w2_20um | fitted | strongest | 1721 | 4.941 | +0.00% (+0.000 ps) | 9.868 | -0.00% (-0.000 ps) | -0.13% | +44.086% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal2_w1_20um | fitted | strongest | 374 | 3.878 | +0.00% (+0.000 ps) | 7.717 | -0.00% (-0.000 ps) | -0.29% | +43.849% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal4_w1_20um | fitted | strongest | 374 | 3.872 | +0.00% (+0.000 ps) | 7.704 | -0.00% (-0.000 ps) | -0.29% | +43.849% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal3_w1_20um | fitted | strongest | 374 | 3.873 | +0.00% (+0.000 ps) | 7.706 | -0.00% (-0.000 ps) | -0.29% | +43.849% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_20um | fitted | strongest | 1540 | 4.704 | +0.00% (+0.000 ps) | 9.392 | -0.00% (-0.000 ps) | -0.14% | +44.067% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w1_10um | fitted | ideal | 0 | 0.097 | -0.00% (-0.000 ps) | 0.605 | +0.01% (+0.000 ps) | -30.55% | +0.195% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w1_10um | fitted | ideal | 0 | 0.096 | -0.00% (-0.000 ps) | 0.605 | +0.01% (+0.000 ps) | -30.55% | +0.195% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w1_10um | fitted | ideal | 0 | 0.096 | -0.00% (-0.000 ps) | 0.605 | +0.01% (+0.000 ps) | -30.55% | +0.195% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met2_w2_10um | fitted | strongest | 1721 | 4.011 | +0.00% (+0.000 ps) | 8.003 | -0.00% (-0.000 ps) | -0.20% | +43.987% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_50um | fitted | ideal | 0 | 0.052 | -0.00% (-0.000 ps) | 0.600 | +0.01% (+0.000 ps) | -30.68% | +0.000% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal2_w2_20um | fitted | strongest | 374 | 3.832 | +0.00% (+0.000 ps) | 7.635 | -0.00% (-0.000 ps) | -0.25% | +43.909% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_20um | fitted | weakest | 6540 | 19.934 | +0.00% (+0.000 ps) | 39.863 | -0.00% (-0.000 ps) | -0.01% | +44.256% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal3_w2_20um | fitted | strongest | 374 | 3.820 | +0.00% (+0.000 ps) | 7.612 | -0.00% (-0.000 ps) | -0.25% | +43.908% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal4_w2_20um | fitted | strongest | 374 | 3.816 | +0.00% (+0.000 ps) | 7.603 | -0.00% (-0.000 ps) | -0.25% | +43.908% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_10um | fitted | strongest | 1540 | 3.720 | +0.00% (+0.000 ps) | 7.419 | -0.00% (-0.000 ps) | -0.23% | +43.939% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal2_w2_20um | fitted | weakest | 3397 | 34.154 | +0.00% (+0.000 ps) | 68.294 | -0.00% (-0.000 ps) | -0.01% | +44.258% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_20um | fitted | weakest | 2894 | 28.519 | +0.00% (+0.000 ps) | 57.019 | -0.00% (-0.000 ps) | -0.01% | +44.252% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_20um | fitted | strongest | 315 | 3.298 | -0.00% (-0.000 ps) | 6.550 | +0.00% (+0.000 ps) | -0.41% | +43.684% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_20um | fitted | weakest | 2894 | 29.279 | +0.00% (+0.000 ps) | 58.542 | -0.00% (-0.000 ps) | -0.01% | +44.255% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w2_20um | fitted | weakest | 2894 | 29.311 | +0.00% (+0.000 ps) | 58.608 | -0.00% (-0.000 ps) | -0.01% | +44.255% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_50um | fitted | ideal | 0 | 0.049 | -0.00% (-0.000 ps) | 0.600 | +0.01% (+0.000 ps) | -30.69% | +0.000% | 0.00 | not gated |
| sky130 | tt_m55C_1v62 | met3_w1_10um | fitted | weakest | 11876 | 26.359 | -0.00% (-0.000 ps) | 52.715 | -0.00% (-0.000 ps) | -0.00% | +44.263% | 0.00 | not gated |
| sky130 | tt_m55C_1v80 | met3_w2_10um | fitted | weakest | 8654 | 19.949 | +0.00% (+0.000 ps) | 39.895 | +0.00% (+0.000 ps) | -0.01% | +44.259% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal1_w2_20um | fitted | strongest | 374 | 3.754 | +0.00% (+0.000 ps) | 7.476 | -0.00% (-0.000 ps) | -0.27% | +43.875% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met1_w2_10um | fitted | weakest | 7769 | 18.461 | +0.00% (+0.000 ps) | 36.915 | -0.00% (-0.000 ps) | -0.01% | +44.252% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w2_10um | fitted | ideal | 0 | 0.078 | -0.00% (-0.000 ps) | 0.602 | +0.00% (+0.000 ps) | -30.65% | +0.056% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_10um | fitted | strongest | 1540 | 3.684 | +0.00% (+0.000 ps) | 7.352 | -0.00% (-0.000 ps) | -0.22% | +43.952% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal1_w1_10um | fitted | weakest | 3397 | 31.199 | +0.00% (+0.000 ps) | 62.389 | -0.00% (-0.000 ps) | -0.01% | +44.260% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal4_w1_10um | fitted | weakest | 3397 | 31.719 | +0.00% (+0.000 ps) | 63.430 | -0.00% (-0.000 ps) | -0.01% | +44.261% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal3_w1_10um | fitted | weakest | 3397 | 31.724 | +0.00% (+0.000 ps) | 63.439 | -0.00% (-0.000 ps) | -0.01% | +44.261% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met1_w2_20um | fitted | ideal | 0 | 0.043 | -0.00% (-0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | +0.000% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_10um | fitted | strongest | 1540 | 3.577 | +0.00% (+0.000 ps) | 7.137 | -0.00% (-0.000 ps) | -0.23% | +43.934% | 0.00 | not gated |
| sg13g2 | typ_1p20V_25C | Metal4_w2_10um | fitted | weakest | 2784 | 26.331 | +0.00% (+0.000 ps) | 52.658 | -0.00% (-0.000 ps) | -0.01% | +44.262% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_10um | fitted | weakest | 6540 | 15.145 | +0.00% (+0.000 ps) | 30.285 | -0.00% (-0.000 ps) | -0.01% | +44.250% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met4_w2_10um | fitted | weakest | 6540 | 15.357 | +0.00% (+0.000 ps) | 30.709 | -0.00% (-0.000 ps) | -0.01% | +44.251% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal2_w1_10um | fitted | weakest | 3397 | 31.748 | +0.00% (+0.000 ps) | 63.487 | -0.00% (-0.000 ps) | -0.01% | +44.261% | 0.00 | not gated |
| sg13g2 | typ_1p20V_m55C | Metal3_w2_10um | fitted | weakest | 2592 | 24.652 | +0.00% (+0.000 ps) | 49.301 | +0.00% (+0.000 ps) | -0.01% | +44.262% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met2_w2_20um | fitted | ideal | 0 | 0.041 | -0.00% (-0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | +0.000% | 0.00 | not gated |
| sg13g2 | typ_1p20V_m55C | Metal1_w2_10um | fitted | weakest | 2592 | 24.275 | +0.00% (+0.000 ps) | 48.546 | -0.00% (-0.000 ps) | -0.01% | +44.261% | 0.00 | not gated |
| sg13g2 | typ_1p20V_m55C | Metal2_w2_10um | fitted | weakest | 2592 | 24.693 | +0.00% (+0.000 ps) | 49.381 | -0.00% (-0.000 ps) | -0.01% | +44.262% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal2_w1_10um | fitted | strongest | 374 | 3.564 | +0.00% (+0.000 ps) | 7.105 | -0.00% (-0.000 ps) | -0.26% | +43.899% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal3_w1_10um | fitted | strongest | 374 | 3.561 | +0.00% (+0.000 ps) | 7.100 | -0.00% (-0.000 ps) | -0.26% | +43.899% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal4_w1_10um | fitted | strongest | 374 | 3.561 | +0.00% (+0.000 ps) | 7.099 | -0.00% (-0.000 ps) | -0.26% | +43.899% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_10um | fitted | strongest | 1540 | 3.748 | +0.00% (+0.000 ps) | 7.479 | -0.00% (-0.000 ps) | -0.21% | +43.967% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal1_w1_10um | fitted | strongest | 315 | 3.032 | -0.00% (-0.000 ps) | 6.037 | +0.00% (+0.000 ps) | -0.36% | +43.757% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_10um | fitted | strongest | 315 | 3.017 | +0.00% (+0.000 ps) | 6.011 | -0.00% (-0.000 ps) | -0.34% | +43.785% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met4_w2_10um | fitted | strongest | 1540 | 3.625 | +0.00% (+0.000 ps) | 7.234 | -0.00% (-0.000 ps) | -0.22% | +43.947% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w2_10um | fitted | strongest | 315 | 3.024 | +0.00% (+0.000 ps) | 6.025 | -0.00% (-0.000 ps) | -0.33% | +43.787% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w2_10um | fitted | strongest | 315 | 3.019 | +0.00% (+0.000 ps) | 6.015 | -0.00% (-0.000 ps) | -0.34% | +43.786% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal2_w2_10um | fitted | ideal | 0 | 0.048 | -0.00% (-0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.68% | +0.001% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal3_w2_10um | fitted | ideal | 0 | 0.048 | -0.00% (-0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.68% | +0.001% | 0.00 | not gated |
| sg13g2 | typ_1p20V_150C | Metal4_w2_10um | fitted | ideal | 0 | 0.048 | -0.00% (-0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.68% | +0.001% | 0.00 | not gated |
| sg13g2 | typ_1p08V_150C | Metal1_w2_10um | fitted | strongest | 374 | 3.503 | +0.00% (+0.000 ps) | 6.985 | -0.00% (-0.000 ps) | -0.26% | +43.901% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met1_w1_10um | fitted | ideal | 0 | 0.037 | -0.00% (-0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | +0.000% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met2_w1_10um | fitted | ideal | 0 | 0.036 | +0.00% (+0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | +0.000% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_35um | unseen | ideal | 0 | 0.031 | -0.00% (-0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | +0.000% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met4_w1_35um | unseen | ideal | 0 | 0.030 | -0.00% (-0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | -0.000% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w2_50um | fitted | ideal | 0 | 0.026 | +0.00% (+0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | +0.000% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met4_w2_50um | fitted | ideal | 0 | 0.025 | -0.00% (-0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | +0.000% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met2_w2_10um | fitted | ideal | 0 | 0.018 | -0.00% (-0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | -0.000% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met3_w1_20um | fitted | ideal | 0 | 0.015 | +0.00% (+0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | +0.000% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met3_w2_35um | unseen | ideal | 0 | 0.016 | +0.00% (+0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | +0.000% | 0.00 | not gated |
| sky130 | tt_025C_1v80 | met1_w2_10um | fitted | ideal | 0 | 0.013 | +0.00% (+0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | +0.000% | 0.00 | not gated |
| sky130 | tt_025C_1v80 | met4_w2_35um | unseen | ideal | 0 | 0.010 | -0.00% (-0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | -0.000% | 0.00 | not gated |
| sky130 | tt_150C_1v80 | met4_w2_20um | fitted | ideal | 0 | 0.007 | -0.00% (-0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | +0.000% | 0.00 | not gated |
| sky130 | tt_025C_1v80 | met4_w1_20um | fitted | ideal | 0 | 0.010 | -0.00% (-0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | -0.000% | 0.00 | not gated |
| sky130 | tt_025C_1v80 | met3_w1_10um | fitted | ideal | 0 | 0.004 | -0.00% (-0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | -0.000% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met3_w2_10um | fitted | ideal | 0 | 0.003 | +0.00% (+0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | +0.000% | 0.00 | not gated |
| sky130 | tt_025C_1v80 | met3_w2_20um | fitted | ideal | 0 | 0.005 | +0.00% (+0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | +0.000% | 0.00 | not gated |
| sky130 | tt_150C_1v62 | met4_w2_10um | fitted | ideal | 0 | 0.003 | +0.00% (+0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | +0.000% | 0.00 | not gated |
| sky130 | tt_025C_1v80 | met4_w1_10um | fitted | ideal | 0 | 0.004 | +0.00% (+0.000 ps) | 0.600 | +0.00% (+0.000 ps) | -30.69% | +0.000% | 0.00 | not gated |
