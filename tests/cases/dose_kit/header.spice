* run at tt
.lib corner.lib mos_tt
.option klu
.temp 25
