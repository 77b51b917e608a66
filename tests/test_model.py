import math
from pathlib import Path

import numpy as np
import pytest

from benches import model, model_fit, model_records, simulate
from wastro import constants, reading, trim

CASES = Path(__file__).parent / "cases"
TEMPS = [-40.0 + 16.5 * index for index in range(11)]


def known_parameters():
    values = {"K0": 0.52, "I_PTAT": 1.0e-6, "I_TC1": 2e-4, "I_TC2": -1e-7, "NF": 1.018, "TNF": 1.5e-4,
              "IS_X": 9e-17, "IS_Y": 8e-17, "XTI": 3.8, "EG": 1.15, "RSIL_X": 2400.0, "RSIL_Y": 2450.0,
              "RSIL_TC1": 3.1e-3, "RSIL_TC2": 1e-6, "RPPD_X": 350.0, "RPPD_Y": 340.0, "RPPD_TC1": 1.7e-4, "RPPD_TC2": 1e-7}
    values |= {f"SEGMENT_WEIGHT_{index}": 32 / 365 * (1 + 0.002 * (index - 7)) for index in range(15)}
    values |= {f"BINARY_WEIGHT_{bit}": (1 << bit) / 365 * (1 - 0.01 * bit) for bit in range(5)}
    mismatch = [0.012, -0.004, 0.007, -0.015, 0.003, -0.003]
    values |= {f"UNIT_MISMATCH_{index}": value for index, value in enumerate(mismatch)}
    values |= {f"UNIT_MISMATCH_VT_{index}": -0.5 * value for index, value in enumerate(mismatch)}
    return values


def synthetic_sweeps(parameters):
    temps = np.asarray(TEMPS)
    sweeps = {}
    for code, state in model.fit_cases():
        found = model_fit.taps(parameters, code, state, temps)
        found["unit"] = model_fit.unit_current(parameters, code, temps)
        sweeps[(code, state)] = found
    codes = np.arange(trim.CODES)
    currents = np.array([model_fit.unit_current(parameters, int(code), 27.0) for code in codes])
    return sweeps, (codes, currents)


# FIT
def test_fit_recovers_known_parameters():
    known = known_parameters()
    sweeps, code_sweep = synthetic_sweeps(known)
    fitted, info = model_fit.fit(TEMPS, sweeps, code_sweep, 175, trim.gain(175))
    for name in ["I_TC1", "I_TC2", "NF", "TNF", "IS_X", "IS_Y", "XTI", "EG", "RSIL_X", "RSIL_Y", "RSIL_TC1",
                 "RSIL_TC2", "RPPD_X", "RPPD_Y", "RPPD_TC1", "RPPD_TC2"]:
        assert math.isclose(fitted[name], known[name], rel_tol=1e-5), name
    for index in range(6):
        assert fitted[f"UNIT_MISMATCH_{index}"] == pytest.approx(known[f"UNIT_MISMATCH_{index}"], abs=1e-9)
        assert fitted[f"UNIT_MISMATCH_VT_{index}"] == pytest.approx(known[f"UNIT_MISMATCH_VT_{index}"], abs=1e-9)

    # only the product of gain and I_PTAT is observable
    for code in (0, 31, 32, 175, 480, 511):
        assert model_fit.gain(fitted, code) * fitted["I_PTAT"] == pytest.approx(model_fit.gain(known, code) * known["I_PTAT"], rel=1e-9)
    assert info["dac_residual"] < 1e-9
    assert max(model_fit.residuals(fitted, np.asarray(TEMPS), sweeps, 175).values()) < 1e-9


def test_unit_shares_from_rsil_drops():
    currents = np.array([1.02, 0.99, 1.00, 0.97, 1.01, 1.01]) * 1e-6
    rsil_x, rsil_y = 2400.0, 2500.0
    drop_x, drop_y = [], []
    for state in range(6):
        unit_x, _ = model_fit.unit_lines(state)
        drop_x.append(rsil_x * currents[np.array(unit_x)].sum())
        drop_y.append(rsil_y * currents[~np.array(unit_x)].sum())
    products, ratio = model_fit.unit_shares(drop_x, drop_y)
    assert products == pytest.approx(rsil_x * currents, rel=1e-12)
    assert ratio == pytest.approx(rsil_y / rsil_x, rel=1e-12)


