import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts/datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

VALUES = """row,where,value,unit,netlist
dvbe_error,tt temp=-40,-0.029,%,schematic
dvbe_error,slow_cold temp=125,-0.35,%,schematic
supply_current,tt,16.46,uA,schematic
"""


def test_values_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    rows = plots.read_values(path)
    assert rows["dvbe_error"] == [("tt temp=-40", -0.029), ("slow_cold temp=125", -0.35)]
    assert rows["supply_current"] == [("tt", 16.46)]


def test_values_garbled_or_missing(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("-0.35", "n/a"))
    with pytest.raises(plots.PlotError):
        plots.read_values(path)
    path.write_text("a,b\n1,2\n")
    with pytest.raises(plots.PlotError):
        plots.read_values(path)
    with pytest.raises(plots.PlotError):
        plots.read_values(tmp_path / "absent.csv")


def test_temperature_of_where():
    assert plots.temperature_of("slow_cold ramp=1u temp=-40") == -40.0
    assert plots.temperature_of("fast_hot temp=125 sample 3") == 125.0
    with pytest.raises(plots.PlotError):
        plots.temperature_of("tt")


def test_columns_of_wrdata(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(" 1.0 90.0 1.0 -0.5\n 10.0 70.0 10.0 -45.0\n")
    frequency, gain, phase = plots.read_columns(path, 2)
    assert frequency == [1.0, 10.0] and gain == [90.0, 70.0] and phase == [-0.5, -45.0]
    path.write_text(" 1.0 90.0 1.0\n")
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, 2)
    path.write_text("")
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, 2)
