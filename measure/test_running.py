# ==============================================================================
# test_running.py  running-state decks and their failures
# ==============================================================================
import pytest

from measure import running
from measure.loops import SimulationError
from measure.spectrum import MeasureError


def test_deck_takes_header_cells_and_state_after_title(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\n.include circuits/bias.spice\nr1 a b 1k\n.end\n")
    lines = running.deck_text(deck, "/h/header.spice", "/h/cells.spice", ["* state"]).splitlines()
    assert lines[:4] == ["title line", ".include /h/header.spice", ".include /h/cells.spice", "* state"]
    assert lines[4] == f".include {running.ROOT / 'circuits/bias.spice'}"
    assert lines[5] == "r1 a b 1k"


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing deck"):
        running.deck_text(tmp_path / "none.sp", "h", "n")


def test_state_lines_split_each_state_about_mid_supply():
    lines = running.state_lines([0.2, -0.1, 0.0])
    assert lines[1] == ".ic v(xdut.v1p)={vdd / 2 + 0.1} v(xdut.v1n)={vdd / 2 - 0.1}"
    assert lines[2] == ".ic v(xdut.v2p)={vdd / 2 + -0.05} v(xdut.v2n)={vdd / 2 - -0.05}"
    assert lines[3] == ".ic v(outp)={vdd / 2 + 0} v(outn)={vdd / 2 - 0}"


def test_wrong_number_of_states_fails():
    with pytest.raises(MeasureError, match="2 states"):
        running.state_lines([0.1, 0.2])


@pytest.mark.parametrize("line", [
    "Warning : IC on non-existent node - xdut.xint3.cmc, ignored",
    "Note: Starting transient op started",
])
def test_dropped_state_or_transient_operating_point_fails(line):
    with pytest.raises(SimulationError):
        running.check_log(f"Circuit: x\n{line}\nDone\n", "tones")
    running.check_log("Circuit: x\nDone\n", "tones")


def test_command_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert running.main(["tones"]) == 1
    assert "=" not in capsys.readouterr().out


def test_unknown_bench_is_refused(capsys):
    assert running.main(["overload"]) == 2
