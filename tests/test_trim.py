import csv
import math
from pathlib import Path

import pytest

from wastro import constants, reading, trim

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def plain_constants(monkeypatch):
    values = {"ALPHA": 10.0, "MAP": (-273.15, 600.0, 0.0), "MU_27": 300.15 / 600.0, "CODE_READ": 175,
              "N_VT_27": 0.0259, "VBE_SERIES_27": 0.0, "DVBE_SERIES_27": 0.0}
    for name, value in values.items():
        monkeypatch.setattr(constants, name, value)


def rows(name):
    lines = [line for line in (CASES / name).read_text().splitlines() if line.strip() and not line.startswith("#")]
    return [[float(word) for word in row] for row in csv.reader(lines)]


@pytest.mark.parametrize("vbe, dvbe, code", rows("trim_readings.csv"))
def test_known_codes(plain_constants, vbe, dvbe, code):
    assert trim.code_for(vbe, dvbe) == int(code)


def test_higher_vbe_lowers_the_code(plain_constants):
    low = trim.code_for(0.3986002, 0.040)
    high = trim.code_for(0.4006002, 0.040)
    assert high < 175 < low
    assert high == 161 and low == 189


@pytest.mark.parametrize("vbe, dvbe", rows("trim_out_of_range.csv"))
def test_refused_readings(plain_constants, vbe, dvbe):
    with pytest.raises(ValueError):
        trim.code_for(vbe, dvbe)


def test_series_term_of_dvbe_is_anticipated(plain_constants, monkeypatch):
    # a lower code raises dVBE when the series term is negative, so less VBE must be taken off
    monkeypatch.setattr(constants, "DVBE_SERIES_27", -0.0008)
    assert 148 < trim.code_for(0.4016002, 0.040) < 175
    assert trim.code_for(0.3996002, 0.040) == 175


def test_command_line(plain_constants, capsys):
    assert trim.main(["--vbe", "0.4016002", "--dvbe", "0.040"]) == 0
    assert capsys.readouterr().out.strip() == "148"
    assert trim.main(["--vbe", "0.5", "--dvbe", "0.040"]) == 1
    assert "beyond" in capsys.readouterr().err


def test_reading_round_trip(plain_constants):
    ratio = reading.mu(0.3996002, 0.040)
    assert math.isclose(reading.temperature(ratio), 27.0, abs_tol=1e-3)
    assert math.isclose(reading.mu_at(27.0), ratio, rel_tol=1e-6)


def curved_part(extra_volts_per_k2):
    """A part whose VBE moves with the code beyond the prediction (k = k175 exactly at 175)."""
    k175 = trim.gain(175)

    def read(code):
        k = trim.gain(code)
        vbe = 0.4046002 + constants.N_VT_27 * math.log(k / k175) + extra_volts_per_k2 * (k - k175) ** 2
        return vbe, 0.040

    return read


def residual(read, code):
    """Reading error at 27 C with the code applied, and half the step to the next code."""
    error = reading.temperature(reading.mu(*read(code))) - trim.TRIM_CELSIUS
    step = abs(reading.temperature(reading.mu(*read(code + 1))) - reading.temperature(reading.mu(*read(code))))
    return error, step / 2


def test_second_reading_far_from_nominal(plain_constants):
    # 5 mV of VBE too high needs a code near 110, where the curvature fools the first prediction
    read = curved_part(0.004)
    first, final = trim.code_from_readings(read)
    error, half_step = residual(read, final)
    assert 100 < final < 120
    assert abs(error) <= half_step + 0.01
    assert abs(residual(read, first)[0]) > half_step + 0.01


def test_second_reading_above_nominal(plain_constants):
    read = curved_part(-0.004)

    def shifted(code):
        vbe, dvbe = read(code)
        return vbe - 0.010, dvbe

    first, final = trim.code_from_readings(shifted)
    error, half_step = residual(shifted, final)
    assert final > 230
    assert abs(error) <= half_step + 0.01
    assert abs(residual(shifted, first)[0]) > half_step + 0.01


def test_second_reading_at_nominal_keeps_the_code(plain_constants):
    read = curved_part(0.004)

    def nominal(code):
        vbe, dvbe = read(code)
        return vbe - 0.005, dvbe

    assert trim.code_from_readings(nominal) == (175, 175)