def test_dem_lines_follow_the_sequencer():
    assert model_fit.unit_lines(0) == ([True, False, False, False, False, False], True)
    assert model_fit.unit_lines(3) == ([True, True, True, False, True, True], False)
    assert model_fit.dac_lines(175) == ([True] * 5 + [False] * 10, [True, True, True, True, False])


def test_chopper_puts_the_single_unit_on_vbe():
    parameters = known_parameters()
    for state in range(6):
        vbe, vbe5 = model_fit.outputs(parameters, 175, state, 27.0)
        assert 0.035 < vbe5 - vbe < 0.05


def test_fit_refuses_garbled_data():
    sweeps, code_sweep = synthetic_sweeps(known_parameters())
    broken = dict(sweeps)
    broken[(175, 2)] = dict(sweeps[(175, 2)], xm=np.full(len(TEMPS), np.nan))
    with pytest.raises(model_fit.FitError):
        model_fit.fit(TEMPS, broken, code_sweep, 175, trim.gain(175))
    missing = {key: value for key, value in sweeps.items() if key != (175, 5)}
    with pytest.raises(model_fit.FitError):
        model_fit.fit(TEMPS, missing, code_sweep, 175, trim.gain(175))
    short = {key: dict(value, unit=value["unit"][:-1]) for key, value in sweeps.items()}
    with pytest.raises(model_fit.FitError):
        model_fit.fit(TEMPS, short, code_sweep, 175, trim.gain(175))


# PICKS
def test_worst_error_in_both_orders():
    assert model.worst({-40: 0.5, 125: -0.7}) == (125, -0.7)
    assert model.worst({125: -0.7, -40: 0.5}) == (125, -0.7)
    assert model.worst({-40: -0.7, 125: 0.5}) == (-40, -0.7)
    assert model.worst({125: 0.5, -40: -0.7}) == (-40, -0.7)
    with pytest.raises(model.BenchError):
        model.worst({})


def test_margin_at_either_end():
    assert model.margin(3) == 3
    assert model.margin(500) == 11
    assert model.margin(255) == 255
    assert model.margin(-7) == -7
    assert model.margin(540) == -29


def part_trimmed_at(code_true):
    """Readings of a part that reads 27 C exactly at code_true, moving with the code as the trim script predicts."""
    dvbe = constants.DVBE_27
    ratio = reading.mu_at(trim.TRIM_CELSIUS)
    vbe = constants.ALPHA * dvbe * (1 - ratio) / ratio

    def read(code):
        return trim.predicted(vbe, dvbe, code_true, code)

    return read


@pytest.mark.parametrize("code_true", [60, 175, 460])
def test_trim_inside_the_range(code_true):
    code, spare, refusal = model.trim_code(part_trimmed_at(code_true))
    assert abs(code - code_true) <= 1
    assert spare == min(code, 511 - code)
    assert refusal is None


@pytest.mark.parametrize("code_true, end", [(600, 511), (-50, 0)])
def test_trim_beyond_the_range(code_true, end):
    code, spare, refusal = model.trim_code(part_trimmed_at(code_true))
    assert code == end
    assert refusal
    expected = 511 - code_true if code_true > 511 else code_true
    assert abs(spare - expected) <= 1
    assert spare < 0


# INPUTS
def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(model.BenchError):
        model.table(tmp_path / "absent.txt", 2, [0.0, 1.0])
    with pytest.raises(simulate.SimulationError):
        model.table(CASES / "model_table_garbled.txt", 2, [-25.0, 100.0])
    with pytest.raises(model.BenchError):
        model.table(CASES / "model_table_other_sweep.txt", 2, [-25.0, 100.0])
    columns = model.table(CASES / "model_table_good.txt", 2, [-25.0, 100.0])
    assert list(columns[0]) == pytest.approx([0.0376, 0.5])
    assert list(columns[1]) == pytest.approx([0.6, 0.55])


