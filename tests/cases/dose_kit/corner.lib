* corners of a small model set in the layout of the kit's own
.LIB mos_tt
.param vth_shift=0
.include mod.lib
.ENDL mos_tt

.LIB mos_tt_mismatch
.param vth_shift=0
.include mod_mismatch.lib
.ENDL mos_tt_mismatch
