"""Draws the code DAC from the kit's PCells into build/dac/dac.gds (run with $PYTHON_EXE)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import gm  # noqa: E402  registers the kit's PCells
from gm import (DEVICE_GAP, DUMMY_LENGTH, ISLAND_GAP, PAD, ROW_GAP, TAP_TO_DEVICE,  # noqa: E402
                TAP_WIDTH, X0, Canvas, Device, Piece, draw_cap_segment, draw_mos, micron, param, place_spines,
                route_row, snap)

ROOT = gm.ROOT
SCHEMATIC = ROOT / 'design/dac.sp'
GDS = ROOT / 'build/dac/dac.gds'
PORTS = 'vdd vss vbn code3 code2 code1 code0 vb1 vb2'.split()

# Matched array

# Unit sinks by drain net. I2 (tail8) and the code-8 units (tail3) have two pieces in every
# row but the middle one, mirrored about the middle column, so they share one centroid
# whatever the row pitch. Each base is a single 1.2-unit device, so the two bases sit
# either side of the code-0 unit in the middle.
SINKS = [
    ['tail8', 'tail3', 'tail2', 'tail3', 'tail8'],
    ['tail3', 'tail8', 'tail1', 'tail8', 'tail3'],
    ['tail2', 'tail_base1', 'tail0', 'tail_base2', 'tail2'],
    ['tail3', 'tail8', 'tail1', 'tail8', 'tail3'],
    ['tail8', 'tail3', 'tail2', 'tail3', 'tail8'],
]

# The diodes stay whole and sit side by side on the array's axis, above the sinks. Each
# keeps the finger width of its copies in gm, because a PMOS diode cut into 2 um fingers
# gives its 8 um copy 10% less current at tt and 13% less at ff.
DIODES = ['vb1', 'vb2']

# Geometry (um)

DROP_PITCH = PAD + 0.21
STUB = 0.3
SHORT_GAP = 0.9
ISLAND_MARGIN = 1.4
DRIVER_ROW = 120.0
BLOCK_GAP = 4.0
# One row only: a spine from a lower row would cross the stack pads of the row above.
CAPS_PER_ROW = 16


def fail(message):
    sys.exit(f'dac.py: {message}')


# Schematic

def read_subcircuits(path):
    lines = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        elif line and not line.startswith('*'):
            lines.append(line.lower())

    circuits, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == '.subckt':
            current = circuits[words[1]] = {'ports': words[2:], 'devices': [], 'caps': [], 'instances': []}
        elif words[0] == '.ends':
            current = None
        elif words[0].startswith('x') and current is not None:
            params = dict(word.split('=') for word in words if '=' in word)
            name, *nets, model = [word for word in words if '=' not in word]
            if not params:
                current['instances'].append((name, nets, model))
            elif model in ('sg13_lv_nmos', 'sg13_lv_pmos'):
                current['devices'].append(Device(name, nets, model, micron(params['w']), micron(params['l']),
                                                 int(params.get('ng', 1))))
            elif model == 'cap_cmim' and current is not circuits.get('dac'):
                current['caps'].append(Device(name, nets, model, micron(params['w']), micron(params['l']), 1))
            else:
                fail(f'{name}: no drawing for {model} (a drawn cell has no wire loads)')
    return circuits


def flatten(circuits):
    """The DAC's own devices, and each driver's devices with their nets named as in the flat netlist."""
    if 'dac' not in circuits:
        fail(f'{SCHEMATIC.name} has no subcircuit dac')
    drivers, caps = [], []
    for name, nets, kind in circuits['dac']['instances']:
        inner = circuits.get(kind)
        if inner is None or inner['instances'] or len(inner['ports']) != len(nets):
            fail(f'{name}: {kind} is missing, has instances of its own or other ports')
        outer = dict(zip(inner['ports'], nets))
        drivers.append([Device(f'{name}.{device.name}', [outer.get(net, f'{name}_{net}') for net in device.nets],
                               device.model, device.w, device.l, device.ng) for device in inner['devices']])
        caps += [Device(f'{name}.{cap.name}', [outer.get(net, f'{name}_{net}') for net in cap.nets],
                        cap.model, cap.w, cap.l, 1) for cap in inner['caps']]
    return circuits['dac']['devices'], drivers, caps


def pieces_of(device, count):
    width = device.w / count
    if count % device.ng or abs(width - snap(width)) > 1e-9:
        fail(f'{device.name}: {count} pieces do not divide w={device.w:g}u ng={device.ng}')

    # The PCell leaves a finger under 0.3 um without contacts unless it is on a 10 nm step.
    if width < 0.15 or (width < 0.3 and abs(width - round(width, 2)) > 1e-9):
        fail(f'{device.name}: pieces of w={width:g}u would be drawn without contacts')
    return [Piece(device.name, device.model, snap(width), device.l, device.nets)] * count


def dummy(piece):
    bulk = piece.nets[3]
    return Piece('dummy', piece.model, piece.w, min(piece.l, DUMMY_LENGTH), [bulk] * 4)


def array_rows(devices):
    sinks, diodes = {}, {}
    for device in devices:
        drain, gate, source, _ = device.nets
        if device.model == 'sg13_lv_nmos' and gate == 'vbn' and source == 'vss':
            sinks.setdefault(drain, []).append(device)
        elif device.model == 'sg13_lv_pmos' and drain == gate:
            diodes[gate] = device

    rows = []
    for row in SINKS:
        pieces = []
        for net in row:
            if not sinks.get(net):
                fail(f'the array has more places on {net} than the schematic has sinks')
            pieces += pieces_of(sinks[net].pop(0), 1)
        rows.append([dummy(pieces[0])] + pieces + [dummy(pieces[-1])])
    left = [device.name for found in sinks.values() for device in found]
    if left:
        fail('sinks not in the array: ' + ' '.join(left))

    if sorted(diodes) != sorted(DIODES):
        fail(f'diodes on {sorted(diodes)}, the plan has {DIODES}')
    diode_row = [piece for net in DIODES for piece in pieces_of(diodes[net], 1)]
    diode_row = [dummy(diode_row[0])] + diode_row + [dummy(diode_row[-1])]
    placed = {device.name for device in diodes.values()} | {piece.name for row in rows for piece in row}
    return rows + [diode_row], placed


def driver_rows(drivers):
    """Each driver in rows of at most DRIVER_ROW, PMOS first, in the schematic's order."""
    rows = []
    for devices in drivers:
        pieces = []
        for model in ('sg13_lv_pmos', 'sg13_lv_nmos'):
            for device in devices:
                if device.model == model:
                    pieces += pieces_of(device, device.ng)
        row = []
        for piece in pieces:
            if row and arrange(row + [piece])[-1]['right'] > DRIVER_ROW:
                rows.append(row)
                row = []
            row.append(piece)
        rows.append(row)
    return rows[::-1]


