* made-up tt parameters
.param vth_shift=0
