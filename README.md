# graze-span

graze-span characterises standard-cell drivers of sky130 and SG13G2 in ngspice 45 and writes NLDM Liberty that OpenSTA and Yosys read. Every table value comes from the project's own ngspice runs on the netlist and device models that `signoff` simulates: the Magic extraction from `signoff extract`, with the diffusion lengths of every transistor from the cell's layout, and libs.tech/combined for sky130, and the kit's plain SPICE with the PSP OSDI models for SG13G2. It also fits the switching-resistance model of Microelectronic Test Structures for CMOS Technology, Section 2.4.2, Eq. 2.4, to the delay, and the same single-pole form to the output edge (Redge and Cpar, for buffer spacing).

## Set-up

You need the tools below and the kits in `$PDK_ROOT` (default /opt/pdk). .ci/setup, which CI runs first, installs what the distribution packages where it is missing and stops, naming what it found missing, on anything else.

| tool | used for | how CI gets it |
|---|---|---|
| ngspice 45 | every simulation | checked on the path, and its version must be ngspice-45 |
| OpenSTA (`sta`) | reading Liberty and SPEF | checked on the path |
| Yosys and yosys-abc | mapping the comparator | checked on the path |
| Magic | drawing and extracting the sky130 wires | checked on the path |
| `signoff` | the machine's sign-off command, which judges every Liberty file written here; only a last line of SIGNOFF PASS is signed off | checked on the path |
| patch | the planted faults that `signoff` applies | checked on the path |
| make | job control | installed from the distribution (make) when missing |
| Python 3.11 with venv | the package and its tests | installed from the distribution (python3-venv) when its venv module is missing |
| sky130A and ihp-sg13g2 | models, cells, Liberty, tech files and the SG13G2 process specification | each folder that the project reads is checked under `$PDK_ROOT` |

On a fresh machine, the first command installs the package and characterises every cell at all 13 corners of its kit (the three kit corners that the kits ship Liberty for, and the ten mission corners from -55 C to 150 C at the nominal and the sagging supply), and the second passes the tests:

    python3 -m venv .venv && .venv/bin/pip install -e . && make lib
    make test

The Python dependencies are numpy, scipy, lmfit, matplotlib (for the trend plots in reports/) and pytest. The Makefile runs `.venv/bin/python`, and it stops before the first simulation, with the command above, when that Python or one of its packages is missing. The install also puts the `graze` command in .venv/bin; each job below is a `graze` command that you can run alone (`.venv/bin/graze --help`).

## Jobs

Run the jobs in this order. Set `JOBS` to the number of cells run at once (default: one a core, as in `make lib JOBS=2`).

| target | reads | writes |
|---|---|---|
| `make lib` | kits/, decks/, the kits' files | build/sweeps, build/lib/KIT/CORNER/CELL.lib, build/checks/unseen, build/fit, and the left-out block of signoff/pending |
| `make install-lib` | the results in build/ | lib/KIT/CORNER/CELL.lib for each cell that passed, and signoff/pending |
| `make merge` | lib/ | build/lib/KIT/CORNER.lib |
| `make signoff` | lib/ and the CI sample in build/lib | build/signoff/KIT/report.json |
| `make scaling` | build/fit at the typical kit corner | build/scaling/KIT/CELL.json, one study a cell with its inversion gates |
| `make inversion` | build/scaling | reports/inversion.md, reports/sky130_inversion.png, reports/sg13g2_inversion.png |
| `make wires` | the kits' tech files, lib/ and build/fit (run `make lib` first) | build/wires, build/spef, build/checks/wires, reports/wires.md and reports/KIT_wires.png (set `WIRE_KITS=sky130` for one kit; the report is then left as it is) |
| `make playback` | lib/ and build/fit | build/checks/playback/KIT/CORNER/CELL.json for every installed cell at the kit corners |
| `make reports` | lib/, build/checks, build/fit and build/signoff | reports/sky130.md, reports/sg13g2.md, their trend plots reports/KIT_trend.png, and reports/drivers.md |
| `make mapping` | lib/ and the rebuilt cells in build/lib | build/lib/KIT/CORNER.lib, build/lib/candidate/KIT/CORNER.lib, and the Yosys and ABC runs of each in build/runs/mapping |
| `make test` | kits/, decks/, lib/ | the CI sample in build/ (sky130_fd_sc_hd__clkbuf_4 at tt_025C_1v80 and tt_150C_1v62, sky130_fd_sc_hd__mux2_1 at tt_025C_1v80, sg13g2_inv_4 at typ_1p20V_25C and typ_1p08V_m55C, sg13g2_buf_8 at typ_1p20V_25C), `make mapping`, the playback of clkbuf_4 and inv_4 at their typical kit corner, their scaling study with its inversion gate, the sample wires and their reduction gate (after characterising inv_1 at tt_150C_1v62 and buf_8 and inv_4 at typ_1p20V_150C), then the unit tests |
| `make bench` | the load probes of the sample's cells | reports/bench.md |
| `make clean` | | removes the results in build/ |

