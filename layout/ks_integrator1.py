import os
import sys
from collections import defaultdict

import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ks_integrator1.gds"
LAYER = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20), mcon=(67, 44),
             m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44), m4=(71, 20),
             nsdm=(93, 44), psdm=(94, 20), npc=(95, 20), rpm=(86, 20), polyres=(66, 13), capm=(89, 44))
TEXT = {"m3": (70, 5), "m4": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ks_integrator1")


# shapes on the 5 nm grid

def g(v):
    return round(v / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1, y0, y1 = sorted((g(x0), g(x1))) + sorted((g(y0), g(y1)))
    top.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(x0, y0, x1, y1))


def square(layer, x, y, size, height=None):
    box(layer, x - size / 2, y - (height or size) / 2, x + size / 2, y + (height or size) / 2)


def label(net, layer, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(net, g(x), g(y)))


# contact and via stacks: layer below, its cut, cut size, landing pad
CUTS = {"poly": ("licon", 0.17, 0.37), "li": ("mcon", 0.17, 0.33), "m1": ("via1", 0.15, 0.32),
        "m2": ("via2", 0.20, 0.38), "m3": ("via3", 0.20, 0.40)}
UP = {"poly": "li", "li": "m1", "m1": "m2", "m2": "m3", "m3": "m4"}


def stack(x, y, lo, hi):
    while lo != hi:
        cut, size, pad = CUTS[lo]
        square(cut, x, y, size)
        square(lo, x, y, pad, 0.6 if lo in ("m3", "m4") else None)  # met3 and met4 pads keep the least area
        if lo == "poly":
            square("npc", x, y, 0.37)
        lo = UP[lo]
        square(lo, x, y, CUTS.get(lo, (0, 0, 0.4))[2], 0.6 if lo in ("m3", "m4") else None)


def pad(x, y):
    square("m1", x, y, 0.32), square("via1", x, y, 0.15), square("m2", x, y, 0.32)


# wiring: met2 stubs from terminals to met3 tracks in channels, met4 risers between channels.
# Every wire is kept with its net, and wires of two nets that come too close stop the script.

WIRES = defaultdict(list)
CHANNELS = []


def wire(layer, net, x0, y0, x1, y1):
    box(layer, x0, y0, x1, y1)
    WIRES[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))


class Channel:
    """Met3 tracks on a 0.7 um pitch from y_top down, a row for each net or for a tuple of nets side by side."""

    def __init__(self, y_top, rows):
        self.y, self.xs = {}, defaultdict(list)
        for n, row in enumerate(rows):
            for net in (row if isinstance(row, tuple) else (row,)):
                self.y[net] = y_top - 0.35 - 0.7 * n
        self.bottom = y_top - 0.7 * len(rows)
        CHANNELS.append(self)

    def draw(self, reach):
        for net, xs in self.xs.items():
            x0, x1 = min(xs + list(reach.get(net, ()))) - 0.3, max(xs + list(reach.get(net, ()))) + 0.3
            wire("m3", net, max(x0, 0.0), self.y[net] - 0.2, min(x1, WIDTH), self.y[net] + 0.2)


def stub(x, y, channel, net):
    track = channel.y[net]
    end = track + (0.2 if track > y else -0.2)
    wire("m2", net, x - 0.16, min(y, end), x + 0.16, max(y, end))
    square("via2", x, track, 0.2)
    channel.xs[net].append(x)


