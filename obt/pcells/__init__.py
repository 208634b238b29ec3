"""The OBT PCell library."""

import klayout.db as db

from obt.pcells.buf import Buffer
from obt.pcells.dffr import Dffr
from obt.pcells.inv import Inverter
from obt.pcells.mux2 import Mux2
from obt.pcells.sdffr import Sdffr
from obt.pcells.tap import Tap
from obt.pcells.tie import Tie
from obt.pcells.xor2 import Xor2

LIBRARY = "OBT"

# cell name -> (PCell, parameters)
CELLS = {
    "INV_X1": ("INV", {"fingers": 1, "wn": 0.74, "wp": 1.12}),
    "TAP": ("TAP", {}),
    "INV_X4": ("INV", {"fingers": 3, "wn": 1.0, "wp": 1.5}),
    "FILL_X1": ("TAP", {"sites": 1}),
    "FILL_X4": ("TAP", {"sites": 4}),
    "XOR2_X1": ("XOR2", {"wn_nor": 0.42, "wp_nor": 0.84, "wn_aoi": 0.74, "wp_aoi": 1.12}),
    "DFFR_X1": ("DFFR", {"wn_clock": 1.18, "wp_clock": 1.18, "wn_input": 0.57, "wp_input": 0.42, "wn_nand": 0.76,
                         "wp_nand": 0.76, "wn_master": 0.42, "wp_master": 0.42, "wn_pass": 1.30, "wp_pass": 1.18,
                         "wn_slave": 1.18, "wp_slave": 1.18, "wn_hold": 0.30, "wp_hold": 0.60, "wn_q": 0.64,
                         "wp_q": 1.18, "wn_qn": 1.50, "wp_qn": 1.94}),
    "MUX2_X1": ("MUX2", {"wn": 0.74, "wp": 1.12, "wn_sel": 0.57, "wp_sel": 0.64, "wn_out": 0.74, "wp_out": 1.12}),
    "TIEHI": ("TIE", {"high": True, "wn": 0.42, "wp": 1.94, "driven": True}),
    "TIELO": ("TIE", {"high": False, "wn": 0.74, "wp": 0.42}),
    "BUF_X8": ("BUF", {"fingers_in": 2, "wn_in": 1.0, "wp_in": 1.5, "fingers_out": 6, "wn_out": 1.0, "wp_out": 1.5}),
    "SDFFR_X1": ("SDFFR", {"wn_branch": 0.74, "wp_branch": 1.12, "wn_select": 0.57, "wp_select": 0.64, "wn_mux": 0.74,
                           "wp_mux": 1.12, "wn_clock": 1.18, "wp_clock": 1.18, "wn_input": 0.57, "wp_input": 0.42,
                           "wn_nand": 0.76, "wp_nand": 0.76, "wn_master": 0.42, "wp_master": 0.42, "wn_pass": 1.30,
                           "wp_pass": 1.18, "wn_slave": 1.18, "wp_slave": 1.18, "wn_hold": 0.30, "wp_hold": 0.60,
                           "wn_q": 0.64, "wp_q": 1.18, "wn_qn": 1.50, "wp_qn": 1.94}),
}


class ObtLibrary(db.Library):
    def __init__(self):
        self.description = "OBT cells for SG13G2 on a 5.04 um row"
        self.layout().dbu = 0.001
        self.layout().register_pcell("INV", Inverter())
        self.layout().register_pcell("TAP", Tap())
        self.layout().register_pcell("XOR2", Xor2())
        self.layout().register_pcell("MUX2", Mux2())
        self.layout().register_pcell("DFFR", Dffr())
        self.layout().register_pcell("TIE", Tie())
        self.layout().register_pcell("BUF", Buffer())
        self.layout().register_pcell("SDFFR", Sdffr())
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        _library = ObtLibrary()
    return _library


def make(layout, name):
    """A static copy of the listed cell, flattened into `layout` under its own name."""
    pcell, params = CELLS[name]
    library()
    variant = layout.create_cell(pcell, LIBRARY, params)
    # KLayout reports a failing produce_impl only as an empty cell
    if variant is None or variant.bbox().empty() or variant.bbox().area() == 0:
        raise RuntimeError(f"PCell {pcell} of {LIBRARY} did not produce {name}")
    # the proxy may hold the name, so the static copy is renamed once the proxy is gone
    cell = layout.create_cell(name + "_static")
    cell.copy_tree(variant)
    layout.delete_cell(variant.cell_index())
    cell.name = name
    return cell
