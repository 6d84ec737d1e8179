"""Views of the compiled macro: LEF, Liberty, Verilog, datasheet."""
