# ==============================================================================
# test_plots.py  datasheet plots from synthetic inputs
# ==============================================================================
import importlib.util
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

PATH = Path(__file__).resolve().parents[1] / "doc" / "plots.py"
SPEC = importlib.util.spec_from_file_location("plots", PATH)
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

FCLK = 640e3
VCM = 1.65


def write_outputs(path, periods, differential, common_mode):
    time = np.linspace(0, periods / FCLK, periods * 16 + 1)
    d, cm = differential(time), common_mode(time)
    np.savetxt(path, np.column_stack([time, cm + d / 2, time, cm - d / 2]), fmt="%.12e")


def write_inputs(folder):
    (folder / "response.csv").write_text(
        "# synthetic\nfrequency_hz,gain_db\n5000,0.0\n20000,-3.01\n40000,-18.05\n")
    rng = np.random.default_rng(1)
    write_outputs(folder / "hd3.dat", 200,
                  lambda t: np.sin(2 * np.pi * 1e4 * t) + 1e-5 * np.sin(2 * np.pi * 3e4 * t)
                  + 1e-8 * rng.standard_normal(t.size),
                  lambda t: np.full_like(t, VCM))
    write_outputs(folder / "startup.dat", 160,
                  lambda t: 0.01 * np.exp(-t / 5e-6), lambda t: VCM * (1 - np.exp(-t / 10e-6)))
    frequency = np.logspace(1, 5, 20)
    rows = [f"{f:.3f},{5e-8:.3e},{3e-8:.3e},{4e-8:.3e}" for f in frequency]
    (folder / "noise.csv").write_text(
        "\n".join(["frequency_hz,total_v_rthz,ota1_v_rthz,ktc_v_rthz", *rows]) + "\n")


def arguments(folder):
    return [str(folder), "--response", str(folder / "response.csv"), "--hd3", str(folder / "hd3.dat"),
            "--startup", str(folder / "startup.dat"), "--noise", str(folder / "noise.csv")]


def test_every_plot_is_written(tmp_path):
    write_inputs(tmp_path)
    assert plots.main(arguments(tmp_path)) == 0
    for name in ("response", "hd3_spectrum", "startup", "noise"):
        assert matplotlib.image.imread(tmp_path / f"{name}.png").shape[:2] == (400, 640)


def test_one_input_alone(tmp_path):
    write_inputs(tmp_path)
    assert plots.main([str(tmp_path), "--startup", str(tmp_path / "startup.dat")]) == 0
    assert [path.name for path in tmp_path.glob("*.png")] == ["startup.png"]


@pytest.mark.parametrize("name, text", [
    ("response.csv", "frequency_hz,gain_db\n5000,0.0\n20000,minus three\n"),
    ("noise.csv", "frequency_hz,ota1_v_rthz\n10,1e-8\n20,1e-8\n"),
    ("hd3.dat", "1e-6 1.6 1e-6\n"),
    ("startup.dat", None),
])
def test_garbled_or_missing_input_fails(tmp_path, capsys, name, text):
    write_inputs(tmp_path)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    assert plots.main(arguments(tmp_path)) == 1
    assert name in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_cut_copy_samples_as_its_source(tmp_path):
    write_inputs(tmp_path)
    cut = tmp_path / "cut.dat"
    assert plots.main(["--cut", "hd3", str(tmp_path / "hd3.dat"), str(cut), "--run", "a test"]) == 0
    assert cut.read_text().startswith("# hd3.dat of a test")
    assert len(cut.read_text().splitlines()) == 1 + 2 * 64
    assert plots.main([str(tmp_path), "--hd3", str(cut)]) == 0


@pytest.mark.parametrize("periods, first", [(80, 16), (192, 128)])
def test_hd3_window_is_the_last_of_the_waveform(tmp_path, periods, first):
    # the present deck runs 80 periods, and the window of doc/data/hd3_tt.dat starts at period 128
    write_outputs(tmp_path / "hd3.dat", periods, lambda t: np.sin(2 * np.pi * 1e4 * t),
                  lambda t: np.full_like(t, VCM))
    time, _, _ = plots.read_outputs(str(tmp_path / "hd3.dat"))
    instants = plots.hd3_instants(time)
    assert instants.size == 64
    assert instants[0] * FCLK == pytest.approx(first + 0.5 - plots.spectrum.SAMPLE_LEAD * FCLK)


def test_hd3_waveform_shorter_than_a_window_fails(tmp_path, capsys):
    write_inputs(tmp_path)
    write_outputs(tmp_path / "hd3.dat", 40, lambda t: np.sin(2 * np.pi * 1e4 * t),
                  lambda t: np.full_like(t, VCM))
    assert plots.main(arguments(tmp_path)) == 1
    assert "fewer than 64" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
