"""Periphery tile: C columns of sense amp (fs_sense_amp) + offset-trim bank (fs_trim_bank), the SAE bus,
the supply rails and the pins; schematic (netlist.py) and layout generator + sign-off (layout.py)."""
