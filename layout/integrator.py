# ==========================================================================
# integrator.py           gdstk drawing of the integrator core
# ==========================================================================
import sys
import gdstk

# ---- Layers (GDS layer, datatype) -------------------------------------------------
NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, M1 = (66, 44), (67, 20), (67, 44), (68, 20)
VIA1, M2, VIA2, M3 = (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, M4, CAPM = (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Layout:
    """One flat cell; rectangles in um, snapped to the 5 nm grid."""

    def __init__(self, name):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        lay, dt = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=dt))

    def write(self, path):
        self.lib.write_gds(path)


# ---- Rules used below (um) -----------------------------------------------------------
SD = 0.29            # source/drain length: 0.055 contact to gate, 0.17 contact, 0.06 to diff end
LIC = 0.17           # licon and mcon size
ENDCAP = 0.13        # poly past diffusion (poly.8)
BAR_GAP = 0.25       # diffusion to gate contact bar
BAR_H = 0.33         # bar height: 0.17 contact and 0.08 of poly each side (licon.8a)
STRIP = 0.23         # metal-1 strip on a row of mcons (0.03 each side)
EXIT = 0.35          # gate exit strip centre, left of the diffusion
PAD_W, PAD_H = 0.26, 0.32   # metal-1 under a via1 (0.055 and 0.085 round a 0.15 via)
TRACK_H = 0.28       # metal-2 track height
TRACK_PITCH = 0.56


def contact_column(y0, y1, size, pitch, margin):
    """Centres of a column of contacts of one size within [y0, y1]."""
    span = y1 - y0 - 2 * margin
    n = max(1, int((span - size) / pitch + 1e-9) + 1)
    first = y0 + (y1 - y0 - (n - 1) * pitch) / 2
    return [first + i * pitch for i in range(n)]


class Strip:
    """A vertical metal-1 strip from a device, to be run to a track of its net."""

    def __init__(self, net, x, y, direction):
        self.net, self.x, self.y, self.direction = net, x, y, direction


