Design review findings
======================

The table below holds each finding of the design review, each case of the second review that held for the plan, each finding of the review of the amended plan (T1 to T5), the plan changes from measurements (M1 to M6) and the findings of the review after they landed that apply here (U1, U3 and U4), the repairs of the same work order that no finding names (R1 and R2), the wrong outcomes of a run from a fresh clone with bad inputs (E1 to E11), the findings of a read of the package's structure (O1 to O6), and the faults found here while building (H1 to H9), with the fix and the test or run that covers it. A part that is not built yet says so, and its row in signoff/pending carries the rule.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - An RC playback of the fitted buf_8 is about 30% fast, because an RC stage crosses 50% at ln 2 RC.
     - high
     - The playback drives Rsw/ln 2 from a 1 ps step centred Rsw Cout after the input's 50% crossing, and must equal Rsw (Cout + C) within 1%.
     - tests/test_playback.py; `make playback`
   * - 2
     - Eq. 2.14 with Rsw W in ohm um gives a negative radicand.
     - high
     - The fit writes Rsw in ohm and Rsw W apart; lmax is not built yet.
     - reports/drivers.md; graze:part:lmax
   * - 3
     - ABC cannot map a design to the three driver cells of either kit.
     - high
     - The mapping cells are characterised and gated like the others. `make mapping` maps a 4-bit comparator to every merged library and proves it equivalent in Yosys.
     - tests/test_mapping.py; `make mapping` in `make test`
   * - 4
     - An Eq. 2.4 histogram over all slews measures a slew term that Eq. 2.4 leaves out.
     - medium
     - The histogram is taken at the reference slew only.
     - reports/drivers.md
   * - 5
     - Paths timed with the 50-section SPEF never exercise the gated pi form.
     - medium
     - The pi SPEF is written for every net at every corner. The paths that read it are not built yet.
     - graze:part:paths
   * - 6
     - The delay fit puts a buffer's first stage into Rsw Cout, so lmax is negative or short.
     - high
     - The edge fit gives Redge and Cpar from the output transition, apart from the delay fit. At tt_025C_1v80 clkbuf_4 reads Cpar 7.2 fF (rise) and 13.1 fF (fall) against a delay-fit Cout of 56 fF and 99 fF. lmax, which uses it, is not built yet.
     - tests/test_fit.py; reports/drivers.md; graze:part:lmax
   * - 7
     - The CI rebuild compared the committed file with itself.
     - high
     - The writer writes build/lib; install-lib copies into lib/; the header names the command and version only.
     - [[rebuilt]] in both signoff configurations
   * - 8
     - The near-threshold sky130 supply grid aborts the scaling run.
     - high
     - Each window is sized from the delay at the supply above and may double up to eight times, and a point that does not switch is a result that ends the descent. Every sky130 cell switched down to 0.60 V at every temperature in the run of 2026-12-22.
     - tests/test_scale.py (test_no_switch_stops_the_descent_and_is_no_delay); `make scaling`
   * - 9
     - The kit's SG13G2 .spiceinit loads OSDI through $PDK, which is sky130A here.
     - medium
     - Each run folder gets its own .spiceinit with absolute OSDI paths from kits/sg13g2.toml.
     - `graze psp` at the start of .ci/run
   * - 10
     - A missed nand3_1 leaves a library that cannot compute a comparator.
     - medium
     - The check reads the library's cell functions first and refuses, by name, a library without an inverter, a buffer and a two-input gate, before ABC can stop on it.
     - tests/test_mapping.py (no_inverter.lib and the other cases)
   * - 11
     - Faults caught at every corner needed the whole kit rebuilt.
     - high
     - Each fault's build re-characterises one cell at one corner (`make fault-cell`). The kelvin and buf_8 faults took 12 s together in `signoff run signoff/sg13g2.toml` on 2026-12-22. The wire faults are not built yet.
     - [[fault]] entries in signoff/sg13g2.toml; graze:fault:metal2_pf, graze:fault:m1_m4_swap
   * - 12
     - The budget covered only the bare grid.
     - medium
     - The per-kit budgets stand in the design. `make bench` measures the point and model-load figures on the CI sample (reports/bench.md): 0.012 to 0.031 s a point, inside 0.05 s; the sky130 model load, first 3.8 to 5.8 s, reads 0.24 to 0.29 s since M1, inside its 0.5 s budget. The whole-library budgets are not benchmarked.
     - tests/test_bench.py; `make bench`; graze:part:sky130_model_load
   * - 13
     - One process per scaling point is mostly model loading.
     - medium
     - `graze scale` feeds one ngspice process a cell through a pipe, so the models load once. The nine cells took 56 s on 8 jobs.
     - `make scaling`
   * - 14
     - Magic's extresist crashes on a bare wire.
     - high
     - magic/wires.tcl uses `extract do resistance` and reads the node resistance from the .ext file. extresist is never called.
     - tests/test_extract.py; `make wires`
   * - S1
     - One SPEF a net for all corners lets a path be timed with another corner's wire resistance.
     - high
     - SPEF is written per corner (build/spef/KIT/CORNER/), and the wire check holds its total R and C to the temperature-corrected extraction at every corner within 1%.
     - tests/test_spef.py; `make wires`
   * - S2
     - CI ran no mapping, playback or lmax, so a broken merge or swapped Rsw could land.
     - high
     - `make test` runs `make mapping` on every released and candidate library and plays back clkbuf_4 and inv_4. lmax is not built yet, and its pending row says that it must run in `make test`.
     - `make mapping`; `make playback-sample`; graze:part:lmax
   * - S3
     - A merged library built from build/lib would hold rejected cells.
     - high
     - `make merge` joins only installed files in lib/, and `make install-lib` removes a left-out cell's old file. The path gate's candidate library is not built yet.
     - `make merge`; graze:part:paths
   * - S4
     - A fault's damaged table never reaches lib/, which signoff reads.
     - high
     - `make fault-cell` re-characterises the fault's one cell and copies it straight into lib/ of signoff's copy. The kelvin and buf_8 faults fail arcs on a value (30.8% and 24.5% slow in the run of 2026-12-22).
     - [[fault]] entries in signoff/sg13g2.toml
   * - S5
     - A ramp into Rsw/ln 2 reads up to 44% slow for an exact fit.
     - high
     - The playback uses a 1 ps step. An ngspice run of the case here (a 50 ps ramp into Rsw/ln 2 with Rsw C of 20 ps) crossed 50% 26.1 ps after the input's 50% point, and a 1 ps step centred there gave 20.0 ps.
     - tests/test_playback.py
   * - T1
     - A slope through the origin puts the end fringe into the per-unit C, so a 10 um met4 net's pi totals read 5.3% below its extraction, and the metal 2 fault had no catch in the wire step.
     - high
     - sky130 totals are fitted as c L + C0 and r L + R0, with C0/2 at each end of the SPEF. Every layer and width is compared with its hand figure from the tech file, and the metal 2 fault fails that comparison on both kits.
     - tests/test_extract.py, tests/test_techlef.py, tests/test_wire_check.py; the metal2_pf [[fault]] entries
   * - T2
     - A playback reproduces a swapped pull-up and pull-down fit, so the 1% check cannot catch the swap.
     - high
     - The playback is compared with the transistor delay at fanout 4 and 16 and fails past 20%, set from the measured residuals (worst 6.3%). A swap of inv_1's edges reads 57% and 128%.
     - tests/test_playback.py (the swapped inv_1 case)
   * - T3
     - SPEF reads and the scaling cross-check linked to libraries that do not exist when they run.
     - high
     - The scaling cross-check reads the installed 27 C mission corner tables, which now exist. Each SPEF read links to the corner's merged library where it holds the driver and receiver, else to the kit's typical kit corner library.
     - tests/test_scale.py (test_nominal_27C_agrees_with_the_installed_table); tests/test_spef.py
   * - T4
     - A 1 ps playback step that starts at the target time adds 0.5 ps.
     - medium
     - The step's midpoint is placed on the target time, and the deck checks that its 50% crossing lands there within one time step.
     - tests/test_playback.py
   * - T5
     - A garbled shipped Liberty header changes no Make prerequisite, so `make lib` stays up to date.
     - medium
     - Every characterisation target depends on build/stamps/KIT.stamp, which holds the hash of every kit file read and the resolved PDK_ROOT and is rewritten only when one changes, and on kits/KIT.toml, decks/*.sp, spec/accuracy.toml and signoff/KIT.limits.toml.
     - tests/test_make.py (test_changed_kit_file_rebuilds)
   * - H1
     - Two side states of mux2_1 A0 switch within 0.2 ps of each other but differ in output slew by 10 ps, so a slew table that follows the slower state jumps where their delays cross, and refinement at tt_025C_1v80 never converged.
     - high
     - Each table keeps its own worst over the side states: the largest delay, and the largest transition.
     - tests/test_arcs.py (test_slowest_state_where_two_states_cross); tests/test_pick.py
   * - H2
     - The receiver capacitance taken at the slow corner (sg13g2_inv_4, 11.9 fF) is below the fast corner's 13.5 fF, so nand3_1's load index stopped 1.6 fF short of the largest test net and its receiver.
     - medium
     - The probe of a path driver measures the receiver at every corner of the kit and takes the largest.
     - tests/test_indexes.py
   * - H3
     - ABC 1.01 in Yosys 0.69 refuses a library of two cell classes (an inverter and a NAND) and crashes without a buffer.
     - medium
     - The mapping check requires an inverter, a buffer and a two-input gate, and names what is missing.
     - tests/test_mapping.py (the inv_1 and nand2_1 case is kept as a listed miss)
   * - H4
     - ngspice keeps every point's plot, so later points slow down: the 768 points of mux2_1 took 0.064 s each, of which ngspice's own analysis time was 0.030 s, and the benchmark's second opinion failed.
     - medium
     - Each point block ends with `destroy all`. The same run then took 0.029 s a point.
     - `make bench` (reports/bench.md)
   * - H5
     - The bisection drove each off-grid supply with the input slew of the grid point above it, so its TC did not follow the grid's. a21oi_2 and nand2_1 missed the 20 mV gate by 22 to 23 mV.
     - high
     - The bisection interpolates the input slew linearly between the neighbouring grid points, as the grid's rule would give it. The worst difference is now 2.1 mV.
     - `make scaling` (reports/inversion.md)
   * - M1
     - A `.lib` line on the combined sky130 library reads the includes of all 19 sections, so a model load cost 3.8 to 5.8 s of CPU, over the 4 s budget.
     - medium
     - The decks read one-section copies (tt, ss, ff) written under build/models from the kit's file and listed in the kit stamp. A load now reads 0.24 to 0.29 s against a budget of 0.5 s (`make bench` on 2026-12-22), and a whole `make lib` gave every committed Liberty file byte for byte.
     - tests/test_kit.py (section copy tests, one point through the copy and the whole library); `make bench` (reports/bench.md)
   * - M2
     - With TERM unset and TMPDIR in the run folder, `graze map` hung every time (yosys in a pipe read, yosys-abc in a select, both at 0% CPU).
     - high
     - ABC runs as its own process on a script file with BLIF in and out, and `synth` runs with -noabc because its own abc step uses the same coprocess (H7). The cells used on the comparator are unchanged on every library. Every ngspice, Yosys, yosys-abc, OpenSTA and Magic run has a time-out that fails its step and names its log.
     - tests/test_mapping.py (the mapping in that environment, which timed out at 120 s on the earlier code); tests/test_tools.py
   * - M3
     - SG13G2 wire R was held at nominal at every corner, so a 1000 um Metal2 net read 515 ohm at 150 C instead of 737 ohm.
     - high
     - Each layer's TC1 from the SG13G2 Process Specification, Section 2.13, pages 14 and 15, is recorded in kits/sg13g2.toml and applied at every corner, referred to 27 C (Section 1.2, page 6). sky130 R is referred to its resistor model's tref (30 C), and SG13G2 wire ends carry C0 = 2 EDGECAPACITANCE W.
     - tests/test_wire_temperature.py (every figure against the installed document, the Metal2 hand figures at 150 C and -55 C); `make wires` (reports/wires.md)
   * - M4
     - A TC that is negative over the whole grid was reported as "none" and "no inversion to bisect".
     - medium
     - It is reported as inverted at every supply of the grid, and the grid continues above nominal to the kit's highest supply (sky130 1.95 V, SG13G2 1.32 V) wherever an arc's TC is negative at nominal.
     - tests/test_inversion.py; `make scaling` (reports/inversion.md)
   * - M5
     - The input slew followed the cell's output slew at the supply above, which moved the inversion supply by about 20 mV, the whole gate. The fix of H5 (a slew interpolated between grid points in the bisection) followed the same rule.
     - high
     - Each point is driven by the cell's own output slew at the same supply and temperature, settled to 1% in at most four repeats, in the grid and in the bisection alike. A second column gives the inversion supply with the reference slew fixed (sg13g2_inv_4 fall 1.102 V fixed, 1.090 V settled). All nine cells pass the 20 mV gate, the worst by 2.2 mV.
     - tests/test_scale.py; `make scaling` (reports/inversion.md)
   * - U4
     - An inverting arc's settled slew was taken from the same output edge, so sky130 a21oi_2 A1 (231.5 ps rise, 89.8 ps fall at 1.80 V) would be driven 2.6 times too slowly.
     - high
     - The rise-output point takes the settled fall slew and the fall-output point the settled rise slew, and both edges settle together. Buffers take the same edge.
     - tests/test_scale.py (unequal rise and fall slews in both orders)
   * - R1
     - `graze spef` refused any net outside the fixed list, so you could not time a route of your own.
     - low
     - `graze net KIT LAYER WIDTH LENGTH` writes both SPEF forms of a straight net at every corner from the per-unit values, and refuses an unknown layer, a width under the layer's minimum and a length that is zero, negative or not a number.
     - tests/test_spef.py (OpenSTA reads one with no warning, and each refused input)
   * - R2
     - signoff/pending and the README gave the cause of the sky130 ss and ff left-outs as models that differ from the kit's, and tests/test_worked_examples.py said that every input came from the chapter.
     - low
     - The pending rows and the README give the measured errors of inv_1 against the kit and the sa and sb run. The test names its two inferred inputs and its computed ratio.
     - signoff/pending; README.md (Cells and corners built); tests/test_worked_examples.py
   * - H6
     - pytest.approx keeps an absolute tolerance of 1e-12 even when a relative one is given, so of 41 such comparisons in the tests, those in femtofarads passed on any value, a factor of 2 included, and those in picoseconds on any value within 1 ps.
     - high
     - Every such comparison now passes abs=0, and tests/conftest.py refuses pytest.approx on a value below 1e-9 without an explicit abs.
     - tests/test_approx_guard.py
   * - H7
     - With ABC moved to its own process after `abc -liberty`, the mapping still hung, in `synth` itself, whose own abc step runs the same coprocess. Leaving that step out changed the mapped cells (sky130 tt: 34 cells with a mux2_1 instead of 36).
     - high
     - `synth -noabc`, then ABC maps in two stages on its own, first to Yosys's internal gates and then to the library, each with the default script of the `abc` pass. The cells are then the same as before on every library.
     - tests/test_mapping.py (cell counts per library)
   * - E1
     - `make -n lib` rewrote the committed signoff/pending (110 FAILED rows), because make runs a recipe line that holds `$(MAKE)` even in a dry run.
     - high
     - The graze command after each sub-make is dropped under -n, -q and -t. Every phony target is dry-run in a project copy and must change no file.
     - tests/test_make.py (test_dry_run_writes_nothing)
   * - E2
     - A killed ngspice was kept as a failed result, so the next make neither simulated again nor exited non-zero.
     - high
     - A failed step writes no target and records its failure under build/failed/; the next make runs it again and `graze misses` prints it as FAILED. The scaling study does the same.
     - tests/test_make.py (test_killed_ngspice_is_run_again, with an ngspice that sends itself SIGTERM); tests/test_failures.py; tests/test_scale.py (test_failed_study_is_run_again_by_make)
   * - E3
     - `graze scaled` trusted stored gates: a record marked pass at 500 mV off passed, deleting every gate record passed, and a delay of -1 ns was accepted.
     - high
     - The check and the report replay each bisection from its recorded points, derive the brackets from the grid, read the bound from spec/accuracy.toml and refuse impossible values.
     - tests/test_scale.py and tests/test_inversion.py (the three cases, by name)
   * - E4
     - `graze wires-check` compared SPEF totals only at the hottest and coldest corners, so every C times 10 at tt_025C_1v80 passed.
     - high
     - Both SPEF forms are checked at every corner.
     - tests/test_spef.py (test_tenfold_capacitance_at_any_corner_fails); tests/test_wire_check.py
   * - E5
     - A garbled net length in perunit.json was refused without its net or value, and `graze wires-check` then passed on the old SPEF.
     - medium
     - perunit.json is validated on load and on write, naming the file, net, key and value. Each SPEF records the SHA-256 of the per-unit file it came from, and the check refuses a mismatch.
     - tests/test_wire_check.py (test_garbled_net_length_is_named, test_spef_older_than_its_figures_fails); tests/test_perunit.py
   * - E6
     - `graze merge` accepted `capacitance : banana`, because it compared headers only.
     - medium
     - Merge reads every cell of every source completely (numbers, indexes, table sizes, closing braces, a cell defined twice) and fails naming the file and line.
     - tests/test_errors.py (test_merge_reads_every_cell); tests/test_libvalues.py
   * - E7
     - A TOML syntax error in kits/KIT.toml, `vdd = "1.8V"` in a limits file, a truncated fit read by `graze scale` and a reversed `qualified_celsius` gave errors that named no file or key, and merge named one file twice as differing from itself.
     - medium
     - Each names the file, the key and the value (or line and column). A reversed range is refused when the kit loads, and merge names the differing header line of the one file.
     - tests/test_kit.py; tests/test_errors.py (test_scale_names_a_truncated_fit, test_merge_of_one_cell_with_another_header_names_its_line)
   * - E8
     - A read-only build/ ended in a traceback, and two makes at once in one checkout broke one of them.
     - medium
     - An unwritable path ends the command with one line naming it. Every graze command holds build/lock for its make run, and a second run stops at once naming the holder's pid.
     - tests/test_lock.py; tests/test_make.py (test_second_make_is_refused)
   * - E9
     - `make wires` could not be limited to one kit.
     - low
     - It honours WIRE_KITS, and reports/wires.md is rewritten only when both kits are built.
     - tests/test_make.py (test_wires_of_one_kit)
   * - E10
     - `make reports` right after `make test` failed until `make signoff` had run.
     - low
     - It checks every file it reads first and names the target to run.
     - tests/test_make.py (test_reports_name_the_target_to_run)
   * - E11
     - .ci/run checked only some tools and no kit folder or tool version.
     - medium
     - .ci/setup installs make and python3-venv from the distribution when missing, requires ngspice-45, and checks every tool and kit folder that the project reads, naming what is missing.
     - tests/test_setup.py
   * - O1
     - Kits were passed around as name strings and rebuilt from them, so one `graze scale` built its Kit twice and one `graze scaled` built the sky130 Kit three times.
     - low
     - Each `graze` command builds every kit it names once and passes Kit and Cell objects down. An unknown kit is refused before anything is written.
     - tests/test_command_kits.py; tests/test_structure.py (test_only_the_command_builds_a_kit)
   * - O2
     - `Scaler.block` was a near-copy of ngspice's `Bench.block` that differed only in the supply and temperature.
     - low
     - `Bench.block` takes an optional supply and temperature, and the scaling study sends its blocks. The rendered decks are byte-identical to the earlier ones.
     - tests/test_render.py (against tests/cases/rendered_points.sp, with its generator)
   * - O3
     - Result files had three writers and bare `json.loads` in four places, so a garbled file could end in a traceback that named no path.
     - medium
     - records.write_json (through a partial file) and records.read_json serve every result file. The lock record, which is rewritten under its own flock, is the one named exception.
     - tests/test_structure.py (test_result_files_go_through_records)
   * - O4
     - grazespan/inversion.py and grazespan/checks/inversion.py imported each other, and number checks, unit tables and reads of spec/accuracy.toml stood in several modules.
     - low
     - The inversion report has its own module, so the package has no import circle. grazespan/units.py holds the one `is_number` and the one unit table, and grazespan/spec.py is the one reader of spec/accuracy.toml.
     - tests/test_structure.py (no circle, one is_number, one unit table, one reader of the limits)
   * - O5
     - `graze probe`, `signoff extract` and the Magic extraction of the wires printed nothing while they ran.
     - low
     - Each prints a line when it starts and one when it ends. A failed `signoff extract` names its log.
     - tests/test_progress.py
   * - O6
     - Some files opened with a summary rather than a title, some comments sent the reader to the design, and the wire report did not address you.
     - low
     - Every source file opens with its title, such comments are reworded, and the reports address you.
     - tests/test_words.py
   * - M6
     - The sky130 netlist had no diffusion lengths, so the BSIM4 stress terms stayed at their reference values: inv_1's kit median read 18.3% at ss_100C_1v60, and seven cell and corner pairs were left out.
     - high
     - sa, sb and sd of every transistor come from the cell's own layout and go into the netlist that signoff simulates through the `netlist` key. With every cell installed the medians moved from 6.6%, 13.1% and 17.3% to 7.1%, 12.1% and 17.1% at tt, ss and ff (inv_1: 9.5%, 18.3%, 24.8% to 7.2%, 4.9%, 16.4%). ss gains clkbuf_4 and inv_1, its mapping row leaves signoff/pending, and a21oi_2 (14.0%) stays out. ff still holds clkbuf_4 alone, with its left-out cells slow in every table.
     - tests/test_diffusion.py (inv_1 and clkbuf_4 hand figures, unequal fingers in both orders, each failing input); signoff `arcs` on the configured netlist; reports/sky130.md
   * - U3
     - A corner left with no installed cell reached signoff as an empty library glob, which signoff fails on.
     - high
     - `graze misses` and `graze gates` hold lib/, signoff/KIT.toml and signoff/pending to each other: such a corner has no `lib`, one KIT:liberty:CORNER/present row with its best measured median, and no cell rows. Mapping and the SPEF reads print it as not run, and `corner_library` is the one function that paths and lmax will call.
     - tests/test_empty_corner.py (a corner whose every cell misses)
   * - H8
     - The two Magic extractions of a cell name their internal nets differently (net_1_425_0_235 against a_285_47#), and `signoff extract` rounds diffusion areas to five decimals, so devices cannot be matched by name or by exact area.
     - medium
     - Ports match by name, every internal net of one extraction must stand for one internal net of the other throughout, and areas match to 1e-5 um2.
     - tests/test_diffusion.py (test_devices_take_their_own_fingers and the failing cases)
   * - U1
     - The M1/M4 swap was not reliably caught by the path check, because SG13G2's Metal1 and Metal4 differ in R and C in opposite directions (a buf_8 path over 1000 um moves about +1%).
     - high
     - Every ladder of the wire reduction gate is built from the net's own record (the sky130 extraction, the SG13G2 LEF figures) and the kit's TC, never from the per-unit figures that the pi SPEF is written from. Swapping the Metal1 and Metal4 records in the pi SPEF of typ_1p20V_150C moves Metal1_w1_750um by -6.1% (buf_8 delay) and +18.1% (nand3_1 delay) and fails the gate. The [[fault]] entry comes with the path part (graze:fault:m1_m4_swap).
     - tests/test_reduction.py (test_swapped_table_at_one_corner_fails_on_a_value); `make wires` (`graze reduce-check`)
   * - H9
     - The README did not say that each edge starts from DC, though a21oi_2 rises faster soon after an opposite edge.
     - low
     - The Method section says so, and that the tables are no hold delay.
     - README, Method