def riser(x, net, *channels):
    ys = [channel.y[net] for channel in channels]
    wire("m4", net, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    for channel in channels:
        square("via3", x, channel.y[net], 0.2)
        channel.xs[net].append(x)


def check_wires():
    space = {"m2": 0.14, "m3": 0.3, "m4": 0.3}
    for layer, wires in WIRES.items():
        wires, gap = sorted(wires), space[layer] - 1e-6
        for n, a in enumerate(wires):
            for b in wires[n + 1:]:
                if b[0] >= a[2] + gap:
                    break
                if a[4] != b[4] and b[1] < a[3] + gap and a[1] < b[3] + gap:
                    raise SystemExit(f"{layer}: {a[4]} at {a[:4]} meets {b[4]} at {b[:4]}")


# transistors

SD = 0.55  # source/drain stripe


def mos(x, y, w, l, sds, gates, pads="top", heads="bottom", bars=None, transpose=False, sd=SD):
    """A diffusion strip from (x, y) with vertical gates of length l and width w.

    sds names the n + 1 source/drain stripes and gates the n gates. Each stripe gets a via1 pad at its top or
    bottom end, each gate a contact head above or below the strip, but the gates of a net in bars
    {net: (side, [gate index])} join a poly bar on that side, contacted over the listed gates. transpose swaps
    x and y, for long units whose gate runs across the page. Returns (net, kind, pad x, pad y, stripe corners).
    """
    bars = bars or {}
    terminals = []

    def put(layer, x0, y0, x1, y1):
        if transpose:
            x0, y0, x1, y1 = y0, x0, y1, x1
        box(layer, x + x0, y + y0, x + x1, y + y1)

    def at(u, v):
        return (x + v, y + u) if transpose else (x + u, y + v)

    def contact(u, v, net):
        px, py = at(u, v)
        stack(px, py, "poly", "m1")
        pad(px, py)
        terminals.append((net, "g", px, py, None))

    put("diff", 0, 0, (len(gates) + 1) * sd + len(gates) * l, w)
    count = max(1, int((w - 0.29) // 0.34) + 1)
    first = (w - (count * 0.34 - 0.17)) / 2
    for k, net in enumerate(sds):
        c = k * (sd + l) + sd / 2
        for m in range(count):
            put("licon", c - 0.085, first + m * 0.34, c + 0.085, first + m * 0.34 + 0.17)
        li0, li1 = min(first - 0.08, w / 2 - 0.17), max(first + count * 0.34 - 0.09, w / 2 + 0.17)
        put("li", c - 0.085, li0, c + 0.085, li1)
        mcons = max(1, int((li1 - li0 - 0.17) // 0.36) + 1)
        m0 = (li0 + li1 - (mcons * 0.36 - 0.19)) / 2
        for m in range(mcons):
            put("mcon", c - 0.085, m0 + m * 0.36, c + 0.085, m0 + m * 0.36 + 0.17)
        put("m1", c - 0.115, m0 - 0.06, c + 0.115, m0 + mcons * 0.36 - 0.13)
        px, py = at(c, w / 2 if w < 0.8 else w - 0.16 if pads == "top" else 0.16)
        pad(px, py)
        terminals.append((net, "sd", px, py, (at(c - 0.115, m0 - 0.06), at(c + 0.115, m0 + mcons * 0.36 - 0.13))))
    spans = defaultdict(list)
    for k, net in enumerate(gates):
        g0 = sd + k * (sd + l)
        side = bars[net][0] if net in bars else heads
        v = (-0.335 if side == "bottom" else w + 0.335) + (0.2 if side == "top" else -0.2) * (net in bars)
        put("poly", g0, min(-0.13, v), g0 + l, max(w + 0.13, v))
        if net in bars:
            spans[net] += [g0, g0 + l]
            if k in bars[net][1]:
                contact(g0 + l / 2, v, net)
        else:
            put("poly", g0 + l / 2 - 0.185, v - 0.185, g0 + l / 2 + 0.185, v + 0.185)
            contact(g0 + l / 2, v, net)
    for net, (side, _) in bars.items():
        v = -0.535 if side == "bottom" else w + 0.535
        put("poly", min(spans[net]), v - 0.185, max(spans[net]), v + 0.185)
    return terminals


RAILS = []


def tap_strip(x0, x1, yc, p_sub, net):
    """A substrate or n-well tap from x0 to x1 under a met1 rail."""
    box("tap", x0, yc - 0.225, x1, yc + 0.225)
    box("psdm" if p_sub else "nsdm", x0 - 0.125, yc - 0.35, x1 + 0.125, yc + 0.35)
    for k in range(int((x1 - x0 - 0.41) // 0.34) + 1):
        square("licon", x0 + 0.205 + k * 0.34, yc, 0.17)
    box("li", x0 + 0.04, yc - 0.085, x1 - 0.04, yc + 0.085)
    for k in range(int((x1 - x0 - 0.41) // 0.36) + 1):
        square("mcon", x0 + 0.205 + k * 0.36, yc, 0.17)
    box("m1", x0, yc - 0.3, x1, yc + 0.3)
    if net in ("VDD", "VSS"):
        RAILS.append((x0, x1, yc, net))


def supply(terminals, nets, rail):
    for net, kind, px, py, stripe in terminals:
        if kind == "sd" and net in nets:
            (x0, y0), (x1, y1) = stripe
            box("m1", x0, min(y0, rail), x1, max(y1, rail))


def tie_gate(terminals, net, rail):
    for t_net, kind, px, py, stripe in terminals:
        if kind == "g" and t_net == net:
            box("m1", px - 0.16, min(py, rail), px + 0.16, max(py, rail))


def to_channels(terminals, routes):
    for net, kind, px, py, stripe in terminals:
        if net in routes:
            stub(px, py, routes[net], net)


# capacitor array: 48 units of 11.03 um, 8 columns by 6 rows in a ring of dummies. Capital letters are the
# p side (I Cint1, S Cs1, A and B the DAC caps, L the load with OUTP on top, C the CMFB main cap, R its refresh
# cap), small ones the n side. Each cap has its units at (x, y) and (-x, -y) about the centre, and the n side
# mirrors the p side about the axis XC.

ARRAY = ["LISIisil",
         "CSBIibsc",
         "LIAIiail",
         "liaiIAIL",
         "RsbiIBSr",
         "lisiISIL"]
PLATES = {"I": ("sump", "OUTP"), "i": ("sumn", "OUTN"), "S": ("topp", "lsp"), "s": ("topn", "lsn"),
          "A": ("topp", "lap"), "a": ("topn", "lan"), "B": ("topp", "lbp"), "b": ("topn", "lbn"),
          "L": ("OUTP", "OUTN"), "l": ("OUTN", "OUTP"), "C": ("cmc", "OUTP"), "c": ("cmc", "OUTN"),
          "R": ("rcp", "rop"), "r": ("rcn", "ron")}
P, HALF = 12.8, 11.03 / 2
XC = 67.6  # axis of symmetry
YA = -1.0 - HALF - 3.5 * P  # centre; the ring's top edge is y = 0


def cx(i):
    return XC + (i - 3.5) * P


def cy(j):
    return YA + (j - 2.5) * P


def array():
    """Returns {x: net} of the met4 buses that leave the array's lower edge, and the ring's box."""
    y_out = cy(-1) - HALF - 1.0
    drops = {}
    for i in range(8):
        side = 1 if i <= 3 else -1
        units = [(PLATES[ARRAY[5 - j][i]], j) for j in range(5, -1, -1)]
        tops = list(dict.fromkeys(nets[0] for nets, j in units))
        bottoms = list(dict.fromkeys(nets[1] for nets, j in units))
        t_slot = {net: cx(i) + side * (0.8 + 1.3 * k) for k, net in enumerate(tops)}
        b_slot = {net: cx(i) - side * (4.9 - 0.9 * k) for k, net in enumerate(bottoms)}
        for (top_net, bottom_net), j in units:
            x, y = cx(i), cy(j)
            box("capm", x - HALF, y - HALF, x + HALF, y + HALF)
            box("m3", x - 5.935, y - 5.935, x + 5.935, y + 5.935)
            # Magic grows via2 by 0.04 um and wants it 0.1 um clear of the MIM, so the plate reaches out for it
            for v in (-5.765, 5.765):
                square("via2", b_slot[bottom_net], y + v, 0.2)
            for k in range(27):
                square("via3", t_slot[top_net], y - 5.2 + 0.4 * k, 0.2)

        # top plates on met4 over the column, bottom plates on met2 under it, turned to met4 below the ring
        for net in tops:
            y_hi = max(cy(j) for nets, j in units if nets[0] == net) + 5.4
            wire("m4", net, t_slot[net] - 0.4, y_out - 2.0, t_slot[net] + 0.4, y_hi)
            drops[t_slot[net]] = net
        for net in bottoms:
            y_hi = max(cy(j) for nets, j in units if nets[1] == net) + 6.0
            wire("m2", net, b_slot[net] - 0.25, y_out - 2.1, b_slot[net] + 0.25, y_hi)
            stack(b_slot[net], y_out - 1.8, "m2", "m4")
            drops[b_slot[net]] = net

    # dummy ring on one met3 frame, each dummy's top plate shorted to it
    x0, x1, y0, y1 = cx(-1) - HALF - 1.0, cx(8) + HALF + 1.0, y_out, cy(6) + HALF + 1.0
    frame = db.Region(db.DBox(x0, y0, x1, y1).to_itype(0.001)) - db.Region(
        db.DBox(cx(0) - 6.9, cy(0) - 6.9, cx(7) + 6.9, cy(5) + 6.9).to_itype(0.001))
    top.shapes(layout.layer(*LAYER["m3"])).insert(frame)
    for i in range(-1, 9):
        for j in range(-1, 7):
            if 0 <= i <= 7 and 0 <= j <= 5:
                continue
            x, y = cx(i), cy(j)
            box("capm", x - HALF, y - HALF, x + HALF, y + HALF)
            if j == -1 and 0 <= i <= 7:  # the buses pass this row, so short in the gap beside the unit
                s = -1 if i <= 3 else 1
                xo, xi = x + s * (HALF + 0.885), x + s * (HALF - 0.3)
                for v in (-0.6, 0, 0.6):
                    square("via3", xo, y + v, 0.2), square("via3", xi, y + v, 0.2)
                box("m4", xo + s * 0.2, y - 0.8, xi - s * 0.2, y + 0.8)
            else:  # short across the outer edge
                sx = -1 if i == -1 else 1 if i == 8 else 0
                sy = 0 if sx else 1
                ox, oy = x + sx * (HALF + 0.45), y + sy * (HALF + 0.45)
                ix, iy = x + sx * (HALF - 0.3), y + sy * (HALF - 0.3)
                for v in (-0.6, 0, 0.6):
                    square("via3", ox + sy * v, oy + sx * v, 0.2), square("via3", ix + sy * v, iy + sx * v, 0.2)
                box("m4", min(ox, ix) - 0.2 - sy * 0.6, min(oy, iy) - 0.2 - abs(sx) * 0.6,
                    max(ox, ix) + 0.2 + sy * 0.6, max(oy, iy) + 0.2 + abs(sx) * 0.6)
    return drops, (x0, y0, x1, y1)


# switches: chains of gates on one strip, p side from the axis outwards. Each pmos chain lies over the nmos
# chain with the same stripes, so a pmos stub and an nmos stub that meet carry one net.

CHAINS = [  # width, nmos stripes, nmos gates, pmos stripes, pmos gates
    (1.0, ["VCMI", "topp", "sump", "VCMI"], ["S1E", "I1E", "RST"], None, None),
    (4.0, ["INP", "lsp", "VCM", "lap"], ["S1", "I1", "I1"], ["INP", "lsp", "VCM", "lap"], ["S1B", "I1B", "I1B"]),
    (0.42, ["lap", "VREFN", "lbp"], ["DAP", "DBP"], ["lap", "VREFP", "lbp"], ["DANB", "DBNB"]),
    (4.0, ["lbp", "VCM", "OUTP"], ["I1", "RST"], ["lbp", "VCM", "OUTP"], ["I1B", "RSTB"]),
    (1.0, ["OUTP", "rop", "VCM"], ["P2", "P1"], ["OUTP", "rop", "VCM"], ["P2B", "P1B"]),
    (0.42, ["rop", "VCM"], ["RST"], ["rop", "VCM"], ["RSTB"]),
    (1.0, ["cmc", "rcp", "cmref", "rcp"], ["P2", "P1", "RST"], ["cmc", "rcp", "cmref", "rcp"], ["P2B", "P1B", "RSTB"]),
]
CENTRE = (0.42, ["cmc", "cmref"], ["RST"], ["cmc", "cmref"], ["RSTB"])
N_SIDE = dict(topp="topn", sump="sumn", INP="INN", lsp="lsn", lap="lan", lbp="lbn", OUTP="OUTN", rop="ron",
              rcp="rcn", DAP="DAN", DBP="DBN", DANB="DAPB", DBNB="DBPB")


def switches(y_nmos_top, y_pmos_bottom, sd_channel, gn, gp):
    """Both switch rows; returns their x extent."""
    placed, x = [(XC - 0.625, CENTRE)], XC - 0.625
    for chain in CHAINS:
        x -= 1.0 + (len(chain[2]) + 1) * SD + len(chain[2]) * 0.15
        placed.append((x, chain))
    for x, (w, *nets) in list(placed[1:]):
        length = (len(nets[1]) + 1) * SD + len(nets[1]) * 0.15
        mirrored = [[N_SIDE.get(net, net) for net in reversed(part)] if part else None for part in nets]
        placed.append((2 * XC - x - length, (w, *mirrored)))
    for x, (w, n_sds, n_gates, p_sds, p_gates) in placed:
        nmos = mos(x, y_nmos_top - w, w, 0.15, n_sds, n_gates, pads="top", heads="bottom")
        to_channels(nmos, {**{net: sd_channel for net in n_sds}, **{net: gn for net in n_gates}})
        if p_sds:
            pmos = mos(x, y_pmos_bottom, w, 0.15, p_sds, p_gates, pads="bottom", heads="top")
            to_channels(pmos, {**{net: sd_channel for net in p_sds}, **{net: gp for net in p_gates}})
    return min(x for x, _ in placed), max(x + SD + len(chain[2]) * (SD + 0.15) for x, chain in placed)


# floorplan, top down

drops, ring = array()
WIDTH = ring[2] + 3.5
GP = Channel(ring[1] - 2.6, ["S1B", "I1B", "DAPB", "DANB", "DBPB", "DBNB", "P1B", "P2B", "RSTB"])
Y_VDD_SW = GP.bottom - 0.7
Y_PMOS = Y_VDD_SW - 5.1
SDC = Channel(Y_PMOS - 0.7, ["VREFP", ("INP", "INN"), "VCM", "lsp", "lsn", "lap", "lan", "lbp", "lbn", "OUTP", "OUTN",
                             ("rop", "ron"), ("rcp", "rcn"), "cmc", "cmref", "VREFN", "VCMI", "topp", "topn", "sump",
                             "sumn"])
Y_NMOS = SDC.bottom - 0.8
Y_VSS_SW = Y_NMOS - 5.0
GN = Channel(Y_VSS_SW - 0.7, ["S1", "S1E", "I1", "I1E", "DAP", "DAN", "DBP", "DBN", "P1", "P2", "RST", "sumn", "foldn",
                              "foldp"])
Y_PAIR = GN.bottom - 1.0
Y_TAILNET = Y_PAIR - 11.3
CB = Channel(Y_TAILNET - 1.0, ["tail", "sump", "nref", "IB", "vbn2"])
Y_TAIL = CB.bottom - 0.8
Y_VDD_T = Y_TAIL - 9.4
Y_LOAD = Y_VDD_T - 0.6
Y_VDD_L = Y_LOAD - 22.3
CD = Channel(Y_VDD_L - 0.7, ["VDD", "ldp", "ldn", "cmc", "cmref", "OUTP", "OUTN", "vbp2", "foldp", "foldn", "nref",
                             "vbn2", "srcb", "VSS"])
Y_VSS_S1 = CD.bottom - 0.7
Y_SINK = Y_VSS_S1 - 0.6
Y_VSS_S2 = Y_SINK - 17.8
CF = Channel(Y_VSS_S2 - 0.8, ["srcp", "srcb", "srcl", "srcn", "VSS"])
Y_RES = CF.bottom - 1.0
Y_VSS_R = Y_RES - 7 * 0.83 - 1.6

for x, net in drops.items():
    wire("m4", net, x - 0.2, SDC.y[net] - 0.2, x + 0.2, ring[1] - 1.5)
    square("via3", x, SDC.y[net], 0.2)
    SDC.xs[net].append(x)

# switch rows
x0, x1 = switches(Y_NMOS, Y_PMOS, SDC, GN, GP)
box("nsdm", x0 - 0.125, Y_NMOS - 4.125, x1 + 0.125, Y_NMOS + 0.125)
box("psdm", x0 - 0.125, Y_PMOS - 0.125, x1 + 0.125, Y_PMOS + 4.125)
box("nwell", x0 - 0.6, Y_PMOS - 0.4, x1 + 0.6, Y_VDD_SW + 0.5)
tap_strip(x0, x1, Y_VDD_SW, False, "VDD")
tap_strip(x0, x1, Y_VSS_SW, True, "VSS")

# input pair: pairs of 10/1 fingers in ABBA order, A = XIP1-4 (gate sumn), B = XIN1-4 (gate sump)
sds, gates = ["tail", "tail"], ["tail"]
for letter in "ABBA" * 4:
    gates += ["sumn" if letter == "A" else "sump"] * 2
    sds += ["foldn" if letter == "A" else "foldp", "tail"]
gates, sds = gates + ["tail"], sds + ["tail"]
a_gates = [k for k, net in enumerate(gates) if net == "sumn"]
b_gates = [k for k, net in enumerate(gates) if net == "sump"]
x = XC - 27.5
pair = mos(x, Y_PAIR - 10.0, 10.0, 1.0, sds, gates, sd=0.6,
           bars={"sumn": ("top", a_gates[::6]), "sump": ("bottom", b_gates[::6])})
supply(pair, {"tail"}, Y_TAILNET)
tie_gate(pair, "tail", Y_TAILNET)
to_channels(pair, {"sumn": GN, "foldn": GN, "foldp": GN, "sump": CB})
tap_strip(x, x + 55.0, Y_TAILNET, False, "tail")
for xt in (x + 0.3, x + 27.5, x + 54.7):
    pad(xt, Y_TAILNET)
    stub(xt, Y_TAILNET, CB, "tail")
box("psdm", x - 0.125, Y_PAIR - 10.125, x + 55.125, Y_PAIR + 0.125)
box("nwell", x - 0.5, Y_TAILNET - 0.5, x + 55.5, Y_PAIR + 0.9)

# tail XT, feed XF, reference XBP and XPB: 8/4 units, two to an island around a VDD source
TAIL = ["Dm", "B", "T", "F", "T", "B", "T", "F", "T", "F", "PB", "T", "F", "T", "B", "T", "F", "T", "B", "Dm"]
DRAIN = {"Dm": "VDD", "B": "IB", "T": "tail", "F": "nref", "PB": "vbn2"}
for k in range(10):
    left, right = TAIL[2 * k], TAIL[2 * k + 1]
    gates = ["VDD" if unit == "Dm" else "IB" for unit in (left, right)]
    island = mos(XC - 52.75 + 10.65 * k, Y_TAIL - 8.0, 8.0, 4.0, [DRAIN[left], "VDD", DRAIN[right]], gates,
                 bars={"IB": ("bottom", [gates.index("IB")])})
    supply(island, {"VDD"}, Y_VDD_T)
    tie_gate(island, "VDD", Y_VDD_T)
    to_channels(island, {"IB": CB, "tail": CB, "nref": CB, "vbn2": CB})
tap_strip(XC - 52.75, XC + 52.75, Y_VDD_T, False, "VDD")
box("psdm", XC - 52.875, Y_TAIL - 8.125, XC + 52.875, Y_TAIL + 0.125)

# loads XLP, XLN and replica XDL (8/20) between dummies, cascode bias XDE (4/16), cascodes XQP, XQN (8/1)
LOADS = [("VDD", "VDD"), ("ldp", "cmc"), ("ldn", "cmc"), ("cmref", "cmref"), ("ldn", "cmc"), ("ldp", "cmc"),
         ("VDD", "VDD"), ("vbp2", "vbp2")]
for k, (drain, gate) in enumerate(LOADS):
    w, l, x = (4.0, 16.0, XC + 29.5) if drain == "vbp2" else (8.0, 20.0, XC - 37.0 + 9.4 * k)
    unit = mos(x, Y_LOAD - l - 2 * SD, w, l, [drain, "VDD"], [gate], transpose=True)
    supply([t for t in unit if t[3] > Y_LOAD - 5], {"VDD"}, Y_VDD_T)
    to_channels([t for t in unit if t[3] < Y_LOAD - 5], {net: CD for net in ("VDD", drain, gate)})
for x, nets in ((XC - 41.5, ["ldp", "OUTP"]), (XC + 36.0, ["OUTN", "ldn"])):
    unit = mos(x, Y_LOAD - 21.1, 8.0, 1.0, nets, ["vbp2"], pads="bottom")
    to_channels(unit, {net: CD for net in nets + ["vbp2"]})
box("psdm", XC - 41.625, Y_LOAD - 21.225, XC + 38.225, Y_LOAD + 0.125)
box("nwell", XC - 53.3, Y_VDD_L - 0.5, XC + 53.3, Y_TAIL + 0.3)
tap_strip(XC - 52.75, XC + 52.75, Y_VDD_L, False, "VDD")

# sinks XSP, XSN, their reference XBN and the replicas XNL, XNE: 4/16 units in one row between dummies
SINKS = ["Dm", "SP", "SN", "BN", "SP", "SN", "NL", "SP", "SN", "BN", "BN", "BN", "SN", "SP", "NE", "SN", "SP", "BN",
         "SN", "SP", "Dm"]
NETS = {"Dm": ("VSS", "VSS", "VSS"), "SP": ("foldp", "nref", "srcp"), "SN": ("foldn", "nref", "srcn"),
        "BN": ("nref", "nref", "srcb"), "NL": ("cmref", "nref", "srcl"), "NE": ("vbp2", "nref", "srcl")}
for k, name in enumerate(SINKS):
    drain, gate, source = NETS[name]
    unit = mos(XC - 51.0 + 4.9 * k, Y_SINK - 17.1, 4.0, 16.0, [source, drain], [gate], transpose=True)
    to_channels([t for t in unit if t[3] > Y_SINK - 8 or t[1] == "g"], {drain: CD, gate: CD})
    to_channels([t for t in unit if t[3] < Y_SINK - 8 and t[1] == "sd"], {source: CF})

# nmos cascodes XCP, XCN (8/1) beside the row, and their bias XDN (0.84/8)
cascodes = mos(XC - 54.8, Y_SINK - 8.0, 8.0, 1.0, ["foldp", "OUTP"], ["vbn2"])
cascodes += mos(XC + 52.7, Y_SINK - 8.0, 8.0, 1.0, ["OUTN", "foldn"], ["vbn2"])
cascodes += mos(XC - 65.0, Y_SINK - 0.84, 0.84, 8.0, ["vbn2", "srcb"], ["vbn2"])
to_channels(cascodes, {net: CD for net in ("foldp", "OUTP", "OUTN", "foldn", "vbn2", "srcb")})
box("nsdm", XC - 65.125, Y_SINK - 17.225, XC + 54.925, Y_SINK + 0.125)
tap_strip(XC - 65.0, XC + 54.0, Y_VSS_S1, True, "VSS")
tap_strip(XC - 65.0, XC + 54.0, Y_VSS_S2, True, "VSS")

# resistors: res_high_po 0.35/85 bars, dummies at both ends; left ends step out so their stubs pass
BARS = [("VSS", "VSS"), ("srcp", "VSS"), ("srcb", "VSS"), ("srcl", "rl1"), ("rl2", "rl1"), ("rl2", "VSS"),
        ("srcn", "VSS"), ("VSS", "VSS")]  # XRSP, XRB, XRL1, XRL2, XRL3, XRSN
x = XC - 44.58
for k, (left, right) in enumerate(BARS):
    y = Y_RES - 0.83 * k
    box("poly", x, y - 0.175, x + 89.16, y + 0.175)
    box("polyres", x + 2.08, y - 0.175, x + 87.08, y + 0.175)
    box("npc", x - 0.095, y - 0.27, x + 89.255, y + 0.27)
    for end in (x, x + 87.0):  # mirrored heads: the 0.19/2.0 licon meets the body, 0.08 of poly beyond it
        box("licon", end + 0.08, y - 0.095, end + 2.08, y + 0.095)
        box("li", end, y - 0.175, end + 2.16, y + 0.175)
        for m in range(5):
            square("mcon", end + 0.36 + 0.36 * m, y, 0.17)
        box("m1", end + 0.2, y - 0.145, end + 1.96, y + 0.145)
    if left != "rl2":
        xp = x - 0.6 * k - 0.3
        box("m1", xp - 0.16, y - 0.145, x + 1.0, y + 0.145)
        pad(xp, y)
        stub(xp, y, CF, left)
    if right == "VSS":
        square("via1", x + 88.2, y, 0.15), square("m2", x + 88.2, y, 0.32)
box("m1", x + 0.3, Y_RES - 0.83 * 5, x + 0.7, Y_RES - 0.83 * 4)
box("m1", x + 87.5, Y_RES - 0.83 * 4, x + 87.9, Y_RES - 0.83 * 3)
box("m2", x + 88.04, Y_RES + 0.16, x + 88.36, Y_VSS_R - 0.2)
square("via1", x + 88.2, Y_VSS_R, 0.15)
box("rpm", x - 0.2, Y_RES - 0.83 * 7 - 0.635, x + 89.36, Y_RES + 0.635)
box("psdm", x - 0.11, Y_RES - 0.83 * 7 - 0.285, x + 89.27, Y_RES + 0.285)
tap_strip(XC - 65.0, XC + 54.0, Y_VSS_R, True, "VSS")

# risers, clear of the array's buses
for x, net, channels in ((XC - 0.35, "sump", (SDC, CB)), (XC + 0.35, "sumn", (SDC, GN)), (41.6, "OUTP", (SDC, CD)),
                         (2 * XC - 41.6, "OUTN", (SDC, CD)), (54.4, "cmc", (SDC, CD)),
                         (2 * XC - 54.4, "cmref", (SDC, CD)), (55.1, "foldp", (GN, CD)),
                         (2 * XC - 55.1, "foldn", (GN, CD)), (42.3, "nref", (CB, CD)),
                         (2 * XC - 42.3, "vbn2", (CB, CD)), (30.0, "srcb", (CD, CF))):
    riser(x, net, *channels)

# supply spines: VSS left of the ring, VDD right of it
SPINE = {"VSS": 1.55, "VDD": WIDTH - 1.55}
y_bottom = Y_VSS_R - 0.6
for net, x in SPINE.items():
    wire("m4", net, x - 1.25, y_bottom, x + 1.25, ring[1] + 30.0 if net == "VSS" else Y_VDD_SW + 0.5)
    label(net, "m4", x, y_bottom + 1.0)
box("m3", 0.3, ring[1] + 28.0, ring[0] + 0.1, ring[1] + 31.0)
for k in range(4):
    square("via3", 0.8 + 0.5 * k, ring[1] + 29.5, 0.2)
for x0, x1, y, net in RAILS:
    box("m1", min(x0, SPINE[net] - 1.25), y - 0.3, max(x1, SPINE[net] + 1.25), y + 0.3)
    for dx in (-0.8, 0, 0.8):
        stack(SPINE[net] + dx, y, "m1", "m4")
for channel, net in ((CD, "VDD"), (CD, "VSS"), (CF, "VSS")):
    square("via3", SPINE[net], channel.y[net], 0.2)
    channel.xs[net].append(SPINE[net])

# tracks, with the ports run out to the edge of their side and labelled there
RIGHT = {"INN", "OUTN"}
PORTS = ["INP", "INN", "VREFP", "VREFN", "VCM", "VCMI", "IB", "OUTP", "OUTN", *GP.y, "S1", "S1E", "I1", "I1E", "DAP",
         "DAN", "DBP", "DBN", "P1", "P2", "RST"]
PROBES = ["sump", "sumn", "cmc", "cmref"]
done = set()
for channel in CHANNELS:
    reach = {net: [WIDTH if net in RIGHT else 0.0] for net in PORTS if net in channel.xs and net not in done}
    channel.draw(reach)
    for net in [*reach, *(net for net in PROBES if net in channel.xs and net not in done)]:
        xs = channel.xs[net] + reach.get(net, [])
        label(net, "m3", max(xs) - 0.5 if net in RIGHT else min(xs) + 0.5, channel.y[net])
        done.add(net)
if missing := set(PORTS + PROBES) - done:
    raise SystemExit(f"no label for {sorted(missing)}")
check_wires()
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
