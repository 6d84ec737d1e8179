"""fast-strobe: a read-timing periphery compiler for SKY130 SRAM blocks."""
__version__ = "0.1.0"
