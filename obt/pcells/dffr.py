"""DFFR cell, not drawn yet."""

from obt.devices import CellPCell


class Dffr(CellPCell):
    def draw(self):
        raise NotImplementedError("DFFR is not drawn yet")
