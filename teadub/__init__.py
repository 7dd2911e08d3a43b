"""Teadub measurements on ngspice results."""
