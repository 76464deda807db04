# graze-span

graze-span characterises standard-cell drivers of sky130 and SG13G2 in ngspice 45 and writes NLDM Liberty that OpenSTA and Yosys read. Every table value comes from the project's own ngspice runs on the netlist and device models that `signoff` simulates: the Magic extraction from `signoff extract` with libs.tech/combined for sky130, and the kit's plain SPICE with the PSP OSDI models for SG13G2. It also fits the switching-resistance model of Microelectronic Test Structures for CMOS Technology, Section 2.4.2, Eq. 2.4.

## Set-up

You need ngspice 45, OpenSTA (`sta`), Yosys, Magic, make, Python 3.11 and the kits in `$PDK_ROOT` (default /opt/pdk). You also need `signoff`, the machine's sign-off command, which judges every Liberty file written here. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason.

On a fresh machine, these two commands run the main job on the embedded default (the kit corners of issue 2) and pass the tests:

    python3 -m venv .venv && .venv/bin/pip install -e . && make lib
    make test

The Python dependencies are numpy, scipy, lmfit and pytest.

## Jobs

| target | does |
|---|---|
| `make lib` | probes, sweeps, writes build/lib/KIT/CORNER/CELL.lib, runs the unseen-point check and the fit, one worker a core |
| `make install-lib` | copies each passing file into lib/KIT/CORNER/, removes a left-out cell's old file, and lists misses in signoff/pending |
| `make merge` | joins the installed cells of each corner into build/lib/KIT/CORNER.lib |
| `make signoff` | `signoff run` on signoff/sky130.toml and signoff/sg13g2.toml |
| `make reports` | writes reports/sky130.md, reports/sg13g2.md and reports/drivers.md from the last runs |
| `make test` | re-characterises the CI sample into build/lib, then runs the unit tests |

## Cells and corners built

| kit | cells | corners installed |
|---|---|---|
| sky130 | sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__inv_1 | tt_025C_1v80 (both), ff_n40C_1v95 (clkbuf_4) |
| sg13g2 | sg13g2_inv_4 | typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C |

sky130 ss_100C_1v60 and inv_1 at ff_n40C_1v95 miss the kit-table median of the specification (10% for extracted netlists), so they are left out. signoff/pending gives the measured errors. Everything else that is not built yet stands there too.

## Method

Thresholds are read from the header of the kit's Liberty for the nearest shipped corner. The input is a straight ramp whose 20% to 80% time is the slew index. Delay runs from the input's 50% crossing to the output's 50% crossing, and slew is the output's 20% to 80% time over the derate. The load is a capacitor. Pin capacitance is the charge drawn from the input source over the swing, on both edges, with the table's smallest load.

Each step of one cell at one corner runs one ngspice process in its own folder under build/runs, single-threaded, looping over points inside `.control`. A point whose output has not settled is re-run with a doubled window, at most twice. A failed measure, an ngspice error or a third miss stops the cell and leaves the deck and log in build/runs.

The indexes start at 8 geometric points, from 5 ps to 1.5 ns and from 0.5 fF to the load at which the output slew reaches 1.5 ns at the slow corner. The centre of every grid cell is then simulated, and an interval whose bilinear centre misses 4% or 1.5 ps is split, for at most three rounds.

A table is installed only when 20 off-grid points per arc, edge and corner, drawn from a fixed seed, lie within the bound of spec/accuracy.toml (5% or 2 ps, whichever is larger) of direct runs.

## Results

reports/sky130.md and reports/sg13g2.md give the worst unseen-point error and the kit median error per corner. reports/drivers.md gives Rsw, Cin and Cout per arc and edge and the Eq. 2.4 error histogram. Each report names the runs that made it.
