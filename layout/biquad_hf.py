import os
import sys

import klayout.db as db

# device sizes in um: nfet w, nfet l, pfet w, pfet l
DEVICES = {
    "gm_in": (2.0, 0.35, 4.0, 0.35),
    "gmq": (2.0, 0.35, 4.0, 0.35),
    "gm2": (2.0, 0.35, 4.0, 0.35),
    "gm1": (2.0, 0.35, 4.0, 0.35),
    "cm1_self": (0.94, 0.35, 1.6, 0.35),
    "cm1_fixed": (0.72, 0.35, 1.23, 0.35),
    "cm1_tune": (0.58, 0.35, 1.0, 0.35),
    "cm2_self": (0.94, 0.35, 1.6, 0.35),
    "cm2_fixed": (0.54, 0.35, 0.92, 0.35),
    "cm2_tune": (0.58, 0.35, 1.0, 0.35),
}

# mim sizes in um: w, l
CAPACITORS = {
    "c1": (13.0, 13.0),
    "c2": (12.8, 12.8),
}

# (gate, drain) of the p side and of the n side, and the pfet source rail
GROUPS = {
    "gm_in": (("inp", "n1p"), ("inn", "n1n"), "vreg"),
    "gmq": (("n1p", "n1p"), ("n1n", "n1n"), "vreg"),
    "gm2": (("outn", "n1p"), ("outp", "n1n"), "vreg"),
    "cm1_self": (("n1p", "n1p"), ("n1n", "n1n"), "vreg"),
    "cm1_fixed": (("n1n", "n1p"), ("n1p", "n1n"), "vreg"),
    "cm1_tune": (("n1n", "n1p"), ("n1p", "n1n"), "vq"),
    "gm1": (("n1p", "outp"), ("n1n", "outn"), "vreg"),
    "cm2_self": (("outp", "outp"), ("outn", "outn"), "vreg"),
    "cm2_fixed": (("outn", "outp"), ("outp", "outn"), "vreg"),
    "cm2_tune": (("outn", "outp"), ("outp", "outn"), "vq"),
}

# node 1 below, node 2 above; the tuning groups go last, into the vq well
TIERS = (
    ("gm_in", "gmq", "gm2", "cm1_self", "cm1_fixed", "cm1_tune"),
    ("gm1", "cm2_self", "cm2_fixed", "cm2_tune"),
)
TRACKS = (
    ("n1p", "n1n", "inp", "inn", "outp", "outn"),
    ("outp", "outn", "n1p", "n1n"),
)

# (capacitor, top plate, bottom plate), bottom row then top row
CAP_ROWS = (
    (("c1", "n1p", "n1n"), ("c2", "outp", "outn"), ("c2", "outn", "outp"), ("c1", "n1n", "n1p")),
    (("c1", "n1n", "n1p"), ("c2", "outn", "outp"), ("c2", "outp", "outn"), ("c1", "n1p", "n1n")),
)

TRUNKS = ("inp", "inn", "n1p", "n1n", "outp", "outn")
CAP_NETS = ("n1p", "n1n", "outp", "outn")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met1.label": (68, 5), "met1.pin": (68, 16),
}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def snap_down(value):
    return int(value / GRID + 1e-6) * GRID


class Painter:
    def __init__(self, layout, cell, axis=None):
        self.layout = layout
        self.cell = cell
        self.axis = axis

    def mirrored(self, axis):
        return Painter(self.layout, self.cell, axis)

    def rect(self, layer, x0, y0, x1, y1):
        if self.axis is not None:
            y0, y1 = 2 * self.axis - y0, 2 * self.axis - y1
        box = db.Box(round(min(x0, x1) * 1000), round(min(y0, y1) * 1000),
                     round(max(x0, x1) * 1000), round(max(y0, y1) * 1000))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def label(self, name, x, y):
        trans = db.Trans(round(x * 1000), round(y * 1000))
        for layer in ("met1.label", "met1.pin"):
            self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Text(name, trans))

    def cuts(self, layer, size, pitch, x0, y0, x1, y1):
        """fill a box with cuts of one size, centred on the grid"""
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = x0 + snap_down((x1 - x0 - size - (nx - 1) * pitch) / 2)
        bottom = y0 + snap_down((y1 - y0 - size - (ny - 1) * pitch) / 2)
        for i in range(nx):
            for j in range(ny):
                x = left + i * pitch
                y = bottom + j * pitch
                self.rect(layer, x, y, x + size, y + size)
        return bottom, bottom + (ny - 1) * pitch + size

    def via1(self, x, y):
        self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


