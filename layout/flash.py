import math
import os
import sys

KIT = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout'
os.environ.setdefault('KLAYOUT_PATH', KIT)
sys.path[:0] = [KIT + '/python', KIT + '/python/pycell4klayout-api/source/python']
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ---- device sizes (as cells/comp_slice.spice): type, drain gate source, w, l, ng ----
DEV = {
    'ck1n': ('n', 'ck1 clkc vss', 1.6, 0.13, 1), 'ck1p': ('p', 'ck1 clkc vdd', 2.0, 0.13, 1),
    'ck2n': ('n', 'clkd ck1 vss', 4.0, 0.13, 2), 'ck2p': ('p', 'clkd ck1 vdd', 6.0, 0.13, 2),
    'e0n1': ('n', 'e0 r vss', 1.0, 0.13, 1), 'e0n2': ('n', 'e0 clkc vss', 1.0, 0.13, 1),
    'e0p1': ('p', 'e0m r vdd', 1.0, 0.13, 1), 'e0p2': ('p', 'e0 clkc e0m', 1.0, 0.13, 1),
    'e1n1': ('n', 'e1 rb vss', 1.0, 0.13, 1), 'e1n2': ('n', 'e1 clkc vss', 1.0, 0.13, 1),
    'e1p1': ('p', 'e1m rb vdd', 1.0, 0.13, 1), 'e1p2': ('p', 'e1 clkc e1m', 1.0, 0.13, 1),
    'e0bn': ('n', 'e0b e0 vss', 0.6, 0.13, 1), 'e0bp': ('p', 'e0b e0 vdd', 1.2, 0.13, 1),
    'e1bn': ('n', 'e1b e1 vss', 0.6, 0.13, 1), 'e1bp': ('p', 'e1b e1 vdd', 1.2, 0.13, 1),
    'na1': ('n', 'inp e0 ga1', 1.5, 0.3, 1), 'pa1': ('p', 'inp e0b ga1', 1.5, 0.3, 1),
    'na2': ('n', 'tp e0 ga2', 1.5, 0.3, 1), 'pa2': ('p', 'tp e0b ga2', 1.5, 0.3, 1),
    'na3': ('n', 'tp e1 ga1', 1.5, 0.3, 1), 'pa3': ('p', 'tp e1b ga1', 1.5, 0.3, 1),
    'na4': ('n', 'inp e1 ga2', 1.5, 0.3, 1), 'pa4': ('p', 'inp e1b ga2', 1.5, 0.3, 1),
    'nb1': ('n', 'tn e0 gb1', 1.5, 0.3, 1), 'pb1': ('p', 'tn e0b gb1', 1.5, 0.3, 1),
    'nb2': ('n', 'inn e0 gb2', 1.5, 0.3, 1), 'pb2': ('p', 'inn e0b gb2', 1.5, 0.3, 1),
    'nb3': ('n', 'inn e1 gb1', 1.5, 0.3, 1), 'pb3': ('p', 'inn e1b gb1', 1.5, 0.3, 1),
    'nb4': ('n', 'tn e1 gb2', 1.5, 0.3, 1), 'pb4': ('p', 'tn e1b gb2', 1.5, 0.3, 1),
    'ta': ('n', 'sa clkd vss', 2.0, 0.13, 1), 'tb': ('n', 'sb clkd vss', 2.0, 0.13, 1),
    'a1': ('n', 'xp ga1 sa', 14.0, 0.5, 4), 'a2': ('n', 'xn ga2 sa', 14.0, 0.5, 4),
    'b1': ('n', 'xp gb1 sb', 14.0, 0.5, 4), 'b2': ('n', 'xn gb2 sb', 14.0, 0.5, 4),
    'n1': ('n', 'op on xp', 12.0, 0.3, 6), 'n2': ('n', 'on op xn', 12.0, 0.3, 6),
    'p1': ('p', 'op on vdd', 2.0, 0.26, 2), 'p2': ('p', 'on op vdd', 2.0, 0.26, 2),
    'r1': ('p', 'op clkd vdd', 0.6, 0.13, 1), 'r2': ('p', 'on clkd vdd', 0.6, 0.13, 1),
    'r3': ('p', 'xp clkd vdd', 0.6, 0.13, 1), 'r4': ('p', 'xn clkd vdd', 0.6, 0.13, 1),
    'bn1': ('n', 'n1 op vss', 0.8, 0.13, 1), 'bp1': ('p', 'n1 op vdd', 1.2, 0.13, 1),
    'bn2': ('n', 'n2 on vss', 0.8, 0.13, 1), 'bp2': ('p', 'n2 on vdd', 1.2, 0.13, 1),
    'bn3': ('n', 'ops n1 vss', 1.6, 0.13, 1), 'bp3': ('p', 'ops n1 vdd', 2.0, 0.13, 1),
    'bn4': ('n', 'ons n2 vss', 1.6, 0.13, 1), 'bp4': ('p', 'ons n2 vdd', 2.0, 0.13, 1),
    'sp1': ('p', 'q ops vdd', 1.6, 0.13, 1), 'sp2': ('p', 'q qb vdd', 1.6, 0.13, 1),
    'sn1': ('n', 'q ops s1', 2.0, 0.13, 1), 'sn2': ('n', 's1 qb vss', 2.0, 0.13, 1),
    'sp3': ('p', 'qb ons vdd', 1.6, 0.13, 1), 'sp4': ('p', 'qb q vdd', 1.6, 0.13, 1),
    'sn3': ('n', 'qb ons s2', 2.0, 0.13, 1), 'sn4': ('n', 's2 q vss', 2.0, 0.13, 1),
    'no1': ('n', 'q rb out', 0.8, 0.13, 1), 'po1': ('p', 'q r out', 1.2, 0.13, 1),
    'no2': ('n', 'qb rb outb', 0.8, 0.13, 1), 'po2': ('p', 'qb r outb', 1.2, 0.13, 1),
    'no3': ('n', 'qb r out', 0.8, 0.13, 1), 'po3': ('p', 'qb rb out', 1.2, 0.13, 1),
    'no4': ('n', 'q r outb', 0.8, 0.13, 1), 'po4': ('p', 'q rb outb', 1.2, 0.13, 1),
}