Only `make install-lib` writes lib/, which is committed, and a cell enters it only when its sweep is complete, its tables pass the unseen-point check and its fit was made. `make install-lib` also removes a left-out cell's old file.

`make signoff` runs `signoff run` on signoff/sky130.toml and signoff/sg13g2.toml. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed stands in signoff/pending with its reason, so the library is usable but not signed off.

signoff/asap7.limits.toml (the ASAP7 kit) and the `[coupled_nets]` and `[inductance]` sections of spec/accuracy.toml come from the specification for the next release. Nothing in graze-span reads them yet, and signoff/pending lists ASAP7, crosstalk and the inductance screen as parts not built.

## Rebuilding

Every step depends on kits/KIT.toml, the characterisation decks (decks/cell.sp, arc_point.sp and pincap_point.sp), spec/accuracy.toml, signoff/KIT.limits.toml and a stamp per kit, build/stamps/KIT.stamp. The stamp holds the hash of every kit file that is read (the shipped Liberty files, the device model files and the files they include, the one-section copies of the sky130 model library in build/models, the OSDI models, the cell netlists and their copies in build/netlists) and the resolved `PDK_ROOT`. It is checked on every run and rewritten only when one of them changes, so a changed kit rebuilds and an unchanged one does not. Because the stamp is checked at run time, `make -n` lists every step.

The steps do not depend on the Python code. After a code change, run `make clean` and then `make lib`. `make clean` also removes build/failed and build/models, and keeps build/extracted (the netlists from `signoff extract`), build/signoff, the virtual environment and everything committed (lib/, reports/).

## Failures

Every run of ngspice, Yosys, yosys-abc, OpenSTA and Magic has a time-out (grazespan/tools.py: 30 minutes for an ngspice process, 10 for Yosys, ABC and Magic, 5 for OpenSTA). A run past it is stopped and fails its step with the name of its log, as any other failure does. On a slow machine, set `GRAZE_PATIENCE` to multiply every time-out.

A cell and corner that fails does not stop the others. `make lib` finishes every other cell and corner, writes the failed one into the left-out block of signoff/pending with its reason and the deck and log that it left in build/runs, prints it as `FAILED`, and ends with a non-zero status. A failure is an ngspice error (a killed ngspice included), a failed pin-capacitance measure, or an arc point whose measure still fails, or whose output has still not settled, after two doublings of its window. No value is ever written for a failed point. Set `GRAZE_KEEP_RUNS=1` to keep the run folders of passing steps too.

A failure is never cached. A step that fails (probe, sweep, Liberty, unseen check, fit or scaling study) writes nothing at its target and removes an older one. It records the failure under build/failed/, at the path that its target has under build/, with its reason, deck and log, and exits with status 1, so the next `make` runs that step again. `graze misses`, `graze failures` and `graze scaled` print a cell with a failure record as `FAILED`, and one with neither a result nor a record as not built or not run. A cell that is measured but misses a bound is a result, not a failure. It is left out, is not simulated again, and stands in the same block with its measured error.

