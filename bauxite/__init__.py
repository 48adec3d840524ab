"""Measurement and netlist code of the bauxite-biquad benches."""