# ---- placement: the left half of a slice; the right half is its mirror image ----
# N row under the channel, P row (mirrored) over it; the axis at each row's end. A device whose
# image is itself is drawn half on each side. 'tap' joins the row's rail to its supply track;
# '|net' is an exit on Metal4; '=mark' aligns the rows. Outside in: enables, input gates, input
# pairs and tails, latch, buffers, SR stage, output gates, clock inverter.
MIRROR = {'inp': 'tp', 'inn': 'tn', 'ga1': 'ga2', 'gb1': 'gb2', 'xp': 'xn', 'op': 'on',
          'n1': 'n2', 'ops': 'ons', 'q': 'qb', 's1': 's2', 'out': 'outb'}
MIRROR.update({b: a for a, b in MIRROR.items()})
NROW = ['tap', 'e0n1', 'e0n2', 'e1n1', 'e1n2', 'e0bn', 'e1bn', '=tg', 'na1', 'na3', 'nb1', 'nb3',
        '=in', 'a1', 'b1', 'ta', 'tb', '=lat', 'n1', '=buf', 'bn1', 'bn3', '=sr', 'sn1', 'sn2',
        '=otg', 'no1', 'no3', '=ck', 'ck2n']
PROW = ['tap', '|tp', '|r', 'e0p1', 'e0p2', 'e1p1', 'e1p2', 'e0bp', 'e1bp', '=tg', 'pa1', 'pa3',
        'pb1', 'pb3', '=in', '=lat', 'r3', 'p1', '=buf', 'bp1', 'bp3', '=sr', 'sp1', 'sp2',
        '=otg', '|out', 'po1', 'po3', '=ck', 'r1', 'ck2p']