Only one make runs in a checkout at a time. Every `graze` command holds build/lock for its make run, and the processes of one make share it (through `GRAZE_RUN_PID`, which the top make sets). A second make, or a `graze` command that you start by hand during a make, stops at once and names the pid and command of the run that holds the lock. A lock whose holder has ended is taken over. A file that cannot be written, such as one in a read-only build/, ends the command with one line, `graze: error:`, naming the path. `make -n TARGET` lists the steps and writes nothing, signoff/pending included. Every result file is written through a partial file beside it and replaced in one step, so a reader never sees half of one, and a missing or garbled result file fails naming its path. `graze probe`, `signoff extract` and the Magic extraction of the test wires each print a line when they start and one when they end, as the sweeps do.

Errors in kits/KIT.toml and signoff/KIT.limits.toml name the file, the key and the value, or the line and column of a syntax error. A `qualified_celsius` range must rise from the lowest to the highest temperature.

## Method

Thresholds are read from the header of the kit's Liberty for the nearest shipped corner, once, at the sweep. They are recorded with the sweep's results, and the Liberty writer, the unseen-point check and the fit use that record. The input is a straight ramp whose 20% to 80% time is the slew index. Delay runs from the input's 50% crossing to the output's 50% crossing, and slew is the output's 20% to 80% time over the derate. The load is a capacitor. Each transient starts from the DC operating point of the arc's side state, with the switching input at its level before the edge, so every internal node has settled when the edge begins. An edge that follows soon after the opposite one can be faster than the table, because an internal node of a series stack still holds part of the charge that the earlier edge left on it (the rising Y of a21oi_2 from A1 and from A2). The tables are therefore not a minimum delay, and you should not use them as one for hold checks. Pin capacitance is the charge drawn from the input source over the swing, on both edges, with the table's smallest load.

Every arc comes from the output's `function` in the kit's Liberty. For each input, every state of the other inputs that lets it switch the output is simulated. At each table point the delay table keeps the largest delay of those states and the transition table the largest transition, each on its own, because two states can switch within a picosecond of each other and still differ in output slew by 10%. The arc's `when` names exactly those states. An input that the function sees both ways (the select pin of mux2_1) gets a positive-unate and a negative-unate arc, each with its own `when`. The cells that drive the timed test paths (kits/KIT.toml, `path_drivers`) have their load index extended to the largest test net (`path_net_farads`, 150 fF) plus the receiver's input capacitance, which the probe measures on the receiver cell at the slow corner.

One cell at one corner runs in its own folder under build/runs, single-threaded, looping over points inside `.control`, so the device models load once per ngspice process. ngspice reads the include files of every section of a `.lib` file before it uses the one asked for, so the sky130 decks read one-section copies of libs.tech/combined/sky130.lib.spice (tt, ss and ff), which `graze stamp` writes under build/models/sky130 with absolute include paths (kits/sky130.toml, `section_copies`). A model load then takes 0.24 to 0.29 s of CPU instead of 3.8 to 5.8 s (`make bench`, reports/bench.md). A full `make lib` on 2026-12-22 with the copies gave every committed file in lib/ byte for byte, and tests/test_kit.py runs one inverter point through the copy and through the kit's whole library and requires the same delay. A sweep runs one process for the pin capacitance, one for the first grid, and one for each pass of the refinement (the grid centres, then the points that a split adds). An arc point whose measure fails (its crossing lies past the window's end) or whose output has not settled is run again with a doubled window, in a new process that holds only such points, at most twice.

The indexes start at 8 geometric points, from 5 ps to 1.5 ns and from 0.5 fF to the load at which the output slew reaches 1.5 ns at the slow corner. The centre of every grid cell is then simulated, and an interval whose bilinear centre misses 4% or 1.5 ps is split, for at most three rounds.

