import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gmid  # noqa: E402


def exponential_sweep(vt, slope, sign=1.0):
    # subthreshold curve crossing 100 nA per square exactly at vt (W/L = 10)
    vgs = [sign * 0.005 * k for k in range(200)]
    ids = [sign * 100e-9 * 10 * math.exp((abs(v) - vt) / slope) for v in vgs]
    return vgs, ids


def test_vt_found_at_known_crossing():
    vgs, ids = exponential_sweep(0.4, 0.04)
    assert gmid.constant_current_vt(vgs, ids, 10.0, 1.0, 100e-9) == pytest.approx(0.4, abs=1e-3)


def test_vt_of_pmos_sweep_is_a_magnitude():
    vgs, ids = exponential_sweep(0.35, 0.04, sign=-1.0)
    assert gmid.constant_current_vt(vgs, ids, 10.0, 1.0, 100e-9) == pytest.approx(0.35, abs=1e-3)


def test_vt_moves_with_a_doubled_current():
    # twice the current per square sits 0.04*ln2 = 28 mV higher on this curve
    vgs, ids = exponential_sweep(0.4, 0.04)
    assert gmid.constant_current_vt(vgs, ids, 10.0, 1.0, 200e-9) == pytest.approx(0.4 + 0.04 * math.log(2), abs=1e-3)


def test_vt_without_crossing_fails():
    vgs, ids = exponential_sweep(2.0, 0.04)
    with pytest.raises(ValueError):
        gmid.constant_current_vt(vgs, ids, 10.0, 1.0, 100e-9)


def test_derived_figures():
    rows = gmid.derive([0.5], [-20e-6], [-0.4e-3], [2e-6], [50e-15], width_um=10.0)
    assert rows[0]["gm_id"] == pytest.approx(20.0)
    assert rows[0]["id_per_w"] == pytest.approx(2e-6)
    assert rows[0]["intrinsic_gain"] == pytest.approx(200.0)
    assert rows[0]["ft_hz"] == pytest.approx(0.4e-3 / (2 * math.pi * 50e-15))


def test_parse_wrdata_reads_columns():
    text = " v-sweep a b\n 0 1 2\n 0.1 3 4\n"
    header, columns = gmid.parse_wrdata(text, 2)
    assert header == ["v-sweep", "a", "b"]
    assert columns == [[0.0, 0.1], [1.0, 3.0], [2.0, 4.0]]


@pytest.mark.parametrize(
    "text",
    ["", " v-sweep a b\n", " v-sweep a b\n 0 1\n", " v-sweep a b\n 0 1 x\n", " v-sweep a\n 0 1\n", " v-sweep a b\n 0 1 nan\n"],
)
def test_parse_wrdata_rejects_garbled_output(text):
    with pytest.raises(ValueError):
        gmid.parse_wrdata(text, 2)


def test_corners_from_missing_file_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.read_corners(tmp_path / "absent.toml")


def test_corners_file_without_corners_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(ValueError):
        gmid.read_corners(path)


def test_locked_corners_are_read():
    corners = gmid.read_corners()
    assert corners["slow_cold"]["process"] == "ss"
    assert corners["fast_hot"]["temp"] == 85
