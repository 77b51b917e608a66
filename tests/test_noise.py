import math
from pathlib import Path

import pytest

from benches import noise

CASES = Path(__file__).resolve().parent / "cases"


def test_sources_drop_the_device_totals():
    total, leaves = noise.sources(CASES / "noise_sources.raw")
    assert math.isclose(total, math.sqrt(40) * 1e-6, rel_tol=1e-9)
    assert "n.xdut.xarray.x1.nsg13_hv_pmos" not in leaves
    assert "r.xadc1.r1" not in leaves
    assert leaves["n.xdut.xarray.x65.nr1_body thermal noise"] == pytest.approx(2e-6)
    assert len(leaves) == 10


def test_sources_that_miss_the_total_are_refused():
    with pytest.raises(ValueError, match="add up"):
        noise.sources(CASES / "noise_sources_short.raw")


def test_split_by_where_the_noise_goes():
    _, leaves = noise.sources(CASES / "noise_sources.raw")
    power = noise.split(leaves)
    assert power["cancelled"] == pytest.approx(9e-12)
    assert power["kept_flicker"] == pytest.approx(4e-12 + 1e-12)
    assert power["white"] == pytest.approx(16e-12 + 4e-12 + 1e-12 + 4e-12 + 1e-12)
    assert power["loop"] == pytest.approx(5e-12)
    assert power["dac"] == pytest.approx(5e-12)
    assert power["poly"] == pytest.approx(4e-12)


def test_rotations_are_the_fewest_that_hold_the_allowance():
    white, flicker = 1e-2, 1e-7
    rotations = noise.trim_rotations(white, flicker)
    limit = (noise.TRIM_NOISE_C / 3) ** 2
    assert noise.averaged(white, flicker, rotations) <= limit
    assert noise.averaged(white, flicker, rotations - 1) > limit


def test_rotations_without_flicker_follow_the_white_noise():
    white = 0.1 ** 2
    expected = math.ceil(white / (noise.TRIM_NOISE_C / 3) ** 2)
    assert abs(noise.trim_rotations(white, 0.0) - expected) <= 1