# Drawing

CANVAS = Canvas('dac')


def is_short(piece):
    """Source, gate and drain of a short device are closer than two drops may be."""
    cell = CANVAS.mos(piece)
    gate = CANVAS.shapes(cell, 'GatPoly')[0]
    source = CANVAS.shapes(cell, 'Metal1')[0]
    return gate.center().x - source.center().x < DROP_PITCH


def activ_width(piece):
    return CANVAS.shapes(CANVAS.mos(piece), 'Activ')[0].width()


def arrange(pieces):
    """Splits a row into islands of one well and bulk and gives every piece its x."""
    islands = []
    for piece in pieces:
        pmos = piece.model.endswith('pmos')
        bulk = piece.nets[3] if pmos else 'vss'
        if not islands or (islands[-1]['bulk'], islands[-1]['pmos']) != (bulk, pmos):
            islands.append({'bulk': bulk, 'pmos': pmos, 'pieces': []})
        islands[-1]['pieces'].append(piece)

    x = 0.0
    for island in islands:
        island['left'] = x
        island['xs'] = []
        cursor, before = x + ISLAND_MARGIN, None
        for piece in island['pieces']:
            short = is_short(piece)

            # The drops of a short device move out by STUB, so it keeps clear of its neighbours and the tap.
            if short or before:
                cursor += (SHORT_GAP - DEVICE_GAP) if before is not None else STUB
            island['xs'].append(snap(cursor))
            cursor = snap(cursor + activ_width(piece) + DEVICE_GAP)
            before = short
        island['right'] = snap(cursor - DEVICE_GAP + 0.8)
        x = island['right'] + ISLAND_GAP
    return islands


