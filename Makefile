# graze-span jobs

VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
GRAZE ?= $(PYTHON) -m grazespan.cli
JOBS ?= $(shell nproc)
export TMPDIR ?= /tmp

# The graze processes of one make run, sub-makes included, share the run lock of build/ through the top
# make's pid, so a second make in the same checkout stops at its first step and names the run that holds it.
ifndef GRAZE_RUN_PID
GRAZE_RUN_PID := $(shell echo $$PPID)
endif
export GRAZE_RUN_PID

# make runs a recipe line that holds $(MAKE) even under -n, -q or -t, so such a line leaves out
# the graze command that follows the sub-make, to write nothing
NOT_RUN = $(strip $(foreach flag,n q t,$(findstring $(flag),$(firstword -$(MAKEFLAGS)))))

SKY130_KIT_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
SKY130_CORNERS := $(SKY130_KIT_CORNERS) \
  tt_m55C_1v80 tt_m40C_1v80 tt_027C_1v80 tt_125C_1v80 tt_150C_1v80 \
  tt_m55C_1v62 tt_m40C_1v62 tt_027C_1v62 tt_125C_1v62 tt_150C_1v62
SKY130_CELLS := sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2_1 \
  sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1
SG13G2_KIT_CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
SG13G2_CORNERS := $(SG13G2_KIT_CORNERS) \
  typ_1p20V_m55C typ_1p20V_m40C typ_1p20V_27C typ_1p20V_125C typ_1p20V_150C \
  typ_1p08V_m55C typ_1p08V_m40C typ_1p08V_27C typ_1p08V_125C typ_1p08V_150C
SG13G2_CELLS := sg13g2_inv_4 sg13g2_buf_8 sg13g2_nand3_1 sg13g2_nand2_1
KITS := sky130 sg13g2

# the fixed CI sample that [[rebuilt]] compares with lib/
SAMPLE := sky130/tt_025C_1v80/sky130_fd_sc_hd__clkbuf_4 sky130/tt_025C_1v80/sky130_fd_sc_hd__mux2_1 \
  sky130/tt_150C_1v62/sky130_fd_sc_hd__clkbuf_4 \
  sg13g2/typ_1p20V_25C/sg13g2_inv_4 sg13g2/typ_1p20V_25C/sg13g2_buf_8 sg13g2/typ_1p08V_m55C/sg13g2_inv_4

# the typical kit corner of each kit, whose fit gives the scaling study its reference slew
SKY130_TYPICAL := tt_025C_1v80
SG13G2_TYPICAL := typ_1p20V_25C
# one cell a kit whose inversion supply `make test` checks
SCALING_SAMPLE := sky130/sky130_fd_sc_hd__clkbuf_4 sg13g2/sg13g2_inv_4
SCALING := $(foreach cell,$(SKY130_CELLS),sky130/$(cell)) $(foreach cell,$(SG13G2_CELLS),sg13g2/$(cell))

# test wires that `make test` checks: metal 1, 2 and 4 at 100 and 1000 um, both widths
wire_nets = $(foreach layer,$(1),$(foreach width,1 2,$(foreach length,100 1000,$(layer)_w$(width)_$(length)um)))
WIRE_SAMPLE_sky130 := $(call wire_nets,met1 met2 met4)
WIRE_SAMPLE_sg13g2 := $(call wire_nets,Metal1 Metal2 Metal4)
WIRE_KITS ?= sky130 sg13g2

# the reduction gate that `make test` runs: one net a layer that no fit used, with the ideal source and the
# strongest driver, at the kit's hottest corner. SG13G2 runs at 1.20 V, where buf_8's Rsw is the lower.
REDUCE_CORNER_sky130 := tt_150C_1v62
REDUCE_CORNER_sg13g2 := typ_1p20V_150C
REDUCE_CELLS_sky130 := sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__inv_1
REDUCE_CELLS_sg13g2 := sg13g2_buf_8 sg13g2_inv_4
REDUCE_SAMPLE_sky130 := $(foreach layer,met1 met2 met3 met4,$(layer)_w1_750um)
REDUCE_SAMPLE_sg13g2 := $(foreach layer,Metal1 Metal2 Metal3 Metal4,$(layer)_w1_750um)
REDUCE_FITS = $(foreach kit,$(WIRE_KITS),$(foreach cell,$(REDUCE_CELLS_$(kit)),build/fit/$(kit)/$(REDUCE_CORNER_$(kit))/$(cell).json))
reduce_sample = $(1) $(REDUCE_CORNER_$(1)) --nets $(REDUCE_SAMPLE_$(1)) --sources ideal strongest

