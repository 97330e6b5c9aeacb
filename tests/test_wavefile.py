import numpy as np
import pytest

from model import measure, wavefile

GOOD = """ time                v(dclk)             i(vdd)
 0.000000000e+00  0.000000000e+00 -1.000000000e-03
 1.000000000e-09  7.000000000e-01 -1.000000000e-03
 2.000000000e-09  0.000000000e+00 -3.000000000e-03
"""


def write(tmp_path, text, name="lane.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_good_file(tmp_path):
    waves = wavefile.read(write(tmp_path, GOOD))
    assert list(waves["time"]) == [0.0, 1e-9, 2e-9]
    assert list(waves["v(dclk)"]) == [0.0, 0.7, 0.0]


def test_read_named_columns_any_case(tmp_path):
    waves = wavefile.read(write(tmp_path, GOOD), ["I(VDD)"])
    assert set(waves) == {"time", "I(VDD)"}
    assert waves["I(VDD)"][2] == -3e-3


def test_file_feeds_energy(tmp_path):
    waves = wavefile.read(write(tmp_path, GOOD), ["i(vdd)"])
    charge = measure.supply_charge(waves["time"], waves["i(vdd)"], (0.0, 2e-9))
    assert charge == pytest.approx(3e-12)


def test_missing_file_raises(tmp_path):
    with pytest.raises(wavefile.WaveformError):
        wavefile.read(tmp_path / "absent.dat")


def test_missing_column_raises(tmp_path):
    with pytest.raises(wavefile.WaveformError):
        wavefile.read(write(tmp_path, GOOD), ["v(out_ab)"])


@pytest.mark.parametrize("text", [
    "",
    "v(dclk) time\n0 0\n1 1\n",
    GOOD.replace("7.000000000e-01", "7.00000000O-01"),
    GOOD.replace(" -3.000000000e-03", ""),
    GOOD.replace("7.000000000e-01", "nan"),
    GOOD.replace("2.000000000e-09", "0.500000000e-09"),
    GOOD.splitlines()[0] + "\n" + GOOD.splitlines()[1] + "\n",
], ids=["empty", "no time first", "not a number", "short row", "not finite", "time backwards", "one point"])
def test_garbled_file_raises(tmp_path, text):
    with pytest.raises(wavefile.WaveformError):
        wavefile.read(write(tmp_path, text))


def test_binary_file_raises(tmp_path):
    path = tmp_path / "lane.dat"
    path.write_bytes(bytes(np.arange(256, dtype=np.uint8)) * 4)
    with pytest.raises(wavefile.WaveformError):
        wavefile.read(path)
