import pya


def draw_bank(layout, cell, x, y):
    # devices, by unit
    CAP = {0: {'w': '12.9u', 'l': '12.9u'},                    # xc0
           1: {'w': '12.9u', 'l': '12.9u'},                    # xc1
           2: {'w': '12.9u', 'l': '12.9u'},                    # xc2
           3: {'w': '12.9u', 'l': '12.9u'}}                    # xc3
    SW = {0: {'w': '8u', 'l': '0.13u', 'ng': '2'},             # xs0
          1: {'w': '8u', 'l': '0.13u', 'ng': '2'},             # xs1
          2: {'w': '8u', 'l': '0.13u', 'ng': '2'},             # xs2
          3: {'w': '8u', 'l': '0.13u', 'ng': '2'}}             # xs3
    TGN = {1: {'w': '1u', 'l': '0.13u', 'ng': '1'},            # xtn1
           2: {'w': '1u', 'l': '0.13u', 'ng': '1'},            # xtn2
           3: {'w': '1u', 'l': '0.13u', 'ng': '1'}}            # xtn3
    TGP = {1: {'w': '1u', 'l': '0.13u', 'ng': '1'},            # xtp1
           2: {'w': '1u', 'l': '0.13u', 'ng': '1'},            # xtp2
           3: {'w': '1u', 'l': '0.13u', 'ng': '1'}}            # xtp3
    INVN = {'w': '0.3u', 'l': '0.13u', 'ng': '1'}              # xin
    INVP = {'w': '0.6u', 'l': '0.13u', 'ng': '1'}              # xip

    def um(s):
        return float(s.rstrip('u'))

    # drawn about the block's centre
    HALF = 17.0
    cx, cy = x + HALF, y + HALF

    lay = {
        'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'pSD': (14, 0),
        'NWell': (31, 0), 'Metal1': (8, 0), 'Via1': (19, 0),
        'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0),
        'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0),
        'Metal5': (67, 0), 'TopVia1': (125, 0), 'TopMetal1': (126, 0),
    }
    li = {k: layout.layer(a, b) for k, (a, b) in lay.items()}

    # every quadrant mirrors unit 3's, so that the four units see the same surroundings
    QS = {0: (-1, -1), 1: (1, -1), 2: (-1, 1), 3: (1, 1)}
    QT = {(1, 1): (0, False), (-1, 1): (180, True),
          (1, -1): (0, True), (-1, -1): (180, False)}

    def box(layer, x1, y1, x2, y2):
        cell.shapes(li[layer]).insert(
            pya.DBox(cx + min(x1, x2), cy + min(y1, y2),
                     cx + max(x1, x2), cy + max(y1, y2)))

    def qbox(q, layer, u1, v1, u2, v2):
        sx, sy = QS[q]
        box(layer, sx * u1, sy * v1, sx * u2, sy * v2)

    def qvia(q, layer, u, v, nx=1, ny=1, size=0.19, pitch=0.41):
        for i in range(nx):
            for j in range(ny):
                uc = u + (i - (nx - 1) / 2.0) * pitch
                vc = v + (j - (ny - 1) / 2.0) * pitch
                qbox(q, layer, uc - size / 2, vc - size / 2,
                     uc + size / 2, vc + size / 2)

    def qpad(q, layer, u, v, a):
        qbox(q, layer, u - a / 2, v - a / 2, u + a / 2, v + a / 2)

    def qpcell(q, name, params, u, v):
        pc = layout.create_cell(name, 'SG13_dev', params)
        sx, sy = QS[q]
        rot, mir = QT[(sx, sy)]
        t = pya.DCplxTrans(1.0, rot, mir, cx + sx * u, cy + sy * v)
        cell.insert(pya.DCellInstArray(pc.cell_index(), t))

    def qpolycont(q, u, v):
        qpad(q, 'GatPoly', u, v, 0.30)
        qpad(q, 'Cont', u, v, 0.16)
        qpad(q, 'Metal1', u, v, 0.31)

    def qtap(q, kind, u, v, w, l):
        # ties are drawn as shapes, because the kit's ptap1 and ntap1 PCells carry a
        # label that the kit's LVS extracts as a tap device, which the schematic has not
        qbox(q, 'Activ', u, v, u + w, v + l)
        if kind == 'p':
            qbox(q, 'pSD', u - 0.03, v - 0.03, u + w + 0.03, v + l + 0.03)
        nx = max(1, int((w - 0.30) / 0.34 + 1e-6) + 1)
        ny = max(1, int((l - 0.30) / 0.34 + 1e-6) + 1)
        u0 = u + (w - (nx - 1) * 0.34) / 2.0
        v0 = v + (l - (ny - 1) * 0.34) / 2.0
        for i in range(nx):
            for j in range(ny):
                qpad(q, 'Cont', u0 + i * 0.34, v0 + j * 0.34, 0.16)
        qbox(q, 'Metal1', u0 - 0.13, v0 - 0.13, u0 + (nx - 1) * 0.34 + 0.13,
             v0 + (ny - 1) * 0.34 + 0.13)

    def qv12(q, u, v):
        qpad(q, 'Metal1', u, v, 0.31)
        qvia(q, 'Via1', u, v)
        qpad(q, 'Metal2', u, v, 0.40)

    def qv23(q, u, v):
        qpad(q, 'Metal2', u, v, 0.40)
        qvia(q, 'Via2', u, v)
        qpad(q, 'Metal3', u, v, 0.40)

    # Metal3 lines of both rows and their Metal2 connectors
    LINE = {'spd_n': 6.2, 'spd': 7.0, 'vdd': 7.8, 'vss': 8.6, 'ref': 9.4}
    LW = 0.4
    CONN = {'spd': 14.4, 'spd_n': 15.0, 'vdd': 15.6, 'vss': 16.2, 'ref': 16.8}
    CW = 0.36

    # quadrant places, in local um
    H = 2.5
    MIM0 = H + 0.6
    NU, PU, TU, DV = 1.0, 2.43, 3.72, 1.0
    SU = 5.2
    PTU = 6.97
    RU = 6.6
    BV = DV + 0.5

    plates = {}

    def quadrant(q):
        tg = q != 0
        sw_w = um(SW[q]['w']) / int(SW[q]['ng'])
        SWT = DV + sw_w
        SGU, SGV = SU - 0.25, SWT + 0.36
        # unit capacitor
        qpcell(q, 'cmim', CAP[q], MIM0, MIM0)
        # bottom switch, the plate on the middle diffusion
        qpcell(q, 'nmos', SW[q], SU, DV)
        cl, cm, cr = SU + 0.15, SU + 0.66, SU + 1.17

        # switch gate
        qbox(q, 'GatPoly', SGU - 0.15, SWT + 0.18, SU + 0.98, SGV + 0.15)
        qpolycont(q, SGU, SGV)
        qv12(q, SGU, SGV)
        gnet = 'spd_n' if tg else 'vdd'
        qbox(q, 'Metal2', SGU - 0.15, SGV, SGU + 0.15, LINE[gnet])
        qv23(q, SGU, LINE[gnet])

        # bottom plate, straight up to Metal5 from the switch below it
        qbox(q, 'Metal1', cm - 0.155, DV, cm + 0.155, SWT)
        qbox(q, 'Metal2', cm - 0.155, DV, cm + 0.155, SWT)
        nv = int((sw_w - 0.49) / 0.45) + 1
        for k in range(nv):
            qvia(q, 'Via1', cm, DV + (sw_w - (nv - 1) * 0.45) / 2 + k * 0.45)
        bsv = DV + 2.0
        for lm, lv in (('Metal2', 'Via2'), ('Metal3', 'Via3'),
                       ('Metal4', 'Via4')):
            qpad(q, lm, cm, bsv, 0.70)
            qvia(q, lv, cm, bsv, 2, 2)
        qpad(q, 'Metal5', cm, bsv, 0.70)
        plates[q] = (cm, bsv)

        # switch sources to the ref line, clear of the ptap row
        for c in (cl, cr):
            qbox(q, 'Metal1', c - 0.08, 0.40, c + 0.08, DV)
        qbox(q, 'Metal1', cl - 0.08, 0.40, RU + 0.155, 0.80)
        qv12(q, RU, 0.60)
        qbox(q, 'Metal2', RU - 0.155, 0.60, RU + 0.155, LINE['ref'])
        qv23(q, RU, LINE['ref'])

        # vss and the ptap row
        qtap(q, 'p', PTU, DV, 0.78, sw_w)
        qbox(q, 'Metal1', PTU + 0.14, DV, PTU + 0.64, LINE['vss'] + 0.2)
        qpad(q, 'Metal1', PTU + 0.39, LINE['vss'], 0.40)
        qvia(q, 'Via1', PTU + 0.39, LINE['vss'])
        qv23(q, PTU + 0.39, LINE['vss'])
        if not tg:
            return

        # transmission gate
        tgw_n, tgw_p = um(TGN[q]['w']), um(TGP[q]['w'])
        GV = DV + max(tgw_n, tgw_p) + 0.40
        qpcell(q, 'nmos', TGN[q], NU, DV)
        qpcell(q, 'pmos', TGP[q], PU, DV)
        nl, nr = NU + 0.15, NU + 0.66
        pl, pr = PU + 0.15, PU + 0.66
        # well tied to vdd
        qbox(q, 'NWell', PU - 0.31, DV - 0.31, TU + 0.78 + 0.24,
             DV + tgw_p + 0.31)
        qtap(q, 'n', TU, DV, 0.78, 0.78)
        qbox(q, 'Metal1', TU + 0.14, DV, TU + 0.64, LINE['vdd'] + 0.2)
        qpad(q, 'Metal1', TU + 0.39, LINE['vdd'], 0.40)
        qvia(q, 'Via1', TU + 0.39, LINE['vdd'])
        qv23(q, TU + 0.39, LINE['vdd'])
        # top plate side
        qbox(q, 'Metal1', nr - 0.08, 0.40, nr + 0.08, DV)
        qbox(q, 'Metal1', pl - 0.08, 0.40, pl + 0.08, DV)
        qbox(q, 'Metal1', 0.0, 0.40, pl + 0.08, 0.80)
        # bottom plate side
        qv12(q, nl, BV)
        qv12(q, pr, BV)
        qbox(q, 'Metal2', nl - 0.155, BV - 0.155, cm + 0.155, BV + 0.155)
        # gates to spd and spd_n
        for gu, top_a, net in ((NU + 0.405, DV + tgw_n, 'spd'),
                               (PU + 0.405, DV + tgw_p, 'spd_n')):
            qbox(q, 'GatPoly', gu - 0.065, top_a + 0.18, gu + 0.065, GV)
            qpolycont(q, gu, GV)
            qv12(q, gu, GV)
            qbox(q, 'Metal2', gu - 0.15, GV, gu + 0.15, LINE[net])
            qv23(q, gu, LINE[net])

    for q in range(4):
        quadrant(q)

    # top plates joined at the centre, the smallest patch that meets TM1.a
    box('TopMetal1', -5.0, -5.0, 5.0, 5.0)
    box('TopMetal1', -HALF, -0.82, HALF, 0.82)
    for lm in ('Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5'):
        box(lm, -0.35, -0.35, 0.35, 0.35)
    for lv in ('Via1', 'Via2', 'Via3', 'Via4'):
        qvia(3, lv, 0.0, 0.0, 2, 2)
    box('TopVia1', -0.21, -0.21, 0.21, 0.21)

    # Metal4 shield on the held node under the units. A disabled unit's bottom plate
    # then couples to the top plate instead of to ground, which it would otherwise
    # charge through its transmission gate, and fast-mode SFDR drops by about 10 dB.
    shield = pya.Region(pya.DBox(cx - 16.0, cy - 16.0, cx + 16.0, cy + 16.0).to_itype(layout.dbu))
    for q, (u, v) in plates.items():
        sx, sy = QS[q]
        hole = pya.DBox(cx + sx * u - 0.85, cy + sy * v - 0.85, cx + sx * u + 0.85, cy + sy * v + 0.85)
        shield -= pya.Region(hole.to_itype(layout.dbu))
    cell.shapes(li['Metal4']).insert(shield)
    box('Metal1', -0.35, -0.80, 0.35, 0.80)


    # lines and connectors
    for sy in (-1, 1):
        for net, v in LINE.items():
            # ref's connector sits outside the other lines' span
            left = -HALF if net == 'ref' else -16.6
            box('Metal3', left, sy * (v - LW / 2), 16.6, sy * (v + LW / 2))
    for net, u in CONN.items():
        # spd_n stops at the inverter, only the ports reach the edge
        bot = -13.0 if net == 'spd_n' else -HALF
        box('Metal2', -u - CW / 2, bot, -u + CW / 2, LINE[net if net == 'ref' else 'vss'] + LW / 2)
        for sy in (-1, 1):
            box('Via2', -u - 0.095, sy * LINE[net] - 0.095,
                -u + 0.095, sy * LINE[net] + 0.095)


    # mode inverter
    IU, INV_V = 11.0, 11.2
    inw, ipw = um(INVN['w']), um(INVP['w'])
    IPV = INV_V + inw + 0.7
    qpcell(0, 'nmos', INVN, IU, INV_V)
    qpcell(0, 'pmos', INVP, IU, IPV)
    ig = IU + 0.405
    qbox(0, 'GatPoly', ig - 0.065, INV_V + inw, ig + 0.065, IPV)
    igv = (INV_V + inw + IPV) / 2.0
    qbox(0, 'GatPoly', IU - 0.55, igv - 0.15, ig + 0.065, igv + 0.15)
    qpolycont(0, IU - 0.40, igv)
    qv12(0, IU - 0.40, igv)
    qbox(0, 'Metal2', IU - 0.40, igv - 0.15, CONN['spd'], igv + 0.15)

    # spd_n
    qbox(0, 'Metal1', IU + 0.58, INV_V, IU + 0.74, IPV + ipw)
    ov = IPV + ipw / 2.0
    qbox(0, 'Metal1', IU + 0.58, ov - 0.15, CONN['spd_n'] + 0.155, ov + 0.15)
    qpad(0, 'Metal1', CONN['spd_n'], ov, 0.31)
    qvia(0, 'Via1', CONN['spd_n'], ov)

    # vdd and its well
    ITV = IPV + ipw + 0.6
    qtap(0, 'n', IU, ITV, 0.78, 0.78)
    qbox(0, 'NWell', IU - 0.31, IPV - 0.31, IU + 1.12, ITV + 0.78 + 0.24)
    qbox(0, 'Metal1', IU + 0.07, IPV + ipw, IU + 0.23, ITV + 0.3)
    tv = ITV + 0.39
    qbox(0, 'Metal1', IU + 0.14, tv - 0.15, CONN['vdd'] + 0.155, tv + 0.15)
    qpad(0, 'Metal1', CONN['vdd'], tv, 0.31)
    qvia(0, 'Via1', CONN['vdd'], tv)

    # vss
    IPT = INV_V - 1.2
    qtap(0, 'p', IU - 0.6, IPT, 2.0, 0.78)
    qbox(0, 'Metal1', IU + 0.07, IPT + 0.3, IU + 0.23, INV_V)
    sv = IPT + 0.39
    qbox(0, 'Metal1', IU - 0.46, sv - 0.15, CONN['vss'] + 0.155, sv + 0.15)
    qpad(0, 'Metal1', CONN['vss'], sv, 0.31)
    qvia(0, 'Via1', CONN['vss'], sv)


    # terminals
    def term(lyr, x1, y1, x2, y2):
        return (lay[lyr], pya.DBox(cx + x1, cy + y1, cx + x2, cy + y2)
                .to_itype(layout.dbu))

    ports = {'top': [term('TopMetal1', -HALF, -0.82, -HALF + 1.0, 0.82)]}
    for q, (u, v) in plates.items():
        sx, sy = QS[q]
        ports[f'b{q}'] = [term('Metal5', sx * u - 0.35, sy * v - 0.35, sx * u + 0.35, sy * v + 0.35)]
    for net in ('spd', 'vdd', 'vss', 'ref'):
        u = CONN[net]
        ports[net] = [term('Metal2', -u - CW / 2, -HALF, -u + CW / 2,
                           -HALF + 0.5)]
    return ports


