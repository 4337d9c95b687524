"""Charge-per-cycle model of the semicap-trim readout and its calibration search."""