def test_model_output_must_parse():
    found = model.parse_model(["code 175 6.1e-01 4.1e-02", "temp -40 7.1e-01 3.2e-02", "done"])
    assert found["code"][175] == (0.61, 0.041)
    assert found["temp"][-40] == (0.71, 0.032)
    for line in ["code 175 6.1e-01", "code 175 nan 4.1e-02", "temp -40 0.7 x", "warning: something"]:
        with pytest.raises(model.BenchError):
            model.parse_model([line, "done"])


# THE MODEL IN ICARUS
@pytest.fixture
def parameter_file(tmp_path):
    return model_fit.write_parameters(tmp_path / "parameters.txt", known_parameters())


def test_model_carries_the_fit_equations(tmp_path, parameter_file):
    known = known_parameters()
    image = model.compile_model(tmp_path, parameter_file)
    found = model.run_model(tmp_path, image, ["+low=170", "+high=180", "+sweep=480"], "check")
    for code in range(170, 181):
        assert found["code"][code] == pytest.approx(model_fit.six_state_means(known, code, 27.0), abs=1e-9)
    for celsius in (-40, 27, 125):
        assert found["temp"][celsius] == pytest.approx(model_fit.six_state_means(known, 480, float(celsius)), abs=1e-9)


@pytest.mark.parametrize("case", ["model_parameters_garbled.txt", "model_parameters_unknown.txt", "absent.txt"])
def test_model_refuses_a_bad_parameter_file(tmp_path, case):
    image = model.compile_model(tmp_path, CASES / case)
    with pytest.raises(model.BenchError):
        model.run_model(tmp_path, image, ["+low=175", "+high=175"], "check")


# RECORDS
def summary(folder, run, text):
    path = folder / "spec" / "model" / run
    path.mkdir(parents=True)
    (path / "model_summary.csv").write_text(text)


def test_sample_record_keeps_failed_and_missing_runs(tmp_path):
    summary(tmp_path, "tt", "status,corner,seed,code,trim_margin_codes,inaccuracy_c,worst_error_at_c,error_m40_c,error_125_c\n"
                            "ok,tt,,171,171,0.0694,-40,-0.0694,0.0481\n")
    summary(tmp_path, "tt_sample_1", "status,reason\nfailed,ngspice failed\n")
    header, rows = model_records.samples(tmp_path, 3)
    statuses = {row[0]: row[header.index("status")] for row in rows}
    assert statuses == {"tt": "ok", "tt_sample_1": "failed", "missing_3": "missing"}
    assert rows[0][header.index("inaccuracy_c")] == "0.0694"
    out = tmp_path / "record.csv"
    assert model_records.main(["samples", str(tmp_path), "--target", "model-samples-tt", "--expect", "3", "--out", str(out)]) == 1
    assert out.read_text().startswith("# written by make model-samples-tt\n")


def test_record_of_an_empty_folder_fails(tmp_path):
    out = tmp_path / "record.csv"
    assert model_records.main(["transfer", str(tmp_path), "--target", "model-records", "--out", str(out)]) == 1
    assert "failed" in out.read_text()


def test_envelope_takes_least_and_greatest_in_either_order(tmp_path):
    for run, text in (("tt_sample_1", "temp_c,error_c\n-40,-0.20\n125,0.05\n"),
                      ("tt_sample_2", "temp_c,error_c\n-40,0.10\n125,-0.30\n")):
        path = tmp_path / "spec" / "model" / run
        path.mkdir(parents=True)
        (path / "model_error.csv").write_text(text)
    header, rows = model_records.envelope(tmp_path)
    assert header == ["temp_c", "least_c", "greatest_c", "runs"]
    assert rows == [[-40, "-0.2000", "0.1000", 2], [125, "-0.3000", "0.0500", 2]]
    with pytest.raises(model_records.RecordError):
        model_records.envelope(tmp_path / "absent")
