"""Blams: one DQ bit slice of a GDDR-style memory PHY on IHP SG13G2.

This package holds the project's own bench code: the ngspice runner (run folders,
corner headers), the PRBS-7 convention and the measurements that the benches print.
"""
