"""Loop gain and phase margin of the feedback loops inside the filter's blocks."""

import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ModelError  # noqa: E402
from model.spice import include_path, read_wrdata, reference_replica, run  # noqa: E402

# A loop is broken at one node of one cell. The receivers move to the node's copy NODE_x,
# a series source drives NODE_x from NODE, and a shunt source injects current into NODE. A
# receiver is every device of a model whose nodes match a pattern (None matches any net),
# so the schematic and the extracted cell, whose devices are renumbered and may be split into
# fingers, are probed alike. gm loops are probed in gm3, whose outputs are the filter's.
Loop = namedtuple('Loop', 'cell node receivers')
Receiver = namedtuple('Receiver', 'model nodes')

NMOS, PMOS, CAP = 'sg13_lv_nmos', 'sg13_lv_pmos', 'cap_cmim'
LOOPS = {
    'sink_line': Loop('gm', 'dr', (Receiver(NMOS, ('vdd', 'dr', 'vn2', 'vss')), Receiver(CAP, ('dr', 'vn2')))),
    'm2_diode': Loop('gm', 'd2p', (Receiver(NMOS, ('vdd', 'd2p', 'g2p', 'vss')), Receiver(CAP, ('d2p', 'g2p')))),
    'm7_diode': Loop('gm', 'd7p', (Receiver(NMOS, ('vdd', 'd7p', 'g3p', 'vss')), Receiver(CAP, ('d7p', 'g3p')))),
    'cmfb_output': Loop('gm', 'cmg', (Receiver(PMOS, (None, 'cmg', 'vdd', 'vdd')), Receiver(CAP, ('cmg', None)))),
    'reference': Loop('bias', 'vbn', (Receiver(NMOS, ('ma', 'vbn', 'vss', 'vss')),
                                      Receiver(NMOS, ('mb', 'vbn', 'vss', 'vss')))),
}
INSTANCE = {'gm': 'xgm3', 'bias': 'xbias'}
CODES = (0, 15)
POINTS_PER_DECADE = 20
START, STOP = 1.0, 1e8

DECK = """loop gain of {name} at code {code}
.include {header}
.include {netlist}
.include {biquad}
{replica}
{probe_cell}
.param code={code}

xdut vdd 0 inp inn outp outn vcm code3 code2 code1 code0 biquad_probe
vsup vdd 0 {{vdd}}
vvcm vcm_src 0 0.35
rvcm vcm_src vcm 10k
vinp inp_src 0 0.35
vinn inn_src 0 0.35
rinp inp_src inp 10k
rinn inn_src inn 10k
cloadp outp 0 2p
cloadn outn 0 2p
vcode3 code3_src 0 {{vdd*floor(code/8)}}
vcode2 code2_src 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
vcode1 code1_src 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
vcode0 code0_src 0 {{vdd*(code-2*floor(code/2))}}
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k

.control
set num_threads=1
set wr_vecnames
op
let ratio = abs(@n.xreplica.xpa.nsg13_lv_pmos[ids]/@n.xreplica.xpb.nsg13_lv_pmos[ids])
wrdata {name}_op.txt ratio
alter @v.xdut.{instance}.vloop_probe[acmag] = 1
alter @i.xdut.{instance}.iloop_probe[acmag] = 0
ac dec {points} {start} {stop}
let vx = v(xdut.{instance}.{node}_x)
let vy = v({node_path})
wrdata {name}_voltage.txt vx vy
alter @v.xdut.{instance}.vloop_probe[acmag] = 0
alter @i.xdut.{instance}.iloop_probe[acmag] = 1
ac dec {points} {start} {stop}
let ix = -i(v.xdut.{instance}.vloop_probe)
wrdata {name}_current.txt ix
.endc
.end
"""


def subcircuit(text, name):
    match = re.search(rf'^\.subckt\s+{name}\s.*?^\.ends\b.*?$', text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ModelError(f'no subcircuit {name}')
    return match.group(0)


def probe_cell(text, loop):
    """The loop's cell as CELL_probe, with the loop broken at its node."""
    lines = subcircuit(text, loop.cell).splitlines()
    lines[0] = re.sub(rf'^(\.subckt\s+){loop.cell}\b', rf'\g<1>{loop.cell}_probe', lines[0], flags=re.IGNORECASE)
    found = [0] * len(loop.receivers)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0][0].lower() != 'x':
            continue
        positional = [word for word in words[1:] if '=' not in word]
        model, nodes = positional[-1].lower(), positional[:-1]
        for number, receiver in enumerate(loop.receivers):
            if model != receiver.model or len(nodes) != len(receiver.nodes):
                continue
            if all(want is None or want == net for want, net in zip(receiver.nodes, nodes)):
                terminal = receiver.nodes.index(loop.node)
                words[1 + terminal] = f'{loop.node}_x'
                lines[index] = ' '.join(words)
                found[number] += 1
    missing = [receiver for receiver, count in zip(loop.receivers, found) if count == 0]
    if missing:
        raise ModelError(f'no {missing[0].model} on {" ".join(str(net) for net in missing[0].nodes)} in {loop.cell}')
    lines[-1:-1] = [f'vloop_probe {loop.node}_x {loop.node} dc 0 ac 0',
                    f'iloop_probe 0 {loop.node} dc 0 ac 0']
    return '\n'.join(lines)


