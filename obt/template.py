"""The 5.04 um row: fixed heights, tracks and keep-outs, all in nm (1 dbu = 1 nm)."""

from dataclasses import dataclass
from functools import lru_cache

from obt import rules

DBU = 0.001
HEIGHT = 5040
SITE = 480
SITE_NAME = "ObtSite"
M1_PITCH = 420
M1_OFFSET = 210
M2_PITCH = 480
M2_OFFSET = 240
RAIL_WIDTH = 480
TRACKS = HEIGHT // M1_PITCH

# The NWell edge sits on Metal1 track 5 (y = 2.31 um) so that the PMOS band is about 1.3 times the NMOS band.
NWELL_TRACK = 5


def nm(value_um):
    return int(round(value_um * 1000))


def um_text(value_nm):
    """nm as um text without trailing zeros, as LEF and reports print it."""
    text = f"{value_nm * DBU:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


@dataclass(frozen=True)
class Row:
    grid: int
    rail_width: int
    tap_activ_half: int
    tap_psd_half: int
    nwell_bottom: int
    nwell_top: int
    psd_bottom: int
    psd_top: int
    nmos_bottom: int
    nmos_top: int
    pmos_bottom: int
    pmos_top: int
    tap_cont_pitch: int
    nwell_overhang: int
    tap_psd_overhang: int
    edge_metal: int
    edge_activ: int
    edge_poly: int
    edge_pactiv: int

    @property
    def nmos_max_width(self):
        return self.nmos_top - self.nmos_bottom

    @property
    def pmos_max_width(self):
        return self.pmos_top - self.pmos_bottom


def snap_up(value, grid):
    return -(-value // grid) * grid


def derive(table):
    r = {name: nm(value) for name, value in table.items()}
    grid = r["grid"]

    # tap strips under the rails
    tap_activ_half = max(r["Cnt_a"] // 2 + r["Cnt_c"], snap_up(r["Act_a"], 2 * grid) // 2)
    tap_psd_half = max(tap_activ_half + r["pSD_c1"], r["Cnt_a"] // 2 + r["Cnt_g2"],
                       snap_up(r["pSD_a"], 2 * grid) // 2)

    # wells and implants; NWell and the tap pSD overhang the cell sides so that a row's end cell is closed
    nwell_bottom = M1_OFFSET + NWELL_TRACK * M1_PITCH
    ntap_bottom = HEIGHT - tap_activ_half
    nwell_top = HEIGHT + tap_activ_half + r["NW_e"]
    psd_bottom = nwell_bottom
    psd_top = ntap_bottom - r["pSD_d1"]

    # device bands
    nmos_bottom = max(tap_activ_half + r["Act_b"],
                      tap_psd_half + r["pSD_d"],
                      tap_psd_half + r["pSD_j"],
                      tap_activ_half + r["Gat_d"] + r["Gat_c"])
    nmos_top = min(nwell_bottom - r["NW_d"], psd_bottom - r["pSD_j"])
    pmos_bottom = max(nwell_bottom + r["NW_c"], psd_bottom + r["pSD_i"])
    pmos_top = min(psd_top - r["pSD_i"], psd_top - r["pSD_c"],
                   ntap_bottom - r["Act_b"], ntap_bottom - r["Gat_d"] - r["Gat_c"])

    return Row(
        grid=grid,
        rail_width=RAIL_WIDTH,
        tap_activ_half=tap_activ_half,
        tap_psd_half=tap_psd_half,
        nwell_bottom=nwell_bottom,
        nwell_top=nwell_top,
        psd_bottom=psd_bottom,
        psd_top=psd_top,
        nmos_bottom=nmos_bottom,
        nmos_top=nmos_top,
        pmos_bottom=pmos_bottom,
        pmos_top=pmos_top,
        tap_cont_pitch=SITE,
        nwell_overhang=r["NW_e"],
        tap_psd_overhang=r["pSD_c1"],
        edge_metal=snap_up(r["M1_b"], 2 * grid) // 2,
        edge_activ=snap_up(r["Act_b"], 2 * grid) // 2,
        edge_poly=snap_up(r["Gat_b"], 2 * grid) // 2,
        # the PMOS pSD band stops at the cell side, so a cell on its own needs pSD.c there
        edge_pactiv=r["pSD_c"],
    )


@lru_cache(maxsize=None)
def row():
    return derive(rules.load())


def m1_tracks():
    return [M1_OFFSET + k * M1_PITCH for k in range(TRACKS)]


def free_m1_tracks():
    half = RAIL_WIDTH // 2
    return [y for y in m1_tracks() if half < y < HEIGHT - half]


def m2_tracks(width):
    return [x for x in range(M2_OFFSET, width, M2_PITCH)]
