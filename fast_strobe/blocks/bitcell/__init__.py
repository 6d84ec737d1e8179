"""Our own 6T SRAM bitcell (regular sky130 1.8 V devices, no kit SRAM cell): params, schematic,
margin benches (hold/read SNM, write margin, read current, bitline capacitance), and the layout
generator (layout.py: leaf, tap row, column tile, sign-off; column netlist column.sp.j2)."""