CENTRE = {'n': ['ck1n'], 'p': ['ck1p']}  # drawn whole on the axis
EXITS = {'tp': -1, 'tn': -1, 'r': 1, 'rb': 1, 'out': 1, 'outb': 1}  # down / up
EXIT_IMAGE = {'tp': 'tn', 'r': 'rb', 'out': 'outb'}  # an exit's mirror image
# channel tracks, bottom to top ('' a free track): a matched pair shares a track as mirror
# images; the held gates between quiet tracks, the four inputs all above them (an input's lane
# and its image cross the same tracks), inp and inn each between a vss shield and a free track,
# then a tap (the same neighbours, little coupling to each other or the taps); op and on each
# between two quiet full tracks, r between them; rb between free tracks, off clkc; q / qb
# apart, at the head and beside the held gates
TRACKS = ['e0', 'e1', 's1 s2', 'sa', 'sb', 'xp xn q.n', 'vss', 'ga1 ga2 qb.n', '', 'gb1 gb2',
          'tp', '', 'inp', 'vss', 'inn', '', 'tn', 'n1 n2 ck1', 'clkd', 'ops ons out outb', 'vss',
          '', 'op< on>', '', 'r', '', 'on< op>', '', 'rb', '', 'vdd', 'clkc', 'e0b', 'e1b', 'e0m',
          'e1m', 'vdd', 'q', '', 'qb']
SHARED = ['vss', 'vdd', 'inp', 'inn', 'clkc']  # tracks across the array
WHOLE = ['tp', 'tn', 'r', 'rb', 'e0', 'e1', 'e0b', 'e1b', 'e0m', 'e1m']  # across the slice
FAST = {'ga1', 'ga2', 'gb1', 'gb2', 'xp', 'xn', 'op<', 'op>', 'on<', 'on>', 'n1', 'n2', 'ops',
        'ons', 'q', 'qb', 'q.n', 'qb.n', 'clkd', 'ck1', 'out', 'outb'}  # wide pitch beside these
# op and on cross over at the axis ('<' left half, '>' right half): each net's left lanes on the
# other's right-half track, so the two are mirror images but for the crossing
TWIST = ('op', 'on')
# q and qb: N lanes to a low track ('.n', beside the input pairs' tracks, clear of them), P
# lanes to one at the channel's head, one lane joining the two
SPLIT = ('q', 'qb')
# ---- ladder unit (cells/ladder.spice) ----
RPPD = ('4u', '3.2u')

PITCH = 0.45   # lane pitch, Metal2 / Metal4
TPITCH = (0.42, 0.5)  # track pitch, Metal3: quiet, beside a fast net
L = {'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'm1': (8, 0), 'psd': (14, 0),
     'nwell': (31, 0), 'v1': (19, 0), 'm2': (10, 0), 'v2': (29, 0), 'm3': (30, 0),
     'v3': (49, 0), 'm4': (50, 0), 'v4': (66, 0), 'm5': (67, 0), 'tv1': (125, 0),
     'tm1': (126, 0)}
KICK = 1.41  # kick caps' side (cap_cmim)
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = 'sg13g2'


def rect(cell, layer, x1, y1, x2, y2):
    g = lambda v: int(round(v * 200)) * 5  # noqa: E731  5 nm grid
    box = pya.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2)))
    cell.shapes(ly.layer(*L[layer])).insert(box)


def via(cell, cut, x, y, below, above, vertical=(True, True)):
    """One cut with 0.01 / 0.05 enclosure; vertical: each metal's long side."""
    rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal, up in ((below, vertical[0]), (above, vertical[1])):
        a, b = (0.105, 0.145) if up else (0.145, 0.105)
        rect(cell, metal, x - a, y - b, x + a, y + b)


