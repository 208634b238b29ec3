"""Characteriser of the OBT cells: ngspice on the extracted netlists, Liberty at each corner."""
