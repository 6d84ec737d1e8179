"""Offset trim bank (4-bit magnitude + sign, PMOS varactors on the drain nodes) and its calibration."""
