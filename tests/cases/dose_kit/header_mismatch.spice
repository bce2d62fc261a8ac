* run at tt with mismatch
.lib corner.lib mos_tt_mismatch
