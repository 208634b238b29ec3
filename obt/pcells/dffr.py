"""Rising-edge D flip-flop with an active-low asynchronous reset RN, Q = 0 while RN is low."""

import math
from collections import defaultdict

import klayout.db as db

from obt import template
from obt.devices import C, Canvas, CellPCell, G, Placement, drawing_faults

# role: NMOS and PMOS width parameters, schematic devices, default widths (um)
ROLES = {
    "clock": ("wn_clock", "wp_clock", "MN0 MN1 / MP0 MP1", 1.18, 1.18),
    "input": ("wn_input", "wp_input", "MN2 / MP2", 0.57, 0.42),
    "nand": ("wn_nand", "wp_nand", "MN3 MN4 / MP3 MP4", 0.76, 0.76),
    "master": ("wn_master", "wp_master", "MN5 MN6 / MP5 MP6", 0.42, 0.42),
    "pass": ("wn_pass", "wp_pass", "MN7 / MP7", 1.30, 1.18),
    "slave": ("wn_slave", "wp_slave", "MN8 / MP8", 1.18, 1.18),
    "hold": ("wn_hold", "wp_hold", "MN9 MN10 MN11 / MP9 MP10 MP11", 0.30, 0.60),
    "q": ("wn_q", "wp_q", "MN12 / MP12", 0.64, 1.18),
    "qn": ("wn_qn", "wp_qn", "MN13 / MP13", 1.50, 1.94),
}


def pad_pitch(canvas, rise):
    """Closest two poly contact pads can sit along x when one is rise higher than the other."""
    rule = canvas.rule
    size = rule["Cnt_a"] + 2 * rule["Cnt_d"]
    gap = rise - size
    if gap >= rule["Gat_b"]:
        return 0
    across = rule["Gat_b"] if gap <= 0 else math.isqrt(rule["Gat_b"] ** 2 - gap ** 2 - 1) + 1
    return size + template.snap_up(across, canvas.row.grid)


