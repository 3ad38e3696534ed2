"""Draws the bias reference from the kit's PCells into build/bias/bias.gds (run with $PYTHON_EXE)."""

import sys
from pathlib import Path

from gm import (X0, ROW_GAP, Canvas, Dummy, db, draw_cap_segment, draw_mos_segment, param, pieces_of,
                place_groups, place_spines, read_schematic, route_row, segment_pieces, segment_width, snap)

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / 'design/bias.sp'
GDS = ROOT / 'build/bias/bias.gds'
PORTS = 'vdd vss vbp vbn'.split()


def fail(message):
    sys.exit(f'bias.py: {message}')


# Placement plan

def unit(name, fingers):
    return [name] * fingers


def groups(devices):
    fingers = devices['xpa'].ng
    if devices['xpb'].ng != 8 * fingers:
        fail('xpb is no longer eight units of xpa')
    side = [Dummy('xpb')] + unit('xpb', fingers) + [Dummy('xpb')]
    centre = [Dummy('xpa')] + unit('xpa', fingers) + [Dummy('xpa')]
    outer = [Dummy('xpb')] + unit('xpb', 3 * fingers) + [Dummy('xpb')]

    if devices['xna'].ng != devices['xnb'].ng or devices['xna'].ng % 2:
        fail('xna and xnb no longer have one even number of fingers')
    mirror = ['xna', 'xnb', 'xnb', 'xna'] * (devices['xna'].ng // 2)
    return {
        # Three by three units of the 1:8 pair with xpa in the middle. Each row is centred
        # on the group and the three rows get one pitch, so both centroids are the centre unit's.
        'pair': [outer, side + centre + side, outer],

        'mirror': [[Dummy('xna')] + mirror + [Dummy('xnb')]],
        'cascodes': [[Dummy('xcasa'), 'xcasa', 'xcasb', Dummy('xcasb')]],
        'hold': [['xhold']],
        'level shift': [['xlevel'] * devices['xlevel'].ng],
        'start-up': [['xsense', 'xinject']],
        'sinks': [['xclear', 'xsink']],
    }


ROWS = [
    ['pair'],
    ['pair'],
    ['pair'],
    ['mirror', 'cascodes', 'sinks'],
    ['level shift', 'start-up', 'hold'],
]

# Geometry (um)

BAR_PITCH = 1.5
TAP_WIDTH = 1.0
TAP_GAP = 1.0
WELL_MARGIN = 1.0

# Schematic

def segments_by_row(plan):
    rows = [[] for _ in ROWS]
    for name, segments in plan.items():
        spans = [index for index, row in enumerate(ROWS) if name in row]
        if not spans or spans != list(range(spans[0], spans[0] + len(segments))):
            fail(f'group {name} has {len(segments)} segments but is named in rows {spans}')
        for index, segment in zip(spans, segments):
            rows[index].append((name, segment))
    for index, row in enumerate(ROWS):
        unknown = [name for name in row if name not in plan]
        if unknown or len(set(row)) != len(row):
            fail(f'row {index}: unknown or repeated group in {row}')
        rows[index].sort(key=lambda item: row.index(item[0]))
    return rows


def resistor_string(devices):
    """The rppd bars in order from the supply end, and the net at the far end."""
    bars = {name: device for name, device in devices.items() if device.model == 'rppd'}
    if not bars:
        fail('no rppd in the schematic')
    sizes = {(device.w, device.l) for device in bars.values()}
    wells = {device.nets[2] for device in bars.values()}
    if len(sizes) != 1 or wells != {'vdd'}:
        fail('the rppd bars differ in size or are not all over the vdd well')

    chain, net = [], 'vdd'
    while len(chain) < len(bars):
        found = [name for name in bars if name not in chain and net in bars[name].nets[:2]]
        if len(found) != 1:
            fail(f'the rppd bars are no simple string at net {net}')
        chain.append(found[0])
        a, b = bars[found[0]].nets[:2]
        net = b if a == net else a
    return [bars[name] for name in chain], net


# Drawing

def draw_resistors(canvas, bars, end, x0, base):
    """Bars along x, stacked upwards from the supply end, a dummy above and below, a vertical
    n-well tap at each end and the series joints in Metal1 at alternating ends."""
    width, length = bars[0].w, bars[0].l
    cell = canvas.pcell('rppd', {'w': param(width), 'l': param(length), 'b': 0})
    rotate = db.DTrans(db.DTrans.R270, db.DVector(0, 0))
    outline = cell.dbbox().transformed(rotate)
    pads = sorted((box.transformed(rotate) for box in canvas.shapes(cell, 'Metal1')), key=lambda box: box.left)

    left_tap = x0
    bar_x = snap(left_tap + TAP_WIDTH + TAP_GAP - outline.left)
    right_tap = snap(bar_x + outline.right + TAP_GAP)
    bottom = base + WELL_MARGIN
    count = len(bars) + 2
    centres = [snap(bottom + (index + 0.5) * BAR_PITCH) for index in range(count)]
    height = snap(count * BAR_PITCH)

    ends = []
    for y in centres:
        dy = snap(y - (outline.bottom + outline.top) / 2)
        canvas.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R270, db.DVector(bar_x, dy))))
        ends.append([pad.moved(db.DVector(bar_x, dy)) for pad in pads])

    tap = canvas.pcell('ntap1', {'w': param(TAP_WIDTH), 'l': param(height)})
    for x in (left_tap, right_tap):
        canvas.place(tap, x, bottom)
    top = bottom + height + WELL_MARGIN
    canvas.box('NWell', left_tap - WELL_MARGIN, base, right_tap + TAP_WIDTH + WELL_MARGIN, top)

    def to_tap(pad, x):
        canvas.box('Metal1', x, pad.center().y - 0.15, pad.center().x, pad.center().y + 0.15)

    # dummies and the supply end onto the taps
    tap_metal = (left_tap + TAP_WIDTH - 0.1, right_tap + 0.1)
    for index in (0, count - 1):
        for pad, x in zip(ends[index], tap_metal):
            to_tap(pad, x)
    to_tap(ends[1][0], tap_metal[0])

    # series joints, first bar's far end to the second's
    for index in range(1, count - 2):
        side = 1 if index % 2 else 0
        lower, upper = ends[index][side], ends[index + 1][side]
        canvas.box('Metal1', lower.left, lower.bottom, lower.right, upper.top)

    last = ends[count - 2][0]
    terminals = [(snap(left_tap + TAP_WIDTH / 2), snap(bottom + height - 0.5), 'vdd'),
                 (snap(right_tap + TAP_WIDTH / 2), snap(bottom + height - 0.5), 'vdd'),
                 (snap(last.center().x), snap(last.center().y), end)]
    return terminals, top


