"""Measurements on ngspice results for the goomix benches."""
