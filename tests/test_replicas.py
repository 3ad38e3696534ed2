"""The branch replicas of the gm block bench must stay copies of the cell's devices."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = {'vdd': 'vdd', 'vss': '0', 'inp': 'inp', 'inn': 'inn', 'outp': 'outp', 'outn': 'outn',
         'vcm': 'vcm', 'vbp': 'vbp', 'vbn': 'vbn', 'vb1': 'vb1', 'vb2': 'vb2'}


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith('x') and words[5].startswith('sg13_lv_'):
            found[words[0].lower()] = words[1:]
    return found


def replicas():
    bench = devices((ROOT / 'benches/block/gm_dc.sp').read_text())
    return {name[len('xq_'):]: words for name, words in bench.items() if name.startswith('xq_')}


def test_there_are_replicas():
    assert len(replicas()) >= 20


@pytest.mark.parametrize('tag', sorted(replicas()))
def test_replica_matches_the_cell(tag):
    cell = devices((ROOT / 'design/gm.sp').read_text())
    name = 'x' + tag
    assert name in cell, f'{name} is no longer in the gm cell'
    drain, gate, source, bulk, model, *sizes = cell[name]
    copy = replicas()[tag]
    assert copy[4] == model
    assert sorted(copy[5:]) == sorted(sizes)
    assert copy[1] == PORTS.get(gate, f'xgm.{gate}')


def reference_replicas():
    text = (ROOT / 'benches/reference_replicas.sp').read_text()
    return devices(text[text.index('.subckt reference_replicas'):text.index('.ends')])


def test_there_are_reference_replicas():
    assert {'xpa', 'xpb', 'xnb', 'xinject'} <= set(reference_replicas())


@pytest.mark.parametrize('name', sorted(reference_replicas()))
def test_reference_replica_matches_the_cell(name):
    cell = devices((ROOT / 'design/bias.sp').read_text())
    assert name in cell, f'{name} is no longer in the bias cell'
    *nets, model = cell[name][:5]
    copy = reference_replicas()[name]
    assert copy[4] == model
    assert sorted(copy[5:]) == sorted(cell[name][5:])
    assert copy[:4] == ['0' if net == 'vss' else 'c' + net for net in nets]


# Filter and block benches on the drawn bias cell

def filter_decks():
    text = (ROOT / 'signoff/mahogany.toml').read_text()
    return sorted(set(re.findall(r'^deck = "([^"]+)"', text, re.M)))


def replica_instances(text):
    return [line.split() for line in text.splitlines()
            if line.split() and line.split()[-1] == 'reference_replicas' and not line.startswith('.')]


@pytest.mark.parametrize('deck', filter_decks())
def test_no_probe_inside_the_bias_cell(deck):
    text = (ROOT / deck).read_text()
    probes = re.findall(r'@\w+\.(?:\w+\.)*xbias\.\w+', text, re.I)
    assert not probes, f'{deck} probes {probes[0]}, a device that the extracted bias cell renumbers'


@pytest.mark.parametrize('deck', [deck for deck in filter_decks()
                                  if 'reference_replicas' in (ROOT / deck).read_text()])
def test_replica_instance_follows_the_cell(deck):
    text = (ROOT / deck).read_text()
    assert '.include $ROOT/benches/reference_replicas.sp' in text
    instances = replica_instances(text)
    assert len(instances) == 1
    subckt = (ROOT / 'benches/reference_replicas.sp').read_text()
    ports = re.search(r'^\.subckt reference_replicas (.*)$', subckt, re.M).group(1).split()
    nets = dict(zip(ports, instances[0][1:-1]))
    assert len(nets) == len(ports) == len(instances[0]) - 2
    cell = nets['rs'][:-len('rs')]
    level = cell[:-len('xbias.')]
    assert cell.endswith('xbias.')
    assert nets['vdd'] == 'vdd'
    for port in ('vbp', 'vbn'):
        assert nets[port] == level + port
    for port in ('rs', 'fold', 'mb', 'start'):
        assert nets[port] == cell + port
