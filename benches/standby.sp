whole macro asleep from a set idle state, then woken and read back

.include benches/macro_schematic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/stim/standby.spice
.include benches/macro_fixture.spice
.include benches/standby_control.spice
.end
