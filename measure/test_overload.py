# ==============================================================================
# test_overload.py  overload command decks and failures
# ==============================================================================
import pytest

from measure import overload
from measure.spectrum import MeasureError


def test_deck_takes_header_and_cells_after_title(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\n.include circuits/bias.spice\nr1 a b 1k\n.end\n")
    lines = overload.deck_text(deck, "/h/header.spice", "/h/cells.spice").splitlines()
    assert lines[:3] == ["title line", ".include /h/header.spice", ".include /h/cells.spice"]
    assert lines[3] == f".include {overload.ROOT / 'circuits/bias.spice'}"
    assert lines[4] == "r1 a b 1k"


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing deck"):
        overload.deck_text(tmp_path / "none.sp", "h", "n")


def test_overload_window_starts_96_periods_after_the_overload():
    window = overload.spectrum.WINDOWS["overload"]
    # 100 us of overload is 64 periods at 640 kHz
    assert window.settle_periods - 96 == round(100e-6 * 640e3)


def test_command_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert overload.main() == 1
    assert "=" not in capsys.readouterr().out
