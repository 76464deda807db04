# graze-span jobs

VENV ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
GRAZE ?= $(PYTHON) -m grazespan.cli
JOBS ?= $(shell nproc)
export TMPDIR ?= /tmp

SKY130_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
SKY130_CELLS := sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__inv_1
SG13G2_CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
SG13G2_CELLS := sg13g2_inv_4

# the fixed CI sample that [[rebuilt]] compares with lib/
SAMPLE := sky130/tt_025C_1v80/sky130_fd_sc_hd__clkbuf_4 sg13g2/typ_1p20V_25C/sg13g2_inv_4

jobs = $(foreach corner,$(2),$(foreach cell,$(3),$(1)/$(corner)/$(cell)))
ALL := $(call jobs,sky130,$(SKY130_CORNERS),$(SKY130_CELLS)) $(call jobs,sg13g2,$(SG13G2_CORNERS),$(SG13G2_CELLS))

kit = $(word 1,$(subst /, ,$(1)))
corner = $(word 2,$(subst /, ,$(1)))
cell = $(word 3,$(subst /, ,$(1)))

.PHONY: lib install-lib merge reports signoff sample test unit clean
.DELETE_ON_ERROR:

lib:
	$(MAKE) -j$(JOBS) $(foreach job,$(ALL),build/fit/$(job).json)

install-lib: $(foreach job,$(ALL),build/checks/unseen/$(job).json)
	$(foreach job,$(ALL),$(GRAZE) install $(call kit,$(job)) $(call corner,$(job)) $(call cell,$(job)) &&) true
	$(GRAZE) misses

merge:
	$(GRAZE) merge sky130 $(SKY130_CORNERS)
	$(GRAZE) merge sg13g2 $(SG13G2_CORNERS)

signoff:
	signoff run signoff/sky130.toml
	signoff run signoff/sg13g2.toml

reports:
	$(GRAZE) report sky130 sg13g2

sample:
	$(MAKE) -j$(JOBS) $(foreach job,$(SAMPLE),build/fit/$(job).json)

unit:
	$(PYTHON) -m pytest -v tests

test: sample unit

clean:
	rm -rf build/sweeps build/lib build/checks build/fit build/runs build/netlists

# per-cell rules: probe once a cell, then sweep, Liberty, unseen points and fit a corner
define probe_rule
build/sweeps/$(1)/probe/$(2).json:
	$(GRAZE) probe $(1) $(2)
endef

define cell_rules
build/sweeps/$(1)/$(2)/$(3).json: build/sweeps/$(1)/probe/$(3).json
	$(GRAZE) sweep $(1) $(2) $(3)
build/lib/$(1)/$(2)/$(3).lib: build/sweeps/$(1)/$(2)/$(3).json
	$(GRAZE) liberty $(1) $(2) $(3)
build/checks/unseen/$(1)/$(2)/$(3).json: build/lib/$(1)/$(2)/$(3).lib
	$(GRAZE) unseen $(1) $(2) $(3)
build/fit/$(1)/$(2)/$(3).json: build/checks/unseen/$(1)/$(2)/$(3).json
	$(GRAZE) fit $(1) $(2) $(3)
endef

$(foreach cell,$(SKY130_CELLS),$(eval $(call probe_rule,sky130,$(cell))))
$(foreach cell,$(SG13G2_CELLS),$(eval $(call probe_rule,sg13g2,$(cell))))
$(foreach job,$(ALL),$(eval $(call cell_rules,$(call kit,$(job)),$(call corner,$(job)),$(call cell,$(job)))))