def probe_biquad(biquad_text, cell_text, loop):
    """The top level as biquad_probe, with the probed instance on the probe cell, and the
    path of the loop's node seen from the bench (a port of the cell is the parent's net)."""
    text = subcircuit(biquad_text, 'biquad')
    text = re.sub(r'^(\.subckt\s+)biquad\b', r'\g<1>biquad_probe', text, flags=re.IGNORECASE)
    instance = INSTANCE[loop.cell]
    pattern = rf'^({instance}\s.*\s){loop.cell}\s*$'
    found = re.search(pattern, text, flags=re.IGNORECASE | re.MULTILINE)
    if not found:
        raise ModelError(f'no instance {instance} of {loop.cell} in biquad')
    text = text[:found.start()] + found.group(1) + f'{loop.cell}_probe' + text[found.end():]

    ports = subcircuit(cell_text, loop.cell).split('\n')[0].split()[2:]
    nets = found.group(1).split()[1:]
    if len(ports) != len(nets):
        raise ModelError(f'{instance} has {len(nets)} nets for the {len(ports)} ports of {loop.cell}')
    path = f'xdut.{nets[ports.index(loop.node)]}' if loop.node in ports else f'xdut.{instance}.{loop.node}'
    return text, path


# Loop gain

def loop_gain(vx, vy, ix):
    """Middlebrook's loop gain from a voltage and a current injection at one point.

    With the voltage injected, Tv = -vy/vx; with the current injected into the driving side,
    Ti = iy/ix where ix flows on to the receiving side and iy = 1 - ix into the driving side.
    T is positive at low frequency for negative feedback.
    """
    tv = -vy / vx
    ti = (1 - ix) / ix
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, gain):
    """DC gain in dB, crossover frequency and phase margin in degrees of a loop gain T(f).

    The phase is unwrapped from the lowest frequency, the crossover is the last fall of |T|
    through 1, and the margin is 180 degrees plus the phase there.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(gain) or not np.all(np.diff(frequency) > 0):
        raise ModelError('loop gain needs a rising frequency scale of two points or more')
    if not np.all(np.isfinite(gain)):
        raise ModelError('loop gain is not finite')
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ModelError(f'loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz, no crossover')
    if gain[0].real < 0:
        raise ModelError('loop gain is negative at the lowest frequency: positive feedback')
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falls) == 0:
        raise ModelError(f'loop gain stays above 1 up to {frequency[-1]:g} Hz')
    index = falls[-1]
    log_f = np.log10(frequency[index:index + 2])
    log_m = np.log10(magnitude[index:index + 2])
    share = log_m[0] / (log_m[0] - log_m[1])
    crossover = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    return 20 * math.log10(magnitude[0]), crossover, 180 + phase_at


# Bench

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f'{name} is not set (run as a signoff command bench)')
    return value


def measure(directory, header, netlist, name, loop, code):
    text = Path(netlist).read_text()
    biquad = include_path(ROOT / 'design/biquad.sp', 'top level')
    top, node_path = probe_biquad(Path(biquad).read_text(), text, loop)
    probe = probe_cell(text, loop) + '\n' + top
    tag = f'{name}_code{code}'
    deck = DECK.format(name=tag, code=code, header=include_path(header, 'header'),
                       netlist=include_path(netlist, 'netlist'), biquad=biquad,
                       replica=reference_replica('xdut.'), probe_cell=probe,
                       instance=INSTANCE[loop.cell], node=loop.node, node_path=node_path, points=POINTS_PER_DECADE,
                       start=START, stop=STOP)
    outputs = [f'{tag}_op.txt', f'{tag}_voltage.txt', f'{tag}_current.txt']
    run(deck, tag, directory, outputs)
    _, (ratio,) = read_wrdata(Path(directory) / outputs[0], ['ratio'], rows=1)
    frequency, (vx, vy) = read_wrdata(Path(directory) / outputs[1], ['vx', 'vy'])
    other, (ix,) = read_wrdata(Path(directory) / outputs[2], ['ix'])
    if not np.array_equal(frequency, other):
        raise ModelError(f'{tag}: the two sweeps have different frequencies')
    return float(ratio[0]), margins(frequency, loop_gain(vx, vy, ix))


def main(argv):
    names = argv or list(LOOPS)
    unknown = [name for name in names if name not in LOOPS]
    if unknown:
        raise ModelError(f'unknown loop {" ".join(unknown)}; loops are {" ".join(LOOPS)}')
    directory = environment('SIGNOFF_DIR')
    header = environment('SIGNOFF_HEADER')
    netlist = environment('SIGNOFF_NETLIST')
    for name in names:
        for code in CODES:
            ratio, (dc_db, crossover, margin) = measure(directory, header, netlist, name, LOOPS[name], code)
            print(f'branch_ratio = {ratio:.4f}')
            print(f'{name}_code{code}_dc_db = {dc_db:.1f}')
            print(f'{name}_code{code}_crossover_khz = {crossover / 1e3:.3f}')
            print(f'{name}_code{code}_pm_deg = {margin:.1f}')
            print(f'pm_deg = {margin:.1f}')


if __name__ == '__main__':
    try:
        main(sys.argv[1:])
    except ModelError as error:
        sys.exit(f'loop_gain: {error}')
