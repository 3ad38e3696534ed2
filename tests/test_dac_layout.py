import os
import sys
from collections import Counter

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import dac  # noqa: E402

DRIVEN = """* two-level DAC
.subckt dac vdd vss vbn code0 vb1
Xdrive0 vdd vss vbn code0 off0 on0 dac_driver
Xsteer0 vb1 on0 tail0 vss sg13_lv_nmos w=0.3u l=0.13u
.ends dac
.subckt dac_driver vdd vss vbn code off on
Xinv low code vss vss sg13_lv_nmos w=0.15u
+ l=0.13u
Xon on low vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xon_cap on vss cap_cmim w=5u l=5u
.ends dac_driver
"""


def test_driver_nets_take_the_flat_names(tmp_path):
    netlist = tmp_path / "dac.sp"
    netlist.write_text(DRIVEN)
    devices, drivers, caps = dac.flatten(dac.read_subcircuits(netlist))

    assert [device.name for device in devices] == ["xsteer0"]
    inverter, switch = drivers[0]
    assert inverter.name == "xdrive0.xinv"
    assert inverter.nets == ["xdrive0_low", "code0", "vss", "vss"]
    assert inverter.l == pytest.approx(0.13)
    assert switch.nets == ["on0", "xdrive0_low", "vdd", "vdd"]
    assert [(cap.name, cap.nets) for cap in caps] == [("xdrive0.xon_cap", ["on0", "vss"])]


def test_wire_load_is_refused(tmp_path):
    netlist = tmp_path / "dac.sp"
    netlist.write_text(DRIVEN.replace(".ends dac\n", "Xwire1 vb1 vss cparasitic c=50f\n.ends dac\n", 1))
    with pytest.raises(SystemExit, match="xwire1"):
        dac.read_subcircuits(netlist)


def test_capacitor_in_the_dac_itself_is_refused(tmp_path):
    netlist = tmp_path / "dac.sp"
    netlist.write_text(DRIVEN.replace(".ends dac\n", "Xhold vb1 vss cap_cmim w=5u l=5u\n.ends dac\n", 1))
    with pytest.raises(SystemExit, match="xhold"):
        dac.read_subcircuits(netlist)


def test_array_holds_every_sink_once_around_one_centre():
    devices, _, _ = dac.flatten(dac.read_subcircuits(dac.SCHEMATIC))
    rows, placed = dac.array_rows(devices)
    sinks, diodes = rows[:-1], rows[-1]

    names = Counter(piece.name for row in rows for piece in row if piece.name != "dummy")
    assert set(names.values()) == {1}
    assert {piece.nets[0] for piece in diodes if piece.name != "dummy"} == {"vb1", "vb2"}
    assert placed - {"dummy"} == set(names)

    places = {}
    for y, row in enumerate(sinks):
        for x, piece in enumerate(row[1:-1]):
            places.setdefault(piece.nets[0], []).append((x, y))
    middle = (2, 2)
    for net in ("tail8", "tail3", "tail2", "tail1", "tail0"):
        found = places[net]
        assert (sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found)) == middle
