March C- controller through d_cosim, up(w0) then up(r0, w1) on the macro

.include benches/macro_schematic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/stim/march.spice
.include benches/macro_fixture.spice
.include benches/march_controller.spice
.include benches/pattern_control.spice
.include benches/march_count.spice
.end
