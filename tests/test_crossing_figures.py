import importlib.util
import math
from pathlib import Path

import pytest

from wastro import constants, reading

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "crossings" / "figures.py"
SPEC = importlib.util.spec_from_file_location("crossing_figures", SCRIPT)
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)

RUNNING = 0.0416
VDDD = 1.2


def numbers(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        found[name.strip()] = float(value)
    return found


def printed(capsys):
    return numbers(capsys.readouterr().out)


def write_table(path, times, *columns):
    rows = [" ".join(f"{time} {column[index]}" for column in columns) for index, time in enumerate(times)]
    path.write_text("\n".join(rows) + "\n")


def write_running(folder, dvbe=RUNNING):
    (folder / "running.txt").write_text(f"dvbe = {dvbe}\nsupply_current = 2e-5\n")


# SUPPLY DIP
def dip_run(folder, monkeypatch, back_at_us):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_DIP", "1.0")
    times = [index * 1e-7 for index in range(401)]
    dvbe = [0.03 if index <= 10 * back_at_us else RUNNING for index in range(len(times))]
    vdda = [1.0 if 3e-6 <= time <= 8e-6 else 3.3 for time in times]
    flat = [0.5] * len(times)
    write_table(folder / "dip.dat", times, dvbe, vdda, flat, flat, flat, flat)
    write_running(folder)


def test_dip_recovery_from_the_source_return(tmp_path, monkeypatch, capsys):
    dip_run(tmp_path, monkeypatch, 14)
    figures.dip(tmp_path)
    values = printed(capsys)
    start_us = 8 + 2.0 / 2.3
    assert math.isclose(values["start_us"], start_us, abs_tol=1e-4)
    assert math.isclose(values["recover_us"], 14.0 - start_us, abs_tol=2e-4)
    assert values["dip_misses"] == 0
    assert values["dvbe_low_mv"] == 30.0
    assert values["vdda_min_v"] == 1.0


def test_slow_dip_recovery_is_a_miss(tmp_path, monkeypatch, capsys):
    dip_run(tmp_path, monkeypatch, 30)
    figures.dip(tmp_path)
    assert printed(capsys)["dip_misses"] == 1


def test_dip_that_never_returns(tmp_path, monkeypatch, capsys):
    dip_run(tmp_path, monkeypatch, 50)
    with pytest.raises(ValueError, match="still outside"):
        figures.dip(tmp_path)
    assert figures.main(["dip", "--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("missing", ["dip.dat", "running.txt"])
def test_dip_missing_file(tmp_path, monkeypatch, missing):
    dip_run(tmp_path, monkeypatch, 14)
    (tmp_path / missing).unlink()
    with pytest.raises(OSError):
        figures.dip(tmp_path)
    assert figures.main(["dip", "--dir", str(tmp_path)]) == 1


def test_dip_without_its_parameters(tmp_path, monkeypatch):
    dip_run(tmp_path, monkeypatch, 14)
    monkeypatch.delenv("SIGNOFF_DIP")
    assert figures.main(["dip", "--dir", str(tmp_path)]) == 1


# LEVEL SHIFTER
GOOD_SHIFTER = {"trip_vddd_v": 0.9, "out_before_max": 0.05, "outb_before_min": 3.25, "rise_delay": 2e-9,
                "fall_delay": 3e-9, "out_high": 3.29, "out_low": 0.01, "outb_low": 0.02, "vddd_ua": 1.5}


def write_log(folder, values):
    lines = ["Circuit: shifter"] + [f"{name:<20}=  {value:e} at=  4.19e-05" for name, value in values.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_measured_values(tmp_path):
    write_log(tmp_path, {"rise_delay": 2.5e-9, "out_high": 3.29})
    assert figures.measured(tmp_path / "run.log", ("rise_delay", "out_high")) == {"rise_delay": 2.5e-9, "out_high": 3.29}


def test_measured_missing_name(tmp_path):
    write_log(tmp_path, {"rise_delay": 2.5e-9})
    with pytest.raises(ValueError, match="no value for out_high"):
        figures.measured(tmp_path / "run.log", ("rise_delay", "out_high"))


def test_measured_garbled_number(tmp_path):
    (tmp_path / "run.log").write_text("rise_delay = failed\nout_high = 3.29\n")
    with pytest.raises(ValueError, match="failed"):
        figures.measured(tmp_path / "run.log", ("rise_delay", "out_high"))


def shifter_run(folder, monkeypatch, capsys, **changes):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    write_log(folder, {**GOOD_SHIFTER, **changes})
    figures.shifter(folder)
    return printed(capsys)


def test_shifter_passes(tmp_path, monkeypatch, capsys):
    values = shifter_run(tmp_path, monkeypatch, capsys)
    assert values["shifter_misses"] == 0
    assert math.isclose(values["out_before_vddd_pct"], 100 * 0.05 / 3.3, abs_tol=1e-4)
    assert math.isclose(values["outb_before_vddd_pct"], 100 * 0.05 / 3.3, abs_tol=1e-4)
    assert values["rise_ns"] == 2.0
    assert values["fall_ns"] == 3.0


@pytest.mark.parametrize("changes, misses", [
    ({"out_before_max": 1.0}, 1),
    ({"outb_before_min": 2.0}, 1),
    ({"trip_vddd_v": 1.3}, 1),
    ({"out_before_max": 1.0, "trip_vddd_v": 1.3}, 2),
    ({"fall_delay": 150e-9}, 1),
    ({"out_low": 0.5}, 1),
])
def test_shifter_misses(tmp_path, monkeypatch, capsys, changes, misses):
    assert shifter_run(tmp_path, monkeypatch, capsys, **changes)["shifter_misses"] == misses


def test_shifter_missing_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert figures.main(["shifter", "--dir", str(tmp_path)]) == 1


# POWER SEQUENCE
def line(stretches, points=100, level=1.65):
    return [level if any(first <= index <= last for first, last in stretches) else 0.0 for index in range(points)]


TIMES = [index * 1e-8 for index in range(100)]
VDDA = [3.3] * 100


@pytest.mark.parametrize("stretches", [[(10, 14), (30, 49)], [(10, 29), (60, 64)]])
def test_longest_of_two_excursions(stretches):
    assert math.isclose(figures.longest_excursion(TIMES, VDDA, line(stretches)), 200e-9)


def test_no_excursion_below_the_judged_vdda():
    vdda = [1.4 if index < 50 else 3.3 for index in range(100)]
    assert figures.longest_excursion(TIMES, vdda, line([(0, 49)], level=0.7)) == 0.0


def test_open_excursion_at_the_end():
    assert math.isclose(figures.longest_excursion(TIMES, VDDA, line([(90, 99)])), 90e-9)


@pytest.mark.parametrize("level, longest", [(0.2, 0.0), (0.4, 50e-9), (3.1, 0.0), (2.9, 50e-9)])
def test_band_is_ten_percent_of_vdda(level, longest):
    assert math.isclose(figures.longest_excursion(TIMES, VDDA, line([(20, 24)], level=level)), longest)


def sequence_run(folder, monkeypatch, stuck, settled_at_us=19, delay="2u"):
    monkeypatch.setenv("SIGNOFF_RAMP", "10u")
    monkeypatch.setenv("SIGNOFF_DELAY", delay)
    times = [index * 1e-7 for index in range(401)]
    dvbe = [0.01 if index <= 10 * settled_at_us else RUNNING for index in range(len(times))]
    write_table(folder / "sequence.dat", times, dvbe, [3.3] * 401, [1.2] * 401, [0.0] * 401)
    write_running(folder)

    points = 300
    line_times = [index * 1e-8 for index in range(points)]
    lines = []
    for number, name in enumerate(figures.CONTROL_LINES):
        rail = 3.3 if number % 2 else 0.0
        length = stuck.get(name, 0)
        lines.append([1.65 if 100 <= index < 100 + length else rail for index in range(points)])
    write_table(folder / "lines.dat", line_times, [3.3] * points, *lines)


def test_clean_sequence(tmp_path, monkeypatch, capsys):
    sequence_run(tmp_path, monkeypatch, {})
    figures.sequence(tmp_path)
    values = printed(capsys)
    assert values["sequence_misses"] == 0
    assert values["line_excursion_ns"] == 0.0
    assert math.isclose(values["release_us"], 14.0)
    assert math.isclose(values["settle_us"], 5.0, abs_tol=1e-4)


@pytest.mark.parametrize("delay, release", [("0", 12.0), ("3u", 15.0), ("-5u", 17.0)])
def test_release_after_the_later_supply(tmp_path, monkeypatch, capsys, delay, release):
    sequence_run(tmp_path, monkeypatch, {}, delay=delay)
    figures.sequence(tmp_path)
    assert math.isclose(printed(capsys)["release_us"], release)


def test_stuck_line(tmp_path, monkeypatch, capsys):
    sequence_run(tmp_path, monkeypatch, {"seg3": 20})
    figures.sequence(tmp_path)
    captured = capsys.readouterr()
    values = numbers(captured.out)
    assert values["sequence_misses"] == 1
    assert math.isclose(values["line_excursion_ns"], 200.0)
    assert values["line_excursion_index"] == figures.CONTROL_LINES.index("seg3")
    assert "seg3 stays between the rails for 200 ns" in captured.err


@pytest.mark.parametrize("stuck, worst", [({"ux1": 15, "segb2": 25}, "segb2"), ({"ux1": 25, "segb2": 15}, "ux1")])
def test_worst_of_two_stuck_lines(tmp_path, monkeypatch, capsys, stuck, worst):
    sequence_run(tmp_path, monkeypatch, stuck)
    figures.sequence(tmp_path)
    values = printed(capsys)
    assert math.isclose(values["line_excursion_ns"], 250.0)
    assert values["line_excursion_index"] == figures.CONTROL_LINES.index(worst)


def test_late_settle_is_a_miss(tmp_path, monkeypatch, capsys):
    sequence_run(tmp_path, monkeypatch, {}, settled_at_us=35)
    figures.sequence(tmp_path)
    assert printed(capsys)["sequence_misses"] == 1


def test_sequence_garbled_lines(tmp_path, monkeypatch):
    sequence_run(tmp_path, monkeypatch, {})
    (tmp_path / "lines.dat").write_text("0 3.3 0 0.0\n")
    assert figures.main(["sequence", "--dir", str(tmp_path)]) == 1


# CLOCK RATE
def clock_run(folder, first=0.041, second=0.042, slope=0.0, intruder=None, dense=False):
    nanoseconds = list(range(5000, 10000, 10))
    if dense:
        nanoseconds = sorted(set(nanoseconds) - set(range(6750, 6990, 10)) | set(range(6490, 6750, 2)))
    times, dvbe, bits = [], [], [[], [], []]
    for ns in nanoseconds:
        state = 1 if ns < 7500 else 2
        if ns == intruder:
            state = 3
        times.append(f"{ns}e-9")
        dvbe.append(first + slope * (ns - 6490) / 1000 if state == 1 else second)
        for bit in range(3):
            bits[bit].append(VDDD * ((state >> bit) & 1))
    write_table(folder / "clock.dat", times, dvbe, [0.6] * len(times), *bits)


def test_settled_state_means(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    clock_run(tmp_path)
    means = figures.settled(tmp_path)
    assert means.keys() == {1, 2}
    assert math.isclose(means[1], 0.041, rel_tol=1e-12)
    assert math.isclose(means[2], 0.042, rel_tol=1e-12)


def test_trapezoid_mean_on_uneven_steps(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    clock_run(tmp_path, slope=0.002, dense=True)
    assert math.isclose(figures.settled(tmp_path)[1], 0.0415, rel_tol=1e-9)


@pytest.mark.parametrize("intruder", [6700, 8700])
def test_wrong_state_in_the_window(tmp_path, monkeypatch, intruder):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    clock_run(tmp_path, intruder=intruder)
    with pytest.raises(ValueError, match=r"states \[\d, 3\]"):
        figures.settled(tmp_path)


def test_short_clock_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    clock_run(tmp_path)
    rows = (tmp_path / "clock.dat").read_text().splitlines()
    (tmp_path / "clock.dat").write_text("\n".join(rows[:200]) + "\n")
    with pytest.raises(ValueError, match="only 0 points"):
        figures.settled(tmp_path)


def test_clock_prints_millivolts(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    clock_run(tmp_path)
    assert figures.main(["clock", "--dir", str(tmp_path)]) == 0
    assert printed(capsys) == {"state1_dvbe_mv": 41.0, "state2_dvbe_mv": 42.0}


def compare_run(tmp_path, monkeypatch, capsys, fast_first, fast_second):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    (tmp_path / "fast").mkdir()
    (tmp_path / "slow").mkdir()
    clock_run(tmp_path / "fast", first=fast_first, second=fast_second)
    clock_run(tmp_path / "slow")
    assert figures.main(["compare", "--fast", str(tmp_path / "fast"), "--slow", str(tmp_path / "slow")]) == 0
    return printed(capsys)


@pytest.mark.parametrize("first, second, worst", [
    (0.041 * 1.0003, 0.042, 0.03),
    (0.041, 0.042 * 1.0003, 0.03),
    (0.041 * 0.9997, 0.042 * 1.0001, 0.03),
    (0.041 * 1.0001, 0.042 * 0.9997, 0.03),
])
def test_compare_worst_state(tmp_path, monkeypatch, capsys, first, second, worst):
    values = compare_run(tmp_path, monkeypatch, capsys, first, second)
    assert math.isclose(values["clock_worst_pct"], worst, abs_tol=1e-5)
    assert values["clock_misses"] == 1


def test_compare_sign_and_pass(tmp_path, monkeypatch, capsys):
    values = compare_run(tmp_path, monkeypatch, capsys, 0.041 * 1.0001, 0.042 * 0.9999)
    assert math.isclose(values["state1_difference_pct"], 0.01, abs_tol=1e-5)
    assert math.isclose(values["state2_difference_pct"], -0.01, abs_tol=1e-5)
    assert values["clock_misses"] == 0


def test_compare_needs_both_runs(tmp_path):
    assert figures.main(["compare", "--fast", str(tmp_path)]) == 1


# GROUND RETURN
VBE_MV = 1000 * constants.VBE_27
DVBE_MV = 1000 * constants.DVBE_27


def ground_log(folder, vbe_load, dvbe_load, drop=()):
    values = {"dvbe_idle_mv": DVBE_MV, "vbe_idle_mv": VBE_MV, "ground_idle_mv": 0.01,
              "dvbe_load_mv": dvbe_load, "vbe_load_mv": vbe_load, "ground_load_mv": 5.01}
    lines = [f"{name} = {value!r}" for name, value in values.items() if name not in drop]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("vbe_load, dvbe_load, misses", [
    (VBE_MV, DVBE_MV + 0.005, 0),
    (VBE_MV, DVBE_MV + 0.02, 1),
    (VBE_MV + 0.1, DVBE_MV, 0),
    (VBE_MV + 0.5, DVBE_MV, 1),
])
def test_ground_reading_shift(tmp_path, capsys, vbe_load, dvbe_load, misses):
    ground_log(tmp_path, vbe_load, dvbe_load)
    figures.ground(tmp_path)
    values = printed(capsys)
    idle = reading.temperature(reading.mu(VBE_MV, DVBE_MV))
    shift = reading.temperature(reading.mu(vbe_load, dvbe_load)) - idle
    assert (shift > 0) == (dvbe_load > DVBE_MV)
    assert math.isclose(values["reading_shift_c"], shift, abs_tol=1e-5)
    assert math.isclose(values["reading_idle_c"], 27.0, abs_tol=0.1)
    assert math.isclose(values["ground_step_mv"], 5.0, abs_tol=1e-4)
    assert values["ground_misses"] == misses


def test_ground_missing_value(tmp_path, capsys):
    ground_log(tmp_path, VBE_MV, DVBE_MV, drop=("vbe_load_mv",))
    assert figures.main(["ground", "--dir", str(tmp_path)]) == 1
    assert "no value for vbe_load_mv" in capsys.readouterr().err


# COMMAND LINE
def test_missing_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_DIP", "1.0")
    assert figures.main(["dip", "--dir", str(tmp_path / "absent")]) == 1


@pytest.mark.parametrize("arguments", [["startup"], ["dip", "--corner", "tt"], []])
def test_unknown_arguments(arguments):
    with pytest.raises(SystemExit) as stop:
        figures.main(arguments)
    assert stop.value.code != 0