# drawing constants, in um
LICON, LICON_PITCH = 0.17, 0.36
MCON, MCON_PITCH = 0.17, 0.36
SD = 0.29                      # contacted source or drain beside a gate
TAP_H = 0.42                   # tap strip height
TRACK_W = 0.32
TRUNK_W = 0.4
TRUNK_PITCH = 1.2


def pitch_of(length):
    return snap(length + 0.95)


class Tier:
    """vertical plan of a tier, from the bottom of its substrate tap strip"""

    def __init__(self):
        wn = max(size[0] for size in DEVICES.values())
        wp = max(size[2] for size in DEVICES.values())
        self.yn0 = TAP_H + 0.33
        self.yn1 = self.yn0 + wn
        self.gate = self.yn1 + 0.33          # gate contact, bottom of the cut
        self.dummy_gate = self.gate + 0.54   # pfet dummy gate contact
        # Magic wants 0.235 um from a poly contact to P diffusion (licon.9 with psdm.5a)
        self.yp0 = self.dummy_gate + 0.42
        self.yp1 = self.yp0 + wp
        self.ntap = self.yp1 + 0.33
        self.axis = self.ntap + TAP_H / 2    # tier 2 is tier 1 mirrored here
        self.well = self.yp0 - 0.2

    def track_y(self, tracks):
        low, high = self.yn0 + 0.3, self.yp1 - 0.3
        step = (high - low) / (len(tracks) - 1)
        return {net: snap(low + i * step) for i, net in enumerate(tracks)}


def tap_strip(paint, x0, x1, y0, implant):
    paint.rect("tap", x0, y0, x1, y0 + TAP_H)
    paint.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + TAP_H + 0.125)
    paint.cuts("licon", LICON, LICON_PITCH, x0 + 0.05, y0, x1 - 0.05, y0 + TAP_H)
    paint.rect("li", x0, y0 + 0.045, x1, y0 + TAP_H - 0.045)
    paint.cuts("mcon", MCON, MCON_PITCH, x0 + 0.05, y0, x1 - 0.05, y0 + TAP_H)
    paint.rect("met1", x0 - 0.06, y0 - 0.1, x1 + 0.06, y0 + TAP_H + 0.1)


def sd_contacts(paint, x, y0, y1):
    """licon column on a diffusion edge from y0 to y1, with its li strap"""
    n = max(1, int((y1 - y0 - 0.12 - LICON) / 0.34 + 1e-6) + 1)
    bottom = y0 + snap_down((y1 - y0 - LICON - (n - 1) * 0.34) / 2)
    for i in range(n):
        paint.rect("licon", x, bottom + i * 0.34, x + LICON, bottom + i * 0.34 + LICON)
    low = min(y0, bottom - 0.08)
    high = max(y1, bottom + (n - 1) * 0.34 + LICON + 0.08)
    paint.rect("li", x, low, x + LICON, high)


