alternating read and write over every word at 50 MHz

.include benches/macro_schematic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/stim/power.spice
.include benches/macro_fixture.spice
.include benches/power_control.spice
.end
