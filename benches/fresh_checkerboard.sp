checkerboard and inverse at 50 MHz, unstressed

.include benches/macro_schematic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/stim/checkerboard.spice
.include benches/macro_fixture.spice
.include benches/pattern_control.spice
.end