def row_pitches(canvas, drawn, spines):
    """Height of each row with its routing, from a trial routing into a scratch cell."""
    scratch = canvas.layout.create_cell('scratch')
    canvas.cell, pitches = scratch, []
    for _, terminals, top in drawn:
        last = route_row(canvas, terminals, top, spines, {})
        pitches.append(snap(max(top + ROW_GAP, last + 0.5)))
    canvas.layout.delete_cell(scratch.cell_index())
    canvas.cell = canvas.top
    return pitches


def main():
    devices = read_schematic(SCHEMATIC)
    bars, end = resistor_string(devices)
    transistors = {name: device for name, device in devices.items() if device.model != 'rppd'}
    plan = groups(transistors)
    rows = segments_by_row(plan)
    sizes = pieces_of(plan, transistors)
    canvas = Canvas('bias')

    pieces = {(index, name): segment_pieces(segment, transistors, sizes)
              for index, row in enumerate(rows) for name, segment in row}
    widths = {key: segment_width(canvas, found, transistors) for key, found in pieces.items()}
    origin = place_groups(rows, widths, X0)

    # Segments of a group of several rows are centred on the widest of them.
    group_width = {}
    for (index, name), width in widths.items():
        group_width[name] = max(group_width.get(name, 0.0), width)
    for key in origin:
        origin[key] = snap(origin[key] + (group_width[key[1]] - widths[key]) / 2)

    drawn = []
    for index, row in enumerate(rows):
        canvas.cell = canvas.layout.create_cell(f'bias_row{index}')
        terminals, top = [], 0.0
        for name, _ in row:
            found = pieces[index, name]
            if found[0].model == 'cap_cmim':
                found, height = draw_cap_segment(canvas, transistors, found, origin[index, name], 0.0)
            else:
                found, height = draw_mos_segment(canvas, found, origin[index, name], 0.0)
            terminals += found
            top = max(top, height)
        drawn.append((canvas.cell, terminals, top))

    # The resistor string goes on top, away from the pair, and is centred over the rows.
    span = max(origin[key] + widths[key] for key in origin)
    canvas.cell = canvas.layout.create_cell('bias_resistors')
    terminals, top = draw_resistors(canvas, bars, end, X0, 0.0)
    shift = snap(max(0.0, (span - canvas.cell.dbbox().right) / 2))
    drawn.append((canvas.cell, [(x + shift, y, net) for x, y, net in terminals], top))
    canvas.cell = canvas.top
    spines = place_spines([terminals for _, terminals, _ in drawn])

    # The three pair rows get one pitch, the largest of theirs.
    pitches = row_pitches(canvas, [(cell, [(x, y, net) for x, y, net in terminals], top)
                                   for cell, terminals, top in drawn], spines)
    pair_rows = [index for index, row in enumerate(ROWS) if 'pair' in row]
    for index in pair_rows:
        pitches[index] = max(pitches[row] for row in pair_rows)

    base, trunk_ends = 0.5, {}
    for index, (cell, terminals, top) in enumerate(drawn):
        canvas.place(cell, shift if cell.name == 'bias_resistors' else 0.0, base)
        terminals = [(x, snap(y + base), net) for x, y, net in terminals]
        route_row(canvas, terminals, top + base, spines, trunk_ends)
        base = snap(base + pitches[index])

    for net, x in spines.items():
        ys = [y for _, y in trunk_ends[net]]
        canvas.wire('Metal4', x, min(ys), x, max(ys))

    # port labels, and inner nets for the benches' replicas
    for port in PORTS:
        if port not in spines:
            fail(f'port {port} has no spine')
        ys = [y for _, y in trunk_ends[port]]
        canvas.text('Metal4.text', port, spines[port], snap((min(ys) + max(ys)) / 2))
    for net, ends in trunk_ends.items():
        if net not in PORTS:
            x, y = ends[0]
            canvas.text('Metal3.text', net, x, y)

    GDS.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(GDS))
    box = canvas.top.dbbox()
    print(f'{GDS.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um ({box.area():,.0f} um2), '
          f'{len(bars)} bars and {sum(len(found) for found in pieces.values())} pieces in {len(rows)} rows, '
          f'{len(spines)} spines')


if __name__ == '__main__':
    main()