def stack(cell, x, y, top, m1_up=True):
    """Metal1 up to 'm2' or 'm4' at one point."""
    via(cell, 'v1', x, y, 'm1', 'm2', (m1_up, True))
    if top == 'm4':
        for cut, metal in (('v2', 'm2'), ('v3', 'm3')):
            rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            rect(cell, metal, x - 0.105, y - 0.35, x + 0.105, y + 0.35)
        rect(cell, 'm4', x - 0.105, y - 0.145, x + 0.105, y + 0.145)


pcells = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(kind, 'SG13_dev', params)
    return pcells[key]


def image(nets):
    return [MIRROR.get(n, n) for n in nets]


def fingers(token, whole=False):
    """The left half's transistors: [(type, [strip nets], gate net, w, l, ng)]."""
    if '/' in token:
        x, y = token.split('/')
        kind, w, l, ng = DEV[x][0], *DEV[x][2:]
        nf = ng if ng % 2 == 0 else 2 * ng
        out = []
        for i in range(nf):
            d, g, s = DEV[(x, y)[i % 2]][1].split()
            out.append((kind, [s, d], g, w / nf, l, 1))
        return out
    kind, nets, w, l, ng = DEV[token]
    d, g, s = nets.split()
    if image([d, g, s]) == [d, g, s] and not whole:
        w = w / 2
    return [(kind, [s if i % 2 == 0 else d for i in range(ng + 1)], g, w, l, ng)]


def draw_row(cell, row, kind, base, netmap, align, x=0.6, whole=False):
    """Place a row: ({net: [(x, y) lane starts]}, {exit: x}, {mark: x}, right end)."""
    sign, supply = (1, 'vss') if kind == 'n' else (-1, 'vdd')
    top = 'm2' if kind == 'n' else 'm4'
    lanes, exits, marks = {}, {}, {}
    for token in row:
        if token == 'tap':
            stack(cell, x, base - sign * 0.72, top)
            lanes.setdefault(supply, []).append((x, base - sign * 0.72))
            x += PITCH
            continue
        if token[0] in '|=':
            x = marks[token[1:]] = max(x, align.get(token[1:], 0))
            if token[0] == '|':
                exits[token[1:]] = x
                x += PITCH
            continue
        for k, strips, gate, w, l, ng in fingers(token, whole):
            strips, gate = [netmap(k, n) for n in strips], netmap(k, gate)
            dev = pcell('nmos' if k == 'n' else 'pmos', w=f'{w:g}u', l=f'{l:g}u', ng=f'{ng}')
            xs = x + PITCH  # first strip's centre
            cell.insert(pya.CellInstArray(dev.cell_index(), pya.Trans(
                0, kind == 'p', int(round((xs - 0.15) * 1000)), int(round(base * 1000)))))
            step = l + 0.38
            ys = base + sign * (w / ng - 0.15)
            for i, net in enumerate(strips):
                if net == supply:  # straight to the rail
                    xi = xs + i * step
                    rect(cell, 'm1', xi - 0.08, base, xi + 0.08, base - sign * 0.6)
                else:
                    stack(cell, xs + i * step, ys, top)
                    rect(cell, 'm1', xs + i * step - 0.105, base + sign * (w / ng - 0.45),
                         xs + i * step + 0.105, ys + sign * 0.145)  # area on short strips
                    lanes.setdefault(net, []).append((xs + i * step, ys))
            # gate: poly bar over the fingers, one contact, Metal1 to the gate lane
            yg, xc = base + sign * (w / ng + 0.33), xs + 0.19 + l / 2
            rect(cell, 'poly', min(xs + 0.19, xc - 0.15), base + sign * (w / ng + 0.15),
                 max(xs + 0.19 + (ng - 1) * step + l, xc + 0.15), yg + sign * 0.15)
            rect(cell, 'cont', xc - 0.08, yg - 0.08, xc + 0.08, yg + 0.08)
            rect(cell, 'm1', x - 0.1, yg - 0.08, xc + 0.13, yg + 0.08)
            stack(cell, x, yg, top, False)
            lanes.setdefault(gate, []).append((x, yg))
            x = xs + ng * step + PITCH
    return lanes, exits, marks, x