def column(paint, tier, xc, length, wn, wp, flip, dummy=False,
           gate_net=None, drain_net=None, tracks=None):
    """one unit inverter, nfet below and pfet above; flip puts the source right"""
    half = length / 2
    s = 1 if flip else -1
    source_x = xc + s * (half + 0.055) - (0 if flip else LICON)
    drain_x = xc - s * (half + 0.055) - (LICON if flip else 0)
    yn0, yn1 = tier.yn0, tier.yn0 + wn
    yp1 = tier.yp1
    yp0 = yp1 - wp

    paint.rect("diff", xc - half - SD, yn0, xc + half + SD, yn1)
    paint.rect("diff", xc - half - SD, yp0, xc + half + SD, yp1)

    # source straps run into the tap strips
    sd_contacts(paint, source_x, yn0, yn1)
    paint.rect("li", source_x, 0.045, source_x + LICON, yn0)
    sd_contacts(paint, source_x, yp0, yp1)
    paint.rect("li", source_x, yp1, source_x + LICON, tier.ntap + 0.1)

    pad_x0 = min(xc + s * (half + SD), xc - s * half)
    pad_x1 = max(xc + s * (half + SD), xc - s * half)

    if dummy:
        # every terminal on its rail, so both halves get their own poly
        sd_contacts(paint, drain_x, yn0, yn1)
        paint.rect("li", drain_x, 0.045, drain_x + LICON, yn0)
        sd_contacts(paint, drain_x, yp0, yp1)
        paint.rect("li", drain_x, yp1, drain_x + LICON, tier.ntap + 0.1)
        paint.rect("poly", xc - half, yn0 - 0.13, xc + half, tier.gate + 0.25)
        paint.rect("poly", pad_x0, tier.gate - 0.08, pad_x1, tier.gate + 0.25)
        paint.rect("licon", source_x, tier.gate, source_x + LICON, tier.gate + LICON)
        paint.rect("li", source_x, yn1, source_x + LICON, tier.gate + 0.25)
        g = tier.dummy_gate
        paint.rect("poly", xc - half, g - 0.08, xc + half, yp1 + 0.13)
        paint.rect("poly", pad_x0, g - 0.08, pad_x1, g + 0.25)
        paint.rect("licon", source_x, g, source_x + LICON, g + LICON)
        paint.rect("li", source_x, g - 0.08, source_x + LICON, yp0)
        return

    paint.rect("poly", xc - half, yn0 - 0.13, xc + half, yp1 + 0.13)
    paint.rect("poly", pad_x0, tier.gate - 0.08, pad_x1, tier.gate + 0.25)
    paint.rect("licon", source_x, tier.gate, source_x + LICON, tier.gate + LICON)
    paint.rect("li", source_x, tier.gate - 0.1, source_x + LICON, tier.gate + 0.27)
    paint.rect("mcon", source_x, tier.gate, source_x + MCON, tier.gate + MCON)

    # drain strap joins the two drains on metal 1
    sd_contacts(paint, drain_x, yn0, yn1)
    sd_contacts(paint, drain_x, yp0, yp1)
    strap_low, _ = paint.cuts("mcon", MCON, MCON_PITCH, drain_x, yn0, drain_x + MCON, yn1)
    _, strap_high = paint.cuts("mcon", MCON, MCON_PITCH, drain_x, yp0, drain_x + MCON, yp1)
    strap_x = drain_x + LICON / 2
    paint.rect("met1", strap_x - 0.13, strap_low - 0.06, strap_x + 0.13, strap_high + 0.06)
    paint.via1(strap_x, tracks[drain_net])

    # gate stub from the contact to its track
    stub_x = source_x + LICON / 2
    gate_y = tier.gate + LICON / 2
    track = tracks[gate_net]
    paint.rect("met1", stub_x - 0.13, min(gate_y, track) - 0.2, stub_x + 0.13, max(gate_y, track) + 0.2)
    paint.via1(stub_x, track)


def group_width(name):
    return 6 * pitch_of(DEVICES[name][1])


def draw_group(paint, tier, name, x0, tracks):
    """dummy, ABBA row of unit inverters (A the p side), dummy"""
    wn, ln, wp, lp = DEVICES[name]
    if ln != lp:
        raise ValueError(f"{name}: the nfet and pfet of a unit share one gate, so their l must agree")
    length = ln
    pitch = pitch_of(length)
    p_side, n_side, _ = GROUPS[name]
    units = (None, p_side, n_side, n_side, p_side, None)
    for i, unit in enumerate(units):
        xc = x0 + (i + 0.5) * pitch
        flip = i % 2 == 1
        if unit is None:
            column(paint, tier, xc, length, wn, wp, flip, dummy=True)
        else:
            column(paint, tier, xc, length, wn, wp, flip,
                   gate_net=unit[0], drain_net=unit[1], tracks=tracks)
    paint.rect("npc", x0 + 0.1, tier.gate - 0.1, x0 + 6 * pitch - 0.1, tier.dummy_gate + 0.27)