def draw_row(pieces, x0):
    canvas = CANVAS
    terminals, top = [], 0.0
    device_y = TAP_WIDTH + TAP_TO_DEVICE
    for island in arrange(pieces):
        left, right = x0 + island['left'], x0 + island['right']
        well_top = device_y
        for piece, x in zip(island['pieces'], island['xs']):
            (source, drain, gate), activ, pad_top = draw_mos(canvas, piece, x0 + x, device_y)
            if is_short(piece):
                source, drain = spread(source, -1), spread(drain, 1)
                gx, gy, _ = gate
                canvas.box('GatPoly', gx - 0.15, gy - 0.15, gx + 0.15, gy + 0.2)
            terminals += [source, drain, gate]
            top = max(top, pad_top + 0.1)
            well_top = max(well_top, activ.top + 0.31)

        # well tie strip under the devices
        pmos = island['pmos']
        tap = canvas.pcell('ntap1' if pmos else 'ptap1', {'w': param(right - left - 1.0), 'l': param(TAP_WIDTH)})
        canvas.place(tap, left + 0.5, 0.0)
        terminals.append((snap(left + 0.85), snap(TAP_WIDTH / 2), island['bulk']))
        if pmos:
            canvas.box('NWell', left, -0.5, right, well_top)
    return terminals, top


def spread(terminal, direction):
    x, y, net = terminal
    moved = snap(x + direction * STUB)
    CANVAS.box('Metal1', x, y - PAD / 2, moved, y + PAD / 2)
    return moved, y, net


def row_width(pieces):
    if pieces and pieces[0].model == 'cap_cmim':
        return gm.segment_width(CANVAS, pieces, {piece.name: piece for piece in pieces})
    return arrange(pieces)[-1]['right']


def draw_any_row(pieces, x0):
    if pieces and pieces[0].model == 'cap_cmim':
        return draw_cap_segment(CANVAS, {piece.name: piece for piece in pieces}, pieces, x0, 0.0)
    return draw_row(pieces, x0)


# Layout

def main():
    devices, drivers, caps = flatten(read_subcircuits(SCHEMATIC))
    array, placed = array_rows(devices)
    switches = [piece for device in devices if device.name not in placed
                for piece in pieces_of(device, device.ng)]
    controls = driver_rows(drivers)
    cap_rows = [caps[index:index + CAPS_PER_ROW] for index in range(0, len(caps), CAPS_PER_ROW)]

    # Rows from the bottom: the drivers' capacitors, the drivers, the switches, then the
    # array, each block centred on one axis. The drivers sit a block gap below, away from
    # the matched devices.
    controls = cap_rows + controls
    rows = controls + [switches] + array
    gaps = [BLOCK_GAP if index in (len(cap_rows), len(controls), len(controls) + 1) and index else 0.0
            for index in range(len(rows))]
    widths = [row_width(row) for row in rows]
    middle = X0 + max(widths) / 2

    drawn = []
    for index, row in enumerate(rows):
        CANVAS.cell = CANVAS.layout.create_cell(f'dac_row{index}')
        terminals, top = draw_any_row(row, snap(middle - widths[index] / 2))
        drawn.append((CANVAS.cell, terminals, top))
    CANVAS.cell = CANVAS.top
    spines = place_spines([terminals for _, terminals, _ in drawn])

    base, trunk_ends = 0.5, {}
    for (cell, terminals, top), gap in zip(drawn, gaps):
        base = snap(base + gap)
        CANVAS.place(cell, 0.0, base)
        terminals = [(x, snap(y + base), net) for x, y, net in terminals]
        last = route_row(CANVAS, terminals, top + base, spines, trunk_ends)
        base = snap(max(top + base + ROW_GAP, last + 0.5))

    # spines join each net's trunks
    for net, x in spines.items():
        ys = [y for _, y in trunk_ends[net]]
        CANVAS.wire('Metal4', x, min(ys), x, max(ys))

    # port labels
    for port in PORTS:
        if port not in trunk_ends:
            fail(f'port {port} has no wire')
        if port in spines:
            ys = [y for _, y in trunk_ends[port]]
            CANVAS.text('Metal4.text', port, spines[port], snap((min(ys) + max(ys)) / 2))
        else:
            x, y = trunk_ends[port][0]
            CANVAS.text('Metal3.text', port, x, y)

    # The benches probe the DAC's own inner nets (the tails) by their schematic names.
    own = {net for device in devices for net in device.nets}
    for net, ends in trunk_ends.items():
        if net in own and net not in PORTS:
            x, y = ends[0]
            CANVAS.text('Metal3.text', net, x, y)

    GDS.parent.mkdir(parents=True, exist_ok=True)
    CANVAS.layout.write(str(GDS))

    box = CANVAS.top.dbbox()
    print(f'{GDS.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um ({box.area():,.0f} um2), '
          f'{len(rows)} rows ({len(array)} array, {len(controls)} driver), {len(spines)} spines')


if __name__ == '__main__':
    main()
