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
