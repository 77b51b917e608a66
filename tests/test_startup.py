from benches import simulate, startup


def test_deck_takes_its_parameters_from_the_header(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(simulate, "header_lines", lambda folder: [".param vdd=3.3 vddd=1.2"])
    deck = startup.deck(tmp_path, "100u")
    assert ".param ramp=100u" in deck
    assert not startup.DEFAULTS.search(deck)
    assert f'.include "{simulate.ROOT / "spice/wastro.spice"}"' in deck
    assert deck.index(".param ramp=100u") < deck.index(".tran")