def kick_caps(half, x, ytrack):
    """cn1 and cn3 side by side over the input pairs from x: each bottom plate (Metal5) on its
    gate's track, one TopMetal1 bar over both top plates down to clkd; the right half's image
    gives cn2 and cn4."""
    cap = pcell('cmim', w=f'{KICK:g}u', l=f'{KICK:g}u')
    x1 = x + 0.6 + KICK / 2
    xs = {'ga1': x1, 'gb1': x1 + KICK + 1.89}
    y0 = min(ytrack['ga1'], ytrack['gb1']) - 0.41  # plates' lower edge
    ym = y0 + 0.6  # MIM
    ups = {}
    for net, xc in xs.items():
        half.insert(pya.CellInstArray(cap.cell_index(), pya.Trans(
            int(round((xc - KICK / 2) * 1000)), int(round(ym * 1000)))))
        ups[net] = xc - KICK / 2 - 0.3  # in the plate's margin, on the gate's track
        assert y0 + 0.3 < ytrack[net] < y0 + KICK + 0.9
    ups['clkd'] = (xs['ga1'] + xs['gb1']) / 2
    yc, yk = ym + KICK / 2, ytrack['clkd']
    assert yk - 0.31 > y0 + KICK + 1.2 + 0.21
    m = KICK / 2 + 0.115  # over the top plate
    rect(half, 'tm1', xs['ga1'] - m, yc - m, xs['gb1'] + m, yc + m)
    rect(half, 'tm1', ups['clkd'] - 0.82, yc, ups['clkd'] + 0.82, yk + 0.63)
    rect(half, 'tv1', ups['clkd'] - 0.21, yk - 0.21, ups['clkd'] + 0.21, yk + 0.21)
    rect(half, 'm5', ups['clkd'] - 0.31, yk - 0.31, ups['clkd'] + 0.31, yk + 0.31)
    for net, xc in ups.items():  # Metal3 track up to Metal5
        y = ytrack[net]
        via(half, 'v3', xc, y, 'm3', 'm4', (False, True))
        rect(half, 'v4', xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
        rect(half, 'm4', xc - 0.105, y - 0.35, xc + 0.105, y + 0.35)
        rect(half, 'm5', xc - 0.145, y - 0.145, xc + 0.145, y + 0.145)
    return {net: [xc] for net, xc in ups.items()}


def slice_cell(name, dummy=False):
    """A slice: the left half and its mirror image, the channel between the rows, the rails."""
    cell, half = ly.create_cell(name), ly.create_cell(name + '_half')
    netmap = (lambda k, n: 'vss' if k == 'n' else 'vdd') if dummy else (lambda k, n: n)
    halved = {k for k, d in DEV.items() if image(d[1].split()) == d[1].split()} - {
        *CENTRE['n'], *CENTRE['p']}  # drawn half on each side
    wn, wp = (max(d[2] / d[4] / (2 if k in halved else 1) for k, d in DEV.items() if d[0] == t)
              for t in 'np')
    ytrack = round((0.9 + wn + 0.83) * 200) / 200
    yt = [ytrack]
    for below, above in zip(TRACKS, TRACKS[1:]):
        yt.append(yt[-1] + TPITCH[bool(FAST & {*below.split(), *above.split()})])
    pbase = round((yt[-1] + TPITCH[1] + wp + 1.13) * 200) / 200
    # rows aligned at their marks
    align = {}
    for _ in range(4):
        scratch = ly.create_cell('scratch')
        mn, mp = (draw_row(scratch, r, k, 0, netmap, align)[2]
                  for r, k in ((NROW, 'n'), (PROW, 'p')))
        ly.delete_cell(scratch.cell_index())
        align = {m: max(mn.get(m, 0), mp.get(m, 0)) for m in {*mn, *mp}}
    nlanes, _, _, nend = draw_row(half, NROW, 'n', 0.9, netmap, align)
    planes, exits, _, pend = draw_row(half, PROW, 'p', pbase, netmap, align)
    ytrack = {n: yt[i] for i, nets in enumerate(TRACKS) for n in nets.split()}
    ups = {} if dummy else kick_caps(half, align['in'] + 1.0, ytrack)
    # the axis's own devices, 1 um clear of the halves; the P one mirrored
    x0, axis, centre = max(nend, pend) + 1.0, max(nend, pend) + 0.15, {}
    for k, base in (('n', 0.9), ('p', pbase)):
        holder = ly.create_cell(name + '_centre_' + k)
        centre[k], _, _, end = draw_row(holder, CENTRE[k], k, base, netmap, {}, x0, True)
        axis = max(axis, (end + x0 - 0.9) / 2)
    axis = math.ceil(axis * 200) / 200
    width, height = 2 * axis, pbase + 1.3
    cell.insert(pya.CellInstArray(ly.cell(name + '_centre_n').cell_index(), pya.Trans()))
    cell.insert(pya.CellInstArray(ly.cell(name + '_centre_p').cell_index(),
                                  pya.Trans(pya.Trans.M90, int(round(width * 1000)), 0)))
    centre['p'] = {n: [(width - x, y) for x, y in points] for n, points in centre['p'].items()}
    cell.insert(pya.CellInstArray(half.cell_index(), pya.Trans()))
    cell.insert(pya.CellInstArray(half.cell_index(),
                                  pya.Trans(pya.Trans.M90, int(round(width * 1000)), 0)))
    for lanes in (nlanes, planes):
        for net, points in [(n, list(p)) for n, p in lanes.items()]:
            lanes.setdefault(MIRROR.get(net, net), []).extend((width - x, y) for x, y in points)
    for net, xs in list(ups.items()):
        ups.setdefault(MIRROR.get(net, net), []).extend(width - x for x in list(xs))
    for lanes, k in ((nlanes, 'n'), (planes, 'p')):
        for net, points in centre[k].items():
            lanes.setdefault(net, []).extend(points)
    for net, x in list(exits.items()):
        exits[EXIT_IMAGE[net]] = width - x
    # rails: ptap under the N row, ntap in the P row's well
    rect(cell, 'activ', 0, 0.0, width, 0.36)
    rect(cell, 'psd', 0, -0.1, width, 0.46)
    rect(cell, 'm1', 0, 0.0, width, 0.36)
    rect(cell, 'activ', 0, pbase + 0.54, width, pbase + 0.9)
    rect(cell, 'm1', 0, pbase + 0.54, width, pbase + 0.9)
    rect(cell, 'psd', 0, pbase - wp - 0.3, width, pbase + 0.3)
    well = (pbase - wp - 0.31, pbase + 1.2)
    rect(cell, 'nwell', 0, well[0], width, well[1])
    for x in [0.3 + 0.5 * i for i in range(int((width - 0.4) / 0.5))]:
        rect(cell, 'cont', x - 0.08, 0.1, x + 0.08, 0.26)
        rect(cell, 'cont', x - 0.08, pbase + 0.64, x + 0.08, pbase + 0.8)
    # the crossover: op from its left track up a free track and across the axis, on down one
    twist = {}
    if not dummy:
        a, b = (TRACKS.index(f'{TWIST[0]}< {TWIST[1]}>'), TRACKS.index(f'{TWIST[1]}< {TWIST[0]}>'))
        assert TRACKS[a + 1] == TRACKS[b - 1] == '' and a + 1 < b - 1
        xo1 = max(x for x, _ in planes[TWIST[0]] if x < axis)  # op's last left lane, Metal4
        assert xo1 > max(x for x, _ in nlanes[TWIST[0]] if x < axis)
        xo2 = axis + 0.7  # op's Metal2 jog, over the clock inverter's ck1 lane
        twist = {TWIST[0] + '>': [xo2], TWIST[1] + '<': [width - xo2]}
        rect(cell, 'm3', xo1 - 0.15, yt[a + 1] - 0.105, xo2 + 0.15, yt[a + 1] + 0.105)
        via(cell, 'v3', xo1, yt[a + 1], 'm3', 'm4', (False, True))
        rect(cell, 'm2', xo2 - 0.105, yt[a + 1] - 0.15, xo2 + 0.105, yt[b] + 0.15)
        via(cell, 'v2', xo2, yt[a + 1], 'm2', 'm3', (True, False))
        via(cell, 'v2', xo2, yt[b], 'm2', 'm3', (True, False))
        xn1, xn2 = width - xo2, width - xo1
        rect(cell, 'm3', xn1 - 0.105, yt[b - 1] - 0.105, xn1 + 0.105, yt[b] + 0.105)
        rect(cell, 'm3', xn1 - 0.15, yt[b - 1] - 0.105, xn2 + 0.15, yt[b - 1] + 0.105)
        via(cell, 'v3', xn2, yt[b - 1], 'm3', 'm4', (False, True))
    for lanes in (nlanes, planes):
        for net in TWIST:
            for x, y in lanes.pop(net, []):
                lanes.setdefault(net + ('<' if x < axis else '>'), []).append((x, y))
    if not dummy:
        join = {SPLIT[0]: min(x for x, _ in nlanes[SPLIT[0]] if x < axis)}
        join[SPLIT[1]] = width - join[SPLIT[0]]
        for net, xj in join.items():
            nlanes[net + '.n'] = nlanes.pop(net)
            nlanes[net] = [(x, y) for x, y in nlanes[net + '.n'] if abs(x - xj) < 0.01]
    # tracks, lanes, exits; a supply's lanes reach all its tracks
    ytr = {}
    for i, nets in enumerate(TRACKS):
        y, spans = yt[i], []
        for net in nets.split():
            ytr.setdefault(net, y)
            xs = [x for x, _ in nlanes.get(net, []) + planes.get(net, [])] + ups.get(net, [])
            xs += twist.get(net, [])
            if not xs:
                continue
            if net in exits and not dummy:
                xs.append(exits[net])
            x1, x2 = (0, width) if net in SHARED else (min(xs) - 0.15, max(xs) + 0.15)
            if net in WHOLE:  # equal spans for a net and its image
                x1, x2 = 0.3, width - 0.3
            assert all(x1 > b + 0.3 or x2 < a - 0.3 for a, b in spans), f'{net} overlaps, track {i}'
            spans.append((x1, x2))
            rect(cell, 'm3', x1, y - 0.105, x2, y + 0.105)
            for x, y0 in nlanes.get(net, []):
                rect(cell, 'm2', x - 0.105, y0, x + 0.105, max(y + 0.15, y0))
                via(cell, 'v2', x, y, 'm2', 'm3', (True, False))
            for x, y0 in planes.get(net, []):
                rect(cell, 'm4', x - 0.105, min(y - 0.15, y0), x + 0.105, y0)
                via(cell, 'v3', x, y, 'm3', 'm4', (False, True))
            if net in exits and not dummy:
                x = exits[net]
                via(cell, 'v3', x, y, 'm3', 'm4', (False, True))
                rect(cell, 'm4', x - 0.105, y, x + 0.105, height if EXITS[net] > 0 else 0)
    return cell, width, height, exits, ytr, well


def label(cell, layer, text, x, y):
    num = L[layer][0]
    rect(cell, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    nm = lambda v: int(round(v * 1000))  # noqa: E731
    pin = pya.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1))
    cell.shapes(ly.layer(num, 2)).insert(pin)
    cell.shapes(ly.layer(num, 25)).insert(pya.Text(text, nm(x), nm(y)))