def draw_driver(layout, cell, x, y):
    origin_x = round(x * 1000)
    origin_y = round(y * 1000)
    layers = {
        "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0),
        "nwell": (31, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
        "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
        "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    }
    metals = ["m1", "m2", "m3", "m4", "m5"]
    vias = ["via1", "via2", "via3", "via4"]

    def rect(name, x1, y1, x2, y2):
        box = pya.Box(origin_x + x1, origin_y + y1, origin_x + x2, origin_y + y2)
        cell.shapes(layout.layer(*layers[name])).insert(box)
        return box

    def square(name, cx, cy, size):
        return rect(name, cx - size // 2, cy - size // 2, cx + size // 2, cy + size // 2)

    def place(name, params, px, py):
        pcell = layout.create_cell(name, "SG13_dev", params)
        cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(origin_x + px, origin_y + py)))
        return pcell

    def mos(kind, w, l, ng, px, py):
        pcell = place(kind, {"w": w, "l": l, "ng": str(ng)}, px, py)

        def boxes(name):
            shapes = pcell.shapes(layout.layer(*layers[name])).each()
            return sorted({(b.left, b.bottom, b.right, b.top) for b in (shape.bbox() for shape in shapes)})

        activ = pcell.bbox_per_layer(layout.layer(*layers["activ"]))
        return {
            "x": px, "y": py + activ.bottom, "top": py + activ.top,
            "strips": sorted({px + (b[0] + b[2]) // 2 for b in boxes("m1")}),
            "poly": [(px + b[0], py + b[1], px + b[2], py + b[3]) for b in boxes("poly")],
            "gates": [px + (b[0] + b[2]) // 2 for b in boxes("poly")],
            "right": px + pcell.bbox().right,
        }

    def stack(cx, cy, bottom, top, pad=380):
        low, high = metals.index(bottom), metals.index(top)
        for level in range(low, high):
            square(vias[level], cx, cy, 190)
        for level in range(low + 1, high):
            square(metals[level], cx, cy, pad)

    def tap(device, k, ty, pad=True):
        # strips widened to 210 nm and stretched so that a resized device keeps its straps
        sx = device["strips"][k]
        y1 = min(device["y"], ty - 145)
        y2 = max(device["top"], ty + 145)
        rect("m1", sx - 105, y1, sx + 105, y2)
        square("via1", sx, ty, 190)
        if pad:
            rect("m2", sx - 145, ty - 145, sx + 145, ty + 145)

    def extend(device, k, y1, y2):
        sx = device["strips"][k]
        rect("m1", sx - 105, y1, sx + 105, y2)

    def gate_bar(device, by):
        for x1, y1, x2, y2 in device["poly"]:
            if by - 170 > y2:
                rect("poly", x1, y2, x2, by - 170)
            elif by + 170 < y1:
                rect("poly", x1, by + 170, x2, y1)
            square("cont", (x1 + x2) // 2, by, 160)
        first, last = device["gates"][0], device["gates"][-1]
        rect("poly", first - 150, by - 170, last + 150, by + 170)
        rect("m1", first - 175, by - 130, last + 175, by + 130)

    def ptap_row(x1, x2, ry):
        rect("activ", x1, ry, x2, ry + 780)
        rect("psd", x1 - 30, ry - 30, x2 + 30, ry + 810)
        rect("m1", x1, ry + 50, x2, ry + 730)
        cx = x1 + 200
        while cx + 160 <= x2 - 200:
            rect("cont", cx, ry + 210, cx + 160, ry + 370)
            rect("cont", cx, ry + 550, cx + 160, ry + 710)
            cx += 340

    # rows and trunks
    row_a = 950
    row_b = 4600
    row_c = 6200
    row_d = 9100
    row_e = 11200
    trunk_cb = 22000
    trunk_phi1 = 22805
    trunk_phi2 = 23705
    trunk_phi1_n = 25460
    trunk_vdd = 28070
    trunk_vss = 30800
    trunk_vin = 32100
    trunk_gate = 32830
    trunk_g7 = 23555

    # bootstrap capacitor
    cap = place("cmim", {"w": "20u", "l": "20u"}, 600, 600)
    plate_x2 = cap.bbox().right - 550
    plate_y2 = cap.bbox().top - 550
    bottom_x2 = cap.bbox().right + 600

    # clock row
    m1 = mos("nmos", "1u", "0.13u", 1, 23300, 3200)
    m3 = mos("nmos", "2u", "0.13u", 2, 24800, 3200)
    m4 = mos("nmos", "19.8u", "0.13u", 6, 26900, row_a)

    # input row
    m6 = mos("nmos", "1u", "0.13u", 1, 22400, 7200)
    m10 = mos("nmos", "1u", "0.13u", 1, 23900, 7200)
    m8 = mos("nmos", "16u", "0.13u", 8, 25400, row_c)
    m9 = mos("nmos", "4u", "0.13u", 2, 30400, row_c)
    switch = mos("nmos", "20u", "0.13u", 10, 33200, row_c)
    width = switch["right"] + 400

    # boosted well
    m7 = mos("pmos", "1.5u", "0.13u", 1, 23700, row_e)
    m5 = mos("pmos", "0.3u", "0.5u", 1, 25000, row_e)
    m2 = mos("pmos", "12u", "0.13u", 6, 26700, row_e)

    # well and its tie to ct
    # one well for m2, m5 and m7, held small because its junction to the substrate loads ct
    rect("nwell", 21900, row_e - 310, max(28330, m2["strips"][-1] + 630), row_e + 2310)
    rect("psd", m7["x"] - 180, row_e - 300, max(m2["x"] + 1500, m2["strips"][-1] + 300), row_e + 2300)
    rect("activ", 22400, row_e, 23180, row_e + 1000)
    for ky in (70, 410, 750):
        for kx in (140, 480):
            rect("cont", 22400 + kx, row_e + ky, 22400 + kx + 160, row_e + ky + 160)
    rect("m1", 22540, row_e + 20, 23040, 13980)

    # vss rails
    rect("m1", 22300, row_b + 50, 38900, row_b + 730)
    rect("m1", 22300, row_d + 50, 32500, row_d + 730)
    extend(m1, 0, m1["y"], row_b + 100)
    extend(m3, 0, m3["y"], row_b + 100)
    extend(m3, 2, m3["y"], row_b + 100)
    stack(trunk_vss, row_b + 390, "m1", "m3")
    stack(trunk_vss, row_d + 390, "m1", "m3")
    rect("m3", trunk_vss - 150, 0, trunk_vss + 150, row_d + 580)

    # clock gates
    gate_bar(m1, m1["y"] - 350)
    gate_bar(m3, m3["y"] - 350)
    gate_bar(m4, m4["y"] - 350)
    gate_bar(m6, m6["y"] - 350)
    for trunk, by in ((trunk_phi2, m1["y"] - 350), (trunk_phi1_n, m3["y"] - 350),
                      (trunk_vdd, m4["y"] - 350), (trunk_phi1, m6["y"] - 350)):
        square("via1", trunk, by, 190)
        rect("m2", trunk - 250, by - 145, trunk + 250, by + 145)
        square("via2", trunk, by, 190)
    rect("m3", trunk_phi2 - 150, 0, trunk_phi2 + 150, m1["y"] - 205)
    rect("m3", trunk_phi1_n - 150, 0, trunk_phi1_n + 150, m3["y"] - 205)
    rect("m3", trunk_phi1 - 150, 0, trunk_phi1 + 150, m6["y"] - 205)

    # mid node
    tap(m3, 1, 3700)
    for k in (0, 2, 4, 6):
        tap(m4, k, 3700)
    rect("m2", m3["strips"][1] - 145, 3555, m4["strips"][6] + 145, 3845)

    # cb
    tap(m1, 1, 3700)
    rect("m2", trunk_cb - 145, 3555, m1["strips"][1] + 145, 3845)
    square("via2", trunk_cb, 3700, 190)
    rect("m3", trunk_cb - 150, 3555, trunk_cb + 150, 8065)
    tap(m6, 0, 7920)
    tap(m10, 1, 7920)
    for k in (1, 3, 5, 7):
        tap(m8, k, 7920)
    rect("m2", trunk_cb - 145, 7775, m8["strips"][7] + 145, 8065)
    stack(trunk_cb, 7920, "m2", "m5")
    rect("m5", bottom_x2 - 100, 7620, trunk_cb + 300, 8220)

    # g7
    tap(m6, 1, 7380)
    tap(m10, 0, 7380)
    rect("m2", m6["strips"][1] - 145, 7235, m10["strips"][0] + 145, 7525)
    square("via2", trunk_g7, 7380, 190)
    rect("m3", trunk_g7 - 150, 7235, trunk_g7 + 150, 11495)
    gate_bar(m7, m7["y"] - 350)
    rect("m1", trunk_g7 - 150, m7["y"] - 480, m7["gates"][0], m7["y"] - 220)
    square("via1", trunk_g7, m7["y"] - 350, 190)
    rect("m2", trunk_g7 - 150, m7["y"] - 495, trunk_g7 + 150, 11495)
    square("via2", trunk_g7, 11350, 190)
    tap(m5, 1, 11350)
    extend(m5, 1, row_e, row_e + 550)
    rect("m2", trunk_g7 - 150, 11205, m5["strips"][1] + 145, 11495)

    # vin
    for k in (0, 2, 4, 6, 8):
        tap(m8, k, 6700)
    for k in (0, 1, 2):
        tap(m9, k, 6700)
    for k in (0, 2, 4, 6, 8, 10):
        tap(switch, k, 6700)
    rect("m2", m8["strips"][0] - 145, 6555, switch["strips"][10] + 145, 6845)
    square("via2", trunk_vin, 6700, 190)
    rect("m3", trunk_vin - 150, 0, trunk_vin + 150, 6845)

    # top
    for k in (1, 3, 5, 7, 9):
        tap(switch, k, 7920, pad=False)
        rect("m2", switch["strips"][k] - 145, 7670, switch["strips"][k] + 145, 8170)
        square("via2", switch["strips"][k], 7920, 190)
    rect("m3", switch["strips"][1] - 145, 7670, width, 8170)

    # gate node
    # gate contacted at both ends of every switch finger, both ends joined beside the switch
    gate_bar(m10, row_c + 2350)
    gate_bar(m8, row_c + 2350)
    gate_bar(m9, row_c + 2350)
    gate_bar(switch, row_c + 2350)
    gate_bar(switch, row_c - 350)
    rect("m1", m10["gates"][0] - 175, row_c + 2220, switch["gates"][-1] + 175, row_c + 2480)
    rect("m1", trunk_gate - 150, row_c - 480, switch["gates"][0], row_c - 220)
    rect("m1", trunk_gate - 150, row_c - 480, trunk_gate + 150, row_c + 2480)
    stack(trunk_gate, row_c + 2350, "m1", "m3")
    stack(trunk_gate, row_c - 350, "m1", "m3")
    for k in (1, 3, 5):
        tap(m4, k, 2000)
    rect("m2", m4["strips"][1] - 145, 1855, trunk_gate + 145, 2145)
    square("via2", trunk_gate, 2000, 190)
    rect("m3", trunk_gate - 150, 1855, trunk_gate + 150, row_c + 2540)
    gate_bar(m5, m5["y"] - 350)
    gate_bar(m2, m2["y"] - 350)
    rect("m1", m5["gates"][0] - 175, m5["y"] - 480, m2["gates"][-1] + 175, m5["y"] - 220)
    square("via1", 26900, row_c + 2350, 190)
    square("via1", 26900, m5["y"] - 350, 190)
    rect("m2", 26750, row_c + 2205, 27050, 12095)
    tap(m7, 1, 11950)
    rect("m2", m7["strips"][1] - 145, 11805, 27050, 12095)

    # vdd
    for k in (1, 3, 5):
        tap(m2, k, 12700)
    rect("m2", m2["strips"][1] - 145, 12555, max(trunk_vdd, m2["strips"][5]) + 145, 12845)
    square("via2", trunk_vdd, 12700, 190)
    rect("m3", trunk_vdd - 150, 0, trunk_vdd + 150, 12845)

    # ct
    for device, k in ((m7, 0), (m5, 0), (m2, 0), (m2, 2), (m2, 4), (m2, 6)):
        extend(device, k, device["y"], 13700)
    rect("m1", 22400, 13420, m2["strips"][6] + 105, 13980)
    stack(22900, 13700, "m1", "m5")
    square("m5", 22900, 13700, 620)
    square("topvia1", 22900, 13700, 420)
    # top plate reaches the well on TopMetal1, far above the substrate
    rect("tm1", plate_x2 - 1700, min(plate_y2 - 1700, 12850), 23600, 14550)

    # substrate ties
    ptap_row(22300, 38900, row_b)
    ptap_row(22300, 32500, row_d)

    m3_layer = layers["m3"]
    edge = 500
    return {
        "vin": [(m3_layer, pya.Box(origin_x + trunk_vin - 150, origin_y, origin_x + trunk_vin + 150, origin_y + edge))],
        "top": [(m3_layer, pya.Box(origin_x + width - edge, origin_y + 7670, origin_x + width, origin_y + 8170))],
        "gate": [(m3_layer, pya.Box(origin_x + trunk_gate - 150, origin_y + 2500, origin_x + trunk_gate + 150, origin_y + 3000))],
        "phi1": [(m3_layer, pya.Box(origin_x + trunk_phi1 - 150, origin_y, origin_x + trunk_phi1 + 150, origin_y + edge))],
        "phi1_n": [(m3_layer, pya.Box(origin_x + trunk_phi1_n - 150, origin_y, origin_x + trunk_phi1_n + 150, origin_y + edge))],
        "phi2": [(m3_layer, pya.Box(origin_x + trunk_phi2 - 150, origin_y, origin_x + trunk_phi2 + 150, origin_y + edge))],
        "vdd": [(m3_layer, pya.Box(origin_x + trunk_vdd - 150, origin_y, origin_x + trunk_vdd + 150, origin_y + edge))],
        "vss": [(m3_layer, pya.Box(origin_x + trunk_vss - 150, origin_y, origin_x + trunk_vss + 150, origin_y + edge))],
    }


def draw_core(layout, cell):
    def um(value):
        return round(value * 1000)

    def rect(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))

    def cut(layer, x, y, size):
        rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(x, y, bottom, top):
        for level in range(METALS.index(bottom), METALS.index(top)):
            cut(VIAS[level], x, y, 0.19 if VIAS[level] != TOPVIA1 else 0.42)
        for level in range(METALS.index(bottom), METALS.index(top) + 1):
            size = 0.42 if METALS[level] in (METAL2, METAL3, METAL4) else 0.62
            if METALS[level] == TOPMETAL1:
                size = 1.64
            cut(METALS[level], x, y, size)

    driver = draw_driver(layout, cell, 0, 9)
    bank = draw_bank(layout, cell, 41, 0)

    def terminal(ports, name):
        layer, box = ports[name][0]
        return layer, box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000

    # top plate: switch on Metal3 up to the bank's TopMetal1 in the gap between the blocks
    _, x1, y1, x2, y2 = terminal(driver, "top")
    _, bx1, by1, bx2, by2 = terminal(bank, "top")
    middle = (y1 + y2) / 2
    rect(METAL3, x2 - 0.5, y1, 40.0, y2)
    stack(39.8, middle, METAL3, TOPMETAL1)
    rect(TOPMETAL1, 38.98, by1, bx2, by2)

    # supplies and ports down to the bottom edge, across the ring
    edge = -4.0
    for name in ("phi1", "phi2", "phi1_n", "vin", "vdd", "vss"):
        _, x1, y1, x2, y2 = terminal(driver, name)
        rect(METAL3, x1, edge, x2, y1 + 0.5)
    for name in ("spd", "vdd", "vss", "ref"):
        _, x1, y1, x2, y2 = terminal(bank, name)
        rect(METAL2, x1, edge, x2, y1 + 0.5)

    # both vdd terminals on one Metal4 line outside the ring, clear of the bank's shield
    _, dx1, _, dx2, _ = terminal(driver, "vdd")
    _, bx1, _, bx2, _ = terminal(bank, "vdd")
    rect(METAL4, (dx1 + dx2) / 2 - 0.3, edge + 0.1, (bx1 + bx2) / 2 + 0.3, edge + 0.7)
    stack((dx1 + dx2) / 2, edge + 0.4, METAL3, METAL4)
    stack((bx1 + bx2) / 2, edge + 0.4, METAL2, METAL4)

    # substrate ring, joined to both vss terminals
    left, bottom, right, top = -2.5, -2.5, 77.5, 36.5
    ring(layout, cell, left, bottom, right, top)
    _, dx1, _, dx2, _ = terminal(driver, "vss")
    _, bx1, _, bx2, _ = terminal(bank, "vss")
    stack((dx1 + dx2) / 2, bottom + 0.39, METAL1, METAL3)
    stack((bx1 + bx2) / 2, bottom + 0.39, METAL1, METAL2)

    # port labels on the edge stubs
    labels = {name: terminal(driver, name) for name in ("phi1", "phi2", "phi1_n", "vin", "vdd", "vss")}
    labels["spd"] = terminal(bank, "spd")
    labels["ref"] = terminal(bank, "ref")
    for name, (layer, x1, y1, x2, y2) in labels.items():
        label(layout, cell, name, layer, (x1 + x2) / 2, edge + 0.25)
    label(layout, cell, "top", METAL3, 39.5, middle)

    # bottom plates by name, since the units are alike and the extraction cannot tell them apart
    for unit in range(4):
        layer, x1, y1, x2, y2 = terminal(bank, f"b{unit}")
        label(layout, cell, f"xbank_b{unit}", layer, (x1 + x2) / 2, (y1 + y2) / 2)


def ring(layout, cell, left, bottom, right, top, width=0.78):
    def rect(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))

    sides = [(left, bottom, right, bottom + width), (left, top - width, right, top),
             (left, bottom, left + width, top), (right - width, bottom, right, top)]
    for x1, y1, x2, y2 in sides:
        rect(ACTIV, x1, y1, x2, y2)
        rect(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        rect(METAL1, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)

        # the sides' contacts stop short of the corners, which the rows already hold
        horizontal = x2 - x1 > y2 - y1
        start = x1 if horizontal else y1 + width
        length = (x2 - x1) if horizontal else (y2 - y1 - 2 * width)
        for k in range(int((length - 0.6) / 0.34)):
            centre = start + 0.38 + k * 0.34
            cx, cy = (centre, (y1 + y2) / 2) if horizontal else ((x1 + x2) / 2, centre)
            rect(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def label(layout, cell, name, layer, x, y):
    cell.shapes(layout.layer(layer[0], 25)).insert(pya.Text(name, pya.Trans(round(x * 1000), round(y * 1000))))


ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]

layout = pya.Layout()
layout.technology_name = "sg13g2"
core = layout.create_cell("peptrack_core")
draw_core(layout, core)
output = globals().get("output", "build/layout/peptrack_core.gds")
layout.write(output)