# Every device is a row of fingers: vertical poly gates over a horizontal
# diffusion, one local-interconnect and metal-1 strip on every source or
# drain, and one poly bar with its contacts on one side of the diffusion.
def mos(lay, x0, y0, w, l, nf, nets, dirs, gate_net, gate_side, kind):
    """Draw one finger row of a MOSFET; return its strips and diffusion box.

    nets = (even strips, odd strips), dirs = their directions ('up' or
    'down'); the gate bar is below ('bot') or above ('top') the diffusion
    and the gate strip leaves in the same direction as the bar lies.
    Its implant is its own (devices stand 0.7 um apart, so implants of one
    kind keep 0.45 um); threshold and well layers are drawn over groups.
    """
    length = nf * l + (nf + 1) * SD
    x1, y1 = x0 + length, y0 + w
    lay.rect(DIFF, x0, y0, x1, y1)
    strips = []
    # sources and drains
    for k in range(nf + 1):
        cx = x0 + SD / 2 + k * (l + SD)
        ys = contact_column(y0, y1, LIC, 0.34, 0.04)
        for yc in ys:
            lay.rect(LICON, cx - LIC / 2, yc - LIC / 2, cx + LIC / 2, yc + LIC / 2)
        lo, hi = ys[0] - LIC / 2 - 0.08, ys[-1] + LIC / 2 + 0.08
        if hi - lo < 0.36:
            lo, hi = (lo + hi) / 2 - 0.18, (lo + hi) / 2 + 0.18
        lay.rect(LI, cx - LIC / 2, lo, cx + LIC / 2, hi)
        for yc in contact_column(lo, hi, LIC, 0.36, 0.06):
            lay.rect(MCON, cx - LIC / 2, yc - LIC / 2, cx + LIC / 2, yc + LIC / 2)
        net, d = nets[k % 2], dirs[k % 2]
        strips.append(Strip(net, cx, (hi if d == 'up' else lo), d))
        lay.rect(M1, cx - STRIP / 2, lo, cx + STRIP / 2, hi)
    # gates and their bar
    gx = [x0 + SD + k * (l + SD) for k in range(nf)]
    if gate_side == 'bot':
        bar0, bar1 = y0 - BAR_GAP - BAR_H, y0 - BAR_GAP
        g0, g1 = bar0, y1 + ENDCAP
    else:
        bar0, bar1 = y1 + BAR_GAP, y1 + BAR_GAP + BAR_H
        g0, g1 = y0 - ENDCAP, bar1
    for g in gx:
        lay.rect(POLY, g, g0, g + l, g1)
    bx0, bx1 = gx[0], gx[-1] + l
    if bx1 - bx0 < 0.27:
        c = (bx0 + bx1) / 2
        bx0, bx1 = c - 0.135, c + 0.135
    lay.rect(POLY, bx0, bar0, bx1, bar1)
    cy = (bar0 + bar1) / 2
    xs = contact_column(bx0, bx1, LIC, 0.34, 0.05)
    for xc in xs:
        lay.rect(LICON, xc - LIC / 2, cy - LIC / 2, xc + LIC / 2, cy + LIC / 2)
    lay.rect(NPC, xs[0] - LIC / 2 - 0.1, cy - LIC / 2 - 0.1, xs[-1] + LIC / 2 + 0.1, cy + LIC / 2 + 0.1)
    ex = x0 - EXIT
    lay.rect(LI, ex - LIC / 2, cy - LIC / 2, xs[-1] + LIC / 2 + 0.08, cy + LIC / 2)
    lay.rect(MCON, ex - LIC / 2, cy - LIC / 2, ex + LIC / 2, cy + LIC / 2)
    lay.rect(M1, ex - STRIP / 2, cy - LIC / 2 - 0.06, ex + STRIP / 2, cy + LIC / 2 + 0.06)
    gd = 'down' if gate_side == 'bot' else 'up'
    strips.append(Strip(gate_net, ex, cy + (-1 if gd == 'down' else 1) * (LIC / 2 + 0.06), gd))
    lay.rect(NSDM if kind == 'n' else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    return strips, (x0, y0, x1, y1)


# ---- Taps ----------------------------------------------------------------------------
def tap_rail(lay, x0, x1, yc, kind):
    """A horizontal substrate (kind 'p') or well (kind 'n') tap, contacted
    along its length, with metal 1 and a metal-2 rail on top: the rail is the
    supply's track in its band."""
    lay.rect(TAP, x0, yc - 0.205, x1, yc + 0.205)
    lay.rect(PSDM if kind == 'p' else NSDM, x0 - 0.125, yc - 0.33, x1 + 0.125, yc + 0.33)
    xs = contact_column(x0, x1, LIC, 0.34, 0.12)
    for xc in xs:
        lay.rect(LICON, xc - LIC / 2, yc - LIC / 2, xc + LIC / 2, yc + LIC / 2)
    lay.rect(LI, xs[0] - LIC / 2 - 0.08, yc - LIC / 2, xs[-1] + LIC / 2 + 0.08, yc + LIC / 2)
    ms = contact_column(xs[0] - LIC / 2, xs[-1] + LIC / 2, LIC, 0.36, 0.0)
    for xc in ms:
        lay.rect(MCON, xc - LIC / 2, yc - LIC / 2, xc + LIC / 2, yc + LIC / 2)
    lay.rect(M1, ms[0] - LIC / 2 - 0.06, yc - 0.16, ms[-1] + LIC / 2 + 0.06, yc + 0.16)
    for xc in contact_column(ms[0], ms[-1], 0.15, 0.6, 0.0):
        lay.rect(VIA1, xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
    return (ms[0] - LIC / 2 - 0.06, ms[-1] + LIC / 2 + 0.06)


def tap_post(lay, x0, y0, y1, net):
    """A vertical well tap in a well of its own net; its strip runs down."""
    lay.rect(TAP, x0, y0, x0 + 0.41, y1)
    lay.rect(NSDM, x0 - 0.125, y0 - 0.125, x0 + 0.535, y1 + 0.125)
    cx = x0 + 0.205
    ys = contact_column(y0, y1, LIC, 0.34, 0.12)
    for yc in ys:
        lay.rect(LICON, cx - LIC / 2, yc - LIC / 2, cx + LIC / 2, yc + LIC / 2)
    lo, hi = ys[0] - LIC / 2 - 0.08, ys[-1] + LIC / 2 + 0.08
    lay.rect(LI, cx - LIC / 2, lo, cx + LIC / 2, hi)
    for yc in contact_column(lo, hi, LIC, 0.36, 0.06):
        lay.rect(MCON, cx - LIC / 2, yc - LIC / 2, cx + LIC / 2, yc + LIC / 2)
    lay.rect(M1, cx - STRIP / 2, lo, cx + STRIP / 2, hi)
    return Strip(net, cx, lo, 'down')


# ---- Tracks and risers -------------------------------------------------------------------
class Router:
    """Metal-2 tracks in bands, one per net and band, and one metal-3 riser
    per net that joins the net's tracks. A riser stands where the script
    puts it: beside the cluster that uses the net, or at the right of the
    core for nets that the amplifier, the switches and the array share."""

    def __init__(self, lay):
        self.lay = lay
        self.ends = {}        # net -> list of (y, layer, x0, x1)
        self.riser_x = {}

    def band(self, strips, nets, edge, direction, rails=None):
        """Tracks for nets, from edge outward; run each strip to its track,
        or to the metal 1 of its tap rail (rails: net -> rail centre)."""
        sign = 1 if direction == 'up' else -1
        ys = {net: edge + sign * (i + 0.5) * TRACK_PITCH for i, net in enumerate(nets)}
        reach = {}
        for st in strips:
            if rails and st.net in rails:
                lo, hi = sorted((st.y, rails[st.net]))
                self.lay.rect(M1, st.x - STRIP / 2, lo, st.x + STRIP / 2, hi)
                continue
            yt = ys[st.net]
            lo, hi = sorted((st.y, yt))
            self.lay.rect(M1, st.x - STRIP / 2, lo - (0 if st.y < yt else PAD_H / 2),
                          st.x + STRIP / 2, hi + (PAD_H / 2 if st.y < yt else 0))
            self.via1(st.x, yt)
            reach.setdefault(st.net, []).append(st.x)
        for net, xs in reach.items():
            self.track(net, ys[net], min(xs) - 0.3, max(xs) + 0.3)
        return edge + sign * len(nets) * TRACK_PITCH

    def via1(self, x, y):
        self.lay.rect(M1, x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)
        self.lay.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def track(self, net, y, x0, x1, layer=M2):
        """A track over [x0, x1], drawn on to its net's riser at the end."""
        self.ends.setdefault(net, []).append((y, layer, x0, x1))

    def bar(self, strips, y):
        """A local metal-1 bar joining strips of one net across a gap."""
        xs = [st.x for st in strips]
        for st in strips:
            lo, hi = sorted((st.y, y))
            self.lay.rect(M1, st.x - STRIP / 2, lo, st.x + STRIP / 2, hi)
        self.lay.rect(M1, min(xs) - STRIP / 2, y - STRIP / 2, max(xs) + STRIP / 2, y + STRIP / 2)

    def place(self, nets, x0, pitch=0.8):
        """Riser positions for nets, pitch apart from x0; returns the end."""
        for i, net in enumerate(nets):
            self.riser_x[net] = x0 + i * pitch
        return x0 + (len(nets) - 1) * pitch

    def risers(self, ports):
        """Draw every track to its riser and the risers themselves."""
        lay = self.lay
        for net, ends in self.ends.items():
            xr = self.riser_x[net]
            ys = []
            for y, layer, x0, x1 in ends:
                if layer == M2:
                    lay.rect(M2, min(x0, xr - 0.2), y - TRACK_H / 2, max(x1, xr + 0.2), y + TRACK_H / 2)
                    lay.rect(VIA2, xr - 0.1, y - 0.1, xr + 0.1, y + 0.1)
                else:
                    lay.rect(M4, min(x0, xr - 0.25), y - 0.25, max(x1, xr + 0.25), y + 0.25)
                    lay.rect(VIA3, xr - 0.1, y - 0.1, xr + 0.1, y + 0.1)
                ys.append(y)
            lay.rect(M3, xr - 0.2, min(ys) - 0.3, xr + 0.2, max(ys) + 0.3)
            if net in ports:
                lay.label(M3, net, xr, min(ys))


# ---- MIM capacitors ------------------------------------------------------------------------
UNIT = 7.07          # 100 fF unit of cap_mim_m3_1, as in the schematic
PITCH = 10.5         # unit pitch: 3.43 um channels hold one metal-2 and one metal-4 track


def mim(lay, ux, uy, size):
    """One MIM capacitor: capm with metal 3 beneath (0.14 round it) and a
    metal-4 plate joined by a grid of via3 (0.14 inside capm)."""
    lay.rect(CAPM, ux, uy, ux + size, uy + size)
    lay.rect(M3, ux - 0.14, uy - 0.14, ux + size + 0.14, uy + size + 0.14)
    lay.rect(M4, ux, uy, ux + size, uy + size)
    n = int((size - 0.6) / 1.2) + 1
    first = (size - (n - 1) * 1.2) / 2
    for i in range(n):
        for j in range(n):
            cx, cy = ux + first + 1.2 * i, uy + first + 1.2 * j
            lay.rect(VIA3, cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


def mim_array(lay, router, x0, y0):
    """Five by three units inside a ring of dummies, seven by five in all.

        row 3   CH  CH  D   CH  CH      CH: gate on metal 4, top on metal 3
        row 2   CF  CF  CS  CF  CF      CF: sum / out,  CS: top / bottom
        row 1   CT  CT  D   CT  CT      CT: track / out
    CS sits at the centre of its four CF units, so a gradient across the
    array moves CS and CF alike; CH and CT are placed symmetrically too.
    Each unit reaches one channel: CT down, CS down, CF up, CH up. A channel
    holds one metal-2 track (bottom plates, through via2 on a metal-3 tab)
    and one metal-4 track (top plates, through a metal-4 tab).
    """
    plan = {3: ['CH', 'CH', 'D', 'CH', 'CH'],
            2: ['CF', 'CF', 'CS', 'CF', 'CF'],
            1: ['CT', 'CT', 'D', 'CT', 'CT']}
    nets = {'CH': ('gate', 'top', 'up'), 'CF': ('sum', 'out', 'up'),
            'CS': ('top', 'bottom', 'down'), 'CT': ('track', 'out', 'down')}
    kind = {}
    for r in range(5):
        for c in range(7):
            inner = 1 <= r <= 3 and 1 <= c <= 5
            kind[r, c] = plan[r][c - 1] if inner else 'D'
            mim(lay, x0 + c * PITCH, y0 + r * PITCH, UNIT)
    ends = {}
    for (r, c), k in kind.items():
        if k == 'D':
            continue
        top_net, bottom_net, side = nets[k]
        ux, uy = x0 + c * PITCH, y0 + r * PITCH
        edge, s = (uy + UNIT, 1) if side == 'up' else (uy, -1)
        # metal-3 tab with via2 onto the channel's metal-2 track
        lay.rect(M3, ux + 4.5, edge + s * 0.14, ux + 5.5, edge + s * 0.74)
        ym2 = edge + s * 0.44
        lay.rect(VIA2, ux + 4.9, ym2 - 0.1, ux + 5.1, ym2 + 0.1)
        # metal-4 tab onto the channel's metal-4 track
        ym4 = edge + s * 1.7
        lay.rect(M4, ux + 1.0, edge, ux + 1.6, ym4 + s * 0.25)
        for net, y, layer, xa, xb in ((bottom_net, ym2, M2, ux + 4.7, ux + 5.3),
                                      (top_net, ym4, M4, ux + 1.0, ux + 1.6)):
            key = (net, round(y, 4), layer)
            lo, hi = ends.get(key, (xa, xb))
            ends[key] = (min(lo, xa), max(hi, xb))
    for (net, y, layer), (xa, xb) in ends.items():
        router.track(net, y, xa, xb, layer)
    # dummies: neighbours joined on metal 3, each plate shorted to its own
    # bottom plate by a via3 on the joint, all on vss
    for (r, c), k in kind.items():
        for dr, dc in ((0, 1), (1, 0)):
            if k != 'D' or kind.get((r + dr, c + dc)) != 'D':
                continue
            ux, uy = x0 + c * PITCH, y0 + r * PITCH
            if dc:
                lay.rect(M3, ux + UNIT, uy + 3.0, ux + PITCH, uy + 4.07)
                for e, s in ((ux + UNIT, 1), (ux + PITCH, -1)):
                    lay.rect(M4, e, uy + 3.0, e + s * 0.65, uy + 4.07)
                    lay.rect(VIA3, e + s * 0.3, uy + 3.435, e + s * 0.5, uy + 3.635)
            else:
                lay.rect(M3, ux + 3.0, uy + UNIT, ux + 4.07, uy + PITCH)
                for e, s in ((uy + UNIT, 1), (uy + PITCH, -1)):
                    lay.rect(M4, ux + 3.0, e, ux + 4.07, e + s * 0.65)
                    lay.rect(VIA3, ux + 3.435, e + s * 0.3, ux + 3.635, e + s * 0.5)
    ux, uy = x0 + 5 * PITCH, y0
    xv, yv = ux + (UNIT + PITCH) / 2, uy + 3.535
    lay.rect(VIA2, xv - 0.1, yv - 0.1, xv + 0.1, yv + 0.1)
    router.track('vss', yv, xv - 0.2, xv + 0.2)
    return x0 + 6 * PITCH + UNIT, y0 + 4 * PITCH + UNIT


# ---- The amplifier: sixteen legs and the speed inverter ----------------------------------
# leg devices as (w, l) of one finger, as in cells/inverter_amp.spice. The
# pfet switch is two fingers around its ps strip.
NSW, MN, MP, PSW, TIE = (3.0, 0.15), (1.8, 0.8), (5.4, 1.0), (4.5, 0.25), (0.42, 0.15)
TIE_X = 2 * PSW[1] + 3 * SD + 0.61      # the tie beside its switch
LEG_PITCH = 3.6      # switch and tie (2.71 um) and 0.89 um to the next leg


def amplifier(lay, router, X0, Y0):
    """Legs side by side, each a column of four device rows:
        psw   pfet 9/0.25, two fingers of 4.5    source switch (gate speedb)
              and beside it the ps tie, pfet 0.42/0.15 (gate speed)
        mp    pfet 5.4/1
        mn    nfet 1.8/0.8
        nsw   nfet 3/0.15                        source switch (gate speed)
    Leg 1's switches are tied on and its tie off. The pfet switches and the
    ties are standard threshold, every other device low threshold. The node
    between a device and its switch is a metal-1 bar in the gap between
    them; gate and out are tracks between the nfets and the pfets, and out
    has one more above the switches for the ties."""
    xs = [X0 + i * LEG_PITCH for i in range(16)]
    xinv = X0 + 16 * LEG_PITCH + 0.4
    xend = xinv + 1.6
    y_pt = Y0                      # substrate tap rail (vss)
    y_nsw = y_pt + 0.35 + 3 * TRACK_PITCH + 0.2 + 0.58
    y_mn = y_nsw + NSW[0] + 0.9
    mid_edge = y_mn + MN[0] + 0.58 + 0.2
    y_mp = mid_edge + 2 * TRACK_PITCH + 0.2 + 0.58
    y_psw = y_mp + MP[0] + 0.9
    top_edge = y_psw + PSW[0] + 0.58 + 0.2
    y_nt = top_edge + 4 * TRACK_PITCH + 0.35   # well tap rail (vdd)

    bot, mid, top, ps_bars, ns_bars = [], [], [], [], []
    for i, x in enumerate(xs):
        on, onb = ('vdd', 'vss') if i == 0 else ('speed', 'speedb')
        st, _ = mos(lay, x, y_nsw, *NSW, 1, ('vss', 'ns'), ('down', 'up'), on, 'bot', 'n')
        bot += [s for s in st if s.net != 'ns']
        ns = [s for s in st if s.net == 'ns']
        st, _ = mos(lay, x, y_mn, *MN, 1, ('out', 'ns'), ('up', 'down'), 'gate', 'top', 'n')
        mid += [s for s in st if s.net != 'ns']
        ns_bars.append(ns + [s for s in st if s.net == 'ns'])
        st, _ = mos(lay, x, y_mp, *MP, 1, ('out', 'ps'), ('down', 'up'), 'gate', 'bot', 'p')
        mid += [s for s in st if s.net != 'ps']
        ps = [s for s in st if s.net == 'ps']
        st, _ = mos(lay, x, y_psw, *PSW, 2, ('vdd', 'ps'), ('up', 'down'), onb, 'top', 'p')
        top += [s for s in st if s.net != 'ps']
        ps += [s for s in st if s.net == 'ps']
        st, _ = mos(lay, x + TIE_X, y_psw, *TIE, 1, ('ps', 'out'), ('down', 'up'), on, 'top', 'p')
        top += [s for s in st if s.net != 'ps']
        ps_bars.append(ps + [s for s in st if s.net == 'ps'])
    # speed inverter
    st, _ = mos(lay, xinv, y_nsw, 0.42, 0.15, 1, ('vss', 'speedb'), ('down', 'down'), 'speed', 'bot', 'n')
    bot += st
    st, box = mos(lay, xinv, y_psw + PSW[0] - 0.84, 0.84, 0.35, 1, ('vdd', 'speedb'), ('up', 'up'), 'speed', 'top', 'p')
    top += st
    lay.rect(LVTN, box[0] - 0.18, box[1] - 0.18, box[2] + 0.18, box[3] + 0.18)
    for bars in ns_bars:
        router.bar(bars, y_nsw + NSW[0] + 0.45)
    for bars in ps_bars:
        router.bar(bars, y_mp + MP[0] + 0.45)

    x0 = X0 - 0.7
    rail = tap_rail(lay, x0, xend, y_pt, 'p')
    router.track('vss', y_pt, rail[0], rail[1])
    router.band(bot, ['speed', 'speedb', 'vdd'], y_nsw - 0.58 - 0.2, 'down', rails={'vss': y_pt})
    router.band(mid, ['out', 'gate'], mid_edge, 'up')
    rail = tap_rail(lay, x0, xend, y_nt, 'n')
    router.track('vdd', y_nt, rail[0], rail[1])
    router.band(top, ['speedb', 'speed', 'vss', 'out'], top_edge, 'up', rails={'vdd': y_nt})

    lay.rect(LVTN, x0, y_nsw - 0.18, xend, y_mn + MN[0] + 0.18)
    lay.rect(LVTN, x0, y_mp - 0.18, xend, y_mp + MP[0] + 0.18)
    # A tie stands 0.61 um from its switch, too close for implants of their
    # own, so one implant covers the switch row.
    lay.rect(PSDM, X0 - 0.125, y_psw - 0.125, xs[-1] + TIE_X + TIE[1] + 2 * SD + 0.125, y_psw + PSW[0] + 0.125)
    lay.rect(NWELL, x0 - 0.5, y_mp - 0.4, xend + 0.5, y_nt + 0.6)
    return xend + 0.5, y_nt + 0.6


# ---- Switches and boosters ------------------------------------------------------------------
def device_row(lay, entries, x, ybase, side, kind):
    """Place devices left to right from x, 0.7 um apart; diffusions align on
    ybase, their bottom edge (side 'bot') or top edge (side 'top'). Each entry
    is (w, l, fingers, (even, odd) nets, directions, gate net[, gate side])."""
    lower, upper, boxes = [], [], []
    for e in entries:
        w, l, nf, nets, dirs, g = e[:6]
        gside = e[6] if len(e) > 6 else ('bot' if side == 'bot' else 'top')
        y0 = ybase if side == 'bot' else ybase - w
        st, box = mos(lay, x + EXIT, y0, w, l, nf, nets, dirs, g, gside, kind)
        lower += [t for t in st if t.direction == 'down']
        upper += [t for t in st if t.direction == 'up']
        boxes.append(box)
        x = box[2] + 0.7
    return lower, upper, boxes, x


def switches(lay, router, X0, Y0):
    """An nfet row and a pfet row with a band of tracks on each side of each.

    From the left: the two transmission gates, then one cluster per booster,
    then the four switches at the Vinv-side nodes. A cluster holds the
    booster's nfets and, right above them, its supply-well pfets and its
    pump well, with the risers of its own nets in a corridor at its right;
    the boosted node and the pump node so stay short (every femtofarad on
    them takes from the 100 fF pump's lift). The four switches sit at the
    right end, next to the risers of top, sum, gate, track and vinv, and take
    their boosted gates from below: no wire of those five nets passes a
    clock wire but where it crosses one at a right angle. A quarter of a
    femtofarad from a boosted clock onto top or sum is 3 mV at the input,
    since CS is 100 fF.
    """
    y_pt = Y0
    nb_nets = ['p1', 'p2', 'p1e', 'p1eb', 'phaseb1', 'p2e', 'p2eb', 'phaseb2',
               'p1e_boost', 'p2e_boost']
    na_nets = ['lift1', 'lift2', 'vin', 'dac', 'bottom', 'vinv', 'top', 'sum', 'gate', 'track']
    pb_nets = ['p1e_boost', 'p2e_boost', 'pump1', 'pump2', 'phaseb1', 'phaseb2', 'norm1', 'norm2',
               'lift1', 'lift2', 'vin', 'dac', 'bottom']
    pa_nets = ['p1b', 'p2b', 'p1e', 'p1eb', 'phaseb1', 'p2e', 'p2eb', 'phaseb2', 'vdd']
    nb_edge = y_pt + 0.35 + len(nb_nets) * TRACK_PITCH
    y_n = nb_edge + 0.2 + 0.58
    na_edge = y_n + 2.0 + 0.04 + 0.25
    pb_edge = na_edge + len(na_nets) * TRACK_PITCH + 0.3 + len(pb_nets) * TRACK_PITCH
    y_ptop = pb_edge + 0.25 + 0.04 + 2.0
    pa_edge = y_ptop + 0.58 + 0.2
    y_nt = pa_edge + len(pa_nets) * TRACK_PITCH + 0.35

    n_lower, n_upper, p_lower, p_upper = [], [], [], []
    # transmission gates: nfet 20/0.15 (ten fingers of 2), pfet 28/0.5 (fourteen of 2)
    lo, up, _, xn = device_row(lay, [
        (2.0, 0.15, 10, ('vin', 'bottom'), ('up', 'up'), 'p1'),       # xsin
        (2.0, 0.15, 10, ('dac', 'bottom'), ('up', 'up'), 'p2')],      # xsdac
        X0, y_n, 'bot', 'n')
    n_lower += lo
    n_upper += up
    lo, up, _, xp = device_row(lay, [
        (2.0, 0.5, 14, ('vin', 'bottom'), ('down', 'down'), 'p1b'),   # xsin
        (2.0, 0.5, 14, ('dac', 'bottom'), ('down', 'down'), 'p2b')],  # xsdac
        X0, y_ptop, 'top', 'p')
    p_lower += lo
    p_upper += up
    x = router.place(['vin', 'dac', 'p1', 'p1b', 'p2', 'p2b'], max(xn, xp) + 0.3) + 1.0
    wells = [(X0 - 1.2, xp - 0.2)]     # supply wells of the pfet row
    n_lvt = [(X0, xn)]
    x_caps = []
    for k in (1, 2):
        on, onb, boost = 'p%de' % k, 'p%deb' % k, 'p%de_boost' % k
        phb, lift, norm, pump = 'phaseb%d' % k, 'lift%d' % k, 'norm%d' % k, 'pump%d' % k
        x0 = x
        lo, up, _, xn = device_row(lay, [
            (0.84, 0.5, 1, ('vss', boost), ('down', 'down'), phb),        # xoutn
            (0.84, 0.15, 1, ('vss', lift), ('down', 'up'), phb),          # xnorna
            (0.84, 0.15, 1, ('vss', lift), ('down', 'up'), onb),          # xnornb
            (0.42, 0.15, 1, ('vss', phb), ('down', 'down'), on)],         # xinvn
            x0, y_n, 'bot', 'n')
        n_lower += lo
        n_upper += up
        n_lvt.append((x0, xn))
        # pump well: xoutp (lvt 1/1), a tap on the pump node, xchg (standard
        # threshold 1.5/0.35, gate below, 1.9 um from the lvtn edge)
        lo, up, boxes, xq = device_row(lay, [
            (1.0, 1.0, 1, (pump, boost), ('down', 'down'), phb)],         # xoutp
            x0, y_ptop, 'top', 'p')
        box = boxes[0]
        lay.rect(LVTN, box[0] - 0.18, box[1] - 0.18, box[2] + 0.18, box[3] + 0.18)
        p_lower += lo
        p_upper += up
        tx = box[2] + 0.6
        p_lower.append(tap_post(lay, tx, y_ptop - 1.0, y_ptop, pump))
        lo, up, boxes, xq = device_row(lay, [
            (1.5, 0.35, 1, ('vdd', pump), ('up', 'down'), boost, 'bot')],  # xchg
            tx + 0.41 + 0.8, y_ptop, 'top', 'p')
        p_lower += lo
        p_upper += up
        well = (x0 + EXIT - 0.6, boxes[0][2] + 0.5)
        lay.rect(NWELL, well[0], y_ptop - 2.0 - 0.4, well[1], y_ptop + 0.45)
        # supply-well pfets of the booster
        lo, up, boxes, xq = device_row(lay, [
            (1.68, 0.5, 1, (norm, lift), ('down', 'down'), phb),          # xnorpb
            (1.68, 0.5, 1, ('vdd', norm), ('up', 'down'), onb),           # xnorpa
            (0.84, 0.5, 1, ('vdd', phb), ('up', 'down'), on)],            # xinvp
            well[1] + 1.4 - EXIT + 0.3, y_ptop, 'top', 'p')
        p_lower += lo
        p_upper += up
        wells.append((well[1] + 1.4, xq - 0.2))
        lay.rect(LVTN, boxes[0][0] - 0.18, y_ptop - 1.68 - 0.18, boxes[-1][2] + 0.18, y_ptop + 0.18)
        x_caps.append(x0)
        x = router.place([boost, pump, lift, norm, phb, on, onb], max(xn, xq) + 0.3) + 1.0
    # the switches at the Vinv-side nodes, minimum nfets on boosted gates
    lo, up, _, xn = device_row(lay, [
        (0.42, 0.15, 1, ('vinv', 'top'), ('up', 'up'), 'p1e_boost'),      # xstop1
        (0.42, 0.15, 1, ('gate', 'track'), ('up', 'up'), 'p1e_boost'),    # xstrk1
        (0.42, 0.15, 1, ('sum', 'top'), ('up', 'up'), 'p2e_boost'),       # xstop2
        (0.42, 0.15, 1, ('vinv', 'track'), ('up', 'up'), 'p2e_boost')],   # xstrk2
        x, y_n, 'bot', 'n')
    n_lower += lo
    n_upper += up
    n_lvt.append((x, xn))
    x = xn
    for x0, x1 in n_lvt:
        lay.rect(LVTN, x0 - 0.3 + EXIT, y_n - 0.18, x1 - 0.52, y_n + 2.0 + 0.18)
    lay.rect(LVTN, X0 + EXIT - 0.18, y_ptop - 2.0 - 0.18, xp - 0.52, y_ptop + 0.18)
    rail = tap_rail(lay, X0 - 0.7, x, y_pt, 'p')
    router.track('vss', y_pt, rail[0], rail[1])
    for w0, w1 in wells:
        rail = tap_rail(lay, w0 + 0.5, w1 - 0.5, y_nt, 'n')
        router.track('vdd', y_nt, rail[0], rail[1])
        lay.rect(NWELL, w0, y_ptop - 2.0 - 0.4, w1, y_nt + 0.6)
    router.band(n_lower, nb_nets, nb_edge, 'down', rails={'vss': y_pt})
    router.band(n_upper, na_nets, na_edge, 'up')
    router.band(p_lower, pb_nets, pb_edge, 'down')
    router.band(p_upper, pa_nets, pa_edge, 'up')
    return x, y_nt + 0.6, x_caps


PUMP_SIZE = 7.07


def pump_caps(lay, router, xs, y0):
    """The two 100 fF pump capacitors (7.07 um square) above their clusters:
    pump on metal 4, lift on metal 3, both wires leaving below to the
    cluster's risers."""
    for k, x in enumerate(xs, start=1):
        mim(lay, x, y0, PUMP_SIZE)
        lay.rect(M3, x + 3.0, y0 - 0.14, x + 4.0, y0 - 0.74)
        ym2 = y0 - 0.44
        lay.rect(VIA2, x + 3.4, ym2 - 0.1, x + 3.6, ym2 + 0.1)
        router.track('lift%d' % k, ym2, x + 3.2, x + 3.8)
        ym4 = y0 - 1.7
        lay.rect(M4, x + 1.0, y0, x + 1.6, ym4 - 0.25)
        router.track('pump%d' % k, ym4, x + 1.0, x + 1.6, M4)
    return y0 + PUMP_SIZE


GLOBAL = ['gate', 'top', 'sum', 'track', 'out', 'bottom', 'vinv', 'vss', 'vdd', 'speed', 'speedb']
PORTS = ['vin', 'dac', 'vinv', 'out', 'p1', 'p1b', 'p2', 'p2b', 'p1e', 'p1eb', 'p2e', 'p2eb',
         'speed', 'vdd', 'vss']


def main(path):
    lay = Layout('integrator')
    router = Router(lay)
    X0 = 2.0
    right_a, top_a = amplifier(lay, router, X0, 0.5)
    right_s, top_s, x_caps = switches(lay, router, X0, top_a + 0.6)
    top_c = pump_caps(lay, router, [x + 4.0 for x in x_caps], top_s + 2.6)
    right_m, top_m = mim_array(lay, router, X0, top_c + 2.0)
    # the shared nets' risers, 3 um apart for the array's nets
    x = max(right_a, right_s, right_m + 1.5) + 0.5
    for net in GLOBAL:
        router.place([net], x)
        x += 3.0 if net in ('gate', 'top', 'sum', 'track', 'out', 'bottom') else 0.8
    router.risers(PORTS)
    lay.write(path)


if __name__ == '__main__':
    main(sys.argv[1])