def place_tiers():
    """x of every group; the vq groups right-aligned above each other"""
    for names in TIERS:
        rails = [GROUPS[name][2] for name in names]
        if rails[-1] != "vq" or "vq" in rails[:-1]:
            raise ValueError(f"tier {names}: one vq group, placed last, must end every tier")
    tune_left = min(-group_width(names[-1]) for names in TIERS)
    places = []
    vreg_edge = None
    for names in TIERS:
        x = {names[-1]: -group_width(names[-1])}
        edge = tune_left - 2 * pitch_of(DEVICES[names[-1]][1])
        vreg_edge = edge if vreg_edge is None else max(vreg_edge, edge)
        for name in reversed(names[:-1]):
            edge -= group_width(name)
            x[name] = edge
            edge -= pitch_of(DEVICES[name][1])
        places.append(x)
    left = min(min(x.values()) for x in places)
    places = [{name: snap(value - left) for name, value in x.items()} for x in places]
    return places, snap(vreg_edge - left), snap(tune_left - left), snap(-left)


def draw_devices(layout, top):
    tier = Tier()
    places, vreg_edge, tune_left, right = place_tiers()
    base = Painter(layout, top)
    paints = (base, base.mirrored(tier.axis))
    track_ends = {}

    for level, (names, x, paint) in enumerate(zip(TIERS, places, paints)):
        tracks = tier.track_y(TRACKS[level])
        left = min(x.values())
        for name in names:
            draw_group(paint, tier, name, x[name], tracks)
        for net, y in tracks.items():
            used = [x[name] + group_width(name) for name in names if net in sum(GROUPS[name][:2], ())]
            track_ends[(level, net)] = (paint, y, max(used))

        # substrate tap and vss rail along the tier, wide enough for the vss strap
        tap_strip(paint, left, right + 1.2, 0.0, "psdm")

        # implants and low threshold over the devices
        paint.rect("nsdm", left - 0.125, tier.yn0 - 0.125, right + 0.125, tier.yn1 + 0.125)
        paint.rect("psdm", left - 0.125, tier.yp0 - 0.125, right + 0.125, tier.yp1 + 0.125)
        paint.rect("lvtn", left - 0.18, tier.yn0 - 0.18, right + 0.18, tier.yp1 + 0.18)

    # n wells in the middle band, shared by both tiers
    left = min(min(x.values()) for x in places)
    bottom, top_y = tier.well, 2 * tier.axis - tier.well
    base.rect("nwell", left - 0.3, bottom, vreg_edge + 0.1, top_y)
    base.rect("nwell", tune_left - 0.1, bottom, right + 0.3, top_y)
    tap_strip(base, left + 0.1, vreg_edge - 0.1, tier.ntap, "nsdm")
    tap_strip(base, tune_left + 0.1, right - 0.1, tier.ntap, "nsdm")

    # vss strap joins the two substrate rails
    strap_x = right + 0.6
    base.rect("met2", strap_x - 0.3, -0.3, strap_x + 0.3, 2 * tier.axis + 0.3)
    for y in (TAP_H / 2, 2 * tier.axis - TAP_H / 2):
        for dy in (-0.16, 0.16):
            for dx in (-0.16, 0.16):
                base.rect("via1", strap_x + dx - 0.075, y + dy - 0.075, strap_x + dx + 0.075, y + dy + 0.075)

    ports = {
        "vss": (left + 1.0, TAP_H / 2),
        "vreg": (left + 1.0, tier.axis),
        "vq": ((tune_left + right) / 2, tier.axis),
    }
    return track_ends, ports, (0.0, right + 1.2, -0.2, 2 * tier.axis + 0.2)


def cap_sizes():
    width = max(w for w, _ in CAPACITORS.values())
    length = max(l for _, l in CAPACITORS.values())
    return width, length


CAP_GAP = 2.0           # between capm edges of two halves
CAP_CLEAR = 1.5         # capm to unrelated metal 3
CHANNEL_PITCH = 1.0