def ladder(top, xl, yl, buses):
    """18 rppd units in a row from xl; taps t1..t8 up to their buses at buses[k]."""
    unit = pcell('rppd', w=RPPD[0], l=RPPD[1])
    ybot, ytop = yl - 0.28, yl + 3.48  # bar centres
    for i in range(18):
        at = pya.Trans(int(round((xl + 5 * i) * 1000)), int(round(yl * 1000)))
        top.insert(pya.CellInstArray(unit.cell_index(), at))
    for i in range(17):
        y = ytop if i % 2 else ybot
        rect(top, 'm1', xl + 5 * i + 3.9, y - 0.15, xl + 5 * i + 5.1, y + 0.15)
    for x, side in ((xl + 0.5, -1), (xl + 88.5, 1)):  # end dummies: both ends on the end node
        rect(top, 'm1', x, ytop - 0.15, x + side * 1.1, ytop + 0.15)
        rect(top, 'm1', x, ybot - 0.15, x + side * 1.1, ybot + 0.15)
        rect(top, 'm1', x + side * 0.8, ybot - 0.15, x + side * 1.1, ytop + 0.15)
    for k in range(1, 9):
        x = xl + 5 * (2 * k - 1) + 4.5
        via(top, 'v1', x, ytop, 'm1', 'm2', (False, True))
        rect(top, 'm2', x - 0.105, ytop, x + 0.105, buses[k] + 0.15)
        via(top, 'v2', x, buses[k], 'm2', 'm3', (True, False))
    label(top, 'm1', 'refln', xl + 4.5, ybot)
    label(top, 'm1', 'tc', xl + 40 + 4.5, ybot)
    label(top, 'm1', 'reflp', xl + 80 + 4.5, ybot)
    return {k: xl + 5 * (2 * k - 1) + 4.5 for k in range(1, 9)}


