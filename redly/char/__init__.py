"""Characterisation from our own ngspice runs on Magic-extracted netlists."""
