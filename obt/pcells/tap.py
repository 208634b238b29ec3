"""TAP: one site of rails, tap strips and wells."""

import klayout.db as db

from obt import template
from obt.devices import Canvas


class Tap(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)

    def display_text_impl(self):
        return f"TAP({self.sites})"

    def produce_impl(self):
        canvas = Canvas(self.layout, self.cell, self.sites * template.SITE)
        canvas.base()
