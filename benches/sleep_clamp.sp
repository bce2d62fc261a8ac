clamp of the array's VSS_CELL on the macro's sleep load, unstressed

.include cells/sram_cell.spice
.include cells/sram_precharge.spice
.include cells/sram_colmux.spice
.include cells/sram_sleep.spice
.include cells/sram_vss_clamp.spice
.include netlist/sram_column.spice
.include benches/sleep_array.spice
.include benches/sleep_fixture.spice
.include benches/clamp_control.spice
.end
