# CPU benchmark

Made by `graze bench sky130/tt_025C_1v80/sky130_fd_sc_hd__clkbuf_4 sky130/tt_025C_1v80/sky130_fd_sc_hd__mux2_1 sg13g2/typ_1p20V_25C/sg13g2_inv_4 sg13g2/typ_1p20V_25C/sg13g2_buf_8` on 2026-12-22 with graze-span 0.1.0 and ngspice-45, on AMD EPYC, 8 cores. Each figure is the median of 3 runs; CPU seconds are user plus system time of the ngspice process, read from the operating system.

You read it as follows: the model load is a process that reads the deck and quits; the point figure is the CPU of a process that runs the cell's first 8 by 8 table grid, less the model load, over its points. Each point runs at the default time step in its first window. ngspice's own `rusage time` (the transient analyses alone) is the second opinion on the point figure.

| kit | cell | corner | points | model load (s) | budget (s) | per point (s) | budget (s) | ngspice analysis per point (s) | share | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | sky130_fd_sc_hd__clkbuf_4 | tt_025C_1v80 | 128 | 4.407 | 4.0 | 0.0219 | 0.05 | 0.0220 | 1.00 | model load over |
| sky130 | sky130_fd_sc_hd__mux2_1 | tt_025C_1v80 | 768 | 5.760 | 4.0 | 0.0331 | 0.05 | 0.0321 | 0.97 | model load over |
| sg13g2 | sg13g2_inv_4 | typ_1p20V_25C | 128 | 0.119 | 0.2 | 0.0132 | 0.05 | 0.0119 | 0.90 | within |
| sg13g2 | sg13g2_buf_8 | typ_1p20V_25C | 128 | 0.124 | 0.2 | 0.0242 | 0.05 | 0.0233 | 0.97 | within |

The design's other budgets (whole libraries, unseen points, scaling, wires) are not benchmarked here.
