* LEVELS ABOVE THE LEAF CELLS
.include netlist/preserve_sram.spice
.include netlist/sram_array.spice
.include netlist/sram_bitslice.spice
.include netlist/sram_column_io.spice
.include netlist/sram_column.spice
