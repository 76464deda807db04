Design review findings
======================

The table below holds each finding of the design review, each case of the second review that held for the plan, and each finding of the review of the amended plan (T1 to T5), with the fix and the test or run that covers it. A part that is not built yet says so, and its row in signoff/pending carries the rule.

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
     - Not built yet (playback). The rule is in graze:part:playback.
     - nothing yet
   * - 2
     - Eq. 2.14 with Rsw W in ohm um gives a negative radicand.
     - high
     - The fit writes Rsw in ohm and Rsw W apart; lmax is not built yet.
     - reports/drivers.md; graze:part:lmax
   * - 3
     - ABC cannot map a design to the three driver cells of either kit.
     - high
     - Mapping cells are in the cell lists; inv_1 is built, nand2_1 and the mapping check are not yet.
     - graze:part:mapping
   * - 4
     - An Eq. 2.4 histogram over all slews measures a slew term that Eq. 2.4 leaves out.
     - medium
     - The histogram is taken at the reference slew only.
     - reports/drivers.md
   * - 5
     - Paths timed with the 50-section SPEF never exercise the gated pi form.
     - medium
     - Not built yet (wires, paths).
     - graze:part:paths
   * - 6
     - The delay fit puts a buffer's first stage into Rsw Cout, so lmax is negative or short.
     - high
     - Not built yet (edge fit, lmax). The fitted clkbuf_4 Cout of 56 fF to 114 fF shows the effect.
     - graze:part:edge_fit
   * - 7
     - The CI rebuild compared the committed file with itself.
     - high
     - The writer writes build/lib; install-lib copies into lib/; the header names the command and version only.
     - [[rebuilt]] in both signoff configurations
   * - 8
     - The near-threshold sky130 supply grid aborts the scaling run.
     - high
     - Not built yet (scaling).
     - graze:part:scaling
   * - 9
     - The kit's SG13G2 .spiceinit loads OSDI through $PDK, which is sky130A here.
     - medium
     - Each run folder gets its own .spiceinit with absolute OSDI paths from kits/sg13g2.toml.
     - `graze psp` at the start of .ci/run
   * - 10
     - A missed nand3_1 leaves a library that cannot compute a comparator.
     - medium
     - Not built yet (mapping).
     - graze:part:mapping
   * - 11
     - Faults caught at every corner needed the whole kit rebuilt.
     - high
     - Not built yet (faults); each fault will rebuild one cell at one corner.
     - graze:fault rows
   * - 12
     - The budget covered only the bare grid.
     - medium
     - The per-kit budgets stand in the design. `make bench` measures the point and model-load figures on the CI sample (reports/bench.md): 0.013 to 0.026 s a point, inside 0.05 s; the sky130 model load of 4.1 to 4.4 s is over its 4 s budget and stays open. The whole-library budgets are not benchmarked.
     - tests/test_bench.py; `make bench`; graze:part:sky130_model_load
   * - 13
     - One process per scaling point is mostly model loading.
     - medium
     - Not built yet (scaling). Sweeps already loop over points inside one process a step.
     - graze:part:scaling
   * - 14
     - Magic's extresist crashes on a bare wire.
     - high
     - Not built yet (wires).
     - graze:part:wires
   * - S1
     - One SPEF a net for all corners lets a path be timed with another corner's wire resistance.
     - high
     - Not built yet (wires). The rule (per-corner SPEF, R checked hot and cold) is in graze:part:wires.
     - graze:part:wires
   * - S2
     - CI ran no mapping, playback or lmax, so a broken merge or swapped Rsw could land.
     - high
     - Not built yet; each pending row says it must run in `make test`.
     - graze:part:mapping, playback, lmax
   * - S3
     - A merged library built from build/lib would hold rejected cells.
     - high
     - `make merge` joins only installed files in lib/, and `make install-lib` removes a left-out cell's old file. The path gate's candidate library is not built yet.
     - `make merge`; graze:part:paths
   * - S4
     - A fault's damaged table never reaches lib/, which signoff reads.
     - high
     - Not built yet (faults). The rule is in graze:fault:kelvin and graze:fault:buf8_pmos_length.
     - graze:fault rows
   * - S5
     - A ramp into Rsw/ln 2 reads up to 44% slow for an exact fit.
     - high
     - Not built yet (playback). The rule (a near-ideal step) is in graze:part:playback.
     - graze:part:playback
   * - T1
     - A slope through the origin puts the end fringe into the per-unit C, so a 10 um met4 net's pi totals read 5.3% below its extraction, and the metal 2 fault had no catch in the wire step.
     - high
     - Not built yet (wires). The rule (c L + C0 with C0/2 at each end, hand figures from the tech files) belongs to the wire part.
     - graze:part:wires, graze:fault:metal2_pf
   * - T2
     - A playback reproduces a swapped pull-up and pull-down fit, so the 1% check cannot catch the swap.
     - high
     - Not built yet (playback).
     - graze:part:playback
   * - T3
     - SPEF reads and the scaling cross-check linked to libraries that do not exist when they run.
     - high
     - Not built yet (wires, scaling).
     - graze:part:wires, graze:part:scaling
   * - T4
     - A 1 ps playback step that starts at the target time adds 0.5 ps.
     - medium
     - Not built yet (playback). The rule (the step centred on the target time) is in graze:part:playback.
     - graze:part:playback
   * - T5
     - A garbled shipped Liberty header changes no Make prerequisite, so `make lib` stays up to date.
     - medium
     - Every characterisation target depends on build/stamps/KIT.stamp, which holds the hash of every kit file read and the resolved PDK_ROOT and is rewritten only when one changes, and on kits/KIT.toml, decks/*.sp, spec/accuracy.toml and signoff/KIT.limits.toml.
     - tests/test_make.py (test_changed_kit_file_rebuilds)
