import math
from pathlib import Path

import pytest

from model import area, netlist

CASE = Path(__file__).parent / "cases" / "area_small.sp"
CELL = area.GATE_PITCH_UM * area.HALF_ROW_UM


def test_flatten_sizes_and_parameters():
    devices = netlist.flatten(netlist.subcircuits([CASE]), "top")
    fins = {device.path: device.nfin for device in devices if device.kind == "transistor"}
    assert fins == {"xone.Nn": 6, "xone.Np": 3, "xtwo.Nn": 1, "xtwo.Np": 3}
    kinds = sorted(device.kind for device in devices)
    assert kinds.count("wire") == 2 and kinds.count("resistor") == 2 and kinds.count("capacitor") == 1
    assert [device.value for device in devices if device.kind == "capacitor"] == [pytest.approx(10e-15)]


def test_device_areas():
    six = netlist.Device("n", "transistor", nfin=6, length=20e-9)
    assert area.transistor_um2(six) == pytest.approx(3 * CELL)
    long = netlist.Device("p", "transistor", nfin=3, length=40e-9)
    assert area.transistor_um2(long) == pytest.approx((74 / 54 + 1) * CELL)
    assert area.capacitor_um2(netlist.Device("c", "capacitor", value=10e-15)) == pytest.approx(5.0)
    assert area.resistor_um2(netlist.Device("r", "resistor", value=500.0)) == pytest.approx(0.06)


def test_block_totals():
    devices, blocks = area.estimate([CASE], "top")
    assert set(blocks) == {"xone", "xtwo", "top"}
    one = blocks["xone"]
    assert one["transistors"] == pytest.approx(area.TRANSISTOR_OVERHEAD * (3 + 74 / 54 + 1) * CELL)
    assert one["resistors"] == pytest.approx(0.06)
    assert blocks["xtwo"]["transistors"] < one["transistors"]
    _, total = area.table(devices, blocks)
    assert total == pytest.approx(sum(entry["total"] for entry in blocks.values()))
    assert math.isclose(blocks["top"]["capacitors"], 5.0)


def test_receiver_front_end():
    devices, blocks = area.estimate()
    assert {"xcab", "xcbc", "xcca", "xterm", "xhold", "xshot", "xdemux", "xbias"} <= set(blocks)
    assert blocks["xcab"]["total"] == pytest.approx(blocks["xcca"]["total"])


@pytest.mark.parametrize("text, message", [
    (".subckt top a\nNn a a 0 0 nmos_lvt l=20n\n.ends top\n", "nfin"),
    (".subckt top a\nxone a missing\n.ends top\n", "no subcircuit"),
    (".subckt top a\nCbad a 0 {1f*+}\n.ends top\n", "cannot evaluate"),
    (".subckt top a\nCbad a 0 {1f*nothing}\n.ends top\n", "nothing"),
    (".subckt top a\nRbad a 0 fifty\n.ends top\n", "not a number"),
    (".subckt top a\nNn a a 0 0 nmos_lvt nfin=1\n", "no .ends"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    path = tmp_path / "bad.sp"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match=message):
        area.estimate([path], "top")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        area.estimate([tmp_path / "none.sp"], "top")