A table is installed only when 20 off-grid points per arc, edge and corner, drawn from a fixed seed, lie within the bound of spec/accuracy.toml (5% or 2 ps, whichever is larger) of direct runs.

## Cells and corners built

| kit | corner | cells installed |
|---|---|---|
| sky130 | tt_025C_1v80 and the ten mission corners | clkbuf_4, a21oi_2, mux2_1, inv_1, nand2_1 |
| sky130 | ss_100C_1v60 | clkbuf_4, mux2_1, inv_1, nand2_1 |
| sky130 | ff_n40C_1v95 | clkbuf_4 |
| sg13g2 | all 13 corners | inv_4, buf_8, nand3_1, nand2_1 |

Every cell is characterised at every corner of its kit, and every table passed the unseen-point check. The kit median of the specification (10% for extracted netlists) is met at every sky130 kit corner only with cells left out at ss_100C_1v60 and ff_n40C_1v95. The cell furthest from the kit is left out first until the corner passes. With every cell installed (`signoff run signoff/sky130.toml --only reference`, 2026-12-23):

| corner | every cell | cells installed | left out, with their own medians |
|---|---|---|---|
| tt_025C_1v80 | 7.1% | all five | none |
| ss_100C_1v60 | 12.1% | four, 8.4% | a21oi_2 (14.0%) |
| ff_n40C_1v95 | 17.1% | clkbuf_4, 7.0% | mux2_1 (21.9%), nand2_1 (19.6%), inv_1 (16.4%), a21oi_2 (11.0%) |

reports/sky130.md gives every cell's median at each kit corner with and without the diffusion lengths. At ss the left-out a21oi_2 reads fast against the kit in every table (median -10% to -15%). At ff the left-out cells read slow in every table, the pull-down included (cell_fall median +14% to +22%). models_fet.spice of libs.tech/combined comments out the mobility and saturation-velocity multipliers of pfet_01v8_hvt (`mulu0` and `mulvsat`), so the +7% and +20% that the ff parameter file sets for them (and the -7% and -20% of ss) never reach the model, which slows the ff pull-up. The cause of the slow ff pull-down was not measured. signoff/pending gives each left-out cell's measured error, and lists the library that then cannot map the comparator. Everything else that is not built yet stands there too.

A corner at which every cell is left out has no installed file. signoff fails on an empty library glob, so you must drop that corner's `lib` from signoff/KIT.toml (its `[[corner]]` may keep just its name) and replace the rows of its cells in signoff/pending with one row above the left-out block, `KIT:liberty:CORNER/present  left out, no cell installed; best kit median error N%`, where N is the smallest measured kit median of the corner. `graze misses` (run by `make lib` and `make install-lib`) and `graze gates` (run by CI) fail until lib/, the configuration and signoff/pending agree, and they print the row to add. Nothing rewrites signoff/KIT.toml for you, so a corner leaves signoff only when you drop it. Mapping, the SPEF reads, and later the paths and lmax, print such a corner as not run.

## Diffusion lengths

The Magic extraction from `signoff extract` gives each transistor its diffusion areas and perimeters but no diffusion lengths (sa, sb, sd), so the BSIM4 stress terms of the sky130 models would stay at their reference values. The netlist that graze-span characterises, build/netlists/sky130/CELL.sp, is therefore the extraction with sa, sb and sd added to every transistor from the cell's own layout in the kit (libs.ref/sky130_fd_sc_hd/mag, kits/sky130.toml `layout`). signoff/sky130.toml gives signoff the same file with its `netlist` key, so signoff simulates exactly that netlist. grazespan/diffusion.py extracts the layout in Magic for the position of each gate, and then follows BSIM4's rule for fingers that share a diffusion: sa and sb run from the gate's edges to the outer edges of the diffusion on each side, through any other gates, on the line through the gate's centre, and sd is the spacing to the nearest neighbouring finger. Each layout gate is matched to its device of the extraction by model, width, length, gate net and drain and source areas, with every internal net of the one extraction standing for one internal net of the other. A gate without a device, a device without a gate, a missing or garbled layout, or a gate with diffusion on one side only fails the cell, naming the cell and the device, and no device gets a default. inv_1's two single fingers get sa = sb = 0.26 um, which is ad/w of the extraction. The stamp covers the layouts and the Magic tech files.

