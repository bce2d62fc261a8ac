short write and read of both columns of every bit, unstressed

.include benches/macro_schematic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/stim/smoke.spice
.include benches/macro_fixture.spice
.include benches/pattern_control.spice
.end
