# CPU benchmark

Made by `graze bench sky130/tt_025C_1v80/sky130_fd_sc_hd__clkbuf_4 sky130/tt_025C_1v80/sky130_fd_sc_hd__mux2_1 sky130/tt_150C_1v62/sky130_fd_sc_hd__clkbuf_4 sg13g2/typ_1p20V_25C/sg13g2_inv_4 sg13g2/typ_1p20V_25C/sg13g2_buf_8 sg13g2/typ_1p08V_m55C/sg13g2_inv_4` on 2026-12-22 with graze-span 0.1.0 and ngspice-45, on AMD EPYC, 8 cores. Each figure is the median of 3 runs; CPU seconds are user plus system time of the ngspice process, read from the operating system.

You read it as follows: each run is one ngspice process that loads the deck and runs the cell's first 8 by 8 table grid at the default time step, each point in its first window. The process reads its own CPU from the operating system twice, once the models are in and once every point has run, so the model load and the point figure come from the same process. The point figure is the CPU between the two readings over the points. ngspice's own `rusage time` (the transient analyses alone) is the second opinion on the point figure.

| kit | cell | corner | points | model load (s) | budget (s) | per point (s) | budget (s) | ngspice analysis per point (s) | share | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130 | sky130_fd_sc_hd__clkbuf_4 | tt_025C_1v80 | 128 | 0.250 | 0.5 | 0.0250 | 0.05 | 0.0240 | 0.96 | within |
| sky130 | sky130_fd_sc_hd__mux2_1 | tt_025C_1v80 | 768 | 0.240 | 0.5 | 0.0314 | 0.05 | 0.0303 | 0.97 | within |
| sky130 | sky130_fd_sc_hd__clkbuf_4 | tt_150C_1v62 | 128 | 0.290 | 0.5 | 0.0228 | 0.05 | 0.0218 | 0.96 | within |
| sg13g2 | sg13g2_inv_4 | typ_1p20V_25C | 128 | 0.110 | 0.2 | 0.0123 | 0.05 | 0.0115 | 0.93 | within |
| sg13g2 | sg13g2_buf_8 | typ_1p20V_25C | 128 | 0.110 | 0.2 | 0.0229 | 0.05 | 0.0220 | 0.96 | within |
| sg13g2 | sg13g2_inv_4 | typ_1p08V_m55C | 128 | 0.120 | 0.2 | 0.0120 | 0.05 | 0.0112 | 0.94 | within |

The design's other budgets (whole libraries, unseen points, scaling, wires) are not benchmarked here.
