The whole March C- from the controller through d_cosim on the macro

.include benches/macro_schematic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/stim/march_full.spice
.include benches/macro_fixture.spice
.include benches/march_controller.spice
.include benches/pattern_control.spice
.include benches/march_count.spice
.end
