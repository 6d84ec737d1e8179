"""A rows x cols array of our 6T cells (fs_bitcell) with its column periphery (precharge + equaliser,
drawn write driver, fs_sense_amp per column) and shared wordline drivers, and the transistor-level
write/read pattern test on it (pattern.py: solid 0/1, checkerboard, inverse checkerboard, March C-)."""
