"""MUX2 cell, not drawn yet."""

from obt.devices import CellPCell


class Mux2(CellPCell):
    def draw(self):
        raise NotImplementedError("MUX2 is not drawn yet")
