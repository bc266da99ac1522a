"""cavaz: sizing, netlist and layout generator for the azcomp comparator."""

__version__ = "0.1.0"
