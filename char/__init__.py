"""Characterisation of the snowfield-guard cells with ngspice, and the Liberty and Verilog views made from it."""
