import math
import pytest

from benches import settle
from benches.simulate import SimulationError


def ramp_waveform(final=0.0416, settle_at=12e-6, overshoot=0.05, stop=50e-6, points=2001):
    """dVBE that rings at 5 % above final until settle_at, then sits on it."""
    times = [stop * index / (points - 1) for index in range(points)]
    values = [final * (1 + overshoot) if time < settle_at else final for time in times]
    return times, values


def test_known_settle_time():
    times, values = ramp_waveform()
    start = settle.start_time(1e-6, 3.3)
    result = settle.settle_time(times, values, start, 0.0416)
    step = times[1] - times[0]
    assert math.isclose(result, 12e-6 - start, abs_tol=1.5 * step)


def test_inside_at_start_gives_zero():
    times, values = ramp_waveform(settle_at=0.5e-6)
    assert settle.settle_time(times, values, 1e-6, 0.0416) == 0.0


def test_low_excursion_counts_too():
    times, values = ramp_waveform(overshoot=-0.5, settle_at=20e-6)
    result = settle.settle_time(times, values, 0.0, 0.0416)
    assert 19.9e-6 < result < 20.1e-6


def test_start_from_the_source_parameters():
    # a ramp that ends at exactly 3.0 V has its start at the end of the ramp, behind any source resistance
    assert math.isclose(settle.start_time(100e-6, 3.0), 100e-6)
    assert math.isclose(settle.start_time(1e-6, 3.6), 1e-6 * 3.0 / 3.6)
    with pytest.raises(ValueError):
        settle.start_time(1e-6, 2.9)


def test_supply_that_never_crosses_3v0_on_the_pin(tmp_path):
    # 3.0 V source behind 1 ohm at 10 uA: the pin stays below 3.0 V, the start still comes from the source
    rows = [f"{t * 1e-6} {0.0416 if t > 120 else 0.03} {t * 1e-6} 1e-5" for t in range(200)]
    (tmp_path / "startup.dat").write_text("\n".join(rows) + "\n")
    (tmp_path / "running.txt").write_text("dvbe = 0.0416\nsupply_current = 1e-5\n")
    settled, start = settle.judge(tmp_path, 100e-6, 3.0)
    assert math.isclose(start, 100e-6)
    assert math.isclose(settled, 20e-6, rel_tol=1e-9)


@pytest.mark.parametrize("times, values, error", [
    ([0.0], [0.04], "two points"),
    ([0.0, 1e-6], [0.04], "matching"),
    ([0.0, 1e-6], [0.04, math.nan], "holds"),
])
def test_garbled_waveforms(times, values, error):
    with pytest.raises(ValueError, match=error):
        settle.settle_time(times, values, 0.0, 0.04)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(OSError):
        settle.judge(tmp_path, 1e-6, 3.3)
    (tmp_path / "startup.dat").write_text("0 0.04 0 1e-6\n1e-6 oops 1e-6 1e-6\n")
    (tmp_path / "running.txt").write_text("dvbe = 0.04\nsupply_current = 1e-6\n")
    with pytest.raises(SimulationError, match="not a row"):
        settle.judge(tmp_path, 1e-6, 3.3)


def test_dead_loop_is_refused(tmp_path):
    # the loop never started: dVBE sits at a small residue and never reaches the running value
    rows = [f"{t * 1e-6} 0.002 {t * 1e-6} 1e-9" for t in range(60)]
    (tmp_path / "startup.dat").write_text("\n".join(rows) + "\n")
    (tmp_path / "running.txt").write_text("dvbe = 0.0416\nsupply_current = 2e-5\n")
    with pytest.raises(ValueError, match="did not start"):
        settle.judge(tmp_path, 1e-6, 3.3)


def test_wrong_supply_current_is_refused(tmp_path):
    # dVBE is right but the loop latched at another current
    rows = [f"{t * 1e-6} 0.0416 {t * 1e-6} 1.4e-5" for t in range(60)]
    (tmp_path / "startup.dat").write_text("\n".join(rows) + "\n")
    (tmp_path / "running.txt").write_text("dvbe = 0.0416\nsupply_current = 2e-5\n")
    with pytest.raises(ValueError, match="supply current"):
        settle.judge(tmp_path, 1e-6, 3.3)


def test_good_run(tmp_path):
    rows = [f"{t * 1e-6} {0.0416 if t > 8 else 0.01} {t * 1e-6} 2e-5" for t in range(60)]
    (tmp_path / "startup.dat").write_text("\n".join(rows) + "\n")
    (tmp_path / "running.txt").write_text("dvbe = 0.0416\nsupply_current = 2e-5\n")
    settled, start = settle.judge(tmp_path, 1e-6, 3.3)
    assert math.isclose(start, 1e-6 * 3.0 / 3.3)
    assert math.isclose(settled, 8e-6 - start, rel_tol=1e-9)
