import pytest

from meas.deck import DeckError, read_params


def write(tmp_path, text):
    path = tmp_path / "run.sp"
    path.write_text(text)
    return path


def test_suffixes_and_expressions(tmp_path):
    deck = write(tmp_path, "* title\n.param fclk=400meg t0=20n\n.param t1={t0 + 4/fclk} span=30m\n")
    params = read_params(deck)
    assert params["fclk"] == pytest.approx(400e6)
    assert params["t1"] == pytest.approx(30e-9)
    assert params["span"] == pytest.approx(0.03)


def test_later_definition_wins(tmp_path):
    deck = write(tmp_path, ".param fclk=400e6\n.param period={1/fclk}\n.param fclk=500e6\n")
    assert read_params(deck)["period"] == pytest.approx(2e-9)


def test_continuation_and_floor(tmp_path):
    deck = write(tmp_path, ".param fclk=400e6 lead=0.25n\n+ t_edge={(floor(1100n*fclk) + 0.5)/fclk - lead}\n")
    assert read_params(deck)["t_edge"] == pytest.approx(1101e-9)


@pytest.mark.parametrize("vdd, lead", [(1.62, 2.35e-9), (1.8, 2.4e-9), (1.98, 2.5e-9)])
def test_conditional_by_supply(tmp_path, vdd, lead):
    deck = write(tmp_path, f".param vdd={vdd}\n"
                           ".param lead={vdd < 1.7 ? 2.35n : vdd > 1.9 ? 2.5n : 2.4n}\n")
    assert read_params(deck)["lead"] == pytest.approx(lead)


def test_conditional_without_else_fails(tmp_path):
    deck = write(tmp_path, ".param vdd=1.8\n.param lead={vdd < 1.7 ? 2.35n}\n")
    with pytest.raises(DeckError, match="lead"):
        read_params(deck)


def test_unknown_parameter_fails(tmp_path):
    deck = write(tmp_path, ".param t1={t0 + 1n}\n")
    with pytest.raises(DeckError, match="no parameter t0"):
        read_params(deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(DeckError, match="no deck"):
        read_params(tmp_path / "absent.sp")