## Mission corners

Every cell is characterised at the ten mission corners of its kit exactly as at the kit corners, and its tables go through the same unseen-point check before they are installed. The thresholds come from the kit's Liberty of the nearest shipped corner of the same process. The kit ships no tables at these corners, so signoff's `reference` check cannot judge them, but `liberty`, `logic` and `arcs` do. The device models are qualified from -40 C to 125 C (kits/KIT.toml, `qualified_celsius`). Every output made at -55 C or 150 C says that it is a model extrapolation: a comment in the header of the per-cell and the merged Liberty, `"extrapolated": true` in its JSON results, and a column in every report table that lists corners.

The load index and the settling window come from the probe at the kit's slow corner. tests/test_windows.py runs the largest load and the slowest slew of the sample cells at the slowest mission corners of each kit (sky130 tt_m55C_1v62 and tt_150C_1v62, SG13G2 typ_1p08V_150C and typ_1p08V_m55C), and each settled in its first window.

## Playback

`make playback` plays back the fitted driver of every installed cell at the kit corners in ngspice. The played-back circuit is a 1 ps step into a resistor of Rsw/ln 2 and the load, with the step centred Rsw Cout after the input's 50% crossing, so an exact fit plays back exactly. Each arc and edge is played back at fanout 1, 4 and 16 of its own Cin.

| comparison | bound | reason |
|---|---|---|
| played back against Rsw (Cout + C) | 1% | the playback of an exact fit must reproduce it |
| played back against the transistor delay at fanout 4 and 16 | 20% | over every built arc the model lay 0.1% to 6.3% below the transistors (median 1.3%), while a swapped pull-up and pull-down of inv_1 reads 57% and 128% and a factor of 2 reads 50% or 100% |

The second comparison catches a wrong model, because a playback reproduces a swapped fit exactly. It is a sanity bound and not the Eq. 2.4 accuracy, which reports/drivers.md gives for every arc. It does not catch a swap between edges whose Rsw differ by less than about 20%.

## Scaling and temperature inversion

`make scaling` runs `graze scale KIT CELL` for every cell, in one ngspice process a cell fed through a pipe, so the device models load once. The supply steps down from nominal in 50 mV steps (sky130 1.80 V to 0.60 V, SG13G2 1.20 V to 0.45 V) at -55, -40, 27, 125 and 150 C, into a fanout 4 load of the cell's largest input. Each point's input slew is the cell's own output slew at the same supply and temperature, as in a chain of such cells. On an inverting arc the rise-output point is driven by the settled fall slew and the fall-output point by the settled rise slew. Both edges are repeated until every input slew changes by less than 1%, at most four times, and a point that has not settled fails the cell. Each window is sized from the delay at the supply above and may double up to eight times. A point whose output does not reach 10% and 90% of the rail is recorded as no switch, and the descent stops at that temperature. Where any arc's TC is negative at nominal, the grid continues up to the kit's highest supply (sky130 1.95 V, SG13G2 1.32 V).

TC(V) = (d(125 C, V) - d(-40 C, V)) / 165 K. The inversion supply of each arc and edge, and of the cell (the mean of rise and fall of its slowest arc), is interpolated linearly between the two grid supplies where TC changes sign. A TC that is negative over the whole grid means that the arc is inverted at every supply of the grid, and the report says that its inversion supply lies above the highest supply. A TC that is positive over the whole grid is reported as no inversion on the grid.

