"""Read path around one bitline column: the column (N fs_bitcell cells, precharge + equaliser, wordline
drivers, write driver, fs_sense_amp), the replica column that times SAE (k of N replica cells pulling
RBL down, RBL loaded like the bitline, RBL inverter + SAE buffer), and the benches that close the loop
through the read timing controller (rtl/timing_ctrl.v in ngspice through d_cosim). Schematic level."""
