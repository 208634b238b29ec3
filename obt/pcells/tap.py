"""TAP: one site of rails, tap strips and wells."""

from obt import template
from obt.devices import Canvas, CellPCell


class Tap(CellPCell):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)

    def display_text_impl(self):
        return f"TAP({self.sites})"

    def draw(self):
        canvas = Canvas(self.layout, self.cell, self.sites * template.SITE)
        canvas.base()
