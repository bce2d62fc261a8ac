* LEVELS ABOVE THE LEAF CELLS
* The column and column io come from sign-off, extracted from their layouts.
.include netlist/preserve_sram.spice
.include netlist/sram_array.spice
.include netlist/sram_bitslice.spice
