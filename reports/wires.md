# Test wires

Each test net is one straight wire between two ports. sky130 wires are drawn by magic/wires.tcl and extracted in Magic with `extract do resistance`, and their totals are fitted over the lengths 10 to 1000 um as r L + R0 and c L + C0, so the end fringe stays out of the per-unit figure. The 35, 350 and 750 um nets are extracted but never fitted. SG13G2 wires come from the kit's technology LEF (RPERSQ over the width, CPERSQDIST times the width plus twice EDGECAPACITANCE). The SPEF of every net at every corner is in build/spef/KIT/CORNER/, in 50 sections and in the pi form, and `graze wires-check` compares each figure with its hand figure from the tech file and the SPEF totals with the extraction at the hottest and coldest corner.

## sky130

Made by `graze wires-perunit sky130` on 2026-12-22 (graze-span 0.1.0, ngspice-45). Files read: build/runs/wires/sky130/extract/wires.ext, $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice, $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc, magic/wires.tcl.

R at a corner uses tc1 and tc2 of the metal's resistor model, referred to the extraction temperature of 25 C.

| layer | width (um) | R (ohm/um) at 25 C | R at -55 C | R at 150 C | C (fF/um) | hand C | C0 (fF) | fit residual (%) |
|---|---|---|---|---|---|---|---|---|
| met1 | 0.14 | 0.8929 | 0.6676 | 1.2520 | 0.0847 | 25.78 x 0.14 + 2 x 40.57 = 84.7 aF/um | 0.0114 | 0.00023 |
| met1 | 0.28 | 0.4464 | 0.3338 | 0.6260 | 0.0884 | 25.78 x 0.28 + 2 x 40.57 = 88.4 aF/um | 0.0227 | 0.00019 |
| met2 | 0.14 | 0.8929 | 0.6629 | 1.2355 | 0.0780 | 17.5 x 0.14 + 2 x 37.76 = 78.0 aF/um | 0.0106 | 0.00033 |
| met2 | 0.28 | 0.4464 | 0.3315 | 0.6178 | 0.0804 | 17.5 x 0.28 + 2 x 37.76 = 80.4 aF/um | 0.0211 | 0.00052 |
| met3 | 0.3 | 0.1567 | 0.1130 | 0.2218 | 0.0857 | 12.37 x 0.3 + 2 x 40.99 = 85.7 aF/um | 0.0246 | 0.00019 |
| met3 | 0.6 | 0.0783 | 0.0565 | 0.1109 | 0.0894 | 12.37 x 0.6 + 2 x 40.99 = 89.4 aF/um | 0.0492 | 0.00031 |
| met4 | 0.3 | 0.1567 | 0.1130 | 0.2218 | 0.0759 | 8.42 x 0.3 + 2 x 36.68 = 75.9 aF/um | 0.0220 | 0.00013 |
| met4 | 0.6 | 0.0783 | 0.0565 | 0.1109 | 0.0784 | 8.42 x 0.6 + 2 x 36.68 = 78.4 aF/um | 0.0440 | 0.00024 |

## sg13g2

Made by `graze wires-perunit sg13g2` on 2026-12-22 (graze-span 0.1.0, ngspice-45). Files read: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef, $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf.

The kit gives no temperature coefficient for SG13G2 metals, so SG13G2 wire R is held at its nominal value at every corner. The sheet resistance of the kit's ITF file is shown beside the LEF's, and the LEF's is used.

| layer | width (um) | R (ohm/um) at 25 C | R at -55 C | R at 150 C | C (fF/um) | hand C | C0 (fF) | fit residual (%) | LEF / ITF sheet (ohm/sq) |
|---|---|---|---|---|---|---|---|---|---|
| Metal1 | 0.16 | 0.8438 | 0.8438 | 0.8438 | 0.0688 | 3.49E-05 x 0.16 + 2 x 3.16E-05 pF/um = 0.06878 fF/um | 0.0000 | none | 0.135 / 0.11 |
| Metal1 | 0.32 | 0.4219 | 0.4219 | 0.4219 | 0.0744 | 3.49E-05 x 0.32 + 2 x 3.16E-05 pF/um = 0.07437 fF/um | 0.0000 | none | 0.135 / 0.11 |
| Metal2 | 0.2 | 0.5150 | 0.5150 | 0.5150 | 0.0930 | 1.81E-05 x 0.20 + 2 x 4.47E-05 pF/um = 0.09302 fF/um | 0.0000 | none | 0.103 / 0.088 |
| Metal2 | 0.4 | 0.2575 | 0.2575 | 0.2575 | 0.0966 | 1.81E-05 x 0.40 + 2 x 4.47E-05 pF/um = 0.09664 fF/um | 0.0000 | none | 0.103 / 0.088 |
| Metal3 | 0.2 | 0.5150 | 0.5150 | 0.5150 | 0.0920 | 1.20E-05 x 0.20 + 2 x 4.48E-05 pF/um = 0.09200 fF/um | 0.0000 | none | 0.103 / 0.088 |
| Metal3 | 0.4 | 0.2575 | 0.2575 | 0.2575 | 0.0944 | 1.20E-05 x 0.40 + 2 x 4.48E-05 pF/um = 0.09440 fF/um | 0.0000 | none | 0.103 / 0.088 |
| Metal4 | 0.2 | 0.5150 | 0.5150 | 0.5150 | 0.0918 | 8.94E-06 x 0.20 + 2 x 4.50E-05 pF/um = 0.09179 fF/um | 0.0000 | none | 0.103 / 0.088 |
| Metal4 | 0.4 | 0.2575 | 0.2575 | 0.2575 | 0.0936 | 8.94E-06 x 0.40 + 2 x 4.50E-05 pF/um = 0.09358 fF/um | 0.0000 | none | 0.103 / 0.088 |