The inversion gate bisects every bracket in ngspice for 8 steps, settling the slews at each supply it tries, and the interpolated supply must lie within 20 mV of the bisected one. A cell that misses stands in signoff/pending as KIT:scaling:CELL. `graze scaled` and `graze inversion` never trust a stored gate. They replay each bisection from the points that the result records, derive every bracket from the grid's TC curve, and judge the interpolated supply against the bound in spec/accuracy.toml as it stands. A missing or extra gate record, an impossible value (such as a delay below minus the input ramp or a supply outside its bracket) or a stored figure that disagrees with the replay fails the check, and the report is then not written. The same grid is also run with each arc's reference slew fixed, and reports/inversion.md gives that inversion supply beside the settled one, so you can see how much the slew rule contributes (it is not gated). For sky130 the report also sets the project's delay change from 25 C to 100 C at 1.80 V beside the change between the kit's tt_025C_1v80 and tt_100C_1v80 tables, per arc and edge at the reference slew and fanout 4, as a comparison and not a gate. The kit ships no SG13G2 typical tables at a second temperature, so SG13G2 has no such comparison. `make inversion` writes reports/inversion.md and reports/KIT_inversion.png, and `make test` runs the study and its gate on clkbuf_4 and inv_4.

## Test wires

`make wires` builds the test wires of both kits and checks them. sky130 wires are drawn by magic/wires.tcl (one straight wire a net on met1 to met4, at the minimum width and twice it, 10 to 1000 um long, plus 35, 350 and 750 um nets that no fit uses) and extracted in Magic with `extract do resistance`. The totals are fitted as r L + R0 and c L + C0, so the end fringe C0 stays out of the per-unit figure and goes into the SPEF as C0/2 at each end. R at a corner is R(Tref) (1 + tc1 (T - Tref) + tc2 (T - Tref)^2). For sky130, tc1 and tc2 are those of the metal's resistor model in libs.tech/combined (models_resistors.spice), referred to that model's own tref (30 C), because that is the temperature at which the model's sheet resistance holds. Magic's sheet resistances state no temperature, so the extracted R is taken to hold at tref. SG13G2 wires come from the kit's technology LEF. Their R follows the first-order coefficients of the kit's process specification (SG13G2 Process Specification, Rev. 1.2, Section 2.13, pages 14 and 15: 3400 ppm/K for Metal1 and 3500 ppm/K for Metal2 to Metal4, with no second-order term), referred to the 27 C at which the document's figures are measured (Section 1.2, page 6). kits/sg13g2.toml records each figure with its page, and tests/test_wire_temperature.py holds them to the installed document. The LEF's EDGECAPACITANCE also runs along the two wire ends, as C0 = 2 EDGECAPACITANCE W, which goes into the SPEF as C0/2 at each end as on sky130. Note that the LEF's sheet resistances (RPERSQ) equal the maximum sheet resistances of that document's Section 2.13, not its targets, so SG13G2 wire R is a worst case.

