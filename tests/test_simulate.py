from pathlib import Path

import pytest

from benches import simulate


def write(path, text):
    path.write_text(text)
    return path


def test_deck_text_brings_included_files(tmp_path):
    write(tmp_path / "cells.spice", "* cells\n.subckt a p\nr1 p 0 1k\n.ends\n")
    models = tmp_path / "models"
    models.mkdir()
    write(models / "card.lib", ".lib tt\n.include inner.spice\n.endl tt\n")
    write(models / "inner.spice", ".model n nmos\n")
    deck = f'* title\n.lib {models / "card.lib"} tt\n.include "cells.spice"\nx1 p a\n'
    text = simulate.deck_text(deck, tmp_path)
    assert ".model n nmos" in text and "r1 p 0 1k" in text
    assert "* title" not in text and "* cells" not in text
    assert text.index(".model n nmos") < text.index("x1 p a")


def test_deck_text_refuses_a_missing_file(tmp_path):
    with pytest.raises(simulate.SimulationError, match="no file"):
        simulate.deck_text('.include "absent.spice"\n', tmp_path)


def test_run_shared_simulates_a_deck_once(tmp_path, monkeypatch):
    runs = []

    def fake_run(deck, folder, name, minutes=60):
        runs.append(folder)
        write(Path(folder) / f"{name}.log", "log of the run\n")
        write(Path(folder) / "out.dat", "1 2\n")
        return "log of the run\n"

    monkeypatch.setattr(simulate, "run", fake_run)
    monkeypatch.setenv("WASTRO_SHARED_RUNS", str(tmp_path / "store"))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    write(tmp_path / ".spiceinit", "set num_threads=1\n")
    first, second, other = (tmp_path / name for name in ("first", "second", "other"))
    for folder in (first, second, other):
        folder.mkdir()
    write(first / "cells.spice", "r1 a 0 1k\n")
    write(second / "cells.spice", "* the same cells\nr1 a 0 1k\n")
    write(other / "cells.spice", "r1 a 0 2k\n")

    assert simulate.run_shared('.include "cells.spice"\n', first, "deck", ["out.dat"])[1] == first
    log, where = simulate.run_shared('.include "cells.spice"\n', second, "deck", ["out.dat"])
    assert where == first and log == "log of the run\n"
    assert (second / "out.dat").read_text() == "1 2\n" and (second / "deck.shared").is_file()
    assert simulate.run_shared('.include "cells.spice"\n', other, "deck", ["out.dat"])[1] == other
    assert runs == [first, other]


def test_run_shared_without_a_store_simulates(tmp_path, monkeypatch):
    monkeypatch.delenv("WASTRO_SHARED_RUNS", raising=False)
    monkeypatch.setattr(simulate, "run", lambda deck, folder, name, minutes=60: "ran")
    assert simulate.run_shared("r1 a 0 1k\n", tmp_path, "deck") == ("ran", tmp_path)
