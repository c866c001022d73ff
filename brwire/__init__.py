"""Characterisation of sky130 cells in ngspice and models of cells driving long wires."""

__version__ = "0.1.0"
