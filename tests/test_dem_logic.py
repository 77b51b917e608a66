import pytest

from benches import dem_logic
from benches.dem_logic import BenchError, figure

CASES = dem_logic.ROOT / "tests/cases"


def test_figure_is_read():
    assert figure("reading at 27.0 C: 27.001 C\nfailures = 12\n", "failures") == 12


@pytest.mark.parametrize("text", [
    "",
    "reading at 27.0 C: 27.001 C\n",
    "failures: 3\n",
    "failures = \n",
    "failures = 3.0\n",
    "failures = -1\n",
    "failures = 3 checks\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_figure_is_refused(text):
    with pytest.raises(BenchError):
        figure(text, "failures")


def test_missing_model_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dem_logic.main(["--model", str(tmp_path / "absent.sv")]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_failed_checks_are_printed_and_passed_on(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dem_logic.main(["--model", str(CASES / "dem_model_fixed.sv")]) == 0
    out = capsys.readouterr().out
    assert figure(out, "failures") == 4
    for celsius in ["-40.0", "0.0", "85.0", "125.0"]:
        assert f"reading at {celsius} C is 27.028 C" in out


def test_model_that_does_not_compile_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    model = tmp_path / "wastro_model.sv"
    model.write_text((CASES / "dem_model_fixed.sv").read_text().replace("endmodule", ""))
    assert dem_logic.main(["--model", str(model)]) != 0
    assert "failures =" not in capsys.readouterr().out