| command | writes |
|---|---|
| `graze wires-perunit KIT` | build/wires/KIT/perunit.json (per-unit R and C, the nets' totals, the hand figures and the files read) |
| `graze spef KIT [NET...]` | build/spef/KIT/CORNER/NET.spef (50 sections) and NET.pi.spef at every corner |
| `graze net KIT LAYER WIDTH LENGTH` | both SPEF forms of one straight net of your own at every corner, from build/wires/KIT/perunit.json, named as the fixed net (LAYER_wN_Lum) at the layer's minimum width or twice it, else LAYER_wWIDTHum_LENGTHum with p for the decimal point (Metal2_w0p3um_150um) |
| `graze reduce KIT [CORNER...] [--nets NET...] [--sources ideal strongest weakest]` | build/checks/wires/KIT/CORNER.json: every net's ladder, pi form and Elmore sum against each source |
| `graze reduce-check KIT` | nothing; it fails on a gated miss, an Elmore sum below the ladder, a convergence point outside a tenth of the gate, or a missing or stale record |
| `graze wires-check KIT [NET...]` | nothing; it fails on any problem |
| `graze wires-report KIT...` | reports/wires.md |

The wire check compares every layer and width's per-unit R and C with a hand figure from the kit's tech file (sky130 Magic tech file within 0.5%, SG13G2 LEF within 0.1%), holds each SPEF's total R and C to the extraction (sky130) or the LEF figures (SG13G2), both temperature-corrected, within 1% at every corner of the kit, and has OpenSTA read every SPEF on a driver, net and receiver netlist with no error or warning. A read links to the corner's merged library where it holds clkbuf_4 and inv_1 (sky130) or buf_8 and inv_4 (SG13G2), and to the typical kit corner's library elsewhere. `make test` builds and checks the metal 1, 2 and 4 nets of 100 and 1000 um of each kit. The metal 2 fault ([[fault]] in both signoff configurations) reads metal 2 C in fF as pF and must fail this check on the metal 2 figure.

Each net is also reduced to the pi form of Microelectronic Test Structures for CMOS Technology, Fig. 2.31b, as its corner's pi SPEF holds it, and to the Elmore sum Rdrv (Cw + Cload) + Rw (Cw/2 + Cload). Both are compared in ngspice with the net's own 50-section ladder, which is built from the net's own record (the sky130 extraction or the SG13G2 LEF figures) and the kit's temperature coefficients, never from the per-unit figures, so that a wrong per-unit table shows as a difference. A 1 V step rising in 1 ps drives each net through an ideal source, the buffer's least Rsw and the other path driver's largest pull-up Rsw, into the receiver's Cin from its fit, at the typical kit corner and at both supplies of the hottest and coldest corners. On the 35, 350 and 750 um nets driven by the two drivers, the pi form's delay and slew must lie within 5% or 2 ps of the ladder's, and on every net the Elmore sum must never lie below the ladder's 50% delay. A miss fails `make wires` and CI. The ideal source is reported beside them and not gated, and its slew on long nets shows where the two-section pi form stops holding (6.7% on a 1000 um sky130 net, run of 2026-12-23). One point of each kit is run again with 400 sections and must agree within a tenth of the gate. `make test` runs the gate on one 750 um net a layer at sky130 tt_150C_1v62 and SG13G2 typ_1p20V_150C, with the ideal source and the buffer, after characterising the cells it needs there.

Each SPEF names in a header comment the per-unit file it was written from and that file's SHA-256, and the check refuses a SPEF whose hash differs from the current build/wires/KIT/perunit.json, so run `graze spef KIT` again after every `graze wires-perunit KIT` (`make wires` does both). A hash is used rather than a time stamp, because a copied or restored SPEF takes a new time stamp. `graze spef`, `graze net` and `graze wires-check` refuse a perunit.json with a missing, non-numeric or non-finite figure, or with one out of range (widths, lengths, totals, per-unit R and C and tc1 above zero, the end terms not below zero beyond the fit's round-off, the reference temperature between -100 C and 200 C), and the error names the file, the net or layer, the key and the value.

## Benchmark

`make bench` is a benchmark, not a test, and `make test` does not run it. For each cell of the CI sample it runs, three times, an ngspice process that loads the deck and runs the cell's first 8 by 8 table grid at the default time step. The process reads its own CPU seconds (user plus system, from /proc) twice, once the models are in and once every point has run, so the load and the point figure come from the same process and a slow load cannot move the point figure. Both readings must lie within the CPU that the operating system gives for the whole process. It reports the medians beside the design's budgets:

| figure | budget |
|---|---|
| table point, after the models load | 0.05 s |
| model load, sky130 (one-section copy) | 0.5 s |
| model load, SG13G2 | 0.2 s |

As a second opinion, ngspice's own `rusage time` (the transient analyses alone) must come to between 0.6 and 1.2 of the point figure. The command ends with a non-zero status when a figure is over its budget or the second opinion disagrees. The figures depend on the machine; reports/bench.md names the processor and the run.

## Mapping