def draw_capacitors(paint, x0, y0):
    """2 x 4 array of mim halves, with the tabs of each row on its outer edge"""
    width, length = cap_sizes()
    height = 2 * length + CAP_GAP
    channel = {0: {}, 1: {}}
    for row, entries in enumerate(CAP_ROWS):
        for col, (name, top_net, bottom_net) in enumerate(entries):
            w, l = CAPACITORS[name]
            cx = x0 + col * (width + CAP_GAP) + width / 2
            if row == 0:
                edge, outward = y0, -1
                cy0, cy1 = y0, y0 + l
            else:
                edge, outward = y0 + height, 1
                cy0, cy1 = y0 + height - l, y0 + height
            cx0 = snap(cx - w / 2)
            cx1 = cx0 + w
            paint.rect("capm", cx0, cy0, cx1, cy1)
            paint.rect("met3", cx0 - 0.14, cy0 - 0.14, cx1 + 0.14, cy1 + 0.14)
            paint.rect("met4", cx0, cy0, cx1, cy1)
            paint.cuts("via3", 0.2, 1.0, cx0 + 0.3, cy0 + 0.3, cx1 - 0.3, cy1 - 0.3)

            tracks = {net: edge + outward * (CAP_CLEAR + 0.8 + i * CHANNEL_PITCH) for i, net in enumerate(CAP_NETS)}

            # bottom plate tab
            x = cx0 + 1.3
            y = tracks[bottom_net]
            paint.rect("met3", x - 0.3, edge, x + 0.3, y + outward * 0.3)
            paint.via2(x, y)
            channel[row].setdefault(bottom_net, (y, []))[1].append(x)

            # top plate down to a metal 3 island clear of the capm
            x = cx1 - 1.3
            y = tracks[top_net]
            near = edge + outward * CAP_CLEAR
            paint.rect("met4", x - 0.3, edge, x + 0.3, near + outward * 0.5)
            paint.rect("met3", x - 0.3, near, x + 0.3, y + outward * 0.3)
            paint.rect("via3", x - 0.1, near + outward * 0.15, x + 0.1, near + outward * 0.35)
            paint.via2(x, y)
            channel[row].setdefault(top_net, (y, []))[1].append(x)
    return channel


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("biquad_hf")
    paint = Painter(layout, top)

    track_ends, ports, (_, dx1, dy0, dy1) = draw_devices(layout, top)

    # capacitor array centred over the devices and the trunks
    width, length = cap_sizes()
    trunk_left = -TRUNK_PITCH * len(TRUNKS) - 0.4
    span = 4 * width + 3 * CAP_GAP
    x0 = snap((trunk_left + dx1) / 2 - span / 2)
    y0 = snap((dy0 + dy1) / 2 - (2 * length + CAP_GAP) / 2)
    channel = draw_capacitors(paint, x0, y0)

    # trunks on metal 1 left of the devices, tracks on metal 2
    low = min(y for y, _ in channel[0].values()) - 0.4
    high = max(y for y, _ in channel[1].values()) + 0.4
    trunk_x = {net: snap(-0.6 - TRUNK_PITCH * (len(TRUNKS) - i)) for i, net in enumerate(TRUNKS)}
    for net, x in trunk_x.items():
        if net in CAP_NETS:
            y_low, y_high = low, high
        else:
            ys = [y for (level, n), (p, y, _) in track_ends.items() if n == net]
            y_low, y_high = min(ys) - 1.5, max(ys) + 0.4
        paint.rect("met1", x - TRUNK_W / 2, y_low, x + TRUNK_W / 2, y_high)

    for (level, net), (tier_paint, y, end) in track_ends.items():
        x = trunk_x[net]
        tier_paint.rect("met2", x - 0.3, y - TRACK_W / 2, end, y + TRACK_W / 2)
        tier_paint.via1(x, y)

    for row, tracks in channel.items():
        for net, (y, taps) in tracks.items():
            x = trunk_x[net]
            paint.rect("met2", min(taps + [x]) - 0.3, y - 0.2, max(taps + [x]) + 0.3, y + 0.2)
            paint.via1(x, y)

    # port labels on metal 1
    for net in ("inp", "inn", "outp", "outn"):
        ys = [y for (level, n), (p, y, _) in track_ends.items() if n == net and level == 0]
        paint.label(net, trunk_x[net], min(ys) - 1.0)
    for net, (x, y) in ports.items():
        paint.label(net, x, y)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/biquad_hf.gds")
