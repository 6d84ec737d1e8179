"""Offset trim bank (4-bit magnitude + sign, NMOS varactors on the drain nodes) and its calibration."""