`make mapping` maps a 4-bit comparator (yosys/comparator4.v) to each merged library and proves the mapped netlist equivalent to its source in Yosys. Yosys synthesises the design (`synth -noabc`) and writes it as BLIF. ABC then runs as its own process on a script file (`yosys-abc -s -F abc.script`), in the two stages that Yosys's `synth` and `abc -liberty` run with their default scripts: first to Yosys's internal gates, then to the library. Yosys reads the mapped BLIF back for the proof. ABC never runs as Yosys's coprocess, because that pipe deadlocked here with TERM unset and TMPDIR in the run folder (yosys in a pipe read and yosys-abc in a select, both at 0% CPU); tests/test_mapping.py maps in exactly that environment. The cells used are the same as with `abc -liberty` on every library of lib/ (sky130: 3 a21oi_2, 16 inv_1 and 17 nand2_1; SG13G2: 16 inv_4, 12 nand2_1 and 7 nand3_1). It runs on every released library (build/lib/KIT/CORNER.lib, merged from lib/) and every candidate (build/lib/candidate/KIT/CORNER.lib, the installed cells with this run's rebuilt ones in their place). A library must hold an inverter, a buffer and a two-input AND, NAND, OR or NOR gate, because ABC 1.01 in Yosys 0.69 stops on a library without them (two cell classes are refused, and a library without a buffer crashes ABC's mapper). Such a library is refused before Yosys runs. `make mapping` passes the released and candidate library of every corner to `graze map`: a corner with no installed cell is printed as not run with its pending row, and a missing library at a corner with installed cells fails. Any "Cannot find", assertion or ERROR line in a Yosys log, an error line in the ABC log (ABC exits with status 0 after a failed command), a missing mapped netlist, an internal gate left in the netlist, or an equivalence that is not proven fails the check.

## Planted faults

signoff/sg13g2.toml holds two [[fault]] entries. Each build runs `make fault-cell`, which re-characterises one cell at one corner and copies it straight into lib/ of signoff's copy, past the install gate, so that the `arcs` check reads the damaged tables.

| fault | planted by | caught by |
|---|---|---|
| temperature in kelvin where ngspice expects celsius | tests/faults/kelvin.patch (the deck renderer) | arcs, sg13g2_inv_4 fall delay at typ_1p20V_25C |
| sg13g2_buf_8 output PMOS length doubled | tests/faults/buf8_pmos_length.py (the netlist copy in build/netlists) | arcs, sg13g2_buf_8 rise delay at typ_1p20V_25C |

## Results

| report | contents |
|---|---|
| reports/sky130.md, reports/sg13g2.md | per corner: the cells installed, the worst unseen-point error and where, the kit median error, and whether the corner is a model extrapolation |
| reports/sky130_trend.png, reports/sg13g2_trend.png | the FO 4 delay at the reference slew of each cell's first arc against temperature, one line a supply, hollow where the models extrapolate |
| reports/drivers.md | Rsw, Cin, Cout and Rsw W per arc and edge at the kit corners, the Eq. 2.4 error histogram of every corner, and the playback table |
| reports/inversion.md, reports/KIT_inversion.png | the inversion supply of every arc, edge and cell with its bracket and bisection, beside the one with the reference slew fixed, the lowest supply that switches at each temperature, the sky130 comparison with the kit's 25 C and 100 C tables, and the CPU of each study |
| reports/wires.md, reports/KIT_wires.png | every net against its own ladder at its worst corner, worst first, and the pi and ln 2 Elmore errors against length; per-unit R and C of every layer and width at each layer's reference temperature (sky130 30 C, SG13G2 27 C) and at the coldest and hottest corner, with each layer's tc1 and the files read |
| reports/bench.md | the CPU benchmark |

Each report names the runs that made it, with their dates and tool versions. Run `make reports` after `make install-lib`, `make playback` and `make signoff`. It first checks that every file it reads is there, and where one is missing (as after `make test`) it names the target to run first. `make inversion` and `make wires` write their own reports.
