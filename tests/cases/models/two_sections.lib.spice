* Made-up model library with two sections, for the one-section copy tests

.lib tt
.param corner_factor=1
.include continuous/params_tt.spice
.lib continuous/shared.lib.spice nom
.endl tt

.lib ss
.param corner_factor=1
.include continuous/params_ss.spice
.endl ss