def flash():
    sl, w, h, exits, ytr, well = slice_cell('comp_slice')
    dm = slice_cell('comp_dummy', dummy=True)[0]
    top = ly.create_cell('flash')
    for i in range(10):
        at = pya.Trans(int(round(i * w * 1000)), 0)
        top.insert(pya.CellInstArray((dm if i in (0, 9) else sl).cell_index(), at))
    wide = 10 * w
    # array ends: well and implant around the end rails
    rect(top, 'psd', -0.1, -0.1, wide + 0.1, 0.46)
    rect(top, 'nwell', -0.3, well[0], wide + 0.3, well[1])
    # tap buses and the ladder under the slices
    buses = {k: -1.0 - (k - 1) * TPITCH[1] for k in range(1, 9)}
    lanes = ladder(top, wide / 2 - 44.5, buses[8] - 5.0, buses)
    for k in range(1, 9):
        xs = [lanes[k]]
        for j, port in ((k, 'tp'), (9 - k, 'tn')):
            x = j * w + exits[port]
            rect(top, 'm4', x - 0.105, buses[k] - 0.15, x + 0.105, 0.0)
            via(top, 'v3', x, buses[k], 'm3', 'm4', (False, True))
            xs.append(x)
        rect(top, 'm3', min(xs) - 0.15, buses[k] - 0.105, max(xs) + 0.15, buses[k] + 0.105)
    # ports
    for k in range(1, 9):
        for port, name in (('r', f'r{k}'), ('rb', f'rb{k}'), ('out', f'd{k}'), ('outb', f'db{k}')):
            label(top, 'm4', name, k * w + exits[port], h - 0.3)
    for net in ('vss', 'vdd', 'inp', 'inn', 'clkc'):
        label(top, 'm3', net, w + 0.3, ytr[net])
    return top


if __name__ == '__main__':
    target = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/flash.gds'
    os.makedirs(os.path.dirname(target), exist_ok=True)
    flash()
    ly.write(target)