# one cell a kit whose fitted driver `make test` plays back
PLAYBACK_SAMPLE := sky130/tt_025C_1v80/sky130_fd_sc_hd__clkbuf_4 sg13g2/typ_1p20V_25C/sg13g2_inv_4

jobs = $(foreach corner,$(2),$(foreach cell,$(3),$(1)/$(corner)/$(cell)))
ALL := $(call jobs,sky130,$(SKY130_CORNERS),$(SKY130_CELLS)) $(call jobs,sg13g2,$(SG13G2_CORNERS),$(SG13G2_CELLS))
KIT_JOBS := $(call jobs,sky130,$(SKY130_KIT_CORNERS),$(SKY130_CELLS)) \
  $(call jobs,sg13g2,$(SG13G2_KIT_CORNERS),$(SG13G2_CELLS))

# what `graze report` reads: the unseen check and fit of every installed cell, the playback of those at the
# kit corners, and signoff's report of each kit
INSTALLED = $(patsubst lib/%.lib,%,$(wildcard $(foreach kit,$(KITS),lib/$(kit)/*/*.lib)))
comma := ,
missing = $(filter-out $(wildcard $(1)),$(1))
missing_files = $(if $(word 2,$(1)),$(words $(1)) files that are missing$(comma) such as $(firstword $(1)),$(1)$(comma) \
  which is missing)
report_inputs = $(if $(call missing,$(1)),echo "make: the reports read $(call missing_files,$(call missing,$(1))): \
  run 'make $(2)' first"; status=1;)

kit = $(word 1,$(subst /, ,$(1)))
corner = $(word 2,$(subst /, ,$(1)))
cell = $(word 3,$(subst /, ,$(1)))

# files that shape a kit's results; a code change needs `make clean`
DECKS := decks/cell.sp decks/arc_point.sp decks/pincap_point.sp
shaping = kits/$(1).toml signoff/$(1).limits.toml spec/accuracy.toml $(DECKS) build/stamps/$(1).stamp


.PHONY: lib install-lib merge mapping playback playback-sample scaling scaling-sample inversion wires wires-sample \
  wires-build-sample wires-check-sample wires-reduce-sample \
  reports signoff sample test unit bench fault-cell clean env FORCE
.DELETE_ON_ERROR:

# run every cell and corner, then list what was left out; the status says whether a run failed
lib: env
	$(MAKE) -k -j$(JOBS) $(foreach job,$(ALL),build/fit/$(job).json); status=$$?; \
	$(if $(NOT_RUN),,$(GRAZE) misses $(ALL) || status=1;) exit $$status

install-lib: env $(foreach job,$(ALL),build/fit/$(job).json)
	$(foreach job,$(ALL),$(GRAZE) install $(call kit,$(job)) $(call corner,$(job)) $(call cell,$(job)) &&) true
	$(GRAZE) misses $(ALL)

merge: env
	$(GRAZE) merge sky130 $(SKY130_CORNERS)
	$(GRAZE) merge sg13g2 $(SG13G2_CORNERS)

# map the comparator to the released library and the candidate (lib/ overlaid with rebuilt cells) of every
# corner; graze map names a corner with no installed cell as not run, and fails a missing library of any other
RELEASED := $(foreach corner,$(SKY130_CORNERS),build/lib/sky130/$(corner).lib) \
  $(foreach corner,$(SG13G2_CORNERS),build/lib/sg13g2/$(corner).lib)
mapping: merge
	$(GRAZE) merge --candidate sky130 $(SKY130_CORNERS)
	$(GRAZE) merge --candidate sg13g2 $(SG13G2_CORNERS)
	$(GRAZE) map $(RELEASED) $(patsubst build/lib/%,build/lib/candidate/%,$(RELEASED))

# play back the fitted driver of every installed cell at the kit corners
playback: env
	status=0; for job in $(KIT_JOBS); do test -f lib/$$job.lib || continue; \
	  $(GRAZE) playback $$(echo $$job | tr / ' ') || status=1; done; exit $$status

playback-sample: env
	$(foreach job,$(PLAYBACK_SAMPLE),$(GRAZE) playback $(subst /, ,$(job)) &&) true

# supply and temperature scaling with the inversion gate, one process a cell, then reports/inversion.md
scaling: env
	$(MAKE) -k -j$(JOBS) $(foreach job,$(SCALING),build/scaling/$(job).json); status=$$?; \
	$(if $(NOT_RUN),,$(GRAZE) scaled $(SCALING) || status=1;) exit $$status

inversion: env
	$(GRAZE) inversion sky130 sg13g2

scaling-sample: env
	$(MAKE) $(foreach job,$(SCALING_SAMPLE),build/scaling/$(job).json)
	$(GRAZE) scaled $(SCALING_SAMPLE)

WIRES_LEFT_OUT = $(if $(filter-out $(WIRE_KITS),$(KITS)),make: reports/wires.md is left as it is \
  because WIRE_KITS leaves out $(filter-out $(WIRE_KITS),$(KITS)))

# test wires of each kit in WIRE_KITS: per-unit R and C, SPEF of every net at every corner, the wire check, and
# every net against its own ladder at the reduction corners (read from the fits of `make lib`);
# reports/wires.md covers every kit, so only a run of every kit rewrites it
wires: merge
	$(foreach kit,$(WIRE_KITS),$(GRAZE) wires-perunit $(kit) && $(GRAZE) spef $(kit) &&) true
	status=0; $(foreach kit,$(WIRE_KITS),$(GRAZE) wires-check $(kit) || status=1; \
	  $(GRAZE) reduce $(kit) || status=1; $(GRAZE) reduce-check $(kit) || status=1;) \
	$(if $(WIRES_LEFT_OUT),echo "$(WIRES_LEFT_OUT)";,$(GRAZE) wires-report $(KITS) || status=1;) exit $$status

# the sample nets alone: build them, then check them (a fault's build and command run these apart)
wires-sample: wires-build-sample
	$(MAKE) wires-check-sample

wires-build-sample: merge
	$(foreach kit,$(WIRE_KITS),$(GRAZE) wires-perunit $(kit) && $(GRAZE) spef $(kit) $(WIRE_SAMPLE_$(kit)) &&) true

wires-check-sample: env
	status=0; $(foreach kit,$(WIRE_KITS),$(GRAZE) wires-check $(kit) $(WIRE_SAMPLE_$(kit)) || status=1;) exit $$status

# the reduction gate on the sample, after the fits that it reads
wires-reduce-sample: wires-build-sample $(REDUCE_FITS)
	$(foreach kit,$(WIRE_KITS),$(GRAZE) spef $(kit) $(REDUCE_SAMPLE_$(kit)) && \
	  $(GRAZE) reduce $(call reduce_sample,$(kit)) &&) true
	status=0; $(foreach kit,$(WIRE_KITS),$(GRAZE) reduce-check $(call reduce_sample,$(kit)) || status=1;) exit $$status

signoff:
	signoff run signoff/sky130.toml
	signoff run signoff/sg13g2.toml

# stop with the target to run when a file that the reports read is missing, such as after `make test`
reports: env
	@status=0; \
	$(call report_inputs,$(foreach job,$(INSTALLED),build/checks/unseen/$(job).json build/fit/$(job).json),lib) \
	$(call report_inputs,$(foreach job,$(filter $(KIT_JOBS),$(INSTALLED)),build/checks/playback/$(job).json),playback) \
	$(call report_inputs,$(foreach kit,$(KITS),build/signoff/$(kit)/report.json),signoff) \
	exit $$status
	$(GRAZE) report $(KITS)

sample: env
	$(MAKE) -k -j$(JOBS) $(foreach job,$(SAMPLE),build/fit/$(job).json); status=$$?; \
	$(if $(NOT_RUN),,$(GRAZE) failures $(SAMPLE) || status=1;) exit $$status

unit: env
	$(PYTHON) -m pytest -v tests

test: sample mapping playback-sample scaling-sample wires-sample wires-reduce-sample unit

# CPU benchmark of the sample's cells against their budgets; not part of `make test`
bench: env $(foreach job,$(SAMPLE),build/sweeps/$(call kit,$(job))/probe/$(call cell,$(job)).json)
	$(GRAZE) bench $(SAMPLE)

# a planted fault's build: re-characterise FAULT_JOB (KIT/CORNER/CELL) and write it straight into lib/,
# past the install gate, so that signoff's arcs check reads the damaged tables
fault-cell: env
	test -f build/sweeps/$(call kit,$(FAULT_JOB))/probe/$(call cell,$(FAULT_JOB)).json || \
	  $(GRAZE) probe $(call kit,$(FAULT_JOB)) $(call cell,$(FAULT_JOB))
	$(GRAZE) sweep $(subst /, ,$(FAULT_JOB))
	$(GRAZE) liberty $(subst /, ,$(FAULT_JOB))
	cp build/lib/$(FAULT_JOB).lib lib/$(FAULT_JOB).lib

clean:
	rm -rf build/sweeps build/lib build/checks build/fit build/runs build/netlists build/stamps build/scaling \
	  build/wires build/spef build/failed build/models

# stop before any simulation when the project's Python is missing or incomplete
env:
	@test -x $(PYTHON) || { echo "make: $(PYTHON) is missing; set up the project with" \
	  "'python3 -m venv $(VENV) && $(VENV)/bin/pip install -e .'"; exit 1; }
	@$(PYTHON) -m grazespan.cli env

# kit stamps: always checked, rewritten only when a kit file or PDK_ROOT changes
build/stamps/sky130.stamp: FORCE | env
	$(GRAZE) stamp sky130 $(SKY130_CELLS)
build/stamps/sg13g2.stamp: FORCE | env
	$(GRAZE) stamp sg13g2 $(SG13G2_CELLS)

# per-cell rules: probe once a cell, then sweep, Liberty, unseen points and fit a corner
define probe_rule
build/sweeps/$(1)/probe/$(2).json: $(call shaping,$(1))
	$(GRAZE) probe $(1) $(2)
endef

define cell_rules
build/sweeps/$(1)/$(2)/$(3).json: build/sweeps/$(1)/probe/$(3).json $(call shaping,$(1))
	$(GRAZE) sweep $(1) $(2) $(3)
build/lib/$(1)/$(2)/$(3).lib: build/sweeps/$(1)/$(2)/$(3).json $(call shaping,$(1))
	$(GRAZE) liberty $(1) $(2) $(3)
build/checks/unseen/$(1)/$(2)/$(3).json: build/lib/$(1)/$(2)/$(3).lib $(call shaping,$(1))
	$(GRAZE) unseen $(1) $(2) $(3)
build/fit/$(1)/$(2)/$(3).json: build/checks/unseen/$(1)/$(2)/$(3).json $(call shaping,$(1))
	$(GRAZE) fit $(1) $(2) $(3)
endef

# scaling rules: a cell's study needs its fit at the typical kit corner
define scaling_rule
build/scaling/$(1)/$(3).json: build/fit/$(1)/$(2)/$(3).json $(call shaping,$(1))
	$(GRAZE) scale $(1) $(3)
endef

$(foreach cell,$(SKY130_CELLS),$(eval $(call probe_rule,sky130,$(cell))))
$(foreach cell,$(SG13G2_CELLS),$(eval $(call probe_rule,sg13g2,$(cell))))
$(foreach job,$(ALL),$(eval $(call cell_rules,$(call kit,$(job)),$(call corner,$(job)),$(call cell,$(job)))))
$(foreach cell,$(SKY130_CELLS),$(eval $(call scaling_rule,sky130,$(SKY130_TYPICAL),$(cell))))
$(foreach cell,$(SG13G2_CELLS),$(eval $(call scaling_rule,sg13g2,$(SG13G2_TYPICAL),$(cell))))