def bridge(canvas, x, low, high, joins=()):
    """Poly from a contact at (x, low) up to one at (x, high), which carries a net under the Metal1
    tracks between. The Metal1 cover of each contact reaches over the straps at x = joins in its full
    height, so that no notch opens between them. Returns both covers."""
    rule = canvas.rule
    c = rule["Cnt_a"] // 2
    covers = []
    for y in (low, high):
        canvas.poly_contact(x, y)
        cover = (min([x - c] + [j - c for j in joins]), y - c - rule["M1_c1"],
                 max([x + c] + [j + c for j in joins]), y + c + rule["M1_c1"])
        canvas.box("Metal1", *cover)
        covers.append(cover)
    canvas.box("GatPoly", x - rule["Gat_a"] // 2, low, x + rule["Gat_a"] // 2, high)
    return covers


class Dffr(CellPCell):
    def __init__(self):
        super().__init__()
        for n_name, p_name, devices, wn, wp in ROLES.values():
            n_devices, p_devices = devices.split(" / ")
            self.param(n_name, self.TypeDouble, f"{n_devices} width (um)", default=wn)
            self.param(p_name, self.TypeDouble, f"{p_devices} width (um)", default=wp)

    def display_text_impl(self):
        return "DFFR(" + ", ".join(f"{role} {self.widths(role)[0]}/{self.widths(role)[1]}" for role in ROLES) + ")"

    def widths(self, role):
        n_name, p_name = ROLES[role][:2]
        return getattr(self, n_name), getattr(self, p_name)

    def draw(self):
        draw(self.layout, self.cell, {role: self.widths(role) for role in ROLES})


def columns(widths):
    """The clock inverters, and the rest of the cell, as columns (name, NMOS item, PMOS item)."""
    def gates(role, n_net, p_net):
        wn, wp = widths[role]
        return G(n_net, wn), G(p_net, wp)

    clock = [
        ("cp", C("CP"), C("CP")),
        ("cn_gate", *gates("clock", "CN", "CN")),
        ("clock_supply", C("VSS"), C("VDD")),
        ("clk_gate", *gates("clock", "CLK", "CLK")),
        ("cn", C("CN"), C("CN")),
    ]
    rest = [
        # input gate and master feedback, split at M
        ("d", C("D"), C("D")),
        ("input_gate", *gates("input", "CN", "CP")),
        ("m_input", C("M"), C("M")),
        ("m_master", C("M"), C("M")),
        ("master_gate", *gates("master", "CP", "CN")),
        ("mb_gate", *gates("master", "MB", "MB")),
        ("master_supply", C("VSS"), C("VDD")),
        # NAND of M and RN
        ("nand_left", C("VSS"), C("MB")),
        ("nand_rn", *gates("nand", "RN", "RN")),
        ("nand_vdd", None, C("VDD")),
        ("nand_m", *gates("nand", "M", "M")),
        ("mb_nand", C("MB"), C("MB")),
        # slave gate
        ("mb_pass", C("MB"), C("MB")),
        ("pass_gate", *gates("pass", "CP", "CN")),
        ("s_pass", C("S"), C("S")),
        # slave feedback, reset gate first
        ("hold_left", C("VSS"), C("N6")),
        ("hold_rn", *gates("hold", "RN", "RN")),
        ("hold_vdd", None, C("VDD")),
        ("hold_t", *gates("hold", "T", "T")),
        ("n6_right", None, C("N6")),
        ("hold_gate", *gates("hold", "CN", "CP")),
        ("s_hold", C("S"), C("S")),
        # Q, slave inverter, QN
        ("q_supply", C("VSS"), C("VDD")),
        ("q_gate", *gates("q", "S", "S")),
        ("q", C("Q"), C("Q")),
        ("slave_supply", C("VSS"), C("VDD")),
        ("slave_gate", *gates("slave", "S", "S")),
        ("t", C("T"), C("T")),
        ("qn_supply", C("VSS"), C("VDD")),
        ("qn_gate", *gates("qn", "T", "T")),
        ("qn", C("QN"), C("QN")),
    ]
    return clock, rest


def draw(layout, cell, widths):
    """The flop on cell, with the widths of each role as (NMOS, PMOS) in um."""
    rule, row = Canvas.rules(), template.row()
    c, half, space = rule["Cnt_a"] // 2, rule["M1_a"] // 2, rule["M1_b"]
    landing_half = rule["V1_a"] // 2 + rule["V1_c1"]
    landing_height = rule["V1_a"] + 2 * rule["V1_c"]

    # centre distances: a contact cover or wire that keeps M1.b from a strap, and a poly contact pad
    # that keeps Gat.d and Cnt.e from the edge of an island whatever its width
    off_strap = c + space + c
    off_island = max(c + rule["Cnt_d"] + rule["Gat_d"], c + rule["Cnt_e"])

    # Metal1: T3 and T8 carry the local nets, T4 and T7 CN, T5 and T6 CP; T6 also carries CLK and
    # RN where CP keeps to T5.
    tracks = template.m1_tracks()
    y3, y4, y5, y6, y7, y8 = tracks[3:9]

    # Offsets from the clock inverters' left Activ edge. The D bridge keeps clear of the islands on
    # both sides, so that their widths do not move it.
    clock, rest = columns(widths)
    clock_plan = Placement([column[1:] for column in clock], rule, row)
    rest_plan = Placement([column[1:] for column in rest], rule, row)
    clock_edge, rest_edge = clock_plan.extent("n"), rest_plan.extent("n")
    cn = clock_plan.x[-1] - clock_edge[0]
    d_bridge = cn + max(off_strap, clock_edge[1] - clock_plan.x[-1] + off_island)
    rest_left = d_bridge + off_island
    m_input = rest_left + rest_plan.x[[name for name, _, _ in rest].index("m_input")] - rest_edge[0]
    right = rest_left + rest_edge[1] - rest_edge[0]

    # the cell starts where D's Via1 landing on T3 meets a Metal2 track between the bridge and M
    low = d_bridge - c + landing_half
    high = m_input - half - space - landing_half
    starts = [start for start in range(row.edge_pactiv, row.edge_pactiv + template.M2_PITCH, row.grid)
              if any(start + low <= track <= start + high for track in template.m2_tracks(start + high + 1))]
    if not starts:
        raise ValueError("D finds no Metal2 track between its bridge and M")
    left = starts[0]
    canvas = Canvas(layout, cell, template.snap_up(left + right + row.edge_pactiv, template.SITE))
    canvas.base()
    reach = canvas.pad_reach
    apart = pad_pitch(canvas, tracks[1] - tracks[0])

    placed, nets = {}, {}
    for plan, edge in ((clock, left), (rest, left + rest_left)):
        where = canvas.place([column[1:] for column in plan], left=edge)
        for i, (name, n_item, p_item) in enumerate(plan):
            placed[name] = (where, i)
            nets[name] = {"n": n_item.net if n_item else None, "p": p_item.net if p_item else None}
    x = {name: where.x[i] for name, (where, i) in placed.items()}

    # Metal1 by net, to find shorts that a wide device's strap could make
    metal = defaultdict(db.Region)
    rail = row.rail_width // 2
    metal["VSS"].insert(db.Box(0, -rail, canvas.width, rail))
    metal["VDD"].insert(db.Box(0, template.HEIGHT - rail, canvas.width, template.HEIGHT + rail))

    def keep(net, *boxes):
        for box in boxes:
            metal[net].insert(db.Box(*box))

    def strap(name, side, to=None):
        where, i = placed[name]
        keep(nets[name][side], canvas.diffusion_strap(where, i, side, to=to))

    def pad(name, y, dx=0, side="n", across=False):
        where, i = placed[name]
        cover = canvas.gate_pad(where, i, side, y, dx=dx, across=across)
        keep(nets[name][side], cover)
        return cover

    def wire(net, points, width=None):
        keep(net, *canvas.wire(points, width=width))

    def pin(net, x_pin, y):
        keep(net, canvas.landing_pin(net, x_pin, y))

    # supplies
    for name in ("clock_supply", "master_supply", "nand_left", "hold_left", "q_supply", "slave_supply",
                 "qn_supply"):
        strap(name, "n", to=0)
    for name in ("clock_supply", "master_supply", "nand_vdd", "hold_vdd", "q_supply", "slave_supply",
                 "qn_supply"):
        strap(name, "p", to=template.HEIGHT)

    # CP on T5 and T6
    strap("cp", "n", to=y6)
    strap("cp", "p", to=y5)
    wire("CP", [(x["cp"], y5), (x["hold_vdd"], y5), (x["hold_vdd"], y6), (x["hold_gate"], y6)])
    wire("CP", [(x["d"], y5), (x["d"], y6), (x["input_gate"], y6)])

    # CN on T4 and T7
    cn_x = x["cn_gate"] + reach
    pad("cn_gate", y4, dx=reach)
    pad("cn_gate", y7, dx=reach)
    strap("cn", "n", to=y4)
    strap("cn", "p", to=y7)
    wire("CN", [(cn_x, y4), (x["hold_gate"], y4)])
    wire("CN", [(cn_x, y7), (x["pass_gate"], y7)])

    # CLK on T6
    clk_pad = pad("clk_gate", y6, dx=reach, across=True)
    clk_bar = (x["cp"] + half + space, y6 - half, x["d"] - half - space, y6 + half)
    clk_x = canvas.landing_x(clk_bar, y6, x["clk_gate"])
    clk_landing = canvas.via_landing(clk_x, y6)
    clk_left = min(clk_landing[0], clk_pad[0])
    clk_right = max(clk_landing[2], clk_pad[2], clk_left + canvas.min_length(landing_height))
    canvas.box("Metal1", clk_left, clk_landing[1], clk_right, clk_landing[3])
    keep("CLK", (clk_left, clk_landing[1], clk_right, clk_landing[3]))
    pin("CLK", clk_x, y6)

    # D bridge
    d_x = left + d_bridge
    keep("D", *bridge(canvas, d_x, y3, y8, joins=[x["d"]]))
    strap("d", "n", to=y3)
    strap("d", "p", to=y8)
    d_bar = (d_x - c, y3 - half, x["m_input"] - half - space, y3 + half)
    d_pin = canvas.landing_x(d_bar, y3, x["d"])
    wire("D", [(x["d"], y3), (d_pin, y3)], width=landing_height)
    pin("D", d_pin, y3)

    # input gate
    pad("input_gate", y4, across=True)
    pad("input_gate", y6, side="p", across=True)

    # The M bridge's pads sit one track off the pads of the gates on either side, so it keeps Gat.b
    # corner to corner from both.
    m_x = x["input_gate"] + apart
    if m_x > x["master_gate"] - reach - apart:
        raise ValueError("no room for the M bridge between the input gate and the feedback")
    keep("M", *bridge(canvas, m_x, y3, y8, joins=[x["m_input"], x["m_master"]]))
    for name in ("m_input", "m_master"):
        strap(name, "n", to=y3)
        strap(name, "p", to=y8)
    wire("M", [(x["m_master"], y3), (x["nand_m"] - reach, y3)])

    # master feedback
    pad("master_gate", y5, dx=-reach, across=True)
    pad("master_gate", y7, dx=-reach, side="p", across=True)
    pad("mb_gate", y8, dx=reach, side="p", across=True)

    # NAND
    pad("nand_rn", y6, across=True)
    pad("nand_m", y3, dx=-reach)
    strap("nand_left", "p", to=y8)

    # The MB bridge leans to the NAND and keeps clear of the slave gate's diffusion, so that the
    # slave gate may widen.
    mb_x = min((x["mb_nand"] + x["mb_pass"]) // 2, x["mb_pass"] - c - rule["Cnt_c"] - off_island)
    keep("MB", *bridge(canvas, mb_x, y3, y8, joins=[x["mb_nand"], x["mb_pass"]]))
    for name in ("mb_nand", "mb_pass"):
        strap(name, "n", to=y3)
        strap(name, "p", to=y8)
    wire("MB", [(x["mb_gate"] + reach, y8), (x["mb_nand"], y8)])

    # slave gate
    pad("pass_gate", y5, across=True)
    pad("pass_gate", y7, side="p", across=True)

    # S to both ends of the Q gate, changing tracks in the gaps between the islands
    s_drop = (x["s_pass"] + x["hold_left"]) // 2 - reach
    s_rise = x["q_supply"] - off_strap
    for name in ("s_pass", "s_hold"):
        strap(name, "n", to=y3)
    strap("s_pass", "p", to=y8)
    strap("s_hold", "p", to=y7)
    wire("S", [(x["s_pass"], y3), (s_rise, y3), (s_rise, y4), (x["q_gate"] - reach, y4)])
    wire("S", [(x["s_pass"], y8), (s_drop, y8), (s_drop, y7), (x["q_gate"] - reach, y7)])

    # RN on T6
    rn_end = x["hold_rn"] - reach
    wire("RN", [(x["nand_rn"], y6), (rn_end, y6)])
    rn_bar = (x["nand_rn"], y6 - half, rn_end, y6 + half)
    pin("RN", canvas.landing_x(rn_bar, y6, (x["nand_rn"] + rn_end) // 2), y6)

    # slave feedback; the CN and CP pads step right to keep Gat.b from the T pad a track away
    pad("hold_rn", y6, dx=-reach)
    pad("hold_t", y5, dx=reach)
    hold_dx = max(0, x["hold_t"] + reach + apart - x["hold_gate"])
    pad("hold_gate", y4, dx=hold_dx, across=True)
    pad("hold_gate", y6, dx=hold_dx, side="p", across=True)
    strap("hold_left", "p", to=y8)
    strap("n6_right", "p", to=y8)
    wire("N6", [(x["hold_left"], y8), (x["n6_right"], y8)])

    # Q gate, S on T6 to the slave inverter
    pad("q_gate", y4, dx=-reach)
    pad("q_gate", y7, dx=-reach, side="p")
    wire("S", [(x["q_gate"] - reach, y7), (x["q_gate"] - reach, y6), (x["slave_gate"] - reach, y6)])

    # Q bridge, a track off the slave inverter's pad
    q_x = x["slave_gate"] - reach - apart
    keep("Q", *bridge(canvas, q_x, y4, y7, joins=[x["q"]]))
    strap("q", "n", to=y4)
    strap("q", "p", to=y7)
    q_bar = (x["q"] - half, y4 - half, x["t"] - half - space, y4 + half)
    q_pin = canvas.landing_x(q_bar, y4, q_x)
    wire("Q", [(q_x, y4), (q_pin, y4)], width=landing_height)
    pin("Q", q_pin, y4)

    # slave inverter, T on T5
    pad("slave_gate", y6, dx=-reach)
    strap("t", "n", to=y5)
    strap("t", "p", to=y5)
    wire("T", [(x["hold_t"] + reach, y5), (x["qn_gate"] - reach, y5)])

    # QN
    pad("qn_gate", y5, dx=-reach)
    strap("qn", "n", to=y4)
    strap("qn", "p", to=y4)
    pin("QN", min(template.m2_tracks(canvas.width), key=lambda track: abs(track - x["qn"])), y4)

    gates = sum(isinstance(item, G) for plan in (clock, rest) for column in plan for item in column[1:])
    faults = drawing_faults(canvas, gates, metal)
    if faults:
        raise ValueError(f"these widths leave no room for the routing: {', '.join(faults)}")
